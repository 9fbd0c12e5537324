.subckt vwin vctrl vlo vhi hi lo ibias vdd vss

* BIAS
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 uA at 0.57 V
xmbn pbias ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 uA
xmbp pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* HIGH COMPARATOR
* NMOS pair, because its inputs sit near 0.75 V.
xmht th ibias vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 uA tail
xmh1 hl vctrl th vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh2 hr vhi th vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh3 hl hl vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh4 hr hr vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh5 hl hr vdd vdd sg13_lv_pmos w=2.6u l=1u as=0.88p ad=0.88p ps=5.88u pd=5.88u  ; 1.3 to the diode sets the hysteresis
xmh6 hr hl vdd vdd sg13_lv_pmos w=2.6u l=1u as=0.88p ad=0.88p ps=5.88u pd=5.88u
xmh7 hm hl vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh8 ho hr vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh9 hm hm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh10 ho hm vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhinv hi ho vdd vss sg13g2_inv_1

* LOW COMPARATOR
* PMOS pair, because its inputs sit near 0.45 V.
xmlt tl pbias vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 10 uA tail
xml1 ll vctrl tl vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xml2 lr vlo tl vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xml3 ll ll vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml4 lr lr vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml5 ll lr vss vss sg13_lv_nmos w=1.15u l=1u as=0.39p ad=0.39p ps=2.98u pd=2.98u  ; 1.15 to the diode sets the hysteresis
xml6 lr ll vss vss sg13_lv_nmos w=1.15u l=1u as=0.39p ad=0.39p ps=2.98u pd=2.98u
xml7 lm lr vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml8 lo_n ll vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml9 lm lm vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml10 lo_n lm vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlinv lo lo_n vdd vss sg13g2_inv_1

* WIRE LOAD
xw_vctrl vctrl vss cparasitic c=1f
xw_vlo vlo vss cparasitic c=1f
xw_vhi vhi vss cparasitic c=1f
xw_ibias ibias vss cparasitic c=2f
xw_pbias pbias vss cparasitic c=2f
xw_th th vss cparasitic c=1.5f
xw_hl hl vss cparasitic c=3f
xw_hr hr vss cparasitic c=3f
xw_hm hm vss cparasitic c=2f
xw_ho ho vss cparasitic c=1.5f
xw_tl tl vss cparasitic c=1.5f
xw_ll ll vss cparasitic c=3f
xw_lr lr vss cparasitic c=3f
xw_lm lm vss cparasitic c=2f
xw_lo_n lo_n vss cparasitic c=1.5f
xw_hi hi vss cparasitic c=6f
xw_lo lo vss cparasitic c=6f
.ends vwin
