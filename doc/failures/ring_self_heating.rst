Ring frequency drifts after start-up
====================================

The ring runs about 1.1% faster 26 ns after start-up than in its first
2 ns, because the HBTs heat with a thermal time constant of about 5 ns.
The ring bench measures after 1.5 ns, so its frequencies read about 1% low.
This is conservative for range_high and slightly optimistic for range_low.
It is left as it is for run time and noted here. The whole-loop bench
measures the ring in the loop after tens of nanoseconds.
