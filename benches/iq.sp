iq divider and output buffers at 3.6 GHz input

* MODELS AND CELLS
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../ip/iq_div.sp
.include ../ip/cml2cmos.sp
.include ../ip/cml_div23.sp
.include ../ip/cml_div23_dummy.sp

.param vdd=1.2 vcc=2.5
.param period=277.78p edge=25p swing=0.35

* SUPPLIES
* The divider and the four output buffers have their own sources for the power figure.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvddl vddl 0 {vdd}

* RING STAND-IN
* A CML source through 50 Ohm with 25 ps edges takes the place of the ring until ip/ring.sp exists.
* The clock starts from its common mode, so the divider's operating point is balanced and the coupling caps start charged to the right level.
vckp srcp 0 pwl(0 {vcc-swing/2} {edge/2} {vcc} {period/2-edge/2} {vcc} {period/2+edge/2} {vcc-swing} {period-edge/2} {vcc-swing} {period+edge/2} {vcc}) r={edge/2}
vckn srcn 0 pwl(0 {vcc-swing/2} {edge/2} {vcc-swing} {period/2-edge/2} {vcc-swing} {period/2+edge/2} {vcc} {period-edge/2} {vcc} {period+edge/2} {vcc-swing}) r={edge/2}
rckp srcp ckp 50
rckn srcn ckn 50

* BIAS STAND-INS
iibd vccl ibias_div 20u
ribd vccl ibias_div 1meg
iibi vccl ibias_i 20u
ribi vccl ibias_i 1meg
iibq vccl ibias_q 20u
ribq vccl ibias_q 1meg

* DIVIDER AND LOADS
xdiv ckp ckn ip in qp qn ibias_div vcc 0 iq_div
xchain ip in chain_p chain_n 0 0 0 modout ibias_i vccl vddl 0 cml_div23
xdummy qp qn ibias_q vccl vddl 0 cml_div23_dummy
xbuf_chain chain_p chain_n chain_out vccl vddl 0 cml2cmos

* OUTPUT BUFFERS
xbuf_i ip in out_i vcc vdd 0 cml2cmos
xbuf_ib in ip out_ib vcc vdd 0 cml2cmos
xbuf_q qp qn out_q vcc vdd 0 cml2cmos
xbuf_qb qn qp out_qb vcc vdd 0 cml2cmos

* ROUTER LINK INPUTS
xlink_i link_i out_i vddl 0 sg13g2_buf_4
xlink_ib link_ib out_ib vddl 0 sg13g2_buf_4
xlink_q link_q out_q vddl 0 sg13g2_buf_4
xlink_qb link_qb out_qb vddl 0 sg13g2_buf_4
xroute_i out_i 0 cparasitic c=20f
xroute_ib out_ib 0 cparasitic c=20f
xroute_q out_q 0 cparasitic c=20f
xroute_qb out_qb 0 cparasitic c=20f

.option method=trap
.tran 1p 14n 0 5p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata iq_wave.txt v(out_i) v(out_q) v(out_ib) v(out_qb) i(vvcc) i(vvdd) v(vcc) v(vdd) v(ip) v(in) v(qp) v(qn) v(xdiv.cks_p) v(xdiv.cks_n) v(xdiv.tm) v(xdiv.ts) v(xdiv.mt) v(xdiv.mh) v(xdiv.st) v(xdiv.sh)
.endc
.end
