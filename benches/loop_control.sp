* Whole-loop run for loop.sp. It stays in the run deck itself: ngspice reads a $ in an
* included file as the start of a comment, which would cut every $& substitution below.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* An XSPICE device would otherwise tighten the truncation error test of every transistor to trtol 1.
set xtrtol=7
option method=trap
option klu
save v(ref) v(fb) v(cp_en) v(lock) v(vctrl) v(xcore.xlpf.nz) v(xcore.ring_p) v(xcore.ring_n) i(vvcc) i(vvdd) v(vcc) v(vdd)
let half = vlogic / 2
let rises = count_cycles + 1
stop when time = $&t_align
tran 1p $&t_stop 0 $&max_step

* REFERENCE PHASE AND RELEASE
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_align - count_window
meas tran preset_first when ring=0 rise=1 td=$&start
meas tran preset_last when ring=0 rise=$&rises td=$&start
let f_preset = count_cycles / (preset_last - preset_first)
* The first reference edge after release meets the third feedback edge after fb_last,
* predicted from the ring's frequency, start_error before it.
meas tran fb_last when v(fb)=$&half rise=last
* fb leads. A late fb near the PFD's reset release is taken for the next reference cycle and
* pumps the wrong way.
let offset = -start_error
let t_first = fb_last + 3 * ratio / f_preset - t_ref - offset
let width = t_ref / 2 - edge
alter @vref[pulse] = [ 0 $&vlogic $&t_first $&edge $&edge $&width $&t_ref ]
rusage time

* PHASE STEP
* The step edge is edge step_cycle counted from t_first. The source is altered in the low
* half of the cycle before it.
let t_alter = t_first + (step_cycle - 1) * t_ref + t_ref / 2 + 1.5e-9
stop when time = $&t_alter
resume
let t_stepped = t_first - phase_step
alter @vref[pulse] = [ 0 $&vlogic $&t_stepped $&edge $&edge $&width $&t_ref ]

* SETTLING
let t_end = t_stepped + (step_cycle + after_cycles) * t_ref + t_ref / 2
stop when time = $&t_end
resume

wrdata loop_wave.txt v(ref) v(fb) v(cp_en) v(lock) v(vctrl) v(xcore.xlpf.nz) v(xcore.ring_p) v(xcore.ring_n) i(vvcc) i(vvdd) v(vcc) v(vdd)
echo band_code = $&preset_band
echo trim_code = $&preset_trim
echo f_preset_hz = $&f_preset
echo step_cycle = $&step_cycle
echo start_offset_s = $&offset
rusage accept time
.endc
