Output buffer gates pulled above 2 V in the supply ramp
=======================================================

buffer_lv_overshoot read 2.04 V at tt, 1.97 V at slow and 2.09 V at fast against 1.6 V, at
the input gates ga and gb of all four output buffers. The iq bench raises both supplies from
zero in 1 ns. The divider's outputs follow vcc, since its tails are not biased yet, and the
400 fF coupling capacitors carry that step onto the gates. The 20 kOhm feedback resistors
follow with a time constant of about 8 ns, so the gates reached 1.97 V at the end of the ramp
and stayed above 1.6 V for about 4 ns. About 1 mA flows through each coupling capacitor during
the ramp, and whatever holds the gate down has to sink it.

Attempts
--------

The first four were run by hand on a copy of the iq deck cut to its first 12 ns, at tt and
without mismatch (schematic). The clamp devices are hv MOS or HBTs, so the lists of lv terminal
pairs in the iq and mmd benches did not change.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest lv voltage at tt
   * - 1: hv nmos (10/0.45 um) from each gate to its inverter output, its gate on a 200 fF and
       50 kOhm high-pass of vdd
     - 1.77 V
   * - 2: hv pmos (10/0.45 um) from each gate to its inverter output, its gate on a 50 kOhm and
       200 fF low-pass of vdd
     - 1.57 V
   * - 3: hv nmos (4/0.45 um) as in 1, its gate on a node driven by 24 fF from each input and
       held at vss by 100 kOhm
     - 1.61 V
   * - 4: npn13G2 from each gate to its inverter output, base on the node of attempt 3
     - 1.20 V

With vdd alone as its drive, attempt 1 had about 1 V of gate voltage, where the hv nmos carries
about 30 uA/um. Attempt 2 only just met the limit and held the gates above 1 V for 3 ns. In
attempt 3 the common-mode step gave the switch 1.4 V of gate drive, but the hv nmos carries
only about 90 uA/um there, so holding the 1 mA would take a 16 um device whose gate needs
100 fF pick-offs on the divider outputs. An HBT needs only a few microamperes of base current
for the same collector current, so the 24 fF pick-offs are enough.

Fix
---

Each buffer now has an npn13G2 from ga and from gb to vss. Both bases sit on one node (kick)
that is driven by 24 fF from each input and held at vss by 100 kOhm. The two inputs move in
opposite directions in operation, so kick sees only their common mode and stays at vss, where
the npn is off with zero base-emitter voltage. The clamp pulls the gates to about 0.1 V until
kick has decayed, about 5 ns after the ramp, and the feedback returns them to the trip point
by 10 ns. The emitter was moved from the inverter output (attempt 4) to vss, because with the
emitter on a1 the base-emitter junction would be reverse biased by the whole a1 swing in
operation. No static current is added.

