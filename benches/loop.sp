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
.param band=6                         ; stand-in codes of the split runs, which set their own
.param trim=32
.param preset_band=5                  ; 3.6 GHz lies between the trim ranges of bands 5 and 6 at tt on the extracted stage
.param preset_trim=63                 ; top of band 5, 3.600 GHz in preset at tt
.param vpreset=0.6                    ; the bias block's vpre
.param vhold=0.5943                   ; vctrl as the preset holds it at tt, the loop bench's vpreset
.param ramp=1e-9                      ; supplies from 0
.param edge=30e-12                    ; reference edges, through 50 ohm
.param max_step=5.5e-12               ; 50 points a cycle at 3.6 GHz

* SCHEDULE
* The codes are preset from power-up. The ring is counted over count_cycles ring cycles that
* end at t_align, and the reference is then placed against the running feedback.
.param t_band=80e-9                   ; the bias settles in about 42 ns, the ring about 25 ns after it starts
.param code_settle=6e-9               ; a trim change settles in about 5 ns
.param count_window=10e-9
.param count_cycles=24
.param ring_settle=60e-9              ; vctrl and the ring settle in preset until about 135 ns at tt
.param t_align={t_band + ring_settle + count_window}
* The split runs' trim steps, which split.py sets from its own schedule
.param t_trim={t_band + code_settle + count_window}
.param t_refine={t_trim + code_settle + count_window}
.param start_error=600e-12            ; fb leads the first reference edge after release by this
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

.csparam vlogic={vdd}                 ; not vdd, which names a node once the run has started
.csparam t_ref={t_ref}
.csparam f_target={f_target}
.csparam ratio={ratio}
.csparam preset_band={preset_band}
.csparam preset_trim={preset_trim}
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
.csparam step_cycle={step_cycle}
.csparam after_cycles={after_cycles}
.csparam phase_step={phase_step}
.csparam t_stop={t_stop}
.csparam slice_ns={slice_ns}

* SUPPLIES, from 0 as at power-up
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vdrv drv 0 pwl(0 0 {ramp} {vdd})

* REFERENCE
* It waits low until .control places its phase against the running feedback. The logic
* waits for it in its last preset cycle and releases the loop at its first edge.
vref ref_src 0 pulse(0 {vdd} 1 {edge} {edge} {t_ref / 2 - edge} {t_ref})
rref ref_src ref 50

* LOGIC PINS
* Every driver reaches its pin through 1 kohm. The run deck adds the drivers: the control
* logic (ctrl_cosim.sp) in the loop bench, stand-in sources (loop_pins.sp) in the split runs.
rbias_en bias_en_src bias_en 1k
rpre pre_src pre 1k
rcp_en cp_en_src cp_en 1k
ricode0 icode0_src icode0 1k
ricode1 icode1_src icode1 1k
ricode2 icode2_src icode2 1k
ricode3 icode3_src icode3 1k
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k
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
