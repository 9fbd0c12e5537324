Bias preset overshot the final current
======================================

The z follower only sources, so with a capacitive load it drifted above the
replica voltage until its current was near zero (52 mV above the final z at
tt). The vbp clamp, sized 16 times its replica, held vbp below its final
value at the same time. With the faster loop, the current at fast reached
143% before release, and the loop then undershot to 67%.

While the kick is on, z now carries a sink of eight replica currents
(xmzs, eight times xmzr), so the follower, eight times xmfr, stops at the
replica voltage. The clamp is four times its replica and lets go near the
final current. The start-up now settles in 42, 43 and 33 ns at tt, slow
and fast, against 231, 287 and 231 ns before.
