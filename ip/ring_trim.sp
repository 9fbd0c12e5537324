* Tail trim DAC and control-current distribution for the ring
.subckt ring_trim ictl vlat trim0 trim1 trim2 trim3 trim4 trim5 ibias iptat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vdd vss

* REFERENCE
xnb ibias ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA diode, about 0.9 V
xnr pref ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr pref pref vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA unit

* CONTROL DIODE AND OFFSET
xnd ictl ictl vss vss sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 6 units against 17 in each signal tail
* The bias block's PTAT output, the top band's share, also feeds ictl. The flat offset is that much short of the former 170 uA, so at 27 C the sum is unchanged.
xpo ictl pref vcc vcc sg13_hv_pmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 127 uA offset with xpf
xpf ictl pref vcc vcc sg13_hv_pmos w=0.65u l=1u as=0.221p ad=0.221p ps=1.98u pd=1.98u  $ trimmed for the same ictl as before at tt and 27 C

* LATCH TAIL REFERENCE
xpt vlat pref vcc vcc sg13_hv_pmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 60 uA, 1 mA stage tail at 17:1
xnl vlat ictl vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ takes the signal tail share out
xnv vlat vlat vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC REFERENCE
* The unit follows the latch diode current as it was before the DAC added its share. The ring's step
* per microampere grows as the latch tail shrinks, from corner to corner, so a unit that shrinks with
* the latch tail keeps the step in frequency closer. Read at the vlat diode alone, the unit would also
* fall with every code, so the replica of the switched bits puts a sixth of their current back.
xnr3 punit vlat vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ copy of the vlat diode, 17 uA at tt and 0.6 V
xnm punit rcopy vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a sixth of the replica, as xnl takes a sixth of ictl from vlat
xnq rcopy rcopy vss vss sg13_hv_nmos w=2u l=2u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpu punit punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=73 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.26 uA unit at tt and 0.6 V, 0.165 % of frequency

