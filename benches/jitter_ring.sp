isarclk jitter: ring impulse sensitivity and supply sensitivity

.include ../ip/ring.sp

.param vdd=1.2 vcc=2.5
* Operating point and run plan, set by benches/jitter.py.
.param vcc_step=0
.param vctrl_lock=0.6
.param band0_on=0
.param band1_on=0
.param band2_on=0
.csparam period=277.8p
.csparam tstop=20n
.csparam kicks=0

* SUPPLIES
* vcc_step moves the whole 2.5 V domain (bias, V-to-I, ring and divider), as a ripple would.
vvcc vcc 0 {vcc + vcc_step}
vvdd vdd 0 {vdd}

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ictl ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias

* Outputs whose block is not in this deck sink into a diode like the block's own input.
xd_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FILTER NODE
vvctrl vctrl_src 0 dc {vctrl_lock}
rvctrl vctrl_src vctrl 1k

* CODES
vband0 band0_src 0 dc {band0_on*vdd}
vband1 band1_src 0 dc {band1_on*vdd}
vband2 band2_src 0 dc {band2_on*vdd}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 dc 0
vtrim4 trim4_src 0 dc 0
vtrim5 trim5_src 0 dc {vdd}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k

* OSCILLATOR
xv2i vctrl ictl ib_v2i vcc 0 v2i
xring outp outn ictl trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 ib_ring ip_band vcc vdd 0 ring

* START-UP KICK
istart vcc outp pulse(0 0.3m 20p 20p 20p 60p 1)

* CHARGE KICKS
* Small triangular charges from outn into outp, one every few cycles, written by jitter.py.
.include jitter_kicks.spice

* I/Q DIVIDER WITH ITS LOADS
xiq outp outn ip in qp qn ib_iq vcc 0 iq_div
xchain_in ip in ib_div vcc vdd 0 cml_div23_dummy
xdummy qp qn ib_dmy vcc vdd 0 cml_div23_dummy
xbuf_i ip in i vdd 0 cml2cmos
xbuf_ib in ip ib vdd 0 cml2cmos
xbuf_q qp qn q vdd 0 cml2cmos
xbuf_qb qn qp qb vdd 0 cml2cmos
xlink_i link_i i vdd 0 sg13g2_buf_4
xlink_ib link_ib ib vdd 0 sg13g2_buf_4
xlink_q link_q q vdd 0 sg13g2_buf_4
xlink_qb link_qb qb vdd 0 sg13g2_buf_4

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xring.s3p) v(xring.s3n) v(xring.xs4.es) v(xring.xs4.el) v(ictl) v(xring.vlat)
let step = period / 200
tran $&step $&tstop 0 $&step
wrdata jitter_ring_wave.txt v(outp) v(outn) v(xring.s3p) v(xring.s3n) v(xring.xs4.es) v(xring.xs4.el) v(ictl) v(xring.vlat)
rusage accept time
.endc
.end
