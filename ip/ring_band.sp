* Band decoder: 3-bit code to a vcc-level thermometer for the band capacitors
.subckt ring_band band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vdd vss

* THERMOMETER AT VDD
* low(k) is high while the code is below k, which keeps capacitor k switched in.
xd1 low1 band0 band1 band2 vdd vss sg13g2_nor3_1
xd2 low2 band1 band2 vdd vss sg13g2_nor2_1
xd3 low3 band0 band1 band2 vdd vss sg13g2_a21oi_1
xd4 low4 band2 vdd vss sg13g2_inv_1
xd5 low5 band0 band1 band2 vdd vss sg13g2_o21ai_1
xd6 low6 band1 band2 vdd vss sg13g2_nand2_1
xd7 low7 band0 band1 band2 vdd vss sg13g2_nand3_1

* SHIFTER 1
xi1 lowb1 low1 vdd vss sg13g2_inv_1
xnu1 selb1 low1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd1 sel1 lowb1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu1 selb1 sel1 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph1 sel1 selb1 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SHIFTER 2
xi2 lowb2 low2 vdd vss sg13g2_inv_1
xnu2 selb2 low2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd2 sel2 lowb2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu2 selb2 sel2 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph2 sel2 selb2 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SHIFTER 3
xi3 lowb3 low3 vdd vss sg13g2_inv_1
xnu3 selb3 low3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd3 sel3 lowb3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu3 selb3 sel3 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph3 sel3 selb3 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SHIFTER 4
xi4 lowb4 low4 vdd vss sg13g2_inv_1
xnu4 selb4 low4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd4 sel4 lowb4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu4 selb4 sel4 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph4 sel4 selb4 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SHIFTER 5
xi5 lowb5 low5 vdd vss sg13g2_inv_1
xnu5 selb5 low5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd5 sel5 lowb5 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu5 selb5 sel5 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph5 sel5 selb5 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SHIFTER 6
xi6 lowb6 low6 vdd vss sg13g2_inv_1
xnu6 selb6 low6 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd6 sel6 lowb6 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu6 selb6 sel6 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph6 sel6 selb6 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SHIFTER 7
xi7 lowb7 low7 vdd vss sg13g2_inv_1
xnu7 selb7 low7 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ overpowers the pmos at 1.14 V
xnd7 sel7 lowb7 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu7 selb7 sel7 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak latch
xph7 sel7 selb7 vcc vcc sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOAD
xw_band0 band0 vss cparasitic c=2.5f
xw_band1 band1 vss cparasitic c=3f
xw_band2 band2 vss cparasitic c=3.5f
xw_low1 low1 vss cparasitic c=1.5f
xw_lowb1 lowb1 vss cparasitic c=1f
xw_selb1 selb1 vss cparasitic c=1.5f
xw_low2 low2 vss cparasitic c=1.5f
xw_lowb2 lowb2 vss cparasitic c=1f
xw_selb2 selb2 vss cparasitic c=1.5f
xw_low3 low3 vss cparasitic c=1.5f
xw_lowb3 lowb3 vss cparasitic c=1f
xw_selb3 selb3 vss cparasitic c=1.5f
xw_low4 low4 vss cparasitic c=1.5f
xw_lowb4 lowb4 vss cparasitic c=1f
xw_selb4 selb4 vss cparasitic c=1.5f
xw_low5 low5 vss cparasitic c=1.5f
xw_lowb5 lowb5 vss cparasitic c=1f
xw_selb5 selb5 vss cparasitic c=1.5f
xw_low6 low6 vss cparasitic c=1.5f
xw_lowb6 lowb6 vss cparasitic c=1f
xw_selb6 selb6 vss cparasitic c=1.5f
xw_low7 low7 vss cparasitic c=1.5f
xw_lowb7 lowb7 vss cparasitic c=1f
xw_selb7 selb7 vss cparasitic c=1.5f
xw_sel1 sel1 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
xw_sel2 sel2 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
xw_sel3 sel3 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
xw_sel4 sel4 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
xw_sel5 sel5 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
xw_sel6 sel6 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
xw_sel7 sel7 vss cparasitic c=13.5f  $ 4 terminals, 100 um to the four stages and the trim block
.ends ring_band
