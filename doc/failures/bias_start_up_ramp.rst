Bias generator did not start after a supply ramp
================================================

In the first whole-IP run, with vcc and vdd ramped from 0 in 1 ns and
bias_en rising with vdd, the bias generator never started. vpre fell to
0.3 mV by 20 ns, the output currents stayed near zero and the ring did not
oscillate. Its own bench had only toggled en with the supplies already up.
The start-up circuit was reworked and a supply-ramp case added to the bias
bench.