Figures of ``signoff sim signoff/isarclk.toml iq --corner X --samples 0`` on this tree
(schematic, no mismatch), with the figures before the change in brackets. The largest lv
voltage is now across the balance inverter's pmos or at an output, near the supply. The band
search at fast took another path with the new bench schedule (failure note "I/Q bench search
read band capacitors before they were in"), which moved its ring frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - buffer_lv_overshoot (V)
     - buffer_lv_steady (V)
     - Ring (GHz)
     - Phase error (deg)
     - Duty (%)
     - Power (mW)
   * - tt
     - 1.229 (2.04)
     - 1.198
     - 3.588 (3.589)
     - 0.008 (0.010)
     - 50.64 (50.39 to 50.40)
     - 9.261 (9.234)
   * - slow
     - 1.170 (1.97)
     - 1.132
     - 3.604 (3.604)
     - 0.023 (0.025)
     - 49.98 to 49.99 (50.01)
     - 8.574
   * - fast
     - 1.282 (2.09)
     - 1.259
     - 3.583 (3.610)
     - 0.003 (0.004)
     - 50.47 (50.37)
     - 11.06

The extra capacitance on the gates moved the duty cycle by up to 0.25 points at tt and the
power by 0.3%. The figures before the change are those of the crossings runs and, for tt,
of the former deck and cell run by hand and read by the same post script. Power was not
recorded before the change at slow and fast.

With a 10 ns supply ramp the coupled current is ten times smaller. On the first 30 ns of the
iq deck run by hand at tt, the largest lv voltage of the buffers is 1.345 V without the clamp
and 1.295 V with it, where it sits on the second stage's gates. Slower ramps were not run.

The chain's own buffer has the same clamp. ``signoff sim signoff/isarclk.toml mmd --corner tt``
on this tree gives chain_lv_overshoot 1.408 V, now inside a kit gate of cell 3, and
chain_lv_steady 1.404 V as before (861 CPU s). The chain's other rows read zero errors, missed
ratios and glitches at tt.

The clamp taken out again
-------------------------

The same cml2cmos cell drives the divider chain's first TSPC cell. In the clean-clone CI run
with the clamp, the mmd bench's 1.2 GHz case at the fast corner (ff, -40 C) lost fb after the
first word change: fb toggled until 48 ns and then stayed low to the end of the run, while
mod1 and mod2 went on toggling, so the post script found 6 fb edges where it needs 9 and the
bench gave no figure. A hand run of that corner's deck, cut to the first 75 ns of the 1.2 GHz
case, gave the same stall, and the same run with the clamp's two npn left out kept fb running
(13 edges). The mmd bench at tt, the only chain run made with the clamp before, had passed.
The clamp was taken out, so buffer_lv_overshoot is open again. A start-up clamp has to be
shown on the chain's buffer at every corner and at 1.2 GHz before it comes back. Why the
kick node turns the npn on in operation at -40 C has not been found.

Second attempt: a clamp driven by vdd
-------------------------------------

The first clamp took its base drive from the inputs' common mode, which the chain's own
buffer also sees. The second takes it from vdd alone. In each buffer a 400 fF capacitor from vdd
charges a node (start) that a 50 kOhm resistor holds at vss, and an npn13G2 from ga and one from gb
to vss have their bases on it. While vdd ramps, start follows it up to one VBE and both HBTs pull
the gates down, and about 10 ns after the ramp start has decayed and the feedback resistors return
the gates to the trip point. In operation start sits at vss whatever the inputs do. The two
collectors add about 3 fF to each gate (ngspice AC at 0.6 V, tt), beside about 60 fF of gate and
Miller capacitance.

On the first 14 ns of the iq deck run by hand without mismatch (schematic divider and buffers,
extracted ring stage), the largest lv voltage of the four buffers was:

.. list-table::
   :header-rows: 1

   * - Start-up node
     - tt
     - slow
     - fast
   * - none (the design before)
     - 2.038 V
     -
     -
   * - 100 fF from vdd, 50 kOhm
     - 1.474 V
     - 1.290 V
     - 1.592 V
   * - 400 fF from vdd, 50 kOhm
     - 1.341 V
     - 1.186 V
     - 1.431 V
   * - 100 fF, npn with Nx=4
     -
     -
     - 1.566 V
   * - 20 fF from each gate to its own base, 100 kOhm, no vdd drive
     - 1.583 V
     -
     - 1.746 V

The clamp cannot act before vdd has reached one VBE, which at fast and -40 C is two thirds of the
way up the ramp, so a larger capacitor, which keeps the bases up to the end of the ramp, helped
more than a larger HBT. The gate-driven variant in the last row loses most of its drive to the
HBT's own base capacitance. The 400 fF version is in the design.

Runs of the benches with it (schematic divider and buffers, extracted ring stage where the
bench holds the ring):

* ``signoff sim -j 1 signoff/isarclk.toml iq --corner C --samples 0`` (no mismatch) gives, with
  the figures before the change in brackets where they were recorded:

  .. list-table::
     :header-rows: 1

     * - Corner
       - buffer_lv_overshoot (V)
       - buffer_lv_steady (V)
       - Phase error (deg)
       - Duty (%)
       - Power (mW)
       - CPU s
     * - tt
       - 1.341 (2.038)
       - 1.199
       - 0.034 (0.034)
       - 50.41 (50.39)
       - 9.237 (9.234)
       - 368
     * - slow
       - 1.186 (1.97)
       - 1.132
       - 0.042
       - 50.00
       - 8.605
       - 280
     * - fast
       - 1.431 (2.09)
       - 1.259
       - 0.038
       - 50.37
       - 10.97
       - 395

  The largest lv voltage is still at a buffer's input gate, now 0.17 V under the limit at fast.
* ``signoff sim -j 1 signoff/isarclk.toml mmd --corner fast``, which holds the chain's own buffer
  with the same clamp, gives zero glitches, missed ratios, missed offsets and fb/4 errors at
  1.8 GHz and at 1.2 GHz, at fast and at its fast_hot_low twins, where the first clamp lost fb.
  chain_lv_overshoot is 1.488 V, chain_modout_voltage 0.871 V, chain_switch_gate_voltage 1.3125 V
  and chain_lv_steady 1.457 V as before (2,916 CPU s for both runs).

The mmd bench was not rerun at tt or slow with this clamp.

buffer_lv_overshoot is met at every corner on these runs. The clamp adds six devices to every
buffer, so the four buffers and the chain input after them draw other mismatch values, and
iq_phase has to be rerun on 30 samples. Hand runs of the bench's own sample decks (the same deck,
cells and seeds as ``signoff sim``, one core each) gave at most 3.270 degrees (sample 1) over
samples 1 to 13, 29 and 30, with duty cycles of 49.88 to 50.97% and buffer_lv_overshoot at 1.34
to 1.35 V in every one (4,595 CPU s for the 15 runs). The remaining samples
had not finished when this note was written.

The clean-clone CI run of commit a409c05 (``.ci/run``, the iq bench's 30 samples at tt) then gave
4.378 degrees at sample 18, against the 4 degrees of iq_phase, with 3.579 degrees at sample 14 and
3.270 degrees at sample 1 next. iq_phase was met at 3.886 degrees without the clamp, and a row once
met must stay met, so the clamp was taken out of ip/cml2cmos.sp again and buffer_lv_overshoot
stays open with two recorded attempts. A third attempt must leave the buffers' mismatch draws
alone (a clamp outside the buffer subcircuits, or a change of the bias start-up order) or come
with a buffer that holds iq_phase on any draws.
