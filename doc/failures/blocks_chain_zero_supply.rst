Chain bench had no operating point at zero supply
=================================================

After the modout clamp diode went into cml_div23, the block chain deck's
operating point with the chain's supplies at zero gave NaN in the HBT
self-heating and failed in every step. The chain supplies now ramp from
50 mV, where it converges, while the bias block runs from its own
operating point.
