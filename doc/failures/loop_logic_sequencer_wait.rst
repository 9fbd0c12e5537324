Control logic too slow to release the transistor loop
=====================================================

The loop bench now runs the control logic (``rtl/``, unchanged) beside the
transistors through ngspice's d_cosim with Icarus (``simulation="ivlng"``).
The logic drives every pin of the IP through 1 kohm and reads the
reference, fb4, wide, hi and lo. Its sequencer waits 75 cycles of the
75 MHz logic clock for the bias (1 us) and 38 more in preset (0.5 us)
before it can release the loop. The transistor loop costs about 5 CPU s a
nanosecond once the ring runs, so those waits alone would add about
7,000 CPU s to a run whose preset settles in about 140 ns.

Fix
---

``benches/ctrl_host.sv`` wraps the logic for the bench. It resets the
logic at 0.1 ns and clocks it from a 2.5 GHz clock of its own for 230
edges, which takes the sequencer through its bias wait and into its last
preset cycle by 92 ns. The host then hands the logic clock to the
reference, which the bench holds low until it places its phase against
the running feedback. The first reference edge therefore releases the
loop (pre falls and cp_en rises about 0.2 ns after it), and every later
edge that the logic sees, including those that the lock detector counts,
is the IP's own. The host writes the band and trim override registers
during the fast cycles, so the codes that the band search and the drift
tracker would set stand from about 4 ns. The pump code comes from the
logic's own table (code 3 for band 5 at n = 12).

Settings that the hookup needs:

* d_cosim's output delay defaults to 1 ns and the bridges' to 1 ns. The
  bench sets 100 ps (about a kit flop's clock-to-output) and 1 ps.
* Any XSPICE device lowers trtol to 1 for the whole circuit, which would
  change the step control of every transistor. ``set xtrtol=7`` keeps the
  default of the runs without the logic.
* The image is compiled by ``benches/cosim.py`` from ``rtl/`` into the run
  folder on every run and is never committed.

The hookup was developed on a deck of the logic alone driving resistors
(band 5, trim 63, pump code 3, word 48, release at the first reference
edge) and then on the whole loop to 8 reference cycles after release
(``build/dev/logic_short``, schematic blocks with the extracted ring
stage, 1,254 CPU s and 32,434 accepted points to 175 ns). In that run
cp_en rose once, 0.16 ns after the first reference edge. The host itself
is tested in Icarus by ``tests/test_loop_logic.py``.

The split bench's ten cycles on transistors do not carry the logic yet.
Their release run starts from an .ic hand-over in lock, and the logic's
reset values (preset on, band and trim at their reset codes for the first
nanoseconds) would disturb the state that the hand-over gives.
