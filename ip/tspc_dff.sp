* TSPC retiming flop, rising edge, for one bit of the P1/P2 word.
.subckt tspc_dff ck d q vdd vss

* INPUT STAGE, transparent while ck is low
xm1 n1 d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm2 x ck n1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm3 x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PRECHARGE STAGE
xm4 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm5 y x n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 n2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT STAGE, z holds not d
xm7 z y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm8 z ck n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 n3 y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 q z vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm11 q z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE LOAD
xw_ck ck vss cparasitic c=2f
xw_d d vss cparasitic c=1f
xw_n1 n1 vss cparasitic c=1f
xw_n2 n2 vss cparasitic c=1f
xw_n3 n3 vss cparasitic c=1f
xw_q q vss cparasitic c=6f
xw_x x vss cparasitic c=1.5f
xw_y y vss cparasitic c=2f
xw_z z vss cparasitic c=2f
.ends tspc_dff
