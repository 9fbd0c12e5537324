Wire load estimate
==================

Until a block is drawn and extracted, its schematic carries an estimate of the
wiring capacitance on every signal net. The estimate is the kit's
``cparasitic`` element from the net to ``vss``, so it follows the capacitance
corner like a real wire.

The rule
--------

* A net inside a leaf gets 0.5 fF for each device terminal on it, and at
  least 1 fF. This stands for about 5 um of minimum-width Metal1 or Metal2
  between neighbouring terminals at about 0.1 fF/um.
* Each output port of a leaf gets 5 fF more, for about 50 um of route to the
  next block.
* A net known to run further than 50 um (a ring stage output to the next
  stage, a bias line across the block) gets 0.1 fF/um of its estimated
  length instead, with the length written beside the element.
* The two nets of a differential pair run side by side, so they get the
  same route length. An unequal load on a clock pair moves its crossings,
  which the I/Q divider turns into quadrature error.
* Supply nets get no estimate.

The elements are named ``xw_<net>``. Hierarchy levels (``ring``, ``mmd``,
``isarclk_core``) hold only instances, so every estimate lives in a leaf and
disappears with it once the leaf's extracted netlist replaces the schematic.

The drawn ring stage
--------------------

The ring stage is drawn and extracted (doc/ring_stage_layout.rst), so its
schematic carries no estimate. The routes between the stages and the tail
lines across them are outside the drawn cell, and their estimate stands in
the leaf ``ip/ring_route.sp`` by the rule above (6 fF a stage output for
about 60 um, 12 fF on each of ictl and vlat for about 120 um).
