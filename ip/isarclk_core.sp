* isarclk analog top: instances of the leaf blocks only
.subckt isarclk_core ref i q ib qb fb fb4 wide hi lo vctrl pre cp_en
+ icode0 icode1 icode2 icode3 band0 band1 band2
+ trim0 trim1 trim2 trim3 trim4 trim5
+ p1p2_0 p1p2_1 p1p2_2 p1p2_3 p1p2_4 p1p2_5 p1p2_6 p1p2_7
+ bias_en vcc vdd vss

* BIAS
xbias bias_en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ictl ip_band vpre vwin_lo vwin_hi
+ vcc vdd vss bias

* PHASE DETECTOR, PUMP, FILTER
xpfd ref fb up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb vctrl pre vpre cp_en icode0 icode1 icode2 icode3 ib_cp vdd vss cp
xlpf vctrl vss lpf
xwin vctrl vwin_lo vwin_hi hi lo ib_win vdd vss vwin

* OSCILLATOR
xv2i vctrl ictl ib_v2i vcc vss v2i
xring ring_p ring_n ictl trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 ib_ring ip_band
+ vcc vdd vss ring

* QUADRATURE DIVIDER AND OUTPUT BUFFERS
xiq ring_p ring_n ip in qp qn ib_iq vcc vss iq_div
xbuf_i ip in i vdd vss cml2cmos
xbuf_ib in ip ib vdd vss cml2cmos
xbuf_q qp qn q vdd vss cml2cmos
xbuf_qb qn qp qb vdd vss cml2cmos

* FEEDBACK
xmmd ip in qp qn p1p2_0 p1p2_1 p1p2_2 p1p2_3 p1p2_4 p1p2_5 p1p2_6 p1p2_7 fb ib_div ib_dmy
+ vcc vdd vss mmd
xdiv4 fb fb4 vdd vss tspc_div4
.ends isarclk_core
