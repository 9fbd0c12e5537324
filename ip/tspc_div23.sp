* TSPC 2/3 cell with the dual-bit end-of-chain control.
.subckt tspc_div23 ck out p1 p2 modin modout vdd vss

* CONTROL GATES, e = modin or p2, s = p1 and e
* The static bit goes to the rail end of each series stack and the switching input to the output end.
* The other order leaves the stack node floating after the switching gate turns off, pushed 0.2 V past
* the rail by its gate edge, and held there at -40 C.
xg1 e p2 modin vdd vss sg13g2_or2_1
xg2 s e p1 vdd vss sg13g2_and2_1

* FLOP A, d = not (a or b)
xa1 ka abar vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa2 ka bbar vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa3 xa ck ka vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clocked device at the output node, so ka never shares charge with xa while ck is high
xa4 xa abar ka2 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xa5 ka2 bbar vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xa6 ya ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa7 ya xa na1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa8 na1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa9 abar ya vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xa10 abar ck na2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa11 na2 ya vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* FLOP B, d = a and s
xb1 kb a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb2 kb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb3 xb ck kb vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb4 xb a kb2 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xb5 kb2 s vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xb6 yb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb7 yb xb nb1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb8 nb1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb9 bbar yb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xb10 bbar ck nb2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb11 nb2 yb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FLOP M, d = a and e
xc1 kc a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc2 kc e vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc3 xc ck kc vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc4 xc a kc2 vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc5 kc2 e vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xc6 yc ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc7 yc xc nc1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc8 nc1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc9 mbar yc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc10 mbar ck nc2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc11 nc2 yc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUTS
xo1 a abar vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ clocks the next cell, 12 gates
xo2 a abar vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xo3 out a vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xo4 out a vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xo5 modout mbar vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo6 modout mbar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOAD
xw_a a vss cparasitic c=4f
xw_abar abar vss cparasitic c=3f
xw_bbar bbar vss cparasitic c=2f
xw_ck ck vss cparasitic c=6f
xw_e e vss cparasitic c=3f
xw_ka ka vss cparasitic c=1.5f
xw_ka2 ka2 vss cparasitic c=1f
xw_kb kb vss cparasitic c=1.5f
xw_kb2 kb2 vss cparasitic c=1f
xw_kc kc vss cparasitic c=1.5f
xw_kc2 kc2 vss cparasitic c=1f
xw_mbar mbar vss cparasitic c=2f
xw_modin modin vss cparasitic c=1f
xw_modout modout vss cparasitic c=6f
xw_na1 na1 vss cparasitic c=1f
xw_na2 na2 vss cparasitic c=1f
xw_nb1 nb1 vss cparasitic c=1f
xw_nb2 nb2 vss cparasitic c=1f
xw_nc1 nc1 vss cparasitic c=1f
xw_nc2 nc2 vss cparasitic c=1f
xw_out out vss cparasitic c=6f
xw_p1 p1 vss cparasitic c=1f
xw_p2 p2 vss cparasitic c=1f
xw_s s vss cparasitic c=2f
xw_xa xa vss cparasitic c=2f
xw_xb xb vss cparasitic c=2f
xw_xc xc vss cparasitic c=2f
xw_ya ya vss cparasitic c=2f
xw_yb yb vss cparasitic c=2f
xw_yc yc vss cparasitic c=2f
.ends tspc_div23
