Trim unit copied from the control current or the latch diode
=============================================================

The trim DAC's 0.2 uA unit was flat, and the ring bench read a mean step of
0.102% at slow (band 7) and 0.124% at tt (band 5), and an earlier run read 0.135% at
fast (band 3). A unit that scales
with the ring's own currents was meant to close that gap. Two references
failed before the one now in ring_trim. Both were sized on DC runs of
ring_trim and the V-to-I alone (vctrl 0.35, 0.6 and 0.85 V, every code), and
their ring steps were estimated from the flat unit's ring bench steps scaled
by the DC step in ictl. Neither went through the ring bench.

Copy of the ictl diode
----------------------

A unit of ictl / 900 (an nmos copy of the ictl diode at 1:6 into a
150-unit pmos diode) gave steps even within 7% and a positive feedback of
under 4%. It widened the spread between corners, though: estimated mean steps
of 0.135% at slow and 0.201% at fast. At 0.6 V the ictl diode carries 243 uA
at slow and 275 uA at fast (DC), only 13% apart, while the ring's step per
microampere of ictl differs by 28% (0.51%/uA in band 7 at slow, 0.65%/uA in
band 3 at fast, flat-unit ring bench). The spread lies in the ring, and ictl
is larger at fast, so a unit that follows ictl grows where the ring is
already most sensitive.

Copy of the latch diode
-----------------------

The latch tail (1.02 mA less the signal tail) is smaller where the ring is
more sensitive, so a unit of the vlat diode current / 64 follows the right
way. Its steps in ictl fell by 26% from code 0 to 63 (0.325 to 0.241 uA at
tt and 0.6 V). xnl takes a sixth of ictl out of the vlat diode, so every code
that adds to ictl shrinks the next unit, and the sink that keeps mid-code at
its old current turns the loop's gain from +8% at code 0 to -8% at code 63.
With the ring's own fall of 9% the estimate gave a largest step of 0.208%
at fast and only 4.18% over the 31 codes above mid-code at slow.

Fix
---

The reference now adds back what the DAC took from the latch diode. Every bit
drives a replica source into rcopy, and a sixth of that is pulled from the
unit's diode beside the copy of the vlat diode. The unit then follows the
latch current as it was before the DAC's share, and does not move with the
code. The DC steps are even within 2.5%, except the carry into bit 5,
which reads 5% low at slow and 0.35 V. The ring bench gives mean steps of 0.143% (slow),
0.165% (tt) and 0.172% (fast), and its figures are in the note "Trim LSB".
