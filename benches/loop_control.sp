* Whole-loop run for loop.sp. It stays in the run deck itself: ngspice reads a $ in an
* included file as the start of a comment, which would cut every $& substitution below.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
save v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.ring_p) v(xcore.ring_n) i(vvcc) i(vvdd) v(vcc) v(vdd)
let half = vlogic / 2
let rises = count_cycles + 1
stop when time = $&t_band
stop when time = $&t_trim
stop when time = $&t_refine
stop when time = $&t_align
tran 1p $&t_stop 0 $&max_step

* BAND, as the band search would leave it
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_band - count_window
meas tran band_first when ring=0 rise=1 td=$&start
meas tran band_last when ring=0 rise=$&rises td=$&start
let f_band = count_cycles / (band_last - band_first)
let band = band_preset + floor(ln(f_target / f_band) / ln(band_ratio) + 0.5)
if band > 7
  let band = 7
end
if band < 0
  let band = 0
end
let volts = vlogic * (band - 2 * floor(band / 2))
alter @vband0[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(band / 2) - 2 * floor(band / 4))
alter @vband1[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(band / 4)
alter @vband2[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
resume

* TRIM, as the drift tracker would leave it
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_trim - count_window
meas tran trim_first when ring=0 rise=1 td=$&start
meas tran trim_last when ring=0 rise=$&rises td=$&start
let f_trim = count_cycles / (trim_last - trim_first)
let lsb = trim_lsb
let trim = trim_mid + floor(ln(f_target / f_trim) / lsb + 0.5)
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

* TRIM AGAIN, with the LSB just measured
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_refine - count_window
meas tran refine_first when ring=0 rise=1 td=$&start
meas tran refine_last when ring=0 rise=$&rises td=$&start
let f_refine = count_cycles / (refine_last - refine_first)
if trim <> trim_mid
  let lsb = ln(f_refine / f_trim) / (trim - trim_mid)
end
if lsb < trim_lsb / 4
  let lsb = trim_lsb
end
let trim = trim + floor(ln(f_target / f_refine) / lsb + 0.5)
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
let ring = v(xcore.ring_p) - v(xcore.ring_n)
let start = t_align - count_window
meas tran preset_first when ring=0 rise=1 td=$&start
meas tran preset_last when ring=0 rise=$&rises td=$&start
let f_preset = count_cycles / (preset_last - preset_first)
* The first reference edge after release meets the third feedback edge after fb_last,
* predicted from the ring's frequency, start_error before it.
meas tran fb_last when v(fb)=$&half rise=last
* fb leads when the ring runs fast in preset and lags when it runs slow, so the slow tail of the
* start error has the opposite sign to that of the frequency error. A lag is held under
* lag_limit, because the PFD takes a later fb edge for the next reference cycle and pumps the
* wrong way.
let offset = start_error
if offset > lag_limit
  let offset = lag_limit
end
if f_preset > f_target
  let offset = -start_error
end
let t_first = fb_last + 3 * ratio / f_preset - t_ref - offset
let width = t_ref / 2 - edge
alter @vref[pulse] = [ 0 $&vlogic $&t_first $&edge $&edge $&width $&t_ref ]
let t_release = t_first + 3e-9
let t_high = t_release - ramp
alter @vpre[pulse] = [ 0 $&vlogic 0 $&ramp 100p $&t_high 2 ]
alter @vcp_en[pulse] = [ 0 $&vlogic $&t_release 100p 100p 1 2 ]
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
* The step response is compared with the model's only if the release has settled inside the
* step's settling band over the ten edges before the step, as the lock error reads them: fb's
* rising edge nearest each reference edge. Otherwise the release tail rides on the response,
* which then cannot settle into the band, and the run ends two cycles after the step.
let pre_error = 0
let k = step_cycle - 10
while k < step_cycle
  let ref_k = -1
  let fb_k = 1
  let t_k = t_first + k * t_ref - t_ref / 4
  meas tran ref_k when v(ref)=$&half rise=1 td=$&t_k
  let t_k = ref_k - t_ref / 2
  meas tran fb_k when v(fb)=$&half rise=1 td=$&t_k
  if abs(fb_k - ref_k) > pre_error
    let pre_error = abs(fb_k - ref_k)
  end
  let k = k + 1
end
let release_settled = 1
let t_end = t_stepped + (step_cycle + after_cycles) * t_ref + t_ref / 2
if pre_error > settle_band
  let release_settled = 0
  let t_end = t_stepped + (step_cycle + 2) * t_ref + t_ref / 2
end
stop when time = $&t_end
resume

wrdata loop_wave.txt v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.ring_p) v(xcore.ring_n) i(vvcc) i(vvdd) v(vcc) v(vdd)
echo band_code = $&band
echo trim_code = $&trim
echo trim_lsb = $&lsb
echo f_band_hz = $&f_band
echo f_preset_hz = $&f_preset
echo step_cycle = $&step_cycle
echo start_offset_s = $&offset
echo pre_step_error_s = $&pre_error
echo release_settled = $&release_settled
rusage accept time
.endc
