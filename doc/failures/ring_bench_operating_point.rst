Ring bench lost an operating point at slow on the extracted stage
=================================================================

With the extracted ring stage, the ring bench at slow (ss devices, 125 C,
low supplies) stopped on "Transient op failed, timestep too small" in
run 95 (band 7, trim code 60, 0.6 V): gmin stepping and source stepping
failed with ngspice pointing at the bias block's npn xq1a, and every
figure of the bench went unread. The schematic stage had done the same
at four trim codes until a 1 pS shunt on every node (option rshunt=1e12)
went into the bench.

A deck of that one run, cut from the bench's slow deck, fails the same way
on its own in 10 s, so it does not come from the runs before it. In that
deck, more gmin steps (40), more source steps (100), itl1 and itl6 of 1000
and a 1e-18 F shunt each still failed; a 10 pS shunt (option rshunt=1e11)
and reltol 1e-4 each gave the operating point, and the run read
3.60116 GHz and 3.60122 GHz between trim codes 59 (3.59783 GHz) and 61
(3.60470 GHz).

Fix: the bench shunts every node with 10 pS. At 1 V that is 10 pA, against
the 18 uA branches of the bias block and the tens of uA of the ring. It was
kept over the tighter reltol, which would slow every transient of the
bench.
