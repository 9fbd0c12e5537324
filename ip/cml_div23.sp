* First 2/3 cell of the chain in npn13G2 CML, with CMOS control and a CMOS modout.
.subckt cml_div23 inp inn outp outn p1 p2 modin modout ibias vcc vdd vss

* BIAS
xmb ibias ibias vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA, wide for a low overdrive under the switch pairs

* INPUT FOLLOWERS
xqip vcc inp ckp vss npn13G2
xqin vcc inn ckn vss npn13G2
xmip ckp ibias vss vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 40 uA, 12 clock bases
xmin ckn ibias vss vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CONTROL, e = modin or p2, s = p1 and e
xge e modin p2 vdd vss sg13g2_or2_1
xgeb eb modin p2 vdd vss sg13g2_nor2_1
xgs s p1 e vdd vss sg13g2_and2_1
xgsb sb p1 e vdd vss sg13g2_nand2_1

* GATE NOR, d of flop A = not (a or b)
xrg1p vcc norp vss rppd w=0.5u l=9.6u $ 5 kOhm, 300 mV at 60 uA
xrg1n vcc norn vss rppd w=0.5u l=9.6u
xq11 x1 outp t1 vss npn13G2
xq12 x2 outn t1 vss npn13G2
xq13 norp vcc x1 vss npn13G2 $ cascode keeps xq11 under 1.6 V
xq14 norp bp x2 vss npn13G2
xq15 norn bn x2 vss npn13G2
xm1 t1 ibias vss vss sg13_hv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 60 uA

* GATE AND, d of flop B = a and s
xrg2p vcc gbp vss rppd w=0.5u l=9.6u
xrg2n vcc gbn vss rppd w=0.5u l=9.6u
xq21 gbn ap y2 vss npn13G2
xq22 gbp an y2 vss npn13G2
xm21 y2 s t2 vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ source near 0.35 V with the gate at vdd
xm22 gbp sb t2 vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 t2 ibias vss vss sg13_hv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* GATE AND, d of flop M = a and e
xrg3p vcc gmp vss rppd w=0.5u l=9.6u
xrg3n vcc gmn vss rppd w=0.5u l=9.6u
xq31 gmn ap y3 vss npn13G2
xq32 gmp an y3 vss npn13G2
xm31 y3 e t3 vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm32 gmp eb t3 vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm3 t3 ibias vss vss sg13_hv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* FLOP A
xrap vcc amp vss rppd w=0.5u l=7.1u $ 3.75 kOhm, 300 mV at 80 uA
xran vcc amn vss rppd w=0.5u l=7.1u
xqa1 amn norp ea1 vss npn13G2
xqa2 amp norn ea1 vss npn13G2
xqa3 amn amp ea2 vss npn13G2
xqa4 amp amn ea2 vss npn13G2
xqa5 ea1 ckn ta1 vss npn13G2
xqa6 ea2 ckp ta1 vss npn13G2
xma1 ta1 ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 80 uA
xrbp vcc ap vss rppd w=0.5u l=7.1u
xrbn vcc an vss rppd w=0.5u l=7.1u
xqa7 an amp ea3 vss npn13G2
xqa8 ap amn ea3 vss npn13G2
xqa9 an ap ea4 vss npn13G2
xqa10 ap an ea4 vss npn13G2
xqa11 ea3 ckp ta2 vss npn13G2
xqa12 ea4 ckn ta2 vss npn13G2
xma2 ta2 ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* FLOP B
xrcp vcc bmp vss rppd w=0.5u l=7.1u
xrcn vcc bmn vss rppd w=0.5u l=7.1u
xqb1 bmn gbp eb1 vss npn13G2
xqb2 bmp gbn eb1 vss npn13G2
xqb3 bmn bmp eb2 vss npn13G2
xqb4 bmp bmn eb2 vss npn13G2
xqb5 eb1 ckn tb1 vss npn13G2
xqb6 eb2 ckp tb1 vss npn13G2
xmb1 tb1 ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrdp vcc bp vss rppd w=0.5u l=7.1u
xrdn vcc bn vss rppd w=0.5u l=7.1u
xqb7 bn bmp eb3 vss npn13G2
xqb8 bp bmn eb3 vss npn13G2
xqb9 bn bp eb4 vss npn13G2
xqb10 bp bn eb4 vss npn13G2
xqb11 eb3 ckp tb2 vss npn13G2
xqb12 eb4 ckn tb2 vss npn13G2
xmb2 tb2 ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* FLOP M
xrep vcc mmp vss rppd w=0.5u l=7.1u
xren vcc mmn vss rppd w=0.5u l=7.1u
xqm1 mmn gmp em1 vss npn13G2
xqm2 mmp gmn em1 vss npn13G2
xqm3 mmn mmp em2 vss npn13G2
xqm4 mmp mmn em2 vss npn13G2
xqm5 em1 ckn tm1 vss npn13G2
xqm6 em2 ckp tm1 vss npn13G2
xmm1 tm1 ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrfp vcc mp vss rppd w=0.5u l=7.1u
xrfn vcc mn vss rppd w=0.5u l=7.1u
xqm7 mn mmp em3 vss npn13G2
xqm8 mp mmn em3 vss npn13G2
xqm9 mn mp em4 vss npn13G2
xqm10 mp mn em4 vss npn13G2
xqm11 em3 ckp tm2 vss npn13G2
xqm12 em4 ckn tm2 vss npn13G2
xmm2 tm2 ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* OUTPUT FOLLOWERS, also the shifted a for the NOR gate
xqop vcc ap outp vss npn13G2
xqon vcc an outn vss npn13G2
xmop outp ibias vss vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 50 uA into the buffer coupling caps
xmon outn ibias vss vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* MODOUT TO CMOS
xqsp vcc mp msp vss npn13G2
xqsn vcc mn msn vss npn13G2
xmsp msp ibias vss vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 40 uA
xmsn msn ibias vss vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xqc1 dpos msp tc vss npn13G2
xqc2 dneg msn tc vss npn13G2
xmc tc ibias vss vss sg13_hv_nmos w=30u l=0.5u as=10.2p ad=10.2p ps=60.68u pd=60.68u $ 150 uA
* The diode drop at 150 uA puts the collector of xqc1 near 1.0 V under a 1.75 V base (tt), so it
* saturates and stretches the mo pulse by about 90 ps. The read times and the -40 C peak of mo were
* measured with that pulse, and the diode keeps its size.
xmpd dpos dpos vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 with the mirror xmpm
xmpn dneg dneg vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpm mo dpos vcc vcc sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbl dpos ibias vss vss sg13_hv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 4 uA keeps the diode awake with a low idle level on mo
xrmo mo vss vss rppd w=0.5u l=14.5u $ 7.5 kOhm, mo peaks near 0.8 V in a one-cycle pulse
* The mirror gives far more than 150 uA while the supplies ramp, so a diode holds mo near one VBE
* to keep the lv inverter under 1.32 V.
xqmo mo mo vss vss npn13G2 $ clamp near 0.9 V at 1 mA, idle below 0.75 V
xmkn mob mo vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ threshold near 0.4 V, low enough at -40 C
xmkp mob mo vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2 modout mob vdd vss sg13g2_inv_4 $ fb to eight flops, the PFD and the divide-by-four

