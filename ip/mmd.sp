* Four-cell 2/3 chain with the retimed P1/P2 word and the dummy on the Q pair.
.subckt mmd ip in qp qn p1p2_0 p1p2_1 p1p2_2 p1p2_3 p1p2_4 p1p2_5 p1p2_6 p1p2_7 fb ibias_div ibias_dmy vcc vdd vss

* RETIMING FLOPS, clocked by fb
xff0 fb p1p2_0 w0 vdd vss tspc_dff
xff1 fb p1p2_1 w1 vdd vss tspc_dff
xff2 fb p1p2_2 w2 vdd vss tspc_dff
xff3 fb p1p2_3 w3 vdd vss tspc_dff
xff4 fb p1p2_4 w4 vdd vss tspc_dff
xff5 fb p1p2_5 w5 vdd vss tspc_dff
xff6 fb p1p2_6 w6 vdd vss tspc_dff
xff7 fb p1p2_7 w7 vdd vss tspc_dff

* CELL 0 BITS, second rank on the falling edge of ck1
* Cell 0 can make its end-of-cycle read of P1 at the second A-high edge after the one that raises
* fb, because s reaches its hv switch late. Its bits therefore pass one more flop, loaded at the
* first fall of ck1 that follows the change of w0 and w1. That fall comes after modin has dropped
* and before cell 0 reads again.
xck1b ck1b ck1 vdd vss sg13g2_inv_1
xlate0 ck1b w0 p1_cell0 vdd vss tspc_dff
xlate1 ck1b w1 p2_cell0 vdd vss tspc_dff

* CHAIN
xcell0 ip in c0p c0n p1_cell0 p2_cell0 mod1 fb ibias_div vcc vdd vss cml_div23
xbuf c0p c0n ck1 vdd vss cml2cmos
xcell1 ck1 ck2 w2 w3 mod2 mod1 vdd vss tspc_div23
xcell2 ck2 ck3 w4 w5 mod3 mod2 vdd vss tspc_div23
* Cell 3's modin is high, so a word with no P2 bit still ends the chain at cell 3. The retiming
* flops leak to q = 0 while fb stands still, and word 0 then divides by 16 and clocks them.
xcell3 ck3 ck4 w6 w7 vdd mod3 vdd vss tspc_div23

* Q PAIR LOAD
xdummy qp qn ibias_dmy vcc vdd vss cml_div23_dummy
.ends mmd
