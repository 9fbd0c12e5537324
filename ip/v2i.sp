* V-to-I converter from the loop filter node to the ring control current
.subckt v2i vctrl ictl ibias vcc vss

* BIAS
xnb ibias ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA diode, about 0.9 V
xnr pb ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb pb pb vcc vcc sg13_hv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf shift pb vcc vcc sg13_hv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA follower bias, wide for headroom at 0.85 V

* LEVEL SHIFT
* The pmos follower lifts vctrl by about one threshold, so the nmos below still conducts at 0.35 V.
xpi vss vctrl shift shift sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ gate is the only load on vctrl

* TRANSCONDUCTOR
xnt drain shift degen vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ wide, so the gain is set by the resistor
xrd degen vss vss rppd w=1u l=23u  $ 6 kohm, 107 uA/V with the nmos

* OUTPUT MIRROR
xpd drain drain vcc vcc sg13_hv_pmos w=2u l=1u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ keeps the transconductor out of triode at 0.85 V
xpo ictl drain vcc vcc sg13_hv_pmos w=2u l=1u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1:1 into the ring

* WIRE LOAD
xw_vctrl vctrl vss cparasitic c=1f
xw_ibias ibias vss cparasitic c=1.5f
xw_pb pb vss cparasitic c=2f
xw_shift shift vss cparasitic c=2f
xw_degen degen vss cparasitic c=1f
xw_drain drain vss cparasitic c=5f
xw_ictl ictl vss cparasitic c=5.5f  $ 1 terminal, 5 fF port
.ends v2i
