Trim LSB
========

The tail trim of ring_trim is bipolar about mid-code. Code 32 adds a flat 6.4 uA to the
control current ictl, 32 units of 0.2 uA mirrored from the ring's bias current, which is
what the earlier flat DAC added there, so the bands at trim 32 stay where they were. A code
C adds (C - 32) units on top, each 1/73 of the latch diode current (vlat), about 0.26 uA at
tt and 0.6 V. Bits 0 to 5 switch 1 to 32 units into ictl, and an always-on sink of 32 units
takes them back out at mid-code.

The unit follows the latch tail because the ring's step per microampere of ictl grows as the
latch tail shrinks. With the flat unit the ring bench read a mean step of 0.102% at slow
(band 7), 0.124% at tt (band 5) and, in an earlier run, 0.135% at fast (band 3), while ictl
at 0.6 V differs by only 13% between slow and fast. A unit copied from ictl therefore widens
the spread, and a unit copied from the vlat diode alone falls with every code. The vlat copy
is corrected by a replica of the switched bits, a sixth of which goes back into the unit's
reference, as xnl takes a sixth of ictl out of the vlat diode. The unit then follows the
latch current as it was before the DAC's share and does not move with the code (failure note
"Trim unit copied from the control current or the latch diode").

The ring bench (``signoff sim signoff/isarclk.toml ring --corner X``, schematic) with the
flat 0.2 uA unit and with the latch unit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, flat
     - tt, latch
     - slow, flat
     - slow, latch
     - fast, latch
   * - trim_lsb_max_pct
     - 0.1298
     - 0.1723
     - 0.1068
     - 0.1501
     - 0.1768
   * - trim_step_min_pct
     - 0.1185
     - 0.1573
     - 0.0969
     - 0.1353
     - 0.1665
   * - mean step, codes 0 to 63
     - 0.1239
     - 0.1648
     - 0.1017
     - 0.1431
     - 0.1719
   * - trim 63 over trim 32
     - 3.82%
     - 5.12%
     - 3.12%
     - 4.42%
     - 5.38%
   * - trim 32 in the trim band
     - 3.6088 GHz
     - 3.6079 GHz
     - 3.3614 GHz
     - 3.3604 GHz
     - 3.6869 GHz

The fast corner was not run with the flat unit in this tree. Every point of the band sweep
at tt moved by -0.02 to -0.05%, and at slow by -0.03 to -0.07%. The steps fall by 5 to 9%
from code 0 to code 63, which is the ring's own curvature, and the carry into bit 5 reads 3
to 4% below its neighbours.

ring_trim alone, with the V-to-I on ictl and every code from its operating point (DC, vctrl
0.35, 0.6 and 0.85 V), gives steps in ictl even within 2.5% of their mean, except the carry
into bit 5, which reads up to 5% low at slow and 0.35 V. The current at code 32 lies within
0.08 uA of the flat DAC's at tt, slow, fast and at ss and -40 C. A transient through codes
0, 63, 0, 21, 42, 21, 31, 32 and 31 at vdd 1.14 and 1.26 V against vcc 2.625 and 2.375 V,
at ss and ff, -40 and 125 C, sets every bit and lands every code on its DC current. After a
full-scale move ictl settles within 0.7 uA of its final value in 30 ns and within 0.03 uA in
100 ns (the flat DAC within 0.14 uA in 30 ns), because the unit's reference follows vlat and
the replica.

Three benches have given three trim LSBs on the schematic at tt in the band nearest
3.6 GHz (band 5) with vctrl at 0.6 V. The blocks and loop rows were taken with the flat
0.2 uA unit:

.. list-table::
   :header-rows: 1

   * - Bench
     - How the step is taken
     - LSB
   * - ring
     - every code from its own operating point, over 1 to 2 ns after it, ideal 20 uA bias
     - 0.1723% largest (0 to 1), 0.1573% smallest, 0.1648% mean over 0 to 63 (0.1298%,
       0.1185% and 0.1239% with the flat unit)
   * - blocks
     - codes 0, 31, 32 and 63 from operating points with the ring's HBTs held at their heated
       temperature, real bias block, ring loaded by the I/Q divider, chain input and buffers
     - 0.118% mean over 0 to 63, 0.114% from 31 to 32
   * - loop
     - trim moved in the running ring, 50 ring cycles counted from 4 ns after the move
     - 0.091%

The ring bench prints its largest step (trim_lsb_max_pct), and the README and the whole-loop
bench take that figure as the LSB. The steps are read over the same span after each
operating point (failure note "Ring trim steps read over shifted windows"). With the flat
unit the blocks bench read 5% below the ring bench, which lies in what the two benches set
up differently (bias block, heated HBTs, loads) and which we have not separated.

Why the loop reads low
----------------------

