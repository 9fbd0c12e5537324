Divider bench ran longer than its checks
========================================

The mmd bench took 10 to 14 CPU minutes a corner, about 36 of the 311 in a
clean-clone CI run. Each alternating pair of its word schedule ended with a
return to the old word at an offset that had already been met, the run went
on 5.5 ns past the last fb edge, and the first run, which only finds t0,
went on about 1.9 ns past the latest time t0 can take.

Each pair now ends on its new word and leads into the next, as 11 and 12,
8 and 12, 8 and 15, with 12 and 8 held between the last two and 9 and 10 at
the end. The run stops 1.3 ns after the last fb edge and the first run at
28.5 ns. Every direction still meets every offset of its own period length,
and every ratio from 8 to 12 still has a settled period. The accepted time
points of both runs at tt fell from 83,052 to 79,872.

Pausing the run at t0 to move the requests, instead of a first run, would
save another 28.5 ns. It changes the time grid after the pause, and the
sampled peak across kb and xb of cell 2 at the fast corner rose from
1.51919 to 1.51927 V, so the bench keeps its first run.
