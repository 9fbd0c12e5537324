bias generator bench
.param vdd=1.2 vcc=2.5

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* ENABLE
* en is high at the operating point for the compliance sweep, low from 10 ns to 0.2 us, then high again.
ven enl 0 pwl(0 0 10n 0 12n {vdd} 0.2u {vdd} 0.202u 0)
xdrv en enl vdd 0 sg13g2_inv_1

xdut en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias

* CONSUMER DIODES
vs_cp ib_cp d_cp 0
xd_cp d_cp d_cp 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vs_v2i ib_v2i d_v2i 0
xd_v2i d_v2i d_v2i 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_ring ib_ring d_ring 0
xd_ring d_ring d_ring 0 0 npn13G2 Nx=1 selft=0
vs_iq ib_iq d_iq 0
xd_iq d_iq d_iq 0 0 npn13G2 Nx=1 selft=0
vs_div ib_div d_div 0
xd_div d_div d_div 0 0 npn13G2 Nx=1 selft=0
vs_dmy ib_dmy d_dmy 0
xd_dmy d_dmy d_dmy 0 0 npn13G2 Nx=1 selft=0
vs_win ib_win d_win 0
xd_win d_win d_win 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vs_ptat ip_ring d_ptat 0
xd_ptat d_ptat d_ptat 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's control diode
vs_band ip_band d_band 0
xd_band d_band d_band 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's band reference

* REFERENCE LOADS
xg_pre 0 vpre 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_lo 0 vwin_lo 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg_hi 0 vwin_hi 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Trap damped slightly, because plain trap rings on the diode nodes after the enable step and hides the settling.
.option xmu=0.4

.control
set num_threads=1

* COMPLIANCE
* The source in series with the ring diode moves the output across 0.4 to 1.6 V.
dc vs_ring -0.6 1.1 0.01
meas dc vs_bot when v(ib_ring)=0.4
meas dc vs_top when v(ib_ring)=1.6
meas dc i_max max i(vs_ring) from=$&vs_bot to=$&vs_top
meas dc i_min min i(vs_ring) from=$&vs_bot to=$&vs_top
meas dc i_mid find i(vs_ring) at=0
let compliance = 100*(i_max-i_min)/i_mid
echo "compliance_pct = $&compliance"

* START-UP
* Currents settle to 2% and the reference voltages to 5 mV of their value at the end of the run.
tran 1n 3u
let t_en = 0.201u
let n_last = length(time)-1

meas tran off_cp find i(vs_cp) at=0.19u
meas tran off_ring find i(vs_ring) at=0.19u
meas tran off_hi find v(vwin_hi) at=0.19u
compose off_set values $&off_cp $&off_ring
let x = vecmax(abs(off_set))*1e9
echo "ib_off_na = $&x"
let x = off_hi*1e3
echo "vwin_hi_off_mv = $&x"

let ib = i(vs_cp)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_cp when err=0 cross=LAST
let x = fin*1e6
echo "ib_cp_ua = $&x"

let ib = i(vs_v2i)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_v2i when err=0 cross=LAST
let x = fin*1e6
echo "ib_v2i_ua = $&x"

let ib = i(vs_ring)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_ring when err=0 cross=LAST
let x = fin*1e6
echo "ib_ring_ua = $&x"

let ib = i(vs_iq)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_iq when err=0 cross=LAST
let x = fin*1e6
echo "ib_iq_ua = $&x"

let ib = i(vs_div)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_div when err=0 cross=LAST
let x = fin*1e6
echo "ib_div_ua = $&x"

let ib = i(vs_dmy)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_dmy when err=0 cross=LAST
let x = fin*1e6
echo "ib_dmy_ua = $&x"

let ib = i(vs_win)
let fin = ib[n_last]
let err = abs(ib/fin-1)-0.02
meas tran t_win when err=0 cross=LAST
let x = fin*1e6
echo "ib_win_ua = $&x"

let vr = v(vpre)
let fin = vr[n_last]
let err = abs(vr-fin)-5m
meas tran t_pre when err=0 cross=LAST
echo "vpre_v = $&fin"

let vr = v(vwin_lo)
let fin = vr[n_last]
let err = abs(vr-fin)-5m
meas tran t_lo when err=0 cross=LAST
echo "vwin_lo_v = $&fin"

let vr = v(vwin_hi)
let fin = vr[n_last]
let err = abs(vr-fin)-5m
meas tran t_hi when err=0 cross=LAST
echo "vwin_hi_v = $&fin"

compose t_set values $&t_cp $&t_v2i $&t_ring $&t_iq $&t_div $&t_dmy $&t_win $&t_pre $&t_lo $&t_hi
let t_all = vecmax(t_set)
let startup = (t_all-t_en)*1e6
echo "startup_us = $&startup"

* POWER
meas tran i_vcc avg i(vvcc) from=2.5u to=3u
meas tran i_vdd avg i(vvdd) from=2.5u to=3u
let p = -(i_vcc*v(vcc)[0]+i_vdd*v(vdd)[0])*1e3
echo "power_mw = $&p"
.endc

.end
