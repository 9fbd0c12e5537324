Crossings
=========

The sign-off corners pair slow transistors with the hot end and high-resistance passives, and
fast transistors with the cold end and low-resistance passives. The specification's ranges also
allow the crossings, so each block's shortest bench was run once at four more corners, outside
CI, with ``make crossings`` (signoff/crossings/isarclk_crossings.toml). Every figure is from the
schematic with no mismatch samples. These runs came before the ring's bands were respaced
(doc/failures/ring_band_corner_spread.rst) and before the pfd_cp sweep was shortened
(doc/failures/pfd_cp_preset_tail.rst); the iq and pfd_cp figures below have not been taken
again since.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd, vcc
     - Temperature
     - Resistors, capacitors, HBT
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

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - mos_ss_passives_bcs
     - mos_ff_passives_wcs
   * - pfd_wide
     - wide set at 3 ns, clear at 200 ps
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - bias_ramp
     - start-up after a 1 ns ramp (ns)
     - 46.0
     - 44.0
     - 46.6
     - 45.3
   * - vwin
     - hi and lo thresholds (V)
     - 0.754, 0.455
     - 0.754, 0.452
     - 0.754, 0.453
     - 0.754, 0.453
   * - pfd_cp
     - static phase error, worst of 0.35, 0.6 and 0.85 V (ps)
     - +4.2
     - -30.9
     - +3.7
     - +13.4
   * - iq
     - I/Q phase error (deg), duty (%)
     - no figure
     - 0.10, 49.9
     - 0.09, 50.2
     - 0.17, 50.3 to 50.4
   * - iq
     - largest VCE (V)
     - no figure
     - 1.05
     - 1.08
     - 1.28

The divider chain (mmd) fails at fast_hot_low: 14 divided periods of neither ratio out of 91,
two of the ratios 8 to 12 without a settled period and 32 of the 66 word-change offsets never
exercised. At the three other crossings it gives no glitch (0 of 92 periods), with the largest
sg13_lv voltage 1.37 to 1.53 V, mo at most 0.88 V and s at most 1.31 V. The cause at fast and
hot with 1.14 V has not been looked into yet, and the case stays listed. Every other block
that ran holds its rows at the crossings. The pump's static phase error at
fast_hot_low (-30.9 ps at 0.35 V) is the largest of the nominal runs and lies inside the 50 ps of
the slow-corner row, which is judged with mismatch.

What did not run or gave no figure:

- iq at slow_cold. The bench searches band and vctrl for 3.6 GHz in short runs, and at this
  corner the search ended at 3.42 GHz, outside the 3.5 to 3.7 GHz that its post script accepts,
  so the bench failed as it must. Whether the ring itself reaches 3.6 GHz at slow and cold was
  not run, because the ring bench was not run at the crossings.
- ring, at every crossing. Its run of 99 operating points costs 15 to 25 CPU minutes a corner and
  did not fit beside the sign-off runs. It stays listed as ``crossings`` in signoff/pending.

The crossings runs are ``build/crossings`` of ``make crossings``; the figures above come from
the same benches run in three batches on the frozen circuits (pfd_wide, bias_ramp and vwin; iq
and pfd_cp; mmd).
