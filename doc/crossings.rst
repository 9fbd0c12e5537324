Crossings
=========

The sign-off corners pair slow transistors with the hot end, the low supplies and
high-resistance passives, and fast transistors with the cold end, the high supplies and
low-resistance passives. The specification's ranges also allow the crossings of those pairings,
so the blocks' benches are run once at four more corners, outside CI, from
signoff/crossings/isarclk_crossings.toml (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd, vcc
     - Temperature
     - Resistors, capacitors, HBT
   * - tt (sign-off)
     - tt
     - 1.2 V, 2.5 V
     - 27 C
     - typical
   * - slow (sign-off)
     - ss
     - 1.14 V, 2.375 V
     - 125 C
     - wcs, wcs, wcs
   * - fast (sign-off)
     - ff
     - 1.26 V, 2.625 V
     - -40 C
     - bcs, bcs, bcs
   * - slow_cold
     - ss
     - 1.14 V, 2.375 V
     - -40 C
     - wcs, wcs, wcs
   * - fast_hot_low
     - ff
     - 1.14 V, 2.375 V
     - 125 C
     - bcs, bcs, bcs
   * - mos_ss_passives_bcs
     - ss
     - 1.14 V, 2.375 V
     - 125 C
     - bcs, bcs, wcs
   * - mos_ff_passives_wcs
     - ff
     - 1.26 V, 2.625 V
     - -40 C
     - wcs, wcs, bcs

Runs
----

The ring, ring_drift, bias_ramp, bias and vwin benches were run at each crossing with
``signoff sim signoff/crossings/isarclk_crossings.toml BENCH --corner CROSSING``, one bench and
one corner a run, on the tree of commit 008d0a4 (the ring fed by the bias block, with the PTAT
share in its control current and the wider trim DAC). The short benches were also run at tt,
slow and fast with ``signoff sim signoff/isarclk.toml BENCH --corner X`` on the same tree. The
ring's sign-off figures are those of the runs in Ring drift over temperature (Results), made
on the same circuits. Every figure is from the schematic, with no mismatch samples.

The divider chain, the pump and the I/Q divider were repaired in the same change, and their
benches (mmd, pfd_cp, pfd_wide, iq) were run at the crossings with the repairs in place, each on
its own tree before the merge (sections below). The earlier crossings runs came before the ring's bands were
respaced and before the PTAT share and the wider trim DAC, so their figures are not repeated.

Ring
----

.. list-table:: ring bench (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - fmin_ghz (range_low)
     - at most 2.4
     - 1.701
     - 1.459
     - 2.009
     - 1.409
     - **2.156**
     - **2.137**
     - 1.389
   * - fmax_ghz (range_high)
     - at least 3.6
     - 5.083
     - 4.056
     - 6.265
     - 4.328
     - 5.920
     - 5.263
     - 4.693
   * - overlap_min_pct (band_overlap)
     - at least 8
     - 17.37
     - 13.05
     - 21.59
     - 21.41
     - **12.82**
     - **12.53**
     - 22.89
   * - trim_lsb_max_pct (trim_lsb)
     - at most 0.25
     - 0.1566
     - 0.0998
     - 0.1885
     - 0.1488
     - 0.1671
     - 0.1527
     - 0.1827
   * - trim_step_min_pct (trim_monotonic)
     - at least 0
     - 0.1440
     - 0.0901
     - 0.1771
     - 0.1319
     - 0.1574
     - 0.1418
     - 0.1647
   * - vce_max_v (ring_vce)
     - at most 1.6
     -
     -
     - 1.07
     - 1.067
     - 0.905
     - 0.927
     - 1.061
   * - band_n12, vctrl_n12 (V)
     -
     -
     -
     -
     - 7, 0.517
     - 3, 0.559
     - 3, 0.673
     - 6, 0.610
   * - kvco_ghz_per_v
     -
     -
     -
     -
     - 2.18
     - 2.27
     - 1.98
     - 2.47
   * - power_mw
     -
     -
     -
     -
     - 10.26
     - 12.22
     - 12.04
     - 11.88

Figures in bold are worse than at all three sign-off corners. For ring_vce only the largest of
the three corners is on record (1.07 V at fast, from the README's table of results). The
mos_ss_passives_bcs column comes from a second run with ngspice's rshunt set to 1e12, because
the operating points of four trim codes failed in the first run (below).

Every row is met at every crossing. range_low and band_overlap are tightest at the two
crossings that put bcs passives at 125 C, with ff or with ss transistors:

* range_low reads 2.156 GHz at fast_hot_low and 2.137 GHz at mos_ss_passives_bcs, against
  2.009 GHz at fast. The margin to 2.4 GHz falls from 391 to 244 MHz.
* band_overlap is smallest between bands 6 and 7 at both, 12.82% and 12.53% against 13.05% at
  slow.

Band 0 at the 0.6 V preset and trim 32 reads 2.616 GHz at fast_hot_low and 2.558 GHz at
mos_ss_passives_bcs, 1 ns after the operating point, where the ring still runs up to 1.4% slow.
The band search would count 69.8 and 68.2 there against the 64 of n = 8, and it sets cal_fail
at 70 counts or more in band 0. At fast_hot_low the search for n = 8 is therefore at the edge of
cal_fail, although the ring reaches 2.4 GHz in band 0 by vctrl. The model and logic benches were
not run at the crossings, since their band tables exist only for tt, slow and fast.

Operating point at mos_ss_passives_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ring run at mos_ss_passives_bcs lost four of its 99 runs, all in the trim sweep of
band 3 at 0.6 V (trim 4, 11, 27 and 62). Their operating points did not converge in gmin
stepping, source stepping or the transient operating point, with the matrix singular at nodes
of the bias block (internal HBT nodes of its core and vpre). Each of those runs kept the
frequency of the code before, and signoff voided the whole run (764 CPU s). A copy of the deck
that runs only trim 4 fails in the same way in 9 CPU s, and passes with
``.option rshunt=1e12``. Raising itl1 to 500, or the gmin and source steps to 50, does not
help.

The second run used a configuration that includes the crossings file and adds only

.. code-block:: toml

   [spice]
   options = "rshunt=1e12"

with ``signoff sim CONFIG ring --corner mos_ss_passives_bcs``. In the 95 runs that both
completed, its frequencies agree with the first run's within 9 ppm and its VCE within 0.03 mV,
so the 1 pS shunt on every node does not move the figures. The ring bench now sets the same shunt itself, so ``make crossings`` runs there (failure note
"Ring bench operating point at ss with bcs passives"). The figures above were taken before that
change and were not taken again with it.

Ring drift
----------

.. list-table:: ring_drift bench, hot against cold in percent (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - drift_max_pct (at most 7, own)
     - 2.89
     - 2.80
     - 3.19
     - 2.80
     - 4.71
     - 4.19
     - 1.44
   * - band 0
     - +2.89
     - +2.80
     - +3.19
     - +2.80
     - +4.71
     - +4.19
     - +1.44
   * - band 7
     - -2.10
     - -2.60
     - -1.72
     - -2.60
     - -2.31
     - -3.77
     - -0.15
   * - nearest 3.6 GHz (band)
     - +0.06 (5)
     - -2.60 (7)
     - +0.67 (3)
     - -2.60 (7)
     - +1.02 (3)
     - -0.60 (3)
     - +0.55 (6)

The bench sets -40 C and 125 C itself, so a corner's own temperature does not enter it, and
slow_cold gives exactly the figures of slow. fast_hot_low differs from fast only in its supplies,
and the 1.14 V and 2.375 V take band 0's rise from 3.19 to 4.71%. The bcs passives at ss take
it to 4.19%. The row (own, at most 7%) holds at every crossing.

Bias start-up and bias outputs
------------------------------

.. list-table:: bias_ramp and bias benches (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - startup_ns after a 1 ns ramp (at most 100, own)
     - 46.2
     - 56.3
     - 34.0
     - 44.5
     - 45.1
     - 49.9
     - 46.3
   * - ib_ring_ua
     - 19.98
     - 17.94
     - 22.28
     - 18.37
     - 21.69
     - 22.04
     - 18.18
   * - vpre_v
     - 0.5999
     - 0.6035
     - 0.5975
     - 0.6008
     - 0.5981
     - 0.6076
     - 0.5948
   * - vwin_lo_v
     - 0.4499
     - 0.4528
     - 0.4478
     - 0.4506
     - 0.4485
     - 0.4557
     - 0.4461
   * - vwin_hi_v
     - 0.7499
     - 0.7541
     - 0.7471
     - 0.7510
     - 0.7476
     - 0.7596
     - 0.7434
   * - compliance_pct, 0.4 to 1.6 V
     - 0.12
     - 0.16
     - 0.10
     - 0.19
     - 0.14
     - 0.18
     - 0.10
   * - ib_off_na
     - 3.9
     - 5.7
     - 2.8
     - 3.1
     - 5.5
     - 5.4
     - 3.0
   * - startup_us after en (bias bench)
     - 0.055
     - 0.063
     - 0.038
     - 0.057
     - 0.047
     - 0.063
     - 0.046
   * - power_mw
     - 0.946
     - 0.847
     - 1.075
     - 0.779
     - 1.036
     - 1.034
     - 0.881

The currents at the crossings stay inside the corners' 17.9 to 22.3 uA. The references move
further at the mixed crossings (vwin_hi 0.743 to 0.760 V against 0.747 to 0.754 V at the
corners), which no row limits. The start-up row holds with at least 50 ns to spare.

Window comparator
-----------------

.. list-table:: vwin bench, ideal 0.45 V and 0.75 V references (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - hi trips rising, falling (V)
     - 0.7544, 0.7456
     - 0.7539, 0.7460
     - 0.7543, 0.7457
     - 0.7540, 0.7460
     - 0.7537, 0.7463
     - 0.7539, 0.7460
     - 0.7543, 0.7457
   * - lo trips falling, rising (V)
     - 0.4537, 0.4462
     - 0.4535, 0.4465
     - 0.4533, 0.4466
     - 0.4546, 0.4455
     - 0.4516, 0.4484
     - 0.4535, 0.4466
     - 0.4533, 0.4466
   * - hysteresis_mv, smaller and larger
     - 7.5, 8.8
     - 6.9, 7.9
     - 6.7, 8.5
     - 7.9, 9.1
     - 3.2, 7.4
     - 6.8, 7.9
     - 6.7, 8.5
   * - power_mw
     - 0.043
     - 0.038
     - 0.048
     - 0.037
     - 0.043
     - 0.038
     - 0.048

The thresholds stay within 5 mV of their references everywhere. The lo comparator's hysteresis
falls to 3.2 mV at fast_hot_low, less than half of its value at the corners. No row holds the
hysteresis.

Divider chain (mmd)
-------------------

The mmd bench was run after the TSPC cells were reordered with the clocked pmos next to the
output (failure note "TSPC first stage shared its stack charge"), with
``signoff sim signoff/crossings/isarclk_crossings.toml mmd --corner X`` and at the sign-off
corners with their own conditions given as ``--at``, on a machine shared with other runs
(schematic). It holds a 1.8 GHz case and a 1.2 GHz case.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - glitches, n missed, offsets missed, fb4 errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - glitches at 1.2 GHz
     - 0
     - 0
     - **2**
     - 0
     - 0
     - 0
     - 0
   * - lv steady (V, max 1.32)
     - 1.404
     - 1.317
     - 1.480
     - 1.361
     - 1.277
     - 1.326
     - **1.482**
   * - lv overshoot (V, max 1.6)
     - 1.495
     - 1.469
     - 1.513
     - 1.373
     - 1.374
     - 1.424
     - **1.528**
   * - mo peak (V)
     - 0.80
     - 0.70
     - 0.87
     - 0.86
     - 0.70
     - 0.68
     - 0.88
   * - s peak (V)
     - 1.25
     - 1.18
     - 1.30
     - 1.19
     - 1.17
     - 1.18
     - 1.31
   * - CPU s
     - 806
     - 774
     - 901
     - 1,217
     - 707
     - 794
     - 968

Before the reorder, fast_hot_low gave 14 wrong periods of 91 at 1.8 GHz (n = 10 divided by 18
and n = 11 by 15). After it every ratio and fb/4 are right at every crossing. The run at tt and
125 C (857 CPU s) also gave no error. The chain rows at fast_hot_low stay in CI as twins on the
fast corner (chain_glitches_hot_low, chain_ratios_hot_low, chain_fb4_hot_low and
chain_ratios_low_hot_low). mos_ff_passives_wcs is the worst point of chain_lv_steady and
chain_lv_overshoot by 2 and 15 mV. Both rows judge the fast corner at 1.26 V, which differs
only in its passives and temperature, and chain_lv_steady stands in signoff/pending.

PFD and charge pump (pfd_cp), PFD wide output (pfd_wide)
--------------------------------------------------------

Both were run after the preset buffer was cut off vctrl while pre is low (failure note "Preset
buffer leaked into vctrl while it was off"), with the pump code that the logic chooses for the corner's process,
nominal devices (``--samples 0``), schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pump code
     - pfd_cp, worst static error (ps)
     - pfd_wide, set at 3 ns and clear at 200 ps
   * - slow_cold
     - 9
     - +4.8
     - 1, 0
   * - fast_hot_low
     - 2
     - -16.8 (+15.5, -3.7 and -16.8 at 0.35, 0.6 and 0.85 V)
     - 1, 0
   * - mos_ss_passives_bcs
     - 9
     - +6.65
     - 1, 0
   * - mos_ff_passives_wcs
     - 2
     - +24.3
     - 1, 0

At the sign-off corners pfd_cp gave +20.25 ps at tt (nominal) and -20.2 to +31.1 ps over 30
samples at slow. The fast_hot_low zero-charge point, near -39 ps before the fix and outside the
sweep, is now bracketed. slow_cold needed a 10 GOhm shunt on every node of the two decks to find
its operating point (failure note "Pump benches found no
operating point at ss and -40 C"). The first three
crossings above ran before that shunt was added.

I/Q divider (iq)
----------------

The iq bench was run with the chain's first cell on the I pair and from zero supplies, with
``--samples 0`` (schematic), after the output buffers got their start-up clamp and the band
search its longer wait after a lower band and its rule against toggling between two bands
(failure note "I/Q bench search read band capacitors before they were in"). Only
mos_ff_passives_wcs ran with the toggling rule, which leaves the other searches' paths as they
were, since none of them stepped back to a band it had left.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring (GHz)
     - Phase error (deg)
     - Duty (%)
     - Largest VCE (V)
     - Buffer lv, peak and held (V)
   * - tt
     - 3.588
     - 0.008
     - 50.64
     - 1.187
     - 1.229, 1.198
   * - slow
     - 3.604
     - 0.023
     - 49.98 to 49.99
     - 1.165
     - 1.170, 1.132
   * - fast
     - 3.583
     - 0.003
     - 50.47
     - 1.212
     - 1.282, 1.259
   * - slow_cold
     - 3.586
     - 0.010
     - 50.91
     - 1.272
     - 1.204, 1.128
   * - mos_ss_passives_bcs
     - 3.614
     - 0.021
     - 50.19 to 50.20
     - 1.078
     - 1.168, 1.130
   * - mos_ff_passives_wcs
     - 3.602
     - 0.008
     - 50.57 to 50.58
     - 1.293
     - 1.282, 1.259
   * - fast_hot_low
     - 3.644
     - 0.012
     - 50.09
     - 1.040
     - 1.155, 1.134

At fast_hot_low the search used to read the ring 5 ns after switching band capacitors in, while
the band decoder's weak pull-up needs about 12 ns there to bring them in, so it ran through
bands 5, 2, 0, 1 and 2 and ended at 3.733 GHz with no figure. It now steps from band 5 to band
2 and trims vctrl. The largest VCE of the seven runs is 1.293 V at mos_ff_passives_wcs.

Second rank and pump code: mmd and pfd_cp again
-----------------------------------------------

The divider chain with cell 0's second rank of word flops and the present gate order, and the
pump with the logic's code, were run again at the four crossings with
``signoff sim -j 2 signoff/crossings/isarclk_crossings.toml pfd_cp mmd --corner
slow_cold,fast_hot_low,mos_ss_passives_bcs,mos_ff_passives_wcs --samples 0`` on commit 3b7e423
(schematic; the mmd bench holds no ring). The mmd bench also ran its 125 C, 1.14 V and 2.375 V
twin at each crossing. The run took 97 minutes of wall time and 10,803 CPU s on a machine
shared with about eight other simulations.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - chain_glitches, chain_ratios, chain_offsets, chain_fb4
     - 0
     - 0
     - 0
     - 0
   * - chain_ratios_low, chain_glitches_low (1.2 GHz)
     - 0
     - 0
     - 0
     - 0
   * - chain_lv_steady (V)
     - **1.338**
     - 1.274
     - 1.297
     - **1.452**
   * - chain_lv_overshoot (V)
     - 1.365
     - 1.366
     - 1.423
     - 1.526
   * - chain_switch_gate_voltage (V)
     - 1.195
     - 1.175
     - 1.182
     - 1.306
   * - chain_modout_voltage (V)
     - 0.856
     - 0.698
     - 0.682
     - 0.876
   * - mmd power (mW)
     - 2.77
     - 4.23
     - 3.58
     - 4.25
   * - CPU s
     - 1,810
     - 1,157
     - 1,379
     - 1,523
   * - static_phase_error (ps, pfd_cp, nominal)
     - 4.8
     - -16.7
     - 6.7
     - 24.4
   * - pump code
     - 9
     - 2
     - 9
     - 2

Every divider row is met at every crossing and at every twin except chain_lv_steady, which
misses its 1.32 V at slow_cold (1.338 V) and mos_ff_passives_wcs (1.452 V) as it does at tt and
fast (signoff/pending). The twins at 125 C and low supplies gave 1.264 to 1.317 V. The pump's
offset stays within its 50 ps at every crossing. The ring, ring_drift and iq benches were not
run again at the crossings on the extracted ring stage.

Chain start after a hold (mmd_hold)
-----------------------------------

The mmd_hold bench (doc/divider_chain.rst) was run on the chain with cell 3's modin tied high with
``signoff sim signoff/crossings/isarclk_crossings.toml mmd_hold --corner
slow_cold,fast_hot_low,mos_ss_passives_bcs,mos_ff_passives_wcs`` (schematic). signoff also ran each
crossing's transistors and passives at 125 C, 1.26 V and 2.625 V, the conditions of the bench's twin
rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Word at the start
     - First fb edge after the start
     - period_errors, fb4_errors
     - CPU s
   * - slow_cold
     - 0xff
     - 22.45 ns
     - 0, 0
     - 333
   * - fast_hot_low
     - 0
     - 20.49 ns
     - 0, 0
     - 335
   * - mos_ss_passives_bcs
     - 0xff
     - 19.79 ns
     - 0, 0
     - 276
   * - mos_ff_passives_wcs
     - 0xff
     - 15.65 ns
     - 0, 0
     - 387
   * - ss, wcs, 125 C, 1.26 V, 2.625 V
     - 0xff
     - 17.51 ns
     - 0, 0
     - 297
   * - ff, bcs, 125 C, 1.26 V, 2.625 V
     - 0
     - 18.84 ns
     - 0, 0
     - 319
   * - ss, bcs, 125 C, 1.26 V, 2.625 V
     - 0xff
     - 19.73 ns
     - 0, 0
     - 283
   * - ff, wcs, 125 C, 1.26 V, 2.625 V
     - 0
     - 15.58 ns
     - 0, 0
     - 317

Wherever ff transistors sit at 125 C the retiming flops hold word 0 when the input starts, and the
chain gives its first fb edge within 21 ns and the requested ratio from the fourth edge on.

Rows at the crossings in CI
---------------------------

range_low and band_overlap are worse at fast_hot_low and mos_ss_passives_bcs than at any
sign-off corner, and both are carried by the ring bench alone. fast_hot_low is the fast corner
at 125 C, 1.14 V and 2.375 V, so one extra ring run at fast would carry both rows in CI
(``signoff sim signoff/isarclk.toml ring --corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375``
gave the fast_hot_low run's list of 99 frequencies and VCE exactly, in 647 CPU s). Such a run
costs 650 to 750 CPU s and 11 to 25 minutes of wall time. It is in the configuration as the twin
rows range_low_hot_low and band_overlap_hot_low (signoff/isarclk.toml), on the fast corner with
``at = {temp = 125, vdd = 1.14, vcc = 2.375}``.
mos_ss_passives_bcs pairs ss transistors with bcs passives, which no sign-off corner does, so
no row at a sign-off corner can carry it.

The short benches carry no locked row. Of their own rows, bias_startup keeps more margin at the
crossings than at slow, and ring_drift reads up to 4.71% at fast_hot_low, 2.3 points inside its
7%. These rows got no twins.

Run times
---------

.. list-table:: CPU s of each run (user and system time of signoff sim and its ngspice run)
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - ring
     -
     -
     -
     - not recorded (34.7 min of wall time)
     - 743
     - 764 (failed), 794
     - 1,525
   * - ring at fast, 125 C, 1.14 V, 2.375 V
     -
     -
     - 647
     -
     -
     -
     -
   * - ring_drift
     - 104
     - 91
     - 119
     - 85
     - 96
     - 124
     - 80
   * - bias_ramp
     - 4.9
     - 5.8
     - 5.7
     - 5.1
     - 4.8
     - 5.0
     - 5.2
   * - bias
     - 3.6
     - 4.0
     - 4.2
     - 3.6
     - 3.2
     - 4.1
     - 4.6
   * - vwin
     - 4.5
     - 4.2
     - 3.7
     - 4.3
     - 4.2
     - 3.9
     - 4.1

The ring runs shared the machine with a CI run until 19:50 UTC and with one other run of ours
after it.
