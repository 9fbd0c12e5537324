isarclk loop on behavioural blocks, typical plan values

* PLAN VALUES
.param fref=150e6 nfb=24 kvco=1.5e9 f0=3.6e9 v0=0.6
.param icp=50u r1=4.0k c1=65p c2=5.2p
.param tstep=700n

* REFERENCE, 1 NS STEP AT TSTEP
* Phase in reference cycles, so the step is fref * 1 ns.
bref refph 0 v = {fref}*time + (time > {tstep} ? {fref}*1e-9 : 0)
bref_clk refa 0 v = sin(2*pi*v(refph)) > 0 ? 1 : 0

* OSCILLATOR AND DIVIDER
* Phase in oscillator cycles, integrated on a 1 F node; it starts 3.6 cycles
* (1 ns at the PFD) behind the reference.
bvco 0 vcoph i = {f0} + {kvco}*(v(vctrl) - {v0})
cvco vcoph 0 1
.ic v(vcoph)=-3.6
bfb_clk fba 0 v = sin(2*pi*v(vcoph)/{nfb}) > 0 ? 1 : 0

* TRI-STATE PFD
aref [refa fba] [refd fbd] adc
.model adc adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
aup one refd null rst upd upnc dffup
adn one fbd null rst dnd dnnc dffdn
.model dffup d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model dffdn d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one onesrc
.model onesrc d_pullup
arst [upd dnd] rst andgate
* reset path delay as in the transistor PFD
.model andgate d_and(rise_delay=200p fall_delay=200p)
aout [upd dnd] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* PUMP AND FILTER
bcp 0 vctrl i = {icp}*(v(up) - v(dn))
rf vctrl nz {r1}
cf1 nz 0 {c1}
cf2 vctrl 0 {c2}
.ic v(vctrl)={v0} v(nz)={v0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1.2u uic
wrdata loop_behavioural.txt v(refa) v(fba) v(vctrl)
.endc
.end
