Ring bench lost an operating point at slow on the extracted stage
=================================================================

With the extracted ring stage, the ring bench at slow (ss devices, 125 C,
low supplies) stopped on "Transient op failed, timestep too small" in
run 95 (band 7, trim code 60, 0.6 V): gmin stepping and source stepping
failed, with ngspice pointing at the bias block's npn xq1a, and every
figure of the bench went unread. The schematic stage had done the same
at four trim codes until a 1 pS shunt on every node (option rshunt=1e12)
went into the bench.

A deck of that one run, cut from the bench's slow deck, fails the same way
on its own, so the failure does not come from the runs before it. More gmin
steps (40), more source steps (100), itl1 and itl6 of 1000 and a 1e-18 F
shunt each still failed there; a 10 pS shunt (rshunt=1e11) passed it, but
the whole bench with 10 pS then failed in run 11 (band 3, 0.85 V).

A screen then took the operating point of each of the 88 distinct code and
vctrl settings of the run list in a fresh ngspice run, from the slow deck
that signoff writes (band 7 for the trim codes). It reproduced both
failures: 1 pS failed at the setting of run 95 and 10 pS at that of run 11.

.. list-table::
   :header-rows: 1

   * - Shunt and tolerance
     - Settings without an operating point, of 88
   * - 1 pS, reltol 1e-4
     - 5
   * - 10 pS, reltol 1e-4
     - 2
   * - 100 pS
     - 0
   * - 100 pS, reltol 1e-4
     - 0

With 100 pS the same screen found an operating point at every setting at
tt (band 6), fast and fast_hot_low (band 4) as well.

Fix: the bench shunts every node with 100 pS (option rshunt=1e10). At 1 V
that is 100 pA, against the 18 uA branches of the bias block and a trim
unit of about 0.2 uA; at the setting of run 11 it moved the V-to-I's ictl
node by 10 uV against 1 pS.
