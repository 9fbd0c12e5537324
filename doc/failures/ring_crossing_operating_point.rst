Ring bench operating point at ss with bcs passives
==================================================

The ring bench failed at the crossing mos_ss_passives_bcs (ss, 1.14 V, 2.375 V, 125 C,
bcs resistors and capacitors, wcs HBT). Four runs of its trim sweep in band 3 at 0.6 V
(trim 4, 11, 27 and 62) found no operating point: dynamic gmin stepping, true gmin stepping,
source stepping and the transient operating point all failed, with the matrix singular at
internal HBT nodes of the bias core and at vpre, and NaN on every bias node. The runs left the
frequency of the code before in the run list, and signoff voided the bench. The neighbouring
codes converge and a 1 pS shunt cures it without moving any figure, so we take it for a
convergence failure of the solver and not a second state of the bias block.

A copy of the deck that runs only trim 4 fails in the same way. On that copy:

* itl1 = 500 fails.
* gminsteps = 50 and srcsteps = 50 fail, with or without itl1 = 500.
* rshunt = 1e12 (1 pS from every node to ground) converges, at 3.3128 GHz between trim 3 and
  trim 5.

The whole bench with rshunt = 1e12 at that crossing met every ring row, and in the 95 runs that
converged both times the frequencies moved by at most 9 ppm and the VCE by 0.03 mV. The shunt was
first set for that one run in a configuration of its own. The fix taken is the same shunt in the
ring bench itself (``option rshunt=1e12`` in benches/ring.sp), so every corner and crossing runs
with it. The block measurement's ring deck met a failure of the
same kind at slow with KLU, where a 1 pS shunt did not cure it and the sparse solver did
(failure note "KLU operating points at the slow corner"). The ring bench already runs the
sparse solver.
