* TSPC divide-by-four of the feedback clock for the band search counter.
.subckt tspc_div4 ck out vdd vss

* FIRST TOGGLE
xa1 na za vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa2 xa ck na vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked device at the output node, so na never shares charge with xa while ck is high
xa3 xa za vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa4 ya ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa5 ya xa na1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa6 na1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa7 za ya vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa8 za ck na2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa9 na2 ya vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa10 half za vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xa11 half za vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* SECOND TOGGLE
xb1 nb zb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2 xb half nb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3 xb zb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb4 yb half vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5 yb xb nb1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb6 nb1 half vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb7 zb yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb8 zb half nb2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb9 nb2 yb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb10 out zb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic's counter input
xb11 out zb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD
xw_ck ck vss cparasitic c=2f
xw_half half vss cparasitic c=3f
xw_na na vss cparasitic c=1f
xw_na1 na1 vss cparasitic c=1f
xw_na2 na2 vss cparasitic c=1f
xw_nb nb vss cparasitic c=1f
xw_nb1 nb1 vss cparasitic c=1f
xw_nb2 nb2 vss cparasitic c=1f
xw_out out vss cparasitic c=6f
xw_xa xa vss cparasitic c=1.5f
xw_xb xb vss cparasitic c=1.5f
xw_ya ya vss cparasitic c=2f
xw_yb yb vss cparasitic c=2f
xw_za za vss cparasitic c=3f
xw_zb zb vss cparasitic c=3f
.ends tspc_div4
