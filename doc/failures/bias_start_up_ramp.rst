Bias generator did not start after a supply ramp
================================================

In the first whole-IP run, with vcc and vdd ramped from 0 in 1 ns and
bias_en rising with vdd, the bias generator never started. vpre fell to
0.3 mV by 20 ns, the output currents stayed near zero and the ring did not
oscillate. Its own bench had only toggled en with the supplies already up.
The start-up circuit now drives the amplifier output and the mirror gate to
replicas of their final voltages until the core runs, and the bias_ramp
bench holds the start-up after a supply ramp at every corner (row
bias_startup). The block now settles in 231 ns at tt and 287 ns at slow,
against the 50 ns that was asked for; the loop bench pays for it in its
power-up.
