* Replica-biased current-steering charge pump with preset buffer.
.subckt cp up upb dn dnb vctrl pre vpre en icode0 icode1 icode2 icode3 ibias vdd vss

* BIAS INPUT
xnb ibias ibias vss vss sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 uA units, gate at 0.51 V

* PUMP CURRENT DAC
* The DAC runs at half the pump current, 9 uA plus 2 uA a code step, so the pump gives
* 18 + 4 * icode uA nominal: code 0 covers fast with margin and code 15 slow.
xdac_base dacb ibias vss vss sg13_lv_nmos w=0.5u l=8u m=9 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 9 uA
xdac_b0 dac0 ibias vss vss sg13_lv_nmos w=0.5u l=8u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2 uA
xdac_b1 dac1 ibias vss vss sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 4 uA
xdac_b2 dac2 ibias vss vss sg13_lv_nmos w=0.5u l=8u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 8 uA
xdac_b3 dac3 ibias vss vss sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 uA
xdac_sb iref vdd dacb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the bit switches
xdac_s0 iref icode0 dac0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac_s1 iref icode1 dac1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac_s2 iref icode2 dac2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac_s3 iref icode3 dac3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_diode iref iref vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref_mirror vbn iref vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn_diode vbn vbn vss vss sg13_lv_nmos w=4u l=3u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half the dn source
xdn_decap vbn vss cap_cmim w=26u l=26u ; 1 pF against switching kicks

* AMPLIFIER BIAS
xpb_sink pbias ibias vss vss sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 4 uA
xpb_diode pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BRANCH
xup_source su vbp vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 0.15 V overdrive, 0.29 V headroom at 0.85 V and 1.14 V
xup_switch vctrl upbs su vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 15 mV drop at 50 uA
xup_dump vdump ups su vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn_switch vctrl dns sd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15 mV drop at 50 uA
xdn_dump vdump dnbs sd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_source sd vbn vss vss sg13_lv_nmos w=4u l=3u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 72 um2 for 0.5 % sigma

* REPLICA BRANCH
xrep_up ru vbp vdd vdd sg13_lv_pmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; copy of the up source
xrep_upsw vrep vss ru vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; always on
xrep_dnsw vrep vdd rd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; always on
xrep_dn rd vbn vss vss sg13_lv_nmos w=4u l=3u m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of the dn source

* REPLICA AMPLIFIER
* Complementary input pairs cover vctrl from 0.35 to 0.85 V at 1.14 V supply.
xra_n1 ran vrep rant vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra_n2 vbp vctrl rant vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra_ntail rant ibias vss vss sg13_lv_nmos w=0.5u l=8u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 4 uA
xra_pl1 ran ran vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; low source-gate drop keeps xra_n1 saturated at 0.85 V
xra_pl2 vbp ran vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra_p1 rap vrep rapt vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra_p2 vbp vctrl rapt vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra_ptail rapt pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 uA
xra_nl1 rap rap vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra_nl2 vbp rap vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The replica node is the output of a second gain stage, so Miller compensation splits the poles.
xra_cc vbp vrep cap_cmim w=26u l=26u ; 1 pF
* The source drains jump at every pump edge and kick vbp through their gate-drain capacitance.
xra_decap vbp vdd cap_cmim w=36u l=36u ; 2 pF, keeps the kick under 1 mV

* DUMP BUFFER
xdb_n1 dbn vctrl dbnt vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb_n2 vdump vdump dbnt vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb_ntail dbnt ibias vss vss sg13_lv_nmos w=0.5u l=8u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 uA
xdb_pl1 dbn dbn vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; low source-gate drop keeps xdb_n1 saturated at 0.85 V
xdb_pl2 vdump dbn vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdb_p1 dbp vctrl dbpt vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb_p2 vdump vdump dbpt vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb_ptail dbpt pbias vdd vdd sg13_lv_pmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 16 uA
xdb_nl1 dbp dbp vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdb_nl2 vdump dbp vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdb_cap vdump vss cap_cmim w=36u l=36u ; 2 pF holds the dump node through a 1 ns unbalanced pulse

