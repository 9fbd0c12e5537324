divider chain delays, cell read times, word retiming and fb/4 for the model

.include ../ip/mmd.sp

.param vdd=1.2 vcc=2.5
.param period=555.56p edge=25p swing=0.35
* Word change times, set by benches/blocks.py: 12 to 13 and back, one fb period apart or more.
.csparam t_change=20n
.csparam t_back=28n
.csparam t_stop=40n

* SUPPLIES
* The chain has no DC operating point, so its supplies ramp up while the bias block, which has
* one, runs from the start. The ramps start at 50 mV because at zero the self-heating of the
* chain's HBTs gives NaN in the operating point.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccm vccm 0 pwl(0 0.05 1n {vcc})
vvddm vddm 0 pwl(0 0.05 1n {vdd})

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias
xd_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_v2i ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ring ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_iq ib_iq ib_iq 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ptat ip_ring ip_ring 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's control diode
xd_band ip_band ip_band 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's band reference

* INPUT, I and Q pairs at CML levels through the I/Q latch load
vip sip vccm pulse({-swing} 0 2n {edge} {edge} {period/2-edge} {period})
vin sin vccm pulse(0 {-swing} 2n {edge} {edge} {period/2-edge} {period})
vqp sqp vccm pulse({-swing} 0 {2n+period/4} {edge} {edge} {period/2-edge} {period})
vqn sqn vccm pulse(0 {-swing} {2n+period/4} {edge} {edge} {period/2-edge} {period})
rip sip ip 440
rin sin in 440
rqp sqp qp 440
rqn sqn qn 440

* WORD
* n = 12 (0x30), with bit 0 set from t_change to t_back for n = 13.
vw0 w0_src 0 pwl(0 0 1n 0)
vw1 w1_src 0 0
vw2 w2_src 0 0
vw3 w3_src 0 0
vw4 w4_src 0 pwl(0 0 1n {vdd})
vw5 w5_src 0 pwl(0 0 1n {vdd})
vw6 w6_src 0 0
vw7 w7_src 0 0
rw0 w0_src p0 1k
rw1 w1_src p1 1k
rw2 w2_src p2 1k
rw3 w3_src p3 1k
rw4 w4_src p4 1k
rw5 w5_src p5 1k
rw6 w6_src p6 1k
rw7 w7_src p7 1k

* CHAIN AND ITS LOADS
* fb clocks the PFD's flop and tspc_div4, whose output goes to the logic.
xdut ip in qp qn p0 p1 p2 p3 p4 p5 p6 p7 fb ib_div ib_dmy vccm vddm 0 mmd
xpfd_in pfdq pfdqb fb vddm vddm vddm 0 sg13g2_dfrbp_1
xdiv4 fb fb4 vddm 0 tspc_div4
xfb4_load fb4_q fb4 vddm 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let vdd_level = @vvdd[dc]
let t_rise = t_change + 30p
let t_fall = t_back + 30p
alter @vw0[pwl] = [ 0 0 $&t_change 0 $&t_rise $&vdd_level $&t_back $&vdd_level $&t_fall 0 ]
tran 5p $&t_stop 0 10p
wrdata chain_wave.txt v(fb) v(fb4) v(ip) v(in) v(p0) v(xdut.w0) v(xdut.mod1) v(xdut.mod2) v(xdut.xcell0.mp) v(xdut.xcell0.mn)
rusage accept time
.endc
.end
