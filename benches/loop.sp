* Whole transistor loop: the IP from power-up, reference, logic pins and loads.
* A run deck includes the corner's models and cells, then this file, then one of
* loop_control.sp or loop_slice.sp, and last any .param overrides.

.include ../ip/ring.sp
.include ../ip/mmd.sp
.include ../ip/isarclk_core.sp

* SETTINGS
.param vdd=1.2 vcc=2.5
.param f_ref=150e6
.param t_ref={1 / f_ref}
.param ratio=24                       ; I/Q divider by 2, chain by n = 12
.param f_target={ratio * f_ref}
.param word=48                        ; 0b00110000: cell 2 is the last active cell and swallows, 8 + 4
.param icode=4                        ; 34 uA, the logic's code for band 6 at n = 12 (rtl/pump_code.sv)
.param band=6                         ; n = 12 at tt on the extracted stage; the run corrects it from the ring's frequency
.param trim=32
.param band_ratio=1.11                ; frequency ratio of neighbouring bands
.param trim_lsb=0.00137               ; first guess, measured again in the run
.param vpreset=0.6                    ; the bias block's vpre
.param ramp=1e-9                      ; supplies from 0
.param edge=30e-12                    ; reference edges, through 50 ohm
.param max_step=5.5e-12               ; 50 points a cycle at 3.6 GHz

* SCHEDULE
* The band is read once the bias block has settled. Every code change gets code_settle
* before a frequency count over count_cycles ring cycles that ends count_window later.
.param t_band=80e-9                   ; the bias settles in about 42 ns, the ring about 25 ns after it starts
.param code_settle=6e-9               ; a trim change settles in about 5 ns
.param count_window=10e-9
.param count_cycles=24
.param t_trim={t_band + code_settle + count_window}
.param t_refine={t_trim + code_settle + count_window}
.param t_align={t_refine + code_settle + count_window}
.param start_error=600e-12            ; fb lags or leads the first reference edge after release by this
.param lag_limit=500e-12              ; largest lag at release, under the PFD's reset release of about 610 ps
.param step_cycle=34                  ; the release transient stays under 60 ps from about cycle 24 at tt
.param after_cycles=78                ; the step settles into the 100 ps band about 72 cycles after it
.param phase_step=1e-9                ; the reference moves this much earlier
.param t_stop={t_align + (step_cycle + after_cycles + 8) * t_ref}
* The split bench's settling run reads these five.
.param settle_min=40                  ; first check of the lock error, cycles after t_first
.param settle_max=130
.param lock_band=50e-12               ; lock error at which the step is placed, half the lock_typical limit
.param settle_band=100e-12            ; 10% of the step
.param after_min=50                   ; past the overshoot of the step response
.param after_max=130
.param slice_ns=20

* bit k of a code
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

.csparam vlogic={vdd}                 ; not vdd, which names a node once the run has started
.csparam t_ref={t_ref}
.csparam f_target={f_target}
.csparam ratio={ratio}
.csparam band_preset={band}
.csparam trim_mid={trim}
.csparam band_ratio={band_ratio}
.csparam trim_lsb={trim_lsb}
.csparam ramp={ramp}
.csparam edge={edge}
.csparam max_step={max_step}
.csparam t_band={t_band}
.csparam t_trim={t_trim}
.csparam t_refine={t_refine}
.csparam t_align={t_align}
.csparam count_window={count_window}
.csparam count_cycles={count_cycles}
.csparam start_error={start_error}
.csparam lag_limit={lag_limit}
.csparam step_cycle={step_cycle}
.csparam after_cycles={after_cycles}
.csparam phase_step={phase_step}
.csparam settle_band={settle_band}
.csparam t_stop={t_stop}
.csparam slice_ns={slice_ns}

* SUPPLIES, from 0 as at power-up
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

vband0 band0_src 0 pulse(0 {vdd * bit(band, 0)} 0 {ramp} {ramp} 1 2)
vband1 band1_src 0 pulse(0 {vdd * bit(band, 1)} 0 {ramp} {ramp} 1 2)
vband2 band2_src 0 pulse(0 {vdd * bit(band, 2)} 0 {ramp} {ramp} 1 2)
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k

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

vword0 p1p2_0_src 0 pulse(0 {vdd * bit(word, 0)} 0 {ramp} {ramp} 1 2)
vword1 p1p2_1_src 0 pulse(0 {vdd * bit(word, 1)} 0 {ramp} {ramp} 1 2)
vword2 p1p2_2_src 0 pulse(0 {vdd * bit(word, 2)} 0 {ramp} {ramp} 1 2)
vword3 p1p2_3_src 0 pulse(0 {vdd * bit(word, 3)} 0 {ramp} {ramp} 1 2)
vword4 p1p2_4_src 0 pulse(0 {vdd * bit(word, 4)} 0 {ramp} {ramp} 1 2)
vword5 p1p2_5_src 0 pulse(0 {vdd * bit(word, 5)} 0 {ramp} {ramp} 1 2)
vword6 p1p2_6_src 0 pulse(0 {vdd * bit(word, 6)} 0 {ramp} {ramp} 1 2)
vword7 p1p2_7_src 0 pulse(0 {vdd * bit(word, 7)} 0 {ramp} {ramp} 1 2)
rword0 p1p2_0_src p1p2_0 1k
rword1 p1p2_1_src p1p2_1 1k
rword2 p1p2_2_src p1p2_2 1k
rword3 p1p2_3_src p1p2_3 1k
rword4 p1p2_4_src p1p2_4 1k
rword5 p1p2_5_src p1p2_5 1k
rword6 p1p2_6_src p1p2_6 1k
rword7 p1p2_7_src p1p2_7 1k

* IP
xcore ref i q ib qb fb fb4 wide hi lo vctrl pre cp_en icode0 icode1 icode2 icode3 band0 band1 band2
+ trim0 trim1 trim2 trim3 trim4 trim5 p1p2_0 p1p2_1 p1p2_2 p1p2_3 p1p2_4 p1p2_5 p1p2_6 p1p2_7
+ bias_en vcc vdd 0 isarclk_core

* LOADS
* Router link clock inputs on I, Q, Ib and Qb, the logic's inputs on the rest.
xload_i i_load i drv 0 sg13g2_buf_4
xload_q q_load q drv 0 sg13g2_buf_4
xload_ib ib_load ib drv 0 sg13g2_buf_4
xload_qb qb_load qb drv 0 sg13g2_buf_4
xload_fb4 fb4_load fb4 drv 0 sg13g2_buf_1
xload_wide wide_load wide drv 0 sg13g2_buf_1
xload_hi hi_load hi drv 0 sg13g2_buf_1
xload_lo lo_load lo drv 0 sg13g2_buf_1

* FILTER charged to the preset voltage
.ic v(vctrl)={vpreset} v(xcore.xlpf.nz)={vpreset}
