Quadrature phase margin under mismatch
======================================

The iq bench (ring-driven I/Q divider with its loads and the four output buffers, 30 mismatch
samples at tt) gave 3.90 degrees at worst against the 4 degree limit of iq_phase. Adding the
ring's band temperature units and the new trim DAC added devices ahead of the divider in the
deck, so every later instance drew other mismatch values from the same seeds. With the circuit
of the divider and buffers unchanged, the clean-clone CI run then gave 0.54 to 4.83 degrees,
with samples 10, 22 and 7 at 4.83, 4.12 and 4.04. The design's margin was within the spread of
one set of draws.

Which mismatch sets it
----------------------

We reran the 30 sample decks of that CI run by hand with one library section switched to its
nominal model at a time (schematic). The worst of 30 and its seeds:

.. list-table::
   :header-rows: 1

   * - Mismatch left out
     - Worst of 30
   * - none (CI run)
     - 4.83
   * - rppd
     - 5.34
   * - npn13G2
     - 4.07
   * - sg13_hv MOS
     - 4.52
   * - sg13_lv MOS
     - 2.84
   * - all MOS
     - 2.70

So the lv devices set it, and the buffers are the only lv devices in the signal path.

Attempts
--------

Each attempt is ``signoff sim signoff/isarclk.toml iq --corner tt`` (30 samples, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - iq_phase (worst of 30)
     - duty, lowest and highest
   * - 1: buffer output driver, its balance copy and the cross-coupled pair at 0.2 um, 1.5 times wider
     - 3.995
     - 47.37 to 48.30%
   * - 2: as 1, with the output pmos 1.75 times the nmos to centre the duty
     - 4.025 (1 outside)
     - 48.36 to 49.29%
   * - 3: as 2, with the first stage at 0.26 um, 1.33 times wider
     - 4.179 (2 outside)
     - 48.26 to 49.14%

None gave margin. Attempt 1 meets the row by 0.005 degrees while moving the duty 2% off
centre, so the buffers keep their former sizes. The sample that sets the worst case moved from
one attempt to the next, which points at the buffers' first two stages together rather than at
one device. A quadrature margin needs a buffer redesign (larger first and second stages with
coupling capacitors scaled to keep the gate swing, or a duty and phase correction loop), which
was not done here. iq_phase stays in ``signoff/pending`` with its best figure of 4.83 degrees.
