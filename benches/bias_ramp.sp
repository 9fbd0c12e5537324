bias generator start-up after a supply ramp
.param vdd=1.2 vcc=2.5

* SUPPLIES
* Both supplies ramp from 0 in 1 ns and en is tied to vdd, so the block has to start with no enable edge.
vvcc vcc 0 pwl(0 0 1n {vcc})
vvdd vdd 0 pwl(0 0 1n {vdd})

xdut vdd ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias

* CONSUMER DIODES
vs_cp ib_cp d_cp 0
xd_cp d_cp d_cp 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vs_v2i ib_v2i d_v2i 0
xd_v2i d_v2i d_v2i 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vs_ring ib_ring d_ring 0
xd_ring d_ring d_ring 0 0 npn13G2 Nx=1
vs_iq ib_iq d_iq 0
xd_iq d_iq d_iq 0 0 npn13G2 Nx=1
vs_div ib_div d_div 0
xd_div d_div d_div 0 0 npn13G2 Nx=1
vs_dmy ib_dmy d_dmy 0
xd_dmy d_dmy d_dmy 0 0 npn13G2 Nx=1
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

.control
set num_threads=1
tran 0.2n 1.5u
let t_90 = 0.9n
let n_last = length(time)-1

* SETTLING OF EACH OUTPUT
* Currents settle to 2% and the reference voltages to 5 mV of their value at the end of the run.
let ib = i(vs_cp)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_cp when err=0 cross=LAST
let ib = i(vs_v2i)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_v2i when err=0 cross=LAST
let ib = i(vs_ring)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_ring when err=0 cross=LAST
let ib = i(vs_iq)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_iq when err=0 cross=LAST
let ib = i(vs_div)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_div when err=0 cross=LAST
let ib = i(vs_dmy)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_dmy when err=0 cross=LAST
let ib = i(vs_win)
let err = abs(ib/ib[n_last]-1)-0.02
meas tran t_win when err=0 cross=LAST
let vr = v(vpre)
let err = abs(vr-vr[n_last])-5m
meas tran t_pre when err=0 cross=LAST
let vr = v(vwin_lo)
let err = abs(vr-vr[n_last])-5m
meas tran t_lo when err=0 cross=LAST
let vr = v(vwin_hi)
let err = abs(vr-vr[n_last])-5m
meas tran t_hi when err=0 cross=LAST

compose t_set values $&t_cp $&t_v2i $&t_ring $&t_iq $&t_div $&t_dmy $&t_win $&t_pre $&t_lo $&t_hi
let startup = (vecmax(t_set)-t_90)*1e9
echo "startup_ns = $&startup"

* END VALUES
let x = i(vs_ring)[n_last]*1e6
echo "ramp_ib_ring_ua = $&x"
let x = v(vpre)[n_last]
echo "ramp_vpre_v = $&x"
meas tran vpre_peak max v(vpre)
echo "ramp_vpre_peak_v = $&vpre_peak"
.endc

.end
