* Ten reference cycles on transistors for loop.sp, started in lock. It stays in the run deck
* itself, because ngspice reads a $ in an included file as the start of a comment.
* The filter starts at the lock voltage of the block measurement and the preset stays off, so
* only the pump moves vctrl. The bench moves the band read, trim and release past the pump's
* settling, and adds the band, trim and trim step of the block measurement, and the collector
* and emitter of every HBT to the save and wrdata lines.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
save v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.xlpf.nz) v(xcore.ring_p) v(xcore.ring_n)
let half = vlogic / 2
let rises = count_cycles + 1
let cycles = 10
let offset = 200e-12
let t_save = t_trim - count_window - 1e-9
let t_end_max = t_refine + 13 * t_ref + 4e-9
* CODES from the block measurement, and the preset off, set before the run starts
alter @vpre[pulse] = [ 0 0 0 $&ramp 100p 1 2 ]
let volts = vlogic * (band - 2 * floor(band / 2))
alter @vband0[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(band / 2) - 2 * floor(band / 4))
alter @vband1[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(band / 4)
alter @vband2[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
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

stop when time = $&t_trim
stop when time = $&t_refine
tran 1p $&t_end_max $&t_save $&max_step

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

* REFERENCE PHASE AND RELEASE
* The edges are placed from the feedback's own period, so the first edge after release
* carries the offset whatever the residual frequency error.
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
let width = t_ref / 2 - edge
alter @vref[pulse] = [ 0 $&vlogic $&t_first $&edge $&edge $&width $&t_ref ]
let t_release = t_first + 3e-9
alter @vcp_en[pulse] = [ 0 $&vlogic $&t_release 100p 100p 1 2 ]
rusage time

* TEN CYCLES
let t_end = t_release + cycles * t_ref
stop when time = $&t_end
resume

wrdata cycles_wave.txt v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.xlpf.nz) v(xcore.ring_p) v(xcore.ring_n)
echo cycles_count = $&cycles
echo cycles_offset = $&offset
echo cycles_t_release = $&t_release
echo cycles_t_end = $&t_end
echo band_code = $&band
echo trim_code = $&trim
echo f_preset_hz = $&f_preset
rusage accept time
.endc
