Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and read only the requirements and the plan. A second reading of the plan
added four cases (S1 to S4). Each finding below is a failing case worked by
hand, with its severity, the fix taken into the design, and the test or run
that covers it. Cases L1 to L8 come from the review of the first whole loop,
and C1 to C14 from the runs at every corner that followed.
A run that does not yet cover every corner says so, and its rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1 GHz/V a band spans about 16%, so eight bands reach under 2:1
       while the corners need 2.3:1. range_high fails at slow or range_low
       at fast.
     - high
     - Each band spans at least 22% (about 1.5 GHz/V at 3.6 GHz), bands are
       an equal frequency ratio apart, overlap is f_top(k)/f_bottom(k+1) - 1.
       Spacing taken up to about 11% by S3.
     - ring bench at tt, slow and fast (range_low, range_high,
       band_overlap); overlap unit test at 7.9% and 8.1% in both orders
       (tests/test_ring.py).
   * - R2
     - The band search accepts within one count of 64, rejects good parts
       and keeps the lower bracketing band, which needs 0.90 V at tt.
     - high
     - A fourth trial on the neighbouring band keeps the nearer; cal_fail
       only beyond band 0 or band 7 by more than 5 counts.
     - logic bench (benches/logic.py) with targets at 0.1, 0.5 and 0.9 of a
       band step and the failed calibrations beyond band 7 and band 0, with
       the band tables of the block measurement at tt, slow and fast. Model
       bench lock_time for every n = 8 to 12 at every corner. The planted
       fault tests/faults/band_search_lower.patch keeps the lower band and
       fails 14 to 16 cases.
   * - R3
     - 100 uA, 1 GHz/V, N = 24 and 4 kohm, 50 pF, 4 pF give 3.89 MHz,
       outside 2.7 to 3.3 MHz.
     - high
     - 50 uA at 1.5 GHz/V with 4 kohm, 65 pF and 5.2 pF (2.9 MHz, 59
       degrees). The ring measures 2.19 GHz/V at tt, so the pump runs at
       34 uA (icode 4 of the wider DAC, C12) with the same filter: 2.90 MHz,
       59 degrees.
     - bandwidth unit test on this case and with the gain doubled
       (tests/test_loop.py); behavioural loop (``make behavioural``); model
       bench bandwidth row at tt (3.08 MHz); the planted fault
       tests/faults/v2i_degeneration_half.patch moves it to 4.46 MHz.
   * - R4
     - At slow the flip-flops' reset-to-Q gives 0.7 to 1 ns of pump
       overlap, so 50 ps needs up and dn within 5 to 7%, and at 0.85 V the
       up source has 0.29 V.
     - medium
     - A replica-bias amplifier sets the up bias so that a replica branch's
       up and dn currents are equal at vctrl.
     - pfd_cp bench at slow, 30 samples, vctrl 0.35, 0.6 and 0.85 V.
   * - R5
     - The CML 2/3 input on the I pair alone skews quadrature by up to 6.5
       degrees at 1.8 GHz.
     - medium
     - A matched dummy of the CML 2/3 input stage on the Q pair.
     - iq bench with the chain's input and its dummy in place, 30 samples.
   * - R6
     - A comparison from the starting error cannot fail, and the preset's
       undershoot can fail a perfect model.
     - medium
     - Compare on a 1 ns reference phase step applied after settling.
     - loop bench at tt and split bench (agree_peak and agree_settle, absolute
       values); unit tests in tests/test_agree.py and tests/test_loop_bench.py
       in which a model with its ring gain scaled by 0.7 fails.
   * - R7
     - With the retiming flops loaded by the last cell, 11 to 12 can give
       one period of 8 and 12 to 11 one of 15.
     - medium
     - The retiming flops are clocked by the first cell's modout after level
       conversion.
     - mmd bench, the word changed at every input cycle of a period.
   * - R8
     - The whole transistor loop takes 30 to 70 minutes a corner, and three
       corners would not fit CI.
     - high
     - The whole loop runs at tt only; slow and fast take the split runs.
     - 20 ns slice timing and the whole run at tt in doc/loop_timing.rst;
       split bench at every corner (met at tt; slow and fast pending on the
       block measurement).
   * - R9
     - A count-based lock detector declares a loop 1.3% slow locked and
       never sees a single slip.
     - medium
     - Lock on phase: the PFD's wide output marks a cycle with up or dn
       still high about 1 ns after the edge.
     - the PFD's wide output is held by the pfd_wide bench; logic bench
       cases with the model's ring held 0.5, 2 and 5% off frequency (lock
       never claimed) and a slip in lock (loss of lock flagged).
   * - S1
     - With fb leading by 3 ns the reset clears up and dn before the delayed
       reference samples them, so wide stays 0 and a leading fb is never
       flagged.
     - medium
     - up is sampled by the delayed reference and dn by the delayed fb, and
       wide is their OR.
     - pfd_wide bench at every corner, errors of +3 and -3 ns (wide set)
       and +200 and -200 ps (wide clear); rows wide_large_error and
       wide_small_error of signoff/isarclk.toml.
   * - S2
     - A new n written after reset needs another band, but the band search
       runs only after reset, so 8 to 12 leaves the loop unlocked.
     - high
     - Every accepted change of n restarts the sequence at the vctrl preset
       with trim at mid-code and a new band search.
     - logic bench cases n_change_8_to_12 and n_change_12_to_8 (relock with
       a new band search and trim at mid-code) and the model bench's changes
       of n in lock (ratio_glitches).
   * - S3
     - Bands 9.5% apart spanning 22% give 2.30:1 against the 2.31:1 needed,
       so the search sets cal_fail at slow for n = 12 and at fast for n = 8.
     - high
     - Bands about 11% apart, each spanning 24 to 43%. The model bench at
       fast then showed band 0 at 2.70 GHz at the preset, 8 counts above
       n = 8, so the fault stands at fast. A respacing to 13.5% mended it
       but moved the bandwidth and the release at tt and was taken back
       (doc/failures/ring_band_corner_spread.rst). Band 0 alone was then
       moved down (C5).
     - ring bench at tt, slow and fast (overlap at least 15%, range_high
       3.74 GHz at slow); logic bench lock at n = 8 to 12 with the band
       tables of the block measurement at tt, slow and fast; model bench
       lock_time for every n at every corner.
   * - S4
     - cycles_count is feedback minus reference edges with a maximum of 0,
       so a chain dividing by 14 or a stopped chain passes.
     - medium
     - The count error and the agree figures are absolute values; a test
       with one missing and one extra edge must fail.
     - split bench prints cycles_count_error as an absolute value; unit
       tests in tests/test_split.py in which one missing and one extra edge
       each give a count error of 1.
   * - L1
     - The ring stage's output wires were estimated at 12 fF on outp and 16
       fF on outn. An unequal load on a differential clock moves its
       crossings and skews the I/Q divider.
     - medium
     - Both outputs carry 12 fF, since they have the same terminals and
       route (doc/wire_load.rst).
     - ring and iq benches.
   * - L2
     - The iq bench drove the divider from a 50 ohm CML source, so the ring's
       own duty error never reached the divider.
     - medium
     - The iq bench is driven by the ring and V-to-I at 3.6 GHz. The ring's
       mismatch then spreads the divider's input duty, so the divider's
       clock input is AC coupled and the buffers are twice as wide.
     - iq bench, 30 samples at tt (3.92 deg). The real first chain cell
       finds no operating point with the ring in that deck, so the I pair
       carries the cell's dummy input stage (pending as iq_chain_input).
   * - L3
     - The trim LSB measured 0.091% in the loop against 0.137% in the ring
       bench.
     - low
     - No circuit change. The loop counts the ring 4 ns after a trim move
       while the trim DAC's latch-tail node settles over about 5 ns, and the
       ring bench's figure is its largest step, at the major carry.
     - doc/trim_lsb.rst; the block measurement takes the settled step.
   * - L4
     - In the chain, node mo reached 1.6 to 1.94 V during a supply ramp and
       node s 1.323 V at fast, above the 1.32 V of sg13_lv devices.
     - medium
     - An npn13G2 diode clamps mo (0.87 V at fast). s peaks at 1.30 V.
     - mmd bench rows chain_modout_voltage and chain_switch_gate_voltage at
       every corner; chain_lv_voltage over every lv device of the chain is
       not met (1.52 V at fast) and pending.
   * - L5
     - The ring bench read its frequency 1.5 ns after start, about 1% low.
     - low
     - The drift comes from the trim DAC's latch-tail node, not from HBT
       heating. The band-limit points hold 18 ns before reading, and the
       block measurement scales every point to its settled value.
     - ring bench (range_low, range_high); block measurement
       (ring_settle_v350 and ring_settle_v850).
   * - L6
     - static_phase_error reached +44 ps at slow against 50 ps, and
       iq_phase 3.55 against 4 degrees.
     - medium
     - The pump's switch gates are twice as strong, which removes about 8
       ps of net dn charge. iq_phase was not brought to 3.2 degrees.
     - pfd_cp at slow, 30 samples (-21.0 to +35.3 ps); iq at tt, 30 samples
       (3.92 deg, with the ring driving it).
   * - L7
     - v2i and cml2cmos had a supply port that no device used.
     - low
     - The ports are removed.
     - every bench that includes them.
   * - L8
     - The whole-loop deck was assembled from Python strings, so a designer
       could not read or run it.
     - low
     - benches/loop.sp and its control file are plain ngspice decks that
       benches/loop.py includes and parameterises.
     - loop bench.
   * - C1
     - At slow the block measurement's ring points failed their operating
       points with KLU (NaN at the first time point, 14 of 120 points), so
       the model and split benches printed nothing there.
     - high
     - The ring deck of the block measurement uses the sparse solver
       (doc/failures/blocks_ring_klu_nan.rst).
     - model and split benches at slow.
   * - C2
     - The model's PFD let its flops go 2 x 237 ps after both were set,
       while the circuit holds them about 613 ps at tt. A feedback edge
       600 ps after the reference was kept instead of lost, the model paired
       every edge with the one before and slipped after release.
     - high
     - The block measurement measures the release of the PFD's reset and
       the model holds its flops that long
       (doc/failures/split_release_pairing.rst).
     - unit test of the release measurement (tests/test_blocks.py); split
       bench agreement at every corner.
   * - C3
     - The ring's temperature coefficient from a 20 K step read -5.8e-6 /K
       at fast against -4.8e-4 /K at tt, which looked like a measuring
       fault in the model's temperature ramp.
     - low
     - The coefficient became the chord to 27 C from a corner at either end
       of the range, and to 125 C from tt. At fast it read -1.8e-5 /K, so
       the ring is nearly flat from -40 to 27 C and the small figure was
       real. The ring moves more above 27 C, so the block measurement now
       takes a chord from the corner to each end of the ramp (-1.85e-4 /K
       at fast), and the model is piecewise linear about the corner.
     - unit test (tests/test_blocks.py); model bench ramp rows at every
       corner.
   * - C4
     - The pfd_cp deck released the preset before the first edge, and the
       preset buffer's tail recharged from the pump output for over 60 ns,
       which read as pump charge at 0.85 V (2.6 to 5.6 ps).
     - medium
     - The pump is held by en through the first edge pair instead, and the
       sweep is three cycles at 40 ps (doc/failures/pfd_cp_preset_tail.rst).
     - pfd_cp at slow, 30 samples.
   * - C5
     - With the bands about 11% apart, band 0 ran at 2.70 GHz at fast at
       the preset, 8 counts above n = 8, so the band search set cal_fail
       there. Respacing every band moved the gain and band placement at
       3.6 GHz (S3).
     - high
     - Only the step below band 1 is wider. Capacitor 1, switched in at
       band 0 alone, is 34.6 fF instead of 15.1 fF, so band 0 is no longer
       an equal ratio below band 1: band 1 runs 1.14 (slow) to 1.21 (fast)
       times faster, and band 0 runs at 2.46 GHz at fast, 1.7 counts above
       n = 8 (block measurement). The search
       still holds because it only compares counts and keeps the nearer of
       two bracketing bands, which needs bands that rise, not equal steps.
       The worst target in the wider step, n = 9 at fast, lies 5.6 counts
       above band 0 and 6.7 below band 1, so the search keeps band 0, which
       locks at 0.71 V, inside the 0.45 to 0.75 V window. The overlap of bands 0 and 1 falls to 22 to 25% and stays
       above that of bands 6 and 7, which sets the band_overlap row. Bands
       1 to 7 move by 0.3% at most (doc/failures/ring_band_corner_spread.rst).
     - ring bench at tt, slow and fast; logic bench with the band tables
       of the block measurement at every corner (0 failures in 37 cases,
       17 with tests/faults/band_search_lower.patch); model bench
       lock_time at fast and slow (11.1 us, worst of n = 8 to 12, no
       cal_fail).
   * - C6
     - The chain's dummy cell tied the collectors of its clock pairs to vcc,
       where the real cell has the emitters of its data pairs about one VBE
       lower. The clock HBT that is switched off saw 1.70 V
       collector-emitter at fast in the ten cycles on transistors, over the
       1.6 V of BVCEO.
     - high
     - Each side's clock collectors go to the emitter of an HBT whose base
       and collector are on vcc, as in the real cell, with no current or
       resistor added. The I pair's load is unchanged within 0.33 ps of
       crossing (doc/failures/dummy_clock_pair_vce.rst).
     - split bench loop_vce at every corner; iq bench at tt, 30 samples.
   * - C7
     - The ten cycles on transistors were released 120 ns after power-up,
       before the pump's bias had settled (about 317 ns at slow). The up
       current was starved, the filter lost charge while fb lagged, and the
       error fell only because the ring was still settling, so the
       correction read as the wrong sign at slow.
     - medium
     - The run reads its band at 290 ns and releases at about 330 ns, after
       the pump has settled at every corner. In the product the pump is
       enabled microseconds later, after bias, preset and band search, so
       the circuit is unchanged (doc/failures/split_cycles_pump_settling.rst).
     - split bench cycles_sign at every corner; unit tests of the run's
       schedule (tests/test_split.py).
   * - C8
     - The block measurement's trim points at codes 31 and 32 fed only an
       unused carry figure, and the code-32 point replaced the nearest
       band's 0.6 V entry of the table with a reading over a window twice
       as long, which the settling ratio then over-corrected (0.10% at tt,
       0.18% at fast).
     - low
     - The carry points are gone, and the table keeps its own entry
       (doc/failures/blocks_ring_carry_window.rst).
     - block measurement at tt, slow and fast against the runs before the
       change.
   * - C9
     - In the -40 to 125 C ramp at slow the ring at fixed codes and vctrl
       fell by a factor of 1.148. Every tail current came from the flat
       bandgap current while the V-to-I's output fell by 10 to 11.5%, so
       the trim saturated at code 63, vctrl reached 0.99 V past the pump's
       measured range, and ramp_error read 340 ps against 200 ps. The drift
       also depends on the band (+4.5% in band 0, -12.6% in band 7 at tt),
       so a uniform PTAT share left 10.7 to 11.8%.
     - high
     - A PTAT share from the bias core's Q1 copies feeds ictl, and seven
       band units, switched by the band capacitors' thermometer, each trade
       PTAT current for the same flat current at 27 C, so the share grows
       from band 0 to band 7 and the bands at 27 C do not move
       (doc/ring_drift.rst, doc/failures/ring_drift_band_spread.rst).
     - ring_drift bench at tt, slow and fast (own row, at most 7%: 2.89,
       2.80 and 3.19%); the planted fault
       tests/faults/ring_ptat_share_missing.patch (21.9% at slow); model
       bench ramp_error at every corner (97.5, 94.3 and 1.6 ps).
   * - C10
     - The trim unit was a fixed 0.2 uA, so its step was 0.097% at slow and
       0.141% at fast; a unit 1.58 times larger reached 0.272% at fast.
     - medium
     - The unit is 1/73 of the latch diode current, with a replica of the
       switched bits so that it does not move with the code, and the DAC is
       bipolar about code 32 (doc/trim_lsb.rst). With the PTAT share the
       step still spreads with the corner (largest 0.100% at slow, 0.157% at
       tt, 0.189% at fast, ring bench); the ramp at slow uses 20 of its 31
       codes above mid-code.
     - ring bench trim_lsb and trim_monotonic at every corner; model bench
       ramp_error at every corner.
   * - C11
     - The model extended the ring's table and assumed a straight fall of
       the pump current past 0.85 V, and the slow ramp's figure was read
       from there.
     - medium
     - Every evaluation of the ring or pump outside the measured 0.35 to
       0.85 V is counted, and a case with any prints no other figure
       (doc/failures/model_ramp_range.rst).
     - own row model_range (model.range_errors, at most 0) at every
       corner; tests/test_model_range.py.
   * - C12
     - The logic left icode at its reset value, so the bandwidth at n = 12
       was 2.10 MHz at slow and 3.76 MHz at fast, and icode 0 still gave
       3.40 MHz at fast.
     - high
     - The logic looks icode up by band and n after the band search, from a
       table that design/pump_code.py generates from the band tables of the
       three corners, and the pump DAC gives 18 + 4 * code uA in place of
       30 + 4 * code (doc/pump_code.rst).
     - model bench bandwidth at every corner (3.05, 2.98 and 3.02 MHz);
       logic bench pump_code cases for each corner's band table and the
       override; tests/test_pump_code.py.
   * - C13
     - The chain model clocked every cell on the rise of the previous
       cell's A, while TSPC cells 2 and 3 run on its fall, so the late-word
       margin was stated two input edges too generous.
     - medium
     - model/div23.sv and the cycle-level check follow the netlist's edges;
       word changes within 8 to 12 stay clean up to the fourth input edge
       after fb, within 8 to 15 up to the third
       (doc/failures/model_chain_edges.rst).
     - tests/test_divider_word.py, both limits from both sides; model bench
       ratio_glitches at every corner.
   * - C14
     - p1p2_dec's ready was 1 for a rejected n, against its port comment.
     - low
     - ready is low for a rejected n (doc/failures/p1p2_ready_rejected.rst).
     - logic bench and reset test.
   * - C15
     - Devices added to the ring ahead of the I/Q divider in the iq bench
       reshuffled the mismatch draws, and iq_phase went from 3.90 to 4.83
       degrees (3 of 30 samples over 4) with the divider and buffers
       unchanged. Mismatch of the buffers' lv devices sets it.
     - high
     - None yet. Three attempts on the buffer sizes gave no margin; a buffer
       redesign is needed (doc/failures/iq_phase_mismatch_margin.rst).
     - iq bench at tt, 30 samples; iq_phase stands in ``signoff/pending``.
