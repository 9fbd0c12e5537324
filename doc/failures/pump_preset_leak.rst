Preset buffer leaked into vctrl while it was off
================================================

With pre low, the preset buffer's tail switch was open and xpre_off held
pren at vdd, which was meant to leave nothing connected to vctrl. But with
pren at vdd, xpre_n1 worked as a source follower and held pret near 0.58 V.
xpre_n2 has its gate and drain on vctrl, so it ran at zero gate drive
between vctrl and pret and passed its subthreshold current in whichever
direction pret lay. xpre_pl2 added its own zero-gate leakage from vdd. The
cp_dc bench (pump off, vctrl held) read these currents into vctrl:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.35 V
     - 0.6 V
     - 0.85 V
   * - ff, 1.14 V, 125 C
     - +294 nA
     - +66 nA
     - -55 nA
   * - ss, 1.14 V, 125 C
     - +29 nA
     - +8 nA
     - -0.5 nA

Of the 294 nA, xpre_n2 carried 277 nA and xpre_pl2 17 nA. At a 150 MHz
reference this is about 2 fC a cycle, which the pump has to cancel with a
phase offset. It moved the zero-charge point at fast_hot_low to about
-39 ps (doc/failures/pfd_cp_sweep_bracket.rst).

Each input device now has its own source switch (xpre_s1, xpre_s2) with
pret pulled to vdd while pre is low. xpre_s2 then has its gate at least
0.35 V below both ends. The mirror output reaches vctrl through a pmos
switch (xpre_son) whose inner end is pulled to vss, so that switch sees its
gate 0.29 V or more above its source. The same bench then reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.35 V
     - 0.6 V
     - 0.85 V
   * - ff, 1.14 V, 125 C
     - +1.97 nA
     - +1.24 nA
     - +0.49 nA
   * - ss, 1.14 V, 125 C
     - +1.52 nA
     - +1.04 nA
     - +0.56 nA

What is left flows into vctrl through the drains of the two pmos switches
there, and it scales with their width (about 0.09 nA per micron at 125 C,
nearly the same at ss and ff, so it is the drain junction and not the
channel). xpre_son gives 1.48 nA of it and the pump's own up switch
0.37 nA. A narrower xpre_son leaks less, but at 4 um it lowered the preset
level by 4.6 mV at slow, so it is as wide as xpre_pl2.

The source switches degenerate the input pair a little. The preset's
output resistance rose from 1008 to 1068 ohm at slow (674 to 712 ohm at tt,
511 to 540 ohm at fast) and its level fell by 1 to 2 mV (0.5897 to
0.5880 V at slow with vpre at 0.6 V). Settling from 0.35 V into the filter
lags by 1.1 to 2.4 mV after 600 ns, and the step at release is within
1.3 mV of the old one. These figures come from cp_dc and a hand-run transient of the
schematic pump and filter.
