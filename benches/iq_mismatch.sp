iq divider, chain input and output buffers driven by the ring's clock waveform from the operating point

.param vdd=1.2 vcc=2.5
.param t_stop=30e-9
.csparam t_stop={t_stop}

* RING CLOCK
* The ring's loaded output at 3.6 GHz, as odd harmonics of half the differential clock (h, and p
* in degrees from the fundamental) and its common mode cm_drop below vcc with a second harmonic
* (c2, q2). Each sign-off row gives the terms fitted to the nominal iq bench at its own corner
* (benches/iq_clock_fit.py), raised so that the clock loaded by the divider matches the fit.
* The defaults are those of tt. The clock starts a quarter period before its peak, at the
* differential zero crossing, so that the operating point is the balanced one that the nodesets guess.
.param fclk=3.6e9
.param rsource=370                    ; the ring stage's load resistor
.param h1=0.19075 h3=0.013216 p3=-116.71 h5=0.0060102 p5=-173.82 h7=0.0042081 p7=73.532
.param c2=0.0092267 q2=-92.729 cm_drop=0.21178
bclk clk 0 v = {h1}*cos(2*pi*{fclk}*(time - 0.25/{fclk}))
+ + {h3}*cos(6*pi*{fclk}*(time - 0.25/{fclk}) + {p3}*pi/180)
+ + {h5}*cos(10*pi*{fclk}*(time - 0.25/{fclk}) + {p5}*pi/180)
+ + {h7}*cos(14*pi*{fclk}*(time - 0.25/{fclk}) + {p7}*pi/180)
bcm cm 0 v = {vcc} - {cm_drop} + {c2}*cos(4*pi*{fclk}*(time - 0.25/{fclk}) + {q2}*pi/180)
bckp ckp_src 0 v = v(cm) + v(clk)
bckn ckn_src 0 v = v(cm) - v(clk)
rckp ckp_src ckp {rsource}
rckn ckn_src ckn {rsource}

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvddl vddl 0 {vdd}

* BIAS STAND-INS, as in the iq bench
iibd vccl ibias_div 20u
ribd vccl ibias_div 1meg
iibi vccl ibias_i 20u
ribi vccl ibias_i 1meg
iibq vccl ibias_q 20u
ribq vccl ibias_q 1meg

* OPERATING POINT
* Newton fails from its own start. These guesses, the same at every corner, let gmin stepping
* converge to the balanced state of both latches; guesses that followed vcc lost a sample at slow.
* The kick then starts the divider.
.nodeset v(ibias_div)=0.9 v(ibias_i)=0.9 v(ibias_q)=0.9 v(xdiv.bg)=0.9
.nodeset v(ip)=2.38 v(in)=2.38 v(qp)=2.38 v(qn)=2.38
.nodeset v(xdiv.cbp)=2.28 v(xdiv.cbn)=2.28 v(xdiv.cks_p)=1.48 v(xdiv.cks_n)=1.48
.nodeset v(xdiv.tm)=0.5 v(xdiv.ts)=0.5
ikick vcc ip pulse(0 0.3m 50p 20p 20p 60p 1)

* DIVIDER AND Q LOAD
xdiv ckp ckn ip in qp qn ibias_div vcc 0 iq_div
xdummy qp qn ibias_q vccl vddl 0 cml_div23_dummy

* OUTPUT BUFFERS
xbuf_i ip in out_i vdd 0 cml2cmos
xbuf_ib in ip out_ib vdd 0 cml2cmos
xbuf_q qp qn out_q vdd 0 cml2cmos
xbuf_qb qn qp out_qb vdd 0 cml2cmos

* ROUTER LINK INPUTS
xlink_i link_i out_i vddl 0 sg13g2_buf_4
xlink_ib link_ib out_ib vddl 0 sg13g2_buf_4
xlink_q link_q out_q vddl 0 sg13g2_buf_4
xlink_qb link_qb out_qb vddl 0 sg13g2_buf_4
xroute_i out_i 0 cparasitic c=20f
xroute_ib out_ib 0 cparasitic c=20f
xroute_q out_q 0 cparasitic c=20f
xroute_qb out_qb 0 cparasitic c=20f

* CHAIN INPUT, THE I LOAD, as in the iq bench
xchain ip in c0p c0n 0 0 0 modout ibias_i vccl vddl 0 cml_div23
xchain_buf c0p c0n ck1 vddl 0 cml2cmos

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(out_i) v(out_q) v(out_ib) v(out_qb) v(vdd) v(ckp) v(ckn)
tran 1p $&t_stop 0 5p
wrdata iq_mismatch_wave.txt v(out_i) v(out_q) v(out_ib) v(out_qb) v(vdd) v(ckp) v(ckn)
rusage time
.endc
.end
