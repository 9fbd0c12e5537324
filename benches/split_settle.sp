* Settling run: PFD, pump, filter, window comparator, V-to-I and bias on transistors,
* oscillator and dividers behavioural. A run deck includes the corner's models and cells,
* the .param lines of the settings, codes and oscillator table, then this file, then
* split_settle_control.sp.

.include split_front.sp

.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

* SUPPLIES, from 0 as at power-up
* The front end has no reliable operating point either, so it powers up as the whole loop does.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vdrv drv 0 pwl(0 0 {ramp} {vdd})

* REFERENCE
* It waits low until .control places its phase against the running feedback.
vref ref_src 0 pulse(0 {vdd} 1 {edge} {edge} {t_ref / 2 - edge} {t_ref})
rref ref_src ref 50

* LOGIC PINS
* Pins rise with the supplies. Each is a pulse, so .control can alter it.
vbias_en bias_en_src 0 pulse(0 {vdd} 0 {ramp} {ramp} 1 2)
rbias_en bias_en_src bias_en 1k
vpre pre_src 0 pulse(0 {vdd} 0 {ramp} 100p 1 2); preset held until release
rpre pre_src pre 1k
vcp_en cp_en_src 0 pulse(0 {vdd} 1 100p 100p 1 2); pump off until release
rcp_en cp_en_src cp_en 1k
vicode0 icode0_src 0 pulse(0 {vdd * bit(icode, 0)} 0 {ramp} {ramp} 1 2)
vicode1 icode1_src 0 pulse(0 {vdd * bit(icode, 1)} 0 {ramp} {ramp} 1 2)
vicode2 icode2_src 0 pulse(0 {vdd * bit(icode, 2)} 0 {ramp} {ramp} 1 2)
vicode3 icode3_src 0 pulse(0 {vdd * bit(icode, 3)} 0 {ramp} {ramp} 1 2)
ricode0 icode0_src icode0 1k
ricode1 icode1_src icode1 1k
ricode2 icode2_src icode2 1k
ricode3 icode3_src icode3 1k
vtrim0 trim0_src 0 pulse(0 {vdd * bit(trim, 0)} 0 {ramp} {ramp} 1 2)
vtrim1 trim1_src 0 pulse(0 {vdd * bit(trim, 1)} 0 {ramp} {ramp} 1 2)
vtrim2 trim2_src 0 pulse(0 {vdd * bit(trim, 2)} 0 {ramp} {ramp} 1 2)
vtrim3 trim3_src 0 pulse(0 {vdd * bit(trim, 3)} 0 {ramp} {ramp} 1 2)
vtrim4 trim4_src 0 pulse(0 {vdd * bit(trim, 4)} 0 {ramp} {ramp} 1 2)
vtrim5 trim5_src 0 pulse(0 {vdd * bit(trim, 5)} 0 {ramp} {ramp} 1 2)
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k

* PHASE DETECTOR, PUMP, FILTER, WINDOW
xpfd ref fb up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb vctrl pre vpre cp_en icode0 icode1 icode2 icode3 ib_cp vdd 0 cp
xlpf vctrl 0 lpf
xwin vctrl vwin_lo vwin_hi hi lo ib_win vdd 0 vwin

* OSCILLATOR AND DIVIDERS
* The ring frequency follows its control node through the table measured at the corner. d_osc
* integrates it into phase and places each feedback edge as an event, so the time step lands
* on the edges that set the pump's charge. The table is held in feedback frequency (ring / ratio).
aring ictl fb_event ring_div
.model ring_div d_osc(cntl_array=[{osc_v0} {osc_v1} {osc_v2} {osc_v3} {osc_v4} {osc_v5} {osc_v6}]
+ freq_array=[{osc_f0 / ratio} {osc_f1 / ratio} {osc_f2 / ratio} {osc_f3 / ratio} {osc_f4 / ratio}
+ {osc_f5 / ratio} {osc_f6 / ratio}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
* The feedback leaves the chain's last TSPC stage with about 50 ps edges.
afb [fb_event] [fb_src] fb_edge
.model fb_edge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50e-12 t_fall=50e-12)
rfb fb_src fb 500
xdiv4 fb fb4 vdd 0 tspc_div4

* LOADS
* The logic's inputs.
xload_fb4 fb4_load fb4 drv 0 sg13g2_buf_1
xload_wide wide_load wide drv 0 sg13g2_buf_1
xload_hi hi_load hi drv 0 sg13g2_buf_1
xload_lo lo_load lo drv 0 sg13g2_buf_1

* FILTER charged to the preset voltage
.ic v(vctrl)={vpreset} v(xlpf.nz)={vpreset}
