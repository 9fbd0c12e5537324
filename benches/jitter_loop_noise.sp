isarclk jitter: pump and filter noise at the lock point

.param vdd=1.2 vcc=2.5
.param vctrl_lock=0.6
.param icode0_on=0
.param icode1_on=0
.param icode2_on=0
.param icode3_on=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias
xd_v2i ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ring ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_iq ib_iq ib_iq 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_div ib_div ib_div 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_dmy ib_dmy ib_dmy 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ptat ip_ring ip_ring 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's control diode
xd_band ip_band ip_band 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's band reference

* PUMP WITH UP AND DN BOTH ON
* In lock both switches conduct together for the PFD's reset pulse, and only then does the pump's
* noise reach the filter. jitter.py scales the density by that pulse over the reference period.
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vpre pre 0 0
ven_cp cp_en 0 {vdd}
vicode0 icode0 0 {icode0_on*vdd}
vicode1 icode1 0 {icode1_on*vdd}
vicode2 icode2 0 {icode2_on*vdd}
vicode3 icode3 0 {icode3_on*vdd}
xcp up upb dn dnb vout pre vpre cp_en icode0 icode1 icode2 icode3 ib_cp vdd 0 cp

* The output current is held at the lock voltage and read through a current-controlled source.
vlock lock 0 dc {vctrl_lock} ac 1
vsense vout lock 0
hsense icp 0 vsense 1

* FILTER WITH THE PUMP OPEN
* The pump's output is a current source, so the filter's own noise appears at vctrl open. A
* noiseless 1 Tohm to the lock voltage sets its operating point.
xlpf vfilt 0 lpf
rhold vfilt lock 1e12 noisy=0
itest 0 vfilt dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* No KLU here: it breaks .noise. A 100 pS shunt on every node helps the bias block's operating
* point, as in the ring bench. Its noise is 1e-30 A^2/Hz, far below any device's.
option rshunt=1e10
noise v(icp) vlock dec 10 1k 1G
setplot noise1
wrdata jitter_noise_pump.txt inoise_spectrum onoise_spectrum
noise v(vfilt) itest dec 10 1k 1G
setplot noise3
wrdata jitter_noise_filter.txt inoise_spectrum onoise_spectrum
rusage time
.endc
.end
