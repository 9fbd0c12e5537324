I/Q phase error over 4 degrees at the slow corner
=================================================

The locked iq_phase, duty_low and duty_high rows run their mismatch samples at tt only. The
project's own rows iq_phase_slow, iq_phase_fast, duty_low_slow, duty_high_slow, duty_low_fast
and duty_high_fast now run 30 mismatch samples at slow and at fast on the divider and buffer
bench (benches/iq_mismatch.sp). That bench drives the I/Q divider, its chain-input and Q loads
and the four output buffers with their link loads through the ring's 370 Ohm loads, with the
ring's clock at 3.6 GHz as fitted to the nominal iq bench at the same corner
(benches/iq_clock_fit.py). It runs 30 ns from the operating point, about 45 CPU s a sample
against about 350 s for the iq bench, and it leaves out the ring's own mismatch.

On the circuit before the fix, ``signoff sim signoff/isarclk.toml iq_mismatch`` (schematic)
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_phase, worst of 30
     - Next worst
     - Duty
   * - slow
     - 4.187 deg (sample 21)
     - 3.540 deg
     - 49.37 to 50.50%
   * - fast
     - 3.609 deg (sample 21)
     -
     - 49.80 to 50.83%

A first version of the bench set its guesses of the operating point from vcc; one sample at
slow then found no operating point. The guesses are now fixed values, as in the study that
fitted the clock, and every sample runs.

Cause
-----

The delay spread of the four cml2cmos buffers sets most of the error (failure note
"Quadrature phase margin under mismatch"). A scratch bench held two buffers on one ideal
1.8 GHz CML source with the buffer's link load, and ran 50 mismatch samples of a buffer
variant at a time (branch explore/buffer-mismatch). Three times the sigma of the two buffers'
rising-edge delay difference, in degrees at 1.8 GHz, was 3.99 at tt, 4.35 at slow and 3.32 at
fast for the buffer as it was. Leaving the mismatch out of one group at a time showed that the
cross-coupled pair, the output driver and its balance copy, all at 0.13 um, carried as much of
the spread as either self-biased stage.

Attempts
--------

On the scratch bench (three sigma of the difference in degrees; duty of either buffer):

.. list-table::
   :header-rows: 1

   * - Buffer
     - tt
     - slow
     - fast
     - Duty at slow
   * - as it was
     - 3.99
     - 4.35
     - 3.32
     - 48.9 to 50.2%
   * - no cross-coupled pair, driver and balance at 6/12 um and 0.2 um (taken)
     - 2.74
     - 3.30
     - 2.32
     - 48.3 to 49.4%
   * - as taken, with every device twice as wide and the coupling capacitors doubled
     -
     - 3.41
     -
     - 53.1 to 55.1%
   * - an lv CML preamplifier, one self-biased stage and an AC-coupled self-biased driver
     - 2.73
     - 2.68
     -
     - 48.0 to 48.6%
   * - a preamplifier and one self-biased stage that drives the load
     - 1.75
     - 1.92
     - 1.33
     - 46.2 to 46.8%

Wider and longer devices slow the chain, and the longer delay takes back what the area gives.
The preamplifier variants switch at the differential input crossing and cut the spread most,
but their duty cycle sits 1.5 to 3.5 points under 50% at slow: the preamplifier's output rises
through its load resistor more slowly than it falls, so the self-biased stage after it, which
switches at the mean of that waveform, stays high for less than half the period. A driver with
a stronger or weaker pmos and a cross-coupled pair on either stage did not move it back. The
one that drives the load directly gives slow output edges that add to the spread of the link's
buf_4. With the preamplifier's AC-coupled driver (6/16 um), the nominal iq bench read a duty of
47.78% at slow and 48.39% at tt before any mismatch sample. None of them was
taken.

Fix
---

cml2cmos keeps its two AC-coupled self-biased stages. The cross-coupled pair is gone, and the
output driver and its balance copy are 6/12 um at 0.2 um instead of 4/6 um at 0.13 um. The same
cell serves the four outputs and the chain's input, as the plan has it.

Results
-------

``signoff sim signoff/isarclk.toml iq_mismatch`` on the fixed circuit (schematic, 30 samples a
corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_phase, worst of 30
     - Duty
   * - slow
     - 3.574 deg (sample 5)
     - 48.52 to 49.63%
   * - fast
     - 3.144 deg (sample 7)
     - 48.74 to 49.76%

The devices that changed also move the mismatch draws of every instance after the first buffer,
so a sample here is not the same draw as the sample of the same number before the fix. The
figures of the iq bench at tt are in the README, from the clean-clone CI run of this tree.
The mmd bench on the changed cell (``signoff sim signoff/isarclk.toml mmd``, schematic) gave the
same chain figures as before at tt, slow, fast and fast_hot_low: no glitch, missed ratio, missed
offset or fb/4 error at 1.8 and 1.2 GHz, chain_lv_steady 1.380, 1.317 and 1.457 V and
chain_lv_overshoot 1.501 V at fast (1.513 V before). The mmd_hold bench gave no period or fb/4
error at tt, slow, fast and at ff, 125 C, 1.26 V and 2.625 V. The chain's delays in the block
measurement moved, by 0.61% at tt (read_cell1_s), 2.57% at slow (iq_delay_s) and 12.2% at fast
(div4_delay_s, 262 to 234 ps), against the band_tables limit of 0.01%,
while the ring's band frequencies moved by at most 0.004%, so the committed band tables were
recorded again from
``signoff sim signoff/isarclk.toml model`` runs of this tree (benches/blocks.py --record).

The margin is about a tenth of the limit at slow, not the fifth that a mismatch figure should
carry. The preamplifier variants above would cut the buffers' share by another fifth at slow if
their duty cycle were centred; that was not done.
