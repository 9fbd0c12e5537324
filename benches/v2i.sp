v2i: V-to-I gain over the control range, DC

.param vdd=1.2 vcc=2.5

* SUPPLY AND BIAS
vvcc vcc 0 {vcc}
ibias vcc ibias 20u ; the bias block's ib_v2i

* V-TO-I INTO A RING CONTROL DIODE
vvctrl vctrl 0 0.6
xv2i vctrl ictl ibias vcc 0 v2i
vsense ictl load 0
xload load load 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; like the ring's control diode

.control
set num_threads=1
dc vvctrl 0.3 0.9 5m
let current = i(vsense)
let slope = 1e6 * deriv(current)
meas dc low find current at=0.35
meas dc high find current at=0.85
meas dc slope_min_ua_v min slope from=0.35 to=0.85
meas dc slope_max_ua_v max slope from=0.35 to=0.85
let gain = 1e6 * (high - low) / 0.5
echo "gain_ua_v = $&gain"
let low_ua = 1e6 * low
let high_ua = 1e6 * high
echo "ictl_350mv_ua = $&low_ua"
echo "ictl_850mv_ua = $&high_ua"
rusage time
.endc
.end
