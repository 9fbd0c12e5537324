mmd chain held with its bias off and its input still from the supply ramp, then started at 1.8 GHz

* MODELS AND CELLS
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../ip/cml_div23.sp
.include ../ip/cml_div23_dummy.sp
.include ../ip/cml2cmos.sp
.include ../ip/tspc_div23.sp
.include ../ip/tspc_dff.sp
.include ../ip/tspc_div4.sp
.include ../ip/mmd.sp

.param vdd=1.2 vcc=2.5
.param period=555.56p edge=25p swing=0.35
.param t_start=0.5u
.csparam t_start={t_start}

* SUPPLIES, from 0 as at power-up
vvcc vcc 0 pwl(0 0 1n {vcc})
vvdd vdd 0 pwl(0 0 1n {vdd})

* INPUT
* Both sides of each pair stay at vcc until t_start, as the I/Q divider leaves them with its
* bias off. The n side then falls first, so the differential clock starts with a rising edge.
vip sip vcc pulse(0 {-swing} {t_start+period/2} {edge} {edge} {period/2-edge} {period})
vin sin vcc pulse(0 {-swing} {t_start} {edge} {edge} {period/2-edge} {period})
vqp sqp vcc pulse(0 {-swing} {t_start+period*3/4} {edge} {edge} {period/2-edge} {period})
vqn sqn vcc pulse(0 {-swing} {t_start+period/4} {edge} {edge} {period/2-edge} {period})
rip sip ip 440
rin sin in 440
rqp sqp qp 440
rqn sqn qn 440

* BIAS, off until t_start, as the bias block leaves it while bias_en is low
ibd 0 ibias_div pwl(0 0 {t_start} 0 {t_start+1n} 20u)
rbd ibias_div 0 1meg
ibm 0 ibias_dmy pwl(0 0 {t_start} 0 {t_start+1n} 20u)
rbm ibias_dmy 0 1meg

* WORD
* n = 12 (0x30), the logic's word from reset, from kit inverters.
vw0 nw0 0 pwl(0 0 1n {vdd})
vw1 nw1 0 pwl(0 0 1n {vdd})
vw2 nw2 0 pwl(0 0 1n {vdd})
vw3 nw3 0 pwl(0 0 1n {vdd})
vw4 nw4 0 0
vw5 nw5 0 0
vw6 nw6 0 pwl(0 0 1n {vdd})
vw7 nw7 0 pwl(0 0 1n {vdd})
xd0 p0 nw0 vdd 0 sg13g2_inv_1
xd1 p1 nw1 vdd 0 sg13g2_inv_1
xd2 p2 nw2 vdd 0 sg13g2_inv_1
xd3 p3 nw3 vdd 0 sg13g2_inv_1
xd4 p4 nw4 vdd 0 sg13g2_inv_1
xd5 p5 nw5 vdd 0 sg13g2_inv_1
xd6 p6 nw6 vdd 0 sg13g2_inv_1
xd7 p7 nw7 vdd 0 sg13g2_inv_1

* CHAIN AND LOADS
xdut ip in qp qn p0 p1 p2 p3 p4 p5 p6 p7 fb ibias_div ibias_dmy vcc vdd 0 mmd
xpfd pfdq pfdqb fb vdd vdd vdd 0 sg13g2_dfrbp_1
xdiv fb fb4 vdd 0 tspc_div4

.save v(fb) v(fb4) v(ip) v(in) v(xdut.w0) v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4) v(xdut.w5)
+ v(xdut.w6) v(xdut.w7) v(xdut.p1_cell0) v(xdut.p2_cell0) v(xdut.ck1)
* While the bias is off, cml2cmos rests near its trip point and cells 1 to 3 take a mid-rail clock.
* Plain trapezoidal integration rang on that and stopped with a time step too small, so the
* run damps it slightly and holds the step under 50 ps.
.option method=trap xmu=0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* HOLD
* With fb low the retiming flops' node z floats and leaks up to vdd, so q leaks to 0 whatever d
* is. q crosses vdd/2 after 0.22 us at ff, 125 C and 1.26 V, 10.7 us at slow and 87 us at tt, so
* t_start ends the hold after the leak at ff and 125 C only.
let stop = t_start + 120n
tran 50p $&stop 0 50p
wrdata mmd_hold_wave.txt v(fb) v(fb4) v(ip) v(in) v(xdut.w0) v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4) v(xdut.w5) v(xdut.w6) v(xdut.w7) v(xdut.p1_cell0) v(xdut.p2_cell0) v(xdut.ck1)
echo start $&t_start > mmd_hold_start.txt
* CPU TIME, as in the mmd bench
shell grep PPid /proc/self/status | tr -dc 0-9 | xargs -I@ grep PPid /proc/@/status | tr -dc 0-9 | xargs -I@ cat /proc/@/stat
.endc
.end
