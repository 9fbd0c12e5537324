* Tail trim DAC and control-current distribution for the ring
.subckt ring_trim ictl vlat trim0 trim1 trim2 trim3 trim4 trim5 ibias vcc vdd vss

* REFERENCE
xnb ibias ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA diode, about 0.9 V
xnr pref ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr pref pref vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 20 uA unit

* CONTROL DIODE AND OFFSET
xnd ictl ictl vss vss sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 6 units against 17 in each signal tail
* The bias block's PTAT output also feeds ictl. The flat offset is 13 uA short of the former 170 uA, so at 27 C the sum is unchanged.
xpo ictl pref vcc vcc sg13_hv_pmos w=2u l=1u m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 157 uA offset with xpf, band 0 at 1.8 GHz with the PTAT share
xpf ictl pref vcc vcc sg13_hv_pmos w=1.7u l=1u as=0.578p ad=0.578p ps=4.08u pd=4.08u  $ trimmed for the same ictl as before at tt and 27 C

* LATCH TAIL REFERENCE
xpt vlat pref vcc vcc sg13_hv_pmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 60 uA, 1 mA stage tail at 17:1
xnl vlat ictl vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ takes the signal tail share out
xnv vlat vlat vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC REFERENCE
xnr2 pdac ibias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd pdac pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=100 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.2 uA unit, 0.12 % of frequency

* BIT 0
xi0 trimb0 trim0 vdd vss sg13g2_inv_1
xnu0 gate0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd0 hold0 trimb0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu0 gate0 hold0 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph0 hold0 gate0 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc0 src0 pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps0 ictl gate0 src0 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 1
xi1 trimb1 trim1 vdd vss sg13g2_inv_1
xnu1 gate1 trim1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd1 hold1 trimb1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu1 gate1 hold1 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph1 hold1 gate1 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc1 src1 pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps1 ictl gate1 src1 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 2
xi2 trimb2 trim2 vdd vss sg13g2_inv_1
xnu2 gate2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd2 hold2 trimb2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu2 gate2 hold2 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph2 hold2 gate2 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc2 src2 pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps2 ictl gate2 src2 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 3
xi3 trimb3 trim3 vdd vss sg13g2_inv_1
xnu3 gate3 trim3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd3 hold3 trimb3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu3 gate3 hold3 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph3 hold3 gate3 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc3 src3 pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps3 ictl gate3 src3 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 4
xi4 trimb4 trim4 vdd vss sg13g2_inv_1
xnu4 gate4 trim4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd4 hold4 trimb4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu4 gate4 hold4 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph4 hold4 gate4 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc4 src4 pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps4 ictl gate4 src4 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIT 5
xi5 trimb5 trim5 vdd vss sg13g2_inv_1
xnu5 gate5 trim5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd5 hold5 trimb5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu5 gate5 hold5 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph5 hold5 gate5 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpc5 src5 pdac vcc vcc sg13_hv_pmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xps5 ictl gate5 src5 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD
xw_ictl ictl vss cparasitic c=9f
xw_vlat vlat vss cparasitic c=9.5f
xw_ibias ibias vss cparasitic c=2f
xw_pref pref vss cparasitic c=2.5f
xw_pdac pdac vss cparasitic c=4.5f
xw_trim0 trim0 vss cparasitic c=1.5f
xw_trimb0 trimb0 vss cparasitic c=1f
xw_gate0 gate0 vss cparasitic c=2f
xw_hold0 hold0 vss cparasitic c=1.5f
xw_src0 src0 vss cparasitic c=1f
xw_trim1 trim1 vss cparasitic c=1.5f
xw_trimb1 trimb1 vss cparasitic c=1f
xw_gate1 gate1 vss cparasitic c=2f
xw_hold1 hold1 vss cparasitic c=1.5f
xw_src1 src1 vss cparasitic c=1f
xw_trim2 trim2 vss cparasitic c=1.5f
xw_trimb2 trimb2 vss cparasitic c=1f
xw_gate2 gate2 vss cparasitic c=2f
xw_hold2 hold2 vss cparasitic c=1.5f
xw_src2 src2 vss cparasitic c=1f
xw_trim3 trim3 vss cparasitic c=1.5f
xw_trimb3 trimb3 vss cparasitic c=1f
xw_gate3 gate3 vss cparasitic c=2f
xw_hold3 hold3 vss cparasitic c=1.5f
xw_src3 src3 vss cparasitic c=1f
xw_trim4 trim4 vss cparasitic c=1.5f
xw_trimb4 trimb4 vss cparasitic c=1f
xw_gate4 gate4 vss cparasitic c=2f
xw_hold4 hold4 vss cparasitic c=1.5f
xw_src4 src4 vss cparasitic c=1f
xw_trim5 trim5 vss cparasitic c=1.5f
xw_trimb5 trimb5 vss cparasitic c=1f
xw_gate5 gate5 vss cparasitic c=2f
xw_hold5 hold5 vss cparasitic c=1.5f
xw_src5 src5 vss cparasitic c=1f
.ends ring_trim
