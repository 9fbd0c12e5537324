* Trim of the ten-cycle run on transistors for loop.sp. It stays in the run deck itself,
* because ngspice reads a $ in an included file as the start of a comment.
* The run starts at the hand-over from split_cycles_power_up.sp. Every node starts at that run's
* last point through .ic lines, so the supplies and pins stand at their final levels from time
* zero. The filter starts at the lock voltage of the block measurement and the preset stays off,
* so only the pump will move vctrl. The run trims the ring once, counts it again and ends at
* t_refine, where split_cycles_release.sp takes over from its last point.
.control
set num_threads=1
set filetype=binary
option method=trap
option klu
let rises = count_cycles + 1
let half = vlogic / 2
let offset = 200e-12
let t_save = t_trim - count_window - 1e-9

* SUPPLIES AND PINS at their final levels
alter @vvcc[pwl] = [ 0 $&supply_high 1 $&supply_high ]
alter @vvdd[pwl] = [ 0 $&vlogic 1 $&vlogic ]
alter @vdrv[pwl] = [ 0 $&vlogic 1 $&vlogic ]
alter @vbias_en[pulse] = [ $&vlogic $&vlogic 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (icode - 2 * floor(icode / 2))
alter @vicode0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(icode / 2) - 2 * floor(icode / 4))
alter @vicode1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(icode / 4) - 2 * floor(icode / 8))
alter @vicode2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(icode / 8)
alter @vicode3[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (word - 2 * floor(word / 2))
alter @vword0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 2) - 2 * floor(word / 4))
alter @vword1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 4) - 2 * floor(word / 8))
alter @vword2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 8) - 2 * floor(word / 16))
alter @vword3[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 16) - 2 * floor(word / 32))
alter @vword4[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 32) - 2 * floor(word / 64))
alter @vword5[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 64) - 2 * floor(word / 128))
alter @vword6[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(word / 128)
alter @vword7[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]

* CODES from the block measurement, and the preset off
alter @vpre[pulse] = [ 0 0 0 $&ramp 100p 1 2 ]
let volts = vlogic * (band - 2 * floor(band / 2))
alter @vband0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(band / 2) - 2 * floor(band / 4))
alter @vband1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(band / 4)
alter @vband2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (trim - 2 * floor(trim / 2))
alter @vtrim0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 2) - 2 * floor(trim / 4))
alter @vtrim1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 4) - 2 * floor(trim / 8))
alter @vtrim2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 8) - 2 * floor(trim / 16))
alter @vtrim3[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 16) - 2 * floor(trim / 32))
alter @vtrim4[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(trim / 32)
alter @vtrim5[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]

stop when time = $&t_trim
tran 1p $&t_refine $&t_save $&max_step

* TRIM, once the bias block has settled, with the measured step of this band
* A second trim from a count in the run reads the ring before it has settled from the first, so
* the block measurement's step is used alone.
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_trim - count_window
meas tran trim_first when ring=0 rise=1 td=$&start
meas tran trim_last when ring=0 rise=$&rises td=$&start
let f_trim = count_cycles / (trim_last - trim_first)
let trim = trim + floor(ln(f_target / f_trim) / trim_step + 0.5)
if trim > 63
  let trim = 63
end
if trim < 0
  let trim = 0
end
let volts = vlogic * (trim - 2 * floor(trim / 2))
alter @vtrim0[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 2) - 2 * floor(trim / 4))
alter @vtrim1[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 4) - 2 * floor(trim / 8))
alter @vtrim2[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 8) - 2 * floor(trim / 16))
alter @vtrim3[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 16) - 2 * floor(trim / 32))
alter @vtrim4[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(trim / 32)
alter @vtrim5[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
resume

* REFERENCE PHASE
* The edges are placed from the feedback's own period, so the first edge after release
* carries the offset whatever the residual frequency error. The release run takes the times.
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_refine - count_window
meas tran preset_first when ring=0 rise=1 td=$&start
meas tran preset_last when ring=0 rise=$&rises td=$&start
let f_preset = count_cycles / (preset_last - preset_first)
meas tran fb_last when v(fb)=$&half rise=last
let t_before = fb_last - 1.5 * t_ref
meas tran fb_before when v(fb)=$&half rise=1 td=$&t_before
let t_fb = fb_last - fb_before
let t_first = fb_last + 2 * t_fb - t_ref - offset
if t_first < t_refine + 0.5e-9
  let t_first = t_first + t_fb
end
let t_release = t_first + 3e-9
write cycles_trim.raw
echo cycles_t_first = $&t_first
echo cycles_t_release = $&t_release
echo cycles_offset = $&offset
echo band_code = $&band
echo trim_code = $&trim
echo f_preset_hz = $&f_preset
rusage accept time
.endc
