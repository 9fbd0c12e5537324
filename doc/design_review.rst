Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and read only the requirements and the plan. A second reading of the plan
added four cases (S1 to S4). Each finding below is a failing case worked by
hand, with its severity, the fix taken into the design, and the test or run
that covers it. A run marked *not built* does not exist yet and its rows stand
in ``signoff/pending``.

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
     - *not built*: logic bench cases with band tables from the ring bench
       at slow and fast; model lock_time for every n.
   * - R3
     - 100 uA, 1 GHz/V, N = 24 and 4 kohm, 50 pF, 4 pF give 3.89 MHz,
       outside 2.7 to 3.3 MHz.
     - high
     - 50 uA at 1.5 GHz/V with 4 kohm, 65 pF and 5.2 pF (2.9 MHz, 59
       degrees). The ring measures 2.19 GHz/V at tt, so the pump runs at
       icode 1 (34 uA) with the same filter: 2.90 MHz, 59 degrees.
     - bandwidth unit test on this case and with the gain doubled
       (tests/test_loop.py); behavioural loop (``make behavioural``); model
       bandwidth row *not built*.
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
     - loop bench applies the step; the comparison and its unit test
       (model ring gain scaled by 0.7 must fail) are *not built*.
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
     - 20 ns slice timing per corner and the whole run at tt in
       doc/loop_timing.rst; split bench *not built*.
   * - R9
     - A count-based lock detector declares a loop 1.3% slow locked and
       never sees a single slip.
     - medium
     - Lock on phase: the PFD's wide output marks a cycle with up or dn
       still high about 1 ns after the edge.
     - the PFD's wide output is built and held by the pfd_wide bench; the
       lock detector and its cases are *not built*.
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
     - *not built*: the sequencer and the model cases 8 to 12 and 12 to 8.
   * - S3
     - Bands 9.5% apart spanning 22% give 2.30:1 against the 2.31:1 needed,
       so the search sets cal_fail at slow for n = 12 and at fast for n = 8.
     - high
     - Bands about 11% apart, each spanning 24 to 43%.
     - ring bench at tt, slow and fast (overlap at least 15%, range_high
       3.66 GHz at slow); band search at every corner *not built*.
   * - S4
     - cycles_count is feedback minus reference edges with a maximum of 0,
       so a chain dividing by 14 or a stopped chain passes.
     - medium
     - The count error and the agree figures are absolute values; a test
       with one missing and one extra edge must fail.
     - *not built*: split bench and model comparison.
