Cascode bias held the core off during start-up
==============================================

The cascode bias vbpc was made by an NMOS driven from z. While the start-up
preset was still raising z, vbpc sat near vcc, so every cascode, including
the amplifier tail, was off and the core got no current. The start-up sense
was an uncascoded copy of vbp, so it saw current that the core did not get
and released the presets too early (at tt, z then fell from 0.70 to 0.56 V).

vbpc now takes its 20 uA from a 67 kohm rppd switched by en, so it is in
place as soon as vcc is up. The start-up sense has a cascode like the core
branches.