* WIRE LOAD
xw_amn amn vss cparasitic c=2.5f
xw_amp amp vss cparasitic c=2.5f
xw_an an vss cparasitic c=3.5f
xw_ap ap vss cparasitic c=3.5f
xw_bmn bmn vss cparasitic c=2.5f
xw_bmp bmp vss cparasitic c=2.5f
xw_bn bn vss cparasitic c=2.5f
xw_bp bp vss cparasitic c=2.5f
xw_ckn ckn vss cparasitic c=4f
xw_ckp ckp vss cparasitic c=4f
xw_dneg dneg vss cparasitic c=1.5f
xw_dpos dpos vss cparasitic c=2.5f
xw_e e vss cparasitic c=3.5f
xw_ea1 ea1 vss cparasitic c=1.5f
xw_ea2 ea2 vss cparasitic c=1.5f
xw_ea3 ea3 vss cparasitic c=1.5f
xw_ea4 ea4 vss cparasitic c=1.5f
xw_eb eb vss cparasitic c=1.5f
xw_eb1 eb1 vss cparasitic c=1.5f
xw_eb2 eb2 vss cparasitic c=1.5f
xw_eb3 eb3 vss cparasitic c=1.5f
xw_eb4 eb4 vss cparasitic c=1.5f
xw_em1 em1 vss cparasitic c=1.5f
xw_em2 em2 vss cparasitic c=1.5f
xw_em3 em3 vss cparasitic c=1.5f
xw_em4 em4 vss cparasitic c=1.5f
xw_gbn gbn vss cparasitic c=1.5f
xw_gbp gbp vss cparasitic c=2f
xw_gmn gmn vss cparasitic c=1.5f
xw_gmp gmp vss cparasitic c=2f
xw_ibias ibias vss cparasitic c=9.5f
xw_inn inn vss cparasitic c=1f
xw_inp inp vss cparasitic c=1f
xw_mmn mmn vss cparasitic c=2.5f
xw_mmp mmp vss cparasitic c=2.5f
xw_mn mn vss cparasitic c=2.5f
xw_mo mo vss cparasitic c=2.5f
xw_mob mob vss cparasitic c=2f
xw_modin modin vss cparasitic c=2f
xw_modout modout vss cparasitic c=6f
xw_mp mp vss cparasitic c=2.5f
xw_msn msn vss cparasitic c=1.5f
xw_msp msp vss cparasitic c=1.5f
xw_norn norn vss cparasitic c=1.5f
xw_norp norp vss cparasitic c=2f
xw_outn outn vss cparasitic c=6.5f
xw_outp outp vss cparasitic c=6.5f
xw_p1 p1 vss cparasitic c=2f
xw_p2 p2 vss cparasitic c=2f
xw_s s vss cparasitic c=1.5f
xw_sb sb vss cparasitic c=1.5f
xw_t1 t1 vss cparasitic c=1.5f
xw_t2 t2 vss cparasitic c=1.5f
xw_t3 t3 vss cparasitic c=1.5f
xw_ta1 ta1 vss cparasitic c=1.5f
xw_ta2 ta2 vss cparasitic c=1.5f
xw_tb1 tb1 vss cparasitic c=1.5f
xw_tb2 tb2 vss cparasitic c=1.5f
xw_tc tc vss cparasitic c=1.5f
xw_tm1 tm1 vss cparasitic c=1.5f
xw_tm2 tm2 vss cparasitic c=1.5f
xw_x1 x1 vss cparasitic c=1f
xw_x2 x2 vss cparasitic c=1.5f
xw_y2 y2 vss cparasitic c=1.5f
xw_y3 y3 vss cparasitic c=1.5f
.ends cml_div23
