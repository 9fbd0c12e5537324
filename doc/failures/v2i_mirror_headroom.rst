V-to-I compressed near the top of the control range
====================================================

The first V-to-I used a four-unit hv PMOS mirror that needed 1.65 V of
headroom, which pushed the transconductor NMOS into triode above about
0.75 V of vctrl. The mirror now has sixteen units and a wider follower, and
the transfer is linear from 0.35 to 0.85 V.
