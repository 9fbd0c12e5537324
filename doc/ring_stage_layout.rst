Ring stage layout
=================

The ring stage is the one drawn block of the IP. ``layout/ring_stage.py``
draws it with the KLayout database (``make layout`` writes
``build/gds/ring_stage.gds``, which is never committed), and every bench
that holds the ring simulates its extraction in all four positions.

.. image:: plots/ring_stage_layout.png

Floorplan
---------

The cell is 55.6 um wide and about 39 um high. It is mirrored about a
vertical axis, with outp on the left and outn on the right.

* The core sits in the middle, from the top: the two rppd loads, the
  signal pair (collectors up), the signal tail, the latch tail and the
  cross-coupled pair (collectors down). The tails lie between the pairs, so
  es and el reach their tails on short Metal3 straps at the axis.
* The two HBTs of each pair are the kit's npn13G2 cell from
  ``sg13g2_pr.gds``, 8 um apart about the axis. Their emitters are joined
  by a Metal2 bar across the axis.
* Each tail is one 17-finger sg13_hv_nmos of 2/1 um fingers, with its
  drains strapped on Metal2 towards its pair and its sources on Metal2
  towards the other tail. A poly bar beyond the drains carries the gate.
* outp and outn run on Metal3 trunks at 15.3 um from the axis, under
  TopMetal1 trunks of the same nets, which take the top plates of the band
  capacitors.
* The eight capacitors of each output stand in a column outside its trunk,
  mirrored on the other side, and each band switch sits outside its
  capacitor with its drain towards the plate and its source and substrate
  tap towards the edge. Metal5 takes the bottom plate out to a via stack on
  the switch drain.
* The select lines sel1 to sel7 run across the cell on Metal4 from the left
  switch to the right one. They are labelled at the left switch.
* ictl and vlat run the whole height on Metal3 at 12.5 um from the axis, one
  beside each output, so each output has one quiet line as a neighbour. The
  inputs come in on Metal3 at 10 um from the axis, the outputs and ictl
  leave at the top edge and vlat at the bottom edge. vcc and vss are Metal2
  rails with substrate taps along vss.

The cross-coupled bases cross the axis on Metal2 at two heights, which is
the one departure from the mirror image.

Where the capacitance went
--------------------------

Magic's capacitance-only extraction (``signoff run signoff/ring_stage.toml``,
pex) puts 131 fF of wiring in the cell. On the ring's own nets it gives:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Schematic estimate before (fF)
   * - outp, outn
     - 18.8, 18.5
     - 12 each, with 60 um of route
   * - es, el
     - 8.2, 8.2
     - 1.5 each
   * - ictl, vlat
     - 15.9, 16.0
     - 1 each
   * - cp1 to cp7 (bottom plates)
     - 2.8 to 4.4
     - 1 each

About half of each output's capacitance is to vss (10.3 and 10.1 fF), and
most of the rest is coupling to the capacitor bottom plates it passes
(0.4 to 0.7 fF each), to the tail lines and across to the other output
(1.4 fF). The two outputs differ by 0.29 fF (1.6%), from the crossing of the
cross-coupled bases.

The route between stages is not inside the cell, so its estimate lives in
the leaf ``ip/ring_route.sp``: 6 fF on each stage output (about 60 um with
the stages two by two) and 12 fF on each of ictl and vlat. The ring level
still holds only instances.

To hold the top band with the extra load, the fixed load capacitor went
from 28 fF (4.32 um) to 20.5 fF (3.7 um). The band capacitors were not
changed. A four-stage ring of the band 7 deck at slow and 0.85 V, with the
extracted stage and the fixed capacitor as the only change, ran at
3.542 GHz with 4.32 um, 4.084 GHz with 3.3 um and 4.327 GHz with 2.83 um
(ngspice runs of the ring bench's slow deck, 18 ns after start).

Schematic against extracted
---------------------------

The block measurement of the model bench (benches/blocks.py, ring at 0.6 V and trim 32 after
its heating run) gives the frequency of each band. The schematic column is the committed band
table before the stage was drawn (schematic with wire estimates and the 28 fF fixed load), and
the extracted column is the table recorded on the extracted stage with the 20.5 fF fixed load
and the route leaf. Both come from ``signoff sim signoff/isarclk.toml model --corner X``.

.. list-table::
   :header-rows: 1

   * - Band
     - tt schematic (GHz)
     - tt extracted (GHz)
     - slow schematic (GHz)
     - slow extracted (GHz)
     - fast schematic (GHz)
     - fast extracted (GHz)
   * - 0
     - 2.083
     - 1.949
     - 1.764
     - 1.674
     - 2.478
     - 2.283
   * - 1
     - 2.463
     - 2.264
     - 2.043
     - 1.918
     - 2.966
     - 2.668
   * - 2
     - 2.727
     - 2.500
     - 2.261
     - 2.123
     - 3.283
     - 2.934
   * - 3
     - 3.024
     - 2.765
     - 2.499
     - 2.348
     - 3.645
     - 3.237
   * - 4
     - 3.357
     - 3.065
     - 2.773
     - 2.610
     - 4.042
     - 3.567
   * - 5
     - 3.722
     - 3.398
     - 3.061
     - 2.889
     - 4.489
     - 3.945
   * - 6
     - 4.126
     - 3.772
     - 3.361
     - 3.184
     - 5.009
     - 4.391
   * - 7
     - 4.564
     - 4.183
     - 3.700
     - 3.515
     - 5.556
     - 4.868

The extracted stage runs 5.0 to 12.4% slower in the same band, the most in the top bands at
fast, where the wiring is the largest share of the load. The band that meets 3.6 GHz at the
preset moves from 5 to 6 at tt and from 3 to 4 at fast, and stays 7 at slow, so the pump
code table was generated again from the new tables (doc/pump_code.rst).

Sign-off of the drawn stage
---------------------------

``signoff run signoff/ring_stage.toml`` checks the stage alone: zero errors in the kit's
KLayout DRC deck, an LVS match against ``ip/ring_stage.sp``, the capacitance-only extraction,
and the row stage_fmax from ``benches/stage.sp``. That bench closes four extracted stages as a
ring with every band capacitor switched out, 1 mA of tail current on each signal pair and
none on the latch pairs, and holds no route between the stages. In a run of that command on
this tree it gave 6.83 GHz at tt, 5.55 GHz at slow and 8.30 GHz at fast against 3.6 GHz, and
the planted fault tests/faults/ring_stage_switch_via.patch (the via stack of band capacitor
4's switches left out) was caught by lvs. The run ended SIGNOFF PASS.
