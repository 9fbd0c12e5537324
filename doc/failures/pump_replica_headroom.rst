Replica amplifier lost gain at the top of the range
===================================================

At vctrl 0.85 V and vdd 1.14 V the replica amplifier and the dump buffer
had their NMOS inputs in triode under 0.57 V PMOS loads, and their outputs
were 46 and 52 mV off. Wider, lower-drop loads bring the offset under
17 mV from 0.35 to 0.85 V.
