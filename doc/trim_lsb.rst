Trim LSB
========

The tail trim of ring_trim adds binary-weighted PMOS units of about 0.2 uA, mirrored from
the ring's bias current, to the control current ictl. One code moves the ring by a fixed
current, so the relative step falls as ictl rises, from band to band and along vctrl.

Three benches have given three trim LSBs on the schematic at tt in the band nearest
3.6 GHz (band 5) with vctrl at 0.6 V:

.. list-table::
   :header-rows: 1

   * - Bench
     - How the step is taken
     - LSB
   * - ring
     - every code from its own operating point, over 1 to 2 ns after it, ideal 20 uA bias
     - 0.1298% largest (0 to 1), 0.1184% smallest (62 to 63), 0.124% mean over 0 to 63
   * - blocks
     - codes 0, 31, 32 and 63 from operating points with the ring's HBTs held at their heated
       temperature, real bias block, ring loaded by the I/Q divider, chain input and buffers
     - 0.118% mean over 0 to 63, 0.114% from 31 to 32
   * - loop
     - trim moved in the running ring, 50 ring cycles counted from 4 ns after the move
     - 0.091%

The ring bench prints its largest step (trim_lsb_max_pct), and that figure (0.137% in an
earlier run) is the one the README and the whole-loop bench took as the LSB. That figure was
inflated by a count window that shifted by one period between neighbouring codes (failure
note "Ring trim steps read over shifted windows"). Read over the same span, the steps fall
smoothly from the lowest code to the highest. The mean step is 0.124%. The remaining 5% to
the blocks bench lies in what the two benches set up
differently (bias block, heated HBTs, loads), which we have not separated.

Why the loop reads low
----------------------

The ring does not settle within the loop bench's count window after a trim move. We ran the
move of the loop bench in a running ring (benches/blocks_ring.sp, pass 3, through
``blocks.trim_step`` at tt, band 5, 0.6 V, trim 32 to 12 at 20 ns, run to 40 ns):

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
settled ends it gives 0.118%, the blocks bench's mean step. The loop's 0.091% is therefore an
artefact of the count window, not a fault of the trim DAC.

The slow vlat node also follows every vctrl change, so the ring's frequency answers ictl with
a fast part and a part that lags by about 5 ns. At a 3 MHz loop bandwidth this costs a few
degrees of phase at most.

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

What follows
------------

* The model and the drift tracker take ring_trim_step_b{B} from the blocks bench (0.118% in
  band 5 at tt).
* A trim LSB measured in the whole loop needs a count that starts at least 20 ns after the
  move, or else the table's value.
* The drift tracker moves one code at a time and waits far longer than 20 ns between moves,
  so the slow approach does not disturb it.
* The model may add the 5 ns lag of vlat to the ring's answer to vctrl.