* PRESET BUFFER
* Biased only while pre is high. xpre_n2 has its gate and drain on vctrl, so it is cut off at its
* source: with pre low, pret is pulled to vdd and both source switches have their gate 0.35 V or
* more below either end. xpre_son cuts the mirror output, with its inner end pulled to vss. About
* 1.5 nA still reaches vctrl at 125 C through the drain junction of xpre_son.
xpre_n1 pren vpre pres1 vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpre_n2 vctrl vctrl pres2 vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpre_s1 pres1 pre pret vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; matches xpre_s2
xpre_s2 pres2 pre pret vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 8 um slowed the preset, 32 um keeps it within 2.4 mV
xpre_pu pret pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; carries only switch leakage
xpre_pl1 pren pren vdd vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpre_pl2 preo pren vdd vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; sources up to 160 uA into the filter
xpre_son vctrl preb preo vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as wide as xpre_pl2, since a narrower one lowers the preset level
xpre_pd preo preb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_sw pret pre pretail vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpre_tail pretail prebias vss vss sg13_lv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 160 uA, twice the 0.6 V / 4 kohm peak into C1
* The tail has its own diode, so its gate charge, which changes as the switch opens,
* stays off the ibias node that sets the pump current.
xpre_feed prebias pbias vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 uA
xpre_diode prebias prebias vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_off pren pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SWITCH DRIVERS
* The pump steers both currents into the dump node while en is low or pre is high.
* Single-strength gates left about 0.8 fC of net dn charge a cycle through the slow switch
* edges, 8 to 11 ps of static phase error at slow, so the four switch gates are doubled.
xg_preb preb pre vdd vss sg13g2_inv_1
xg_actb actb en preb vdd vss sg13g2_nand2_1
xg_act act actb vdd vss sg13g2_inv_1
xg_upbs upbs up act vdd vss sg13g2_nand2_2
xg_ups ups upb actb vdd vss sg13g2_nor2_2
xg_dns dns dnb actb vdd vss sg13g2_nor2_2
xg_dnbs dnbs dn act vdd vss sg13g2_nand2_2

* WIRE LOAD
xw_up up vss cparasitic c=1f
xw_upb upb vss cparasitic c=1f
xw_dn dn vss cparasitic c=1f
xw_dnb dnb vss cparasitic c=1f
xw_pre pre vss cparasitic c=1.5f
xw_vpre vpre vss cparasitic c=1f
xw_en en vss cparasitic c=1f
xw_icode0 icode0 vss cparasitic c=1f
xw_icode1 icode1 vss cparasitic c=1f
xw_icode2 icode2 vss cparasitic c=1f
xw_icode3 icode3 vss cparasitic c=1f
xw_ibias ibias vss cparasitic c=8f ; bias line of about 80 um across the mirrors
xw_dacb dacb vss cparasitic c=1f
xw_dac0 dac0 vss cparasitic c=1f
xw_dac1 dac1 vss cparasitic c=1f
xw_dac2 dac2 vss cparasitic c=1f
xw_dac3 dac3 vss cparasitic c=1f
xw_iref iref vss cparasitic c=4f
xw_vbn vbn vss cparasitic c=2.5f
xw_pbias pbias vss cparasitic c=2.5f
xw_vbp vbp vss cparasitic c=5f
xw_su su vss cparasitic c=1.5f
xw_sd sd vss cparasitic c=1.5f
xw_vdump vdump vss cparasitic c=6f
xw_ru ru vss cparasitic c=1f
xw_rd rd vss cparasitic c=1f
xw_vrep vrep vss cparasitic c=4f
xw_ran ran vss cparasitic c=2f
xw_rant rant vss cparasitic c=1.5f
xw_rap rap vss cparasitic c=2f
xw_rapt rapt vss cparasitic c=1.5f
xw_dbn dbn vss cparasitic c=2f
xw_dbnt dbnt vss cparasitic c=1.5f
xw_dbp dbp vss cparasitic c=2f
xw_dbpt dbpt vss cparasitic c=1.5f
xw_pren pren vss cparasitic c=2f
xw_pret pret vss cparasitic c=1.5f
xw_pres1 pres1 vss cparasitic c=1f
xw_pres2 pres2 vss cparasitic c=1f
xw_preo preo vss cparasitic c=1.5f
xw_pretail pretail vss cparasitic c=1f
xw_prebias prebias vss cparasitic c=1.5f
xw_preb preb vss cparasitic c=1f
xw_actb actb vss cparasitic c=1.5f
xw_act act vss cparasitic c=1f
xw_upbs upbs vss cparasitic c=1f
xw_ups ups vss cparasitic c=1f
xw_dns dns vss cparasitic c=1f
xw_dnbs dnbs vss cparasitic c=1f
xw_vctrl vctrl vss cparasitic c=9f ; route to the filter and V-to-I
.ends cp

