* Second-order passive loop filter.
.subckt lpf vctrl vss r1=4k c1=65p c2=5.2p
.param rsheet=260 rend=35e-6 cdensity=1.5e-3
.param rwidth=2u
.param rlength={(r1 - 2*rend/rwidth)*rwidth/rsheet}
.param c1side={sqrt(c1/9/cdensity)}
.param c2side={sqrt(c2/cdensity)}

* ZERO RESISTOR
xr1 vctrl nz vss rppd w={rwidth} l={rlength} ; 2 um wide, about 30.5 um long at 4 kohm

* INTEGRATING CAPACITOR
* Nine equal plates keep each one inside the 75 um side that the kit allows.
xc1_1 nz vss cap_cmim w={c1side} l={c1side}
xc1_2 nz vss cap_cmim w={c1side} l={c1side}
xc1_3 nz vss cap_cmim w={c1side} l={c1side}
xc1_4 nz vss cap_cmim w={c1side} l={c1side}
xc1_5 nz vss cap_cmim w={c1side} l={c1side}
xc1_6 nz vss cap_cmim w={c1side} l={c1side}
xc1_7 nz vss cap_cmim w={c1side} l={c1side}
xc1_8 nz vss cap_cmim w={c1side} l={c1side}
xc1_9 nz vss cap_cmim w={c1side} l={c1side}

* RIPPLE CAPACITOR
xc2 vctrl vss cap_cmim w={c2side} l={c2side}

* WIRE LOAD
xw_nz nz vss cparasitic c=5f ; about 50 um across the plate array
xw_vctrl vctrl vss cparasitic c=6f
.ends lpf
