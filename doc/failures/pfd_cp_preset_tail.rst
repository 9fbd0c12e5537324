Pump bench counted the preset buffer's recovery as pump charge
==============================================================

The pfd_cp deck held the preset through the operating point and released it
before the first edge. After the release the preset buffer's tail node
(pret) recharges through xpre_n2 from the pump output, about 3 mV a cycle
and still rising after 60 ns, and the post script counts that current as
pump charge. xpre_n2 has vctrl on its gate, so the error grows with vctrl.
At 0.85 V the 65 ns sweep read the zero-charge offset 2.6 to 5.6 ps high
(nominal and samples 1, 4 and 5 at slow, against the same sweep with the
preset off), and shorter sweeps read up to 14 ps high, because they measure
closer to the release.

Holding en low in place of the preset steers both currents into the dump
node in the same way and leaves the preset buffer at its own operating
point. en must stay low until the first edge pair has reset the flops. In
some operating points one flop starts set, and a pump enabled at once put
1.4 ns of dn current into vctrl and moved the dump node by 25 mV.

With this start the three levels agree within 2 ps between the 65 ns
sweep at 20 ps a cycle and a 24.5 ns sweep of three measured cycles at 40
ps a cycle, so the bench now runs the short sweep. It needs 41 to 45% of
the old Newton iterations, up to a quarter of them in the three operating
points.
