Bias start-up kick overshot
===========================

A strong kick into the amplifier output (4 um / 0.5 um) moved the core
within 20 ns, but the current overshot to 390 uA and vpre to 1.91 V, above
the 1.32 V that its lv loads may see, because the mirror gate lagged. The
start-up now drives both nodes to replicas of their final voltages and
releases once the core runs.
