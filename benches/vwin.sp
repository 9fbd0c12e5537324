window comparator bench
.param vdd=1.2 vcc=2.5

vvdd vdd 0 {vdd}

* INPUTS
* vctrl ramps at 10 mV/us through 0.3 to 0.9 V and back, from a filter-like 4 k source.
vramp ramp 0 pwl(0 0.3 2u 0.3 62u 0.9 64u 0.9 124u 0.3 126u 0.3)
rsrc ramp vctrl 4k
vvlo vlo 0 0.45
vvhi vhi 0 0.75
ibs 0 ibias 20u
rbs ibias 0 1meg

xdut vctrl vlo vhi hi lo ibias vdd 0 vwin

* NEXT STAGE
xlhi hib hi vdd 0 sg13g2_inv_1
xllo lob lo vdd 0 sg13g2_inv_1

* Trap damped slightly, because plain trap rings on the comparator nodes at each trip.
.option xmu=0.4

.control
set num_threads=1
tran 10n 126u
let half = v(vdd)[0]/2
meas tran t_hr when v(hi)=$&half rise=1
meas tran t_hf when v(hi)=$&half fall=1
meas tran t_lf when v(lo)=$&half fall=1
meas tran t_lr when v(lo)=$&half rise=1 td=64u
meas tran hi_rise_v find v(vctrl) at=$&t_hr
meas tran hi_fall_v find v(vctrl) at=$&t_hf
meas tran lo_fall_v find v(vctrl) at=$&t_lf
meas tran lo_rise_v find v(vctrl) at=$&t_lr
let hyst_hi = (hi_rise_v-hi_fall_v)*1e3
let hyst_lo = (lo_fall_v-lo_rise_v)*1e3
compose hyst values $&hyst_hi $&hyst_lo
let hyst_min = vecmin(hyst)
let hyst_max = vecmax(hyst)
echo "hysteresis_mv = $&hyst_min"
echo "hysteresis_max_mv = $&hyst_max"
meas tran i_vdd avg i(vvdd) from=2u to=126u
let p = -i_vdd*v(vdd)[0]*1e3
echo "power_mw = $&p"
.endc

.end