The runs of this section were made with the flat 0.2 uA unit. The ring does not settle
within the loop bench's count window after a trim move. We ran the move of the loop bench in
a running ring (benches/blocks_ring.sp, pass 3, through ``blocks.trim_step`` at tt, band 5,
0.6 V, trim 32 to 12 at 20 ns, run to 40 ns):

.. list-table::
   :header-rows: 1

   * - Time after the move
     - Ring frequency
   * - 16 to 20 ns before it
     - 3.7225 GHz (3.7250 GHz extrapolated)
   * - 0 to 1 ns
     - 3.773 GHz, up although the code went down
   * - 4 to 18 ns, the loop bench's count
     - 3.6574 GHz
   * - 17 to 20 ns
     - 3.6413 GHz (3.6381 GHz extrapolated)

Turning the DAC switches off first kicks ictl up through their gate capacitance, and the
frequency then falls towards its new value with a time constant of about 5 ns. The same run
with the internal nodes written shows where the time goes:

.. list-table::
   :header-rows: 1

   * - Node
     - 1 ns before the move
     - 4 ns after
     - 19 ns after
   * - ictl
     - 1.2317 V
     - 1.2271 V
     - 1.2268 V
   * - vlat
     - 1.0069 V
     - 1.0076 V
     - 1.0135 V
   * - signal pair HBT, temperature rise
     - 2.86 K
     - 2.87 K
     - 2.85 K

ictl is in place within 2 ns. vlat, the latch-tail reference of ring_trim, is a single diode
unit driving the gates of 68 tail units, and it takes the 5 ns. The HBT temperatures hardly
move. Counted as the loop bench counts, the step gives 0.088% a code. Taken between the
settled ends it gives 0.118%, the blocks bench's mean step. The loop's 0.091% is therefore
an artefact of the count window, not a fault of the trim DAC.

The slow vlat node also follows every vctrl change, so the ring's frequency answers ictl
with a fast part and a part that lags by about 5 ns. At a 3 MHz loop bandwidth this costs a
few degrees of phase at most.

A similar slow approach follows every start from an operating point, even with the ring's
HBTs held at heated temperatures. There vlat starts at its DC value, which lies about 6 mV
above its average in the running ring, and the latch pair's temperature starts from the
heating run's codes. Runs of 30 ns from the operating point (pass 3 with no
step, tt) end faster than their start window by:

.. list-table::
   :header-rows: 1

   * - Band, vctrl
     - Settled over start
   * - 0, 0.35 V
     - 1.0144
   * - 5, 0.35 V
     - 1.0120
   * - 5, 0.6 V
     - 1.0097
   * - 5, 0.85 V
     - 1.0074
   * - 7, 0.85 V
     - 1.0061

The blocks bench therefore measures the ratio in the band nearest 3.6 GHz at 0.35 and 0.85 V
and scales its table by a ratio linear in vctrl (ring_settle_v350, ring_settle_v850). Trim
steps and the temperature coefficient are ratios of points taken alike, and are not scaled.

Block measurement at slow
-------------------------

The model bench at slow (``signoff sim signoff/isarclk.toml model --corner slow``, block
measurement on the schematic, then the model) with the flat unit and the latch unit:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, flat
     - slow, latch
   * - ring_trim_step_b6, b7
     - 0.1036%, 0.0926%
     - 0.1372%, 0.1227%
   * - band 7, 0.6 V, trim 32, at 125 and -40 C
     - 3.4450, 3.9567 GHz
     - 3.4442, 4.0344 GHz
   * - ring_tc_cold_per_k
     - -9.00e-4
     - -1.04e-3
   * - ramp_error_ps, ramp_slips
     - 340.5, 0
     - 468.1, 0
   * - ramp end, trim and vctrl
     - 63, 0.993 V
     - 63, 1.016 V
   * - lock_time_us, bandwidth_mhz, ratio_glitches
     - 11.18, 2.10, 0
     - 11.22, 2.10, 0

The -40 C run of the block measurement found its operating point with both DACs, through
ngspice's transient operating point after gmin and source stepping failed. It reads the ring
2% faster with the latch unit, although ictl and vlat over its window agree with the flat
DAC's run within 0.03%. The difference lies in the signal pairs' thermal nodes that the
heating run hands on (failure note "Cold chord set by the heating run's pair imbalance").
With the flat unit's chord put into the latch unit's parameter file, the model reads 241.5
ps with no slip, the trim saturated and vctrl ending at 0.968 V (model, parameter file of
the slow run). The ramp at slow still misses 200 ps.

What follows
------------

* The model and the drift tracker take ring_trim_step_b{B} from the blocks bench.
* A trim LSB measured in the whole loop needs a count that starts at least 20 ns after the
  move, or else the table's value.
* The drift tracker moves one code at a time and waits far longer than 20 ns between moves,
  so neither the slow approach of vlat nor the unit's reference disturbs it.
* The model may add the 5 ns lag of vlat to the ring's answer to vctrl.
