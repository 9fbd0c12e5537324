* Settling run for split_settle.sp. It stays in the run deck itself, because ngspice reads a $
* in an included file as the start of a comment.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(ref) v(fb) v(cp_en) v(vctrl) v(ictl)
let half = vlogic / 2
stop when time = $&t_align
tran 1p $&t_stop 0 $&max_step

* REFERENCE PHASE AND RELEASE
* The edges are placed from the feedback's own period, so the first edge after release
* carries the start error whatever the preset frequency.
meas tran fb_last when v(fb)=$&half rise=last
let t_before = fb_last - 1.5 * t_ref
meas tran fb_before when v(fb)=$&half rise=1 td=$&t_before
let t_fb = fb_last - fb_before
* The reference starts lead_cycles edges before the first edge after release, as a free-running
* reference would, so the PFD pairs ref and fb edges normally when the pump is enabled. A first
* edge that met a PFD still holding dn from the preset lost or kept the next fb edge by a few
* hundred picoseconds, and the model and the transistors took opposite sides.
let t_first = fb_last + (3 + lead_cycles) * t_fb - t_ref - start_error
let t_lead = t_first - lead_cycles * t_ref
let width = t_ref / 2 - edge
alter @vref[pulse] = [ 0 $&vlogic $&t_lead $&edge $&edge $&width $&t_ref ]
let t_release = t_first + 3e-9
let t_high = t_release - ramp
alter @vpre[pulse] = [ 0 $&vlogic 0 $&ramp 100p $&t_high 2 ]
alter @vcp_en[pulse] = [ 0 $&vlogic $&t_release 100p 100p 1 2 ]

* PHASE STEP
* The step waits until the error has been inside lock_band at two checks in a row, two
* cycles apart, and then comes ten cycles after the last check. settle_max caps the wait.
let cycle = settle_min
let inside = 0
while inside < 2
  let t_check = t_first + cycle * t_ref + t_ref / 2
  stop when time = $&t_check
  resume
  meas tran ref_edge when v(ref)=$&half rise=last
  meas tran fb_edge when v(fb)=$&half rise=last
  let lock_error = fb_edge - ref_edge
  if abs(lock_error) < lock_band
    let inside = inside + 1
  else
    let inside = 0
  end
  if cycle >= settle_max
    let inside = 2
  end
  let cycle = cycle + 2
end

* The step edge is edge step_cycle counted from t_first. The source is altered in the low
* half of the cycle before it.
let step_cycle = cycle + 9
let t_alter = t_first + (step_cycle - 1) * t_ref + t_ref / 2 + 1.5e-9
stop when time = $&t_alter
resume
let t_stepped = t_first - phase_step
alter @vref[pulse] = [ 0 $&vlogic $&t_stepped $&edge $&edge $&width $&t_ref ]

* SETTLING, as in the whole-loop run
let t_step = t_stepped + step_cycle * t_ref
let t_check = t_step + after_min * t_ref + t_ref / 2
let t_last = t_step + after_max * t_ref + t_ref / 2
let settled = 0
stop when time = $&t_check
resume
while settled < 0.5
  meas tran ref_edge when v(ref)=$&half rise=last
  meas tran fb_edge when v(fb)=$&half rise=last
  let step_error = fb_edge - ref_edge
  if abs(step_error) < 0.8 * settle_band
    let settled = 1
  end
  if t_check > t_last
    let settled = 1
  end
  if settled < 0.5
    let t_check = t_check + 2 * t_ref
    stop when time = $&t_check
    resume
  end
end

* The step response needs a few edges inside the band after the check.
let t_confirm = t_check + 8 * t_ref
stop when time = $&t_confirm
resume

wrdata settle_wave.txt v(ref) v(fb) v(cp_en) v(vctrl) v(ictl)
echo settle_end_error_s = $&step_error
echo step_cycle = $&step_cycle
rusage accept time
.endc
