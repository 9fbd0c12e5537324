Bias noise on the ring's control current
========================================

The first jitter estimate at tt is 59.6 ps rms against 8 ps, and 59.4 ps of it comes from the
noise on ictl. Referred to vctrl it is 0.61 uV/rtHz at 1 MHz and 0.55 uV/rtHz at 10 MHz, so
the ring, at 2.2 GHz/V, carries about 1.3 kHz/rtHz of frequency noise that the loop removes
only below its 3 MHz bandwidth. In a per-device listing of the same .noise run at 1 MHz
(a diagnostic run, not a bench figure) about nine tenths of the noise power on ictl comes from
devices of the bias block (the amplifier's input pair and loads, its mirror and the output
copies that reach ictl through ip_ring and the trim DAC's references), about a tenth from the
trim DAC and under 1% from the V-to-I.

Cause: the ring's tails copy ictl with no filtering, and the ring's frequency follows ictl at
about 17.5 GHz per volt on the ictl node, so the bias block's wideband noise becomes frequency
noise. The V-to-I and bias were budgeted for their flicker noise inside the loop bandwidth
only.

Fix: not made. The bias lines that feed the ring (ib_ring and ip_ring into ring_trim, and the
V-to-I's bias) need a low-pass filter well below 10 kHz before they are mirrored, or a bias
reference with far less noise. Either changes the bias block and the ring's trim DAC, whose
rows (bias_startup, ring_drift, trim_lsb) must then be run again. The jitter rows stay open
with this figure until then.
