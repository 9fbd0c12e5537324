Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and read only the requirements and the plan. A second reading of the plan
added four cases (S1 to S4). Each finding below is a failing case worked by
hand, with its severity, the fix taken into the design, and the test or run
that covers it. Cases L1 to L8 come from the review of the first whole loop,
C1 to C34 from the runs at every corner and at the crossings that followed, D1 to D8
from the drawn ring stage, J1 and J2 from the jitter budget, and F1 to F3 from the logic's
OpenROAD flow.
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
       first found no operating point with the ring in that deck; the bench
       now starts from zero supplies with the real cell on the I pair (C22).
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
       every corner; the lv rows over every lv device of the chain are C17.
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
       sweep was three cycles at 40 ps (doc/failures/pfd_cp_preset_tail.rst),
       now four from -65 to +55 ps (C20).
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
       tests/faults/ring_ptat_share_missing.patch (21.9% at slow on the
       schematic stage; 22.0% on the extracted stage once band 0's window
       reached down to 1.0 GHz, doc/failures/ring_drift_fault_window.rst); model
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
     - Mismatch ran at tt only; at slow iq_phase read 4.19 deg, set by the
       output buffers' lv delay spread.
     - high
     - cml2cmos without its cross-coupled pair, driver at 0.2 um
       (doc/failures/iq_phase_slow_corner.rst).
     - iq at tt; iq_mismatch at slow and fast; 30 samples each.
   * - C16
     - At ff and 125 C the TSPC first stages of tspc_div23 and tspc_div4, with
       the clocked pmos at vdd and the data pmos below it, shared the stack
       node's charge onto the floating output when the data fell during a
       long clock-high phase. n = 10 divided by 18 and n = 11 by 15 at
       fast_hot_low, and tspc_div4 divided fb by 2.
     - high
     - The clocked pmos sits next to the output node in every first stage, as
       in tspc_dff (doc/failures/tspc_charge_sharing.rst).
     - mmd bench at 1.8 and 1.2 GHz at every corner, with fb/4 counted
       against fb (chain_fb4), and the twins chain_glitches_hot_low,
       chain_ratios_hot_low, chain_fb4_hot_low and chain_ratios_low_hot_low
       on the fast corner at 125 C, 1.14 V and 2.375 V; all crossings 0.
   * - C17
     - One instantaneous bound of 1.32 V across any two terminals of the
       chain's lv devices (chain_lv_voltage) cannot hold for kit logic,
       whose own and2 reaches 1.48 V inside at 1.26 V.
     - medium
     - Two rows from the kit's limits: chain_lv_steady (1.32 V, the level held
       for 200 ps from 10 ns on) and chain_lv_overshoot (1.6 V, the VGS_MAX to
       VSB_MAX of the lv PSP cards, ramp included).
     - mmd bench at every corner. chain_lv_overshoot is met (1.513 V at
       fast); chain_lv_steady is not (1.480 V at fast, 1.404 V at tt, from
       floating stack nodes of kit gates and TSPC cells,
       doc/failures/chain_lv_steady_floating_nodes.rst) and is pending.
   * - C18
     - At a 1.2 GHz input at fast the word changes 9 to 10 and 11 to 12 each
       gave one period of a third ratio.
     - medium
     - None yet; the cause is not diagnosed
       (doc/failures/mmd_word_early_low_input.rst).
     - mmd bench 1.2 GHz case, own row chain_glitches_low (2 at fast),
       pending.
   * - C19
     - With pre low the preset buffer acted as a follower and leaked up to
       294 nA into vctrl at ff and 125 C, which moved the zero-charge point
       to about -39 ps at fast_hot_low, outside the pfd_cp sweep.
     - high
     - Source switches and an output switch cut the buffer off vctrl while pre
       is low; about 2 nA is left (doc/failures/pump_preset_leak.rst).
     - cp_dc bench at ff and ss, 125 C; pfd_cp at slow, 30 samples
       (-20.2 to +31.1 ps); pfd_cp at the four crossings.
   * - C20
     - The pfd_cp bench ran one pump code at every corner, while the logic
       chooses the code by corner.
     - medium
     - The bench runs the logic's code for the corner's process (4 at tt, 9 at
       ss, 2 at ff) and sweeps four measured cycles
       (doc/failures/pfd_cp_sweep_bracket.rst).
     - pfd_cp at slow with 30 samples; tests/test_pfd_cp_post.py checks
       the code against the process.
   * - C21
     - A halved V-to-I degeneration resistor was caught only by the model
       bench, too long to rerun for a fault.
     - medium
     - Own row v2i_gain (80 to 140 uA/V) on a DC bench of the V-to-I
       (benches/v2i.sp).
     - v2i bench at every corner (107.2, 90.3 and 124.0 uA/V);
       [[fault]] tests/faults/v2i_degeneration_half.patch fails v2i_gain
       (192.8, 158.9 and 224.9 uA/V).
   * - C22
     - The iq bench loaded the I pair with cml_div23_dummy, so iq_phase did
       not judge the asymmetry that the dummy cancels.
     - medium
     - The real cml_div23 is on the I pair and the bench starts from zero
       supplies (doc/failures/iq_zero_supply_search.rst). The dummy cancels
       the load to 0.01 deg without mismatch.
     - iq bench at tt with 30 samples: iq_phase 5.28 deg on the schematic
       stage, 3.886 deg on the extracted stage
       (doc/failures/iq_phase_mismatch_margin.rst).
   * - C23
     - The split, loop and logic benches used block parameters that no
       check compared with the circuit once they were committed, and the
       block measurement ran seven times in a CI run.
     - medium
     - The model bench measures once a corner and compares the result with
       the committed band table (own row band_tables, at most 0.01%); the
       split and loop benches read the tables.
     - model bench at every corner; with the V-to-I fault on a copy the
       figure is 278%; tests/test_blocks.py.
   * - C24
     - The whole loop at tt took its 1 ns step at cycle 92 and ended 20
       cycles later, so the agreement rows had no figure, and the model
       started from the transistors' trim code ran 1.8% slow because its
       table reads band 5 1.9% below the whole loop.
     - high
     - The model starts at the trim that gives the transistors' preset
       frequency and takes its own step after its release has settled;
       with the 600 ps lead the step comes at cycle 34 with 78 cycles after
       it (doc/failures/loop_release_tail.rst).
     - loop bench at tt: agree_peak 12.0%, agree_settle 7.7%, lock_typical
       46.4 ps; tests/test_agree.py (ring gain scaled by 0.7 fails, R6) and
       tests/test_loop_bench.py.
   * - C25
     - range_low and band_overlap are tighter at fast_hot_low than at any
       sign-off corner, and the ring bench lost four trim codes to failed
       operating points at ss with bcs passives.
     - medium
     - Twins range_low_hot_low and band_overlap_hot_low on the fast corner at
       125 C, 1.14 V and 2.375 V; a 1 pS shunt in the ring bench
       (doc/failures/ring_crossing_operating_point.rst).
     - ring bench at the fast corner with the twins' conditions in CI;
       the crossings runs (doc/crossings.rst).
   * - C26
     - The four output buffers use the same cml2cmos cell as the chain and
       had no lv check.
     - medium
     - Own rows buffer_lv_steady and buffer_lv_overshoot on the iq bench,
       written by benches/mmd_lv.py.
     - iq bench at every corner: buffer_lv_steady met (1.13 to 1.26 V);
       buffer_lv_overshoot not met (C30).
   * - C27
     - The comment of the modout converter's HBT in cml_div23 said it stays
       out of saturation, while its collector sits at 0.98 V under a 1.75 V
       base at tt, which stretches mo by about 90 ps.
     - low
     - The comment now says so and why; the device was not resized, which
       would move the read times and the cold mo peak.
     - mmd bench chain_modout_voltage at every corner.
   * - C28
     - At a 1.2 GHz input and the fast corner, a word change gave one period
       of a third ratio (8 and 10): cell 0's M and B read modin at different
       edges, and B took the late s of the old count at the edge after the
       new w0 had arrived, so cell 0 acted on the new word and cells 1 and 2
       on the old.
     - high
     - Cell 0's two bits pass a second rank of tspc_dff clocked on the
       falling edge of ck1 (ip/mmd.sp), 0.39 ns after the first rank's latest
       change and 0.54 ns before cell 1's modout drops e, at any input
       frequency (doc/failures/mmd_word_early_low_input.rst).
     - mmd bench at tt, slow, fast and fast_hot_low: chain_glitches_low and
       chain_glitches 0 at 1.8 and 1.2 GHz; tests/test_divider_word.py.
   * - C29
     - The mmd bench counted a power-up period at 12.1 ns at slow as a
       glitch, before any word request, while the chain settled after
       cml2cmos began to clock.
     - low
     - The count starts after 34 ns instead of 22 ns; every request keeps
       its place in its period (doc/failures/mmd_bench_power_up_window.rst).
     - mmd bench at slow: ratio_glitches 0.
   * - C30
     - The output buffers' input gates reached 1.97 to 2.09 V in the 1 ns
       supply ramp, where the coupling capacitors carry the I/Q divider's
       rising common mode onto gates whose bias follows in about 8 ns.
     - medium
     - An npn13G2 clamp from ga and gb to vss in cml2cmos, with the bases on
       a common-mode pick-off of the inputs (2 x 24 fF, 100 kohm), which
       sits at zero base-emitter voltage in operation
       (doc/failures/iq_buffer_gate_overshoot.rst).
     - iq bench at tt, slow, fast and the four crossings: buffer_lv_overshoot
       1.155 to 1.282 V. The clamp stopped the chain's fb at fast with a
       1.2 GHz input (mmd bench in CI) and was taken out again. A second
       clamp takes its base drive from vdd alone (400 fF into 50 kohm on
       the bases of two npn13G2 on ga and gb): buffer_lv_overshoot 1.341,
       1.186 and 1.431 V at tt, slow and fast (iq bench, nominal devices),
       and the mmd bench at fast and its fast_hot_low twin keep every chain
       row at 1.8 and 1.2 GHz. Its devices changed the buffers' mismatch
       draws, and iq_phase read 4.378 deg in the CI run of a409c05, so it
       was taken out too and the row is open.
   * - C31
     - The iq bench's band search read the ring 5 ns after switching band
       capacitors in, while the band decoder's weak pull-up takes about 12 ns
       at fast_hot_low, so that crossing gave no figure.
     - medium
     - The check after a lower band waits 12 ns, and checks run until 62 ns
       (doc/failures/iq_band_capacitor_settling.rst).
     - iq bench at fast_hot_low: 3.644 GHz and every figure. The pull-up
       takes about 20 ns at fast_hot_low in the iq bench's waveform; the
       logic's band search waits 32 ctl_clk cycles (427 ns) after every band
       change (SETTLE_CYCLES in rtl/band_search.sv), so the loop itself is
       not affected.
   * - C32
     - With the longer wait the search toggled between bands 6 and 7 at
       mos_ff_passives_wcs.
     - low
     - A single step back to the band just left becomes a vctrl step.
     - iq bench at mos_ff_passives_wcs: 3.602 GHz.
   * - C33
     - The ten cycles on transistors spent 1,185 to 1,653 CPU s powering up
       at the 5.5 ps step limit; coarser limits stopped with a NaN HBT
       temperature, and a second resume after an .ic hand-over stopped with
       timestep too small.
     - medium
     - The power-up is a run of its own at 20 ps with the ring held by
       1 ohm, followed by a trim run and a release run, each started from the
       previous run's last point through .ic lines
       (doc/failures/split_power_up_step.rst).
     - split bench at tt, slow and fast (cycles_count_error 0,
       cycles_correction_ok 1 at each corner in design runs).
   * - C34
     - In a long reset the retiming flops leak to word 0; with cell 3's
       modin low nothing ends the chain and fb never returns.
     - high
     - Cell 3's modin tied high; word 0 divides by 16.
     - mmd_hold bench (chain_hold rows).
   * - D1
     - The estimated wire loads understated the stage outputs: the drawn
       stage puts 18.8 fF of wiring on outp against the 12 fF estimated for
       terminals and route together, and the route between stages comes on
       top. With the extracted stage and no other change, band 7 at 0.85 V
       ran at 3.542 GHz at slow, under range_high's 3.6 GHz.
     - high
     - The fixed load capacitor went from 28 to 20.5 fF. The route between
       stages is estimated in its own leaf (ip/ring_route.sp, 6 fF an
       output).
     - ring bench on the extracted stage at tt, slow and fast
       (range_high 3.875 GHz at slow in a design run, 7.6% of margin).
   * - D2
     - A quiet line beside one output only loads the pair unequally; the
       first drawing had ictl beside outp and nothing beside outn (0.60 fF
       against 0.04 fF), and an unequal load on the ring's pair moves its
       crossings, which the I/Q divider turns into quadrature error.
     - medium
     - ictl and vlat run the whole height, one beside each output. The
       outputs now differ by 0.29 fF, from the crossing of the
       cross-coupled bases.
     - pex of signoff/ring_stage.toml (doc/ring_stage_layout.rst).
   * - D3
     - A band switch whose drain via stack is missing leaves its capacitor
       floating. The band still switches, but its step is gone, and no
       schematic run can show it.
     - high
     - LVS of the drawn stage against ip/ring_stage.sp.
     - fault tests/faults/ring_stage_switch_via.patch (the stack of band
       capacitor 4 left out), caught by lvs in signoff/ring_stage.toml.
   * - D4
     - The kit's npn13G2 generator writes a GDS that the kit's DRC deck
       refuses.
     - medium
     - The HBTs are the kit's npn13G2 cell from sg13g2_pr.gds, copied into
       the layout by layout/ring_stage.py.
     - drc of signoff/ring_stage.toml (zero errors).
   * - D5
     - On the extracted stage the ring bench at slow found no operating
       point in one run of its list (band 7, trim 60, and with a 10 pS
       shunt band 3 at 0.85 V), and every ring row at slow went unread.
     - high
     - Every node of the ring bench carries 100 pS (option rshunt=1e10),
       chosen by an operating-point screen of all 88 settings of the run
       list at slow, tt, fast and fast_hot_low
       (doc/failures/ring_bench_operating_point.rst).
     - ring bench at tt, slow and fast and the fast_hot_low twins.
   * - D6
     - At tt on the extracted stage 3.6 GHz lies between the trim ranges of
       bands 5 and 6 at the preset vctrl. The loop bench ends in band 5 at
       trim 63 with the ring read 0.25% slow while its trim still settles,
       places fb late, and the release swings to -367 ps by the step.
     - high
     - None yet; placing fb early (third run) gave 232.3 ps
       (doc/failures/loop_extracted_release.rst).
     - loop bench at tt: lock_typical 367.5 ps, lock_start 447.4 ps, no
       agreement figures; the four rows stand in ``signoff/pending``.
   * - D7
     - The whole loop's release swung far past zero on the extracted stage.
       A charge-pump loop with the filter's own R1, C1 and C2 fitted to the
       run's first 60 edges shows C1 starting 6 to 10 mV above the voltage at
       which the preset holds vctrl: the bench charged it to 0.6 V against
       0.5943 V, R1 C1 (260 ns) is longer than the bench's preset, and C1
       keeps part of the power-up overshoot of vctrl. About 50 ps of lock
       error follow from each mV.
     - high
     - Both filter nodes start at the voltage that the preset holds at tt,
       the codes are preset from power-up and fb is placed 600 ps early
       (doc/failures/loop_filter_start.rst).
     - loop bench at tt: 85.3 ps of lock_typical and 728.4 ps of lock_start
       in a run with stand-in pins and the ring counted at 100 ns. The bench
       with the control logic stopped in the CI run of a409c05 after 5,784
       CPU s and 172,764 points ("stop would set breakpoint in the past"),
       so the bench in the tree is still that of the three recorded runs
       and the four rows stand in ``signoff/pending``.
   * - D8
     - On the extracted stage at tt band 5 at trim 63 runs 0.3 to 0.45% slow
       at the preset voltage and band 6 at trim 0 about 1.7% fast, so no
       preset puts the ring within a trim step of 3.6 GHz.
     - medium
     - None yet; the trim range or the bias block's vpre must move.
     - loop bench at tt (lock_typical in ``signoff/pending``).
   * - J1
     - The bias block's noise reaches the ring's control current ictl with
       no filter. Referred to vctrl it is 0.61 uV/rtHz at 1 MHz, which at
       the ring's gain gives about 59 ps rms at tt against 8 ps; the ring's
       own devices give 4.2 ps.
     - critical
     - None yet; the bias lines into the ring need a filter well below the
       loop bandwidth, with a start-up bypass so that the bias still
       settles within its 100 ns, or a lower-noise reference
       (doc/failures/jitter_control_noise.rst).
     - jitter bench at tt, slow and fast (jitter in ``signoff/pending``).
   * - J2
     - The ring's supply sensitivity (-163 MHz/V at tt, -214 MHz/V at fast)
       gives 15.9 and 21.0 ps peak for 20 mV of 10 MHz ripple on vcc
       against the stretch 5 ps.
     - low
     - None yet; a regulated ring supply or cascoded tail sources
       (doc/failures/jitter_supply_sensitivity.rst).
     - jitter bench (supply_jitter, stretch).
   * - F1
     - The stock flow built no clock tree for ctl_clk. The SDC put the
       generated clock on the port buffer, which the tree builder then took
       for a built tree (CTS-0105), so 185 registers were clocked through
       data buffers and hold repair began at -4.1 ns.
     - high
     - ctl_clk is created on the toggle flop's Q, found as the only register
       on ref_clk, and the port buffer is removed before the tree
       (doc/failures/flow_ctl_clk_source.rst, flow_ctl_clk_tree.rst).
     - flow bench: a tree of 48 buffers, hold slack 0.105 ns at fast.
   * - F2
     - The lock detector sampled wide without a synchroniser. wide comes from
       a PFD flop clocked by the delayed fb, so while the loop acquires it
       changes at any phase of ctl_clk and can leave the detector's flops
       metastable.
     - medium
     - Two flops on each edge of ctl_clk synchronise wide; the detector reads
       the pair sampled three and four reference cycles back
       (rtl/lock_det.sv).
     - logic bench (40 cases, 0 failures) and reset test after the change;
       flow bench. No case drives wide at a random phase.
   * - F3
     - rst_n releases the ctl_clk toggle flop without a synchroniser.
     - low
     - None: the toggle flop's phase after release is free, and every other
       register takes the reset through the two-flop synchronisers of
       rtl/isarclk_ctrl.sv.
     - reading of rtl/isarclk_ctrl.sv.