* DAC MID-CODE CURRENT
* Code 32 adds a flat 6.4 uA, so the bands at mid-code do not depend on the unit. The sink takes
* 32 units back out of ictl, which makes the DAC bipolar about mid-code.
xnr2 pdac ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd pdac pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=100 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.2 uA flat unit
xpm ictl pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 6.4 uA
xpk sink punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 32 units
xnk sink sink vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long, as ictl sits 0.4 V above the diode
xns ictl sink vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BIT 0
xi0 trimb0 trim0 vdd vss sg13g2_inv_1
xnu0 gate0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd0 hold0 trimb0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu0 gate0 hold0 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph0 hold0 gate0 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc0 src0 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps0 ictl gate0 src0 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc0 rsrc0 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ replica into rcopy
xqs0 rcopy gate0 rsrc0 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 1
xi1 trimb1 trim1 vdd vss sg13g2_inv_1
xnu1 gate1 trim1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd1 hold1 trimb1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu1 gate1 hold1 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph1 hold1 gate1 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc1 src1 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps1 ictl gate1 src1 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc1 rsrc1 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ replica into rcopy
xqs1 rcopy gate1 rsrc1 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 2
xi2 trimb2 trim2 vdd vss sg13g2_inv_1
xnu2 gate2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd2 hold2 trimb2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu2 gate2 hold2 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph2 hold2 gate2 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc2 src2 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps2 ictl gate2 src2 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc2 rsrc2 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ replica into rcopy
xqs2 rcopy gate2 rsrc2 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 3
xi3 trimb3 trim3 vdd vss sg13g2_inv_1
xnu3 gate3 trim3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd3 hold3 trimb3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu3 gate3 hold3 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph3 hold3 gate3 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc3 src3 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps3 ictl gate3 src3 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc3 rsrc3 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ replica into rcopy
xqs3 rcopy gate3 rsrc3 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 4
xi4 trimb4 trim4 vdd vss sg13g2_inv_1
xnu4 gate4 trim4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd4 hold4 trimb4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu4 gate4 hold4 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph4 hold4 gate4 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc4 src4 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps4 ictl gate4 src4 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc4 rsrc4 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ replica into rcopy
xqs4 rcopy gate4 rsrc4 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 5
xi5 trimb5 trim5 vdd vss sg13g2_inv_1
xnu5 gate5 trim5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd5 hold5 trimb5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu5 gate5 hold5 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph5 hold5 gate5 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc5 src5 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps5 ictl gate5 src5 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqc5 rsrc5 punit vcc vcc sg13_hv_pmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ replica into rcopy
xqs5 rcopy gate5 rsrc5 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BAND TEMPERATURE UNITS
* Unit k is on while capacitor k is in. It takes a PTAT current out of ictl and puts back the same flat current at 27 C,
* so each band below the top keeps less of the PTAT share and its frequency at 27 C does not move.
* While a switch is open its node sits at a rail and the unit carries the smaller of its two currents.
xnp iptat iptat vss vss sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 13.4 uA PTAT at 27 C, 3.3 uA a finger
xnf pband ibias vss vss sg13_hv_nmos w=2.05u l=1u as=0.697p ad=0.697p ps=4.78u pd=4.78u  $ 2.5% wide, so a flat finger equals a PTAT finger at tt and 27 C
xpb pband pband vcc vcc sg13_hv_pmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA over six fingers, 3.3 uA a finger like xnp
xbp1 unit1 iptat vss vss sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ share steps in fingers of 3.3 uA, sized from the drift of each band
xbf1 unit1 pband vcc vcc sg13_hv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs1 ictl sel1 unit1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ over 1 V of gate drive, carries only the net of a few uA
xbp2 unit2 iptat vss vss sg13_hv_nmos w=2u l=1u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbf2 unit2 pband vcc vcc sg13_hv_pmos w=2u l=1u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs2 ictl sel2 unit2 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp3 unit3 iptat vss vss sg13_hv_nmos w=2u l=1u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbf3 unit3 pband vcc vcc sg13_hv_pmos w=2u l=1u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs3 ictl sel3 unit3 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp4 unit4 iptat vss vss sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbf4 unit4 pband vcc vcc sg13_hv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs4 ictl sel4 unit4 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp5 unit5 iptat vss vss sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbf5 unit5 pband vcc vcc sg13_hv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs5 ictl sel5 unit5 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp6 unit6 iptat vss vss sg13_hv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbf6 unit6 pband vcc vcc sg13_hv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs6 ictl sel6 unit6 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp7 unit7 iptat vss vss sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbf7 unit7 pband vcc vcc sg13_hv_pmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbs7 ictl sel7 unit7 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOAD
xw_ictl ictl vss cparasitic c=9f
xw_vlat vlat vss cparasitic c=9.5f
xw_ibias ibias vss cparasitic c=2f
xw_pref pref vss cparasitic c=2.5f
xw_pdac pdac vss cparasitic c=3f
xw_punit punit vss cparasitic c=9f  $ 98 gates of the unit and the replica across the DAC
xw_rcopy rcopy vss cparasitic c=5f  $ 7 terminals and the replica drains across the DAC
xw_sink sink vss cparasitic c=1.5f
xw_trim0 trim0 vss cparasitic c=1.5f
xw_trimb0 trimb0 vss cparasitic c=1f
xw_gate0 gate0 vss cparasitic c=2.5f
xw_hold0 hold0 vss cparasitic c=1.5f
xw_src0 src0 vss cparasitic c=1f
xw_rsrc0 rsrc0 vss cparasitic c=1f
xw_trim1 trim1 vss cparasitic c=1.5f
xw_trimb1 trimb1 vss cparasitic c=1f
xw_gate1 gate1 vss cparasitic c=2.5f
xw_hold1 hold1 vss cparasitic c=1.5f
xw_src1 src1 vss cparasitic c=1f
xw_rsrc1 rsrc1 vss cparasitic c=1f
xw_trim2 trim2 vss cparasitic c=1.5f
xw_trimb2 trimb2 vss cparasitic c=1f
xw_gate2 gate2 vss cparasitic c=2.5f
xw_hold2 hold2 vss cparasitic c=1.5f
xw_src2 src2 vss cparasitic c=1f
xw_rsrc2 rsrc2 vss cparasitic c=1f
xw_trim3 trim3 vss cparasitic c=1.5f
xw_trimb3 trimb3 vss cparasitic c=1f
xw_gate3 gate3 vss cparasitic c=2.5f
xw_hold3 hold3 vss cparasitic c=1.5f
xw_src3 src3 vss cparasitic c=1f
xw_rsrc3 rsrc3 vss cparasitic c=1f
xw_trim4 trim4 vss cparasitic c=1.5f
xw_trimb4 trimb4 vss cparasitic c=1f
xw_gate4 gate4 vss cparasitic c=2.5f
xw_hold4 hold4 vss cparasitic c=1.5f
xw_src4 src4 vss cparasitic c=1f
xw_rsrc4 rsrc4 vss cparasitic c=1f
xw_trim5 trim5 vss cparasitic c=1.5f
xw_trimb5 trimb5 vss cparasitic c=1f
xw_gate5 gate5 vss cparasitic c=2.5f
xw_hold5 hold5 vss cparasitic c=1.5f
xw_src5 src5 vss cparasitic c=1f
xw_rsrc5 rsrc5 vss cparasitic c=1f
xw_iptat iptat vss cparasitic c=2f
xw_pband pband vss cparasitic c=3f
xw_unit1 unit1 vss cparasitic c=1f
xw_unit2 unit2 vss cparasitic c=1f
xw_unit3 unit3 vss cparasitic c=1f
xw_unit4 unit4 vss cparasitic c=1f
xw_unit5 unit5 vss cparasitic c=1f
xw_unit6 unit6 vss cparasitic c=1f
xw_unit7 unit7 vss cparasitic c=1f
.ends ring_trim
