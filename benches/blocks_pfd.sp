PFD reset overlap and the phase error at which wide sets

.param vdd=1.2 vcc=2.5
* The clocks run faster than the 150 MHz reference to shorten the run. Every PFD output has
* settled within 2.2 ns of a reference edge at slow, and wide is read 4.25 ns after it, before
* the earliest fb edge of the next cycle (1 ns ahead of the reference).
.param period=5.5n edge=25p start=2n
* Search plan, set by benches/blocks.py: cycles at zero error, then bisection steps each way.
.csparam zero_cycles=3
.csparam search_steps=8
.csparam error_max=1.4n
.csparam step_max=10p

* SUPPLIES
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvdrv vdrv 0 {vdd}

* CLOCKS THROUGH KIT DRIVERS
* The .control section moves the fb source between cycles while both clocks are low.
vrefsrc refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vfbsrc fbsrc 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
xref_drv1 refin refsrc vdrv 0 sg13g2_inv_2
xref_drv2 ref refin vdrv 0 sg13g2_inv_2
xfb_drv1 fbin fbsrc vdrv 0 sg13g2_inv_2
xfb_drv2 fb fbin vdrv 0 sg13g2_inv_2

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias
xd_v2i ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ring ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_iq ib_iq ib_iq 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_div ib_div ib_div 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_dmy ib_dmy ib_dmy 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ptat ip_ring ip_ring 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's control diode
xd_band ip_band ip_band 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's band reference

* PFD WITH ITS PUMP, FILTER AND WIDE LOAD
* icode 4 (34 uA nominal, the tt code for n = 12), pump enabled, preset released.
xpfd ref fb up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb vctrl pre vpre en icode0 icode1 icode2 icode3 ib_cp vdd 0 cp
xlpf vctrl 0 lpf
xwide_load wide_q wide vdrv 0 sg13g2_buf_1
vpre pre 0 0
vicode0 icode0 0 0
vicode1 icode1 0 0
vicode2 icode2 0 {vdd}
vicode3 icode3 0 0
.ic v(vctrl)=0.6 v(xlpf.nz)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
save v(ref) v(fb) v(up) v(dn) v(wide) v(xpfd.rstb)
let vdd_level = @vvdd[dc]
let half = vdd_level / 2
let t_period = 5.5n
let t_start = 2n
let t_edge = 25p
let t_high = t_period / 2 - t_edge

* CYCLE PLAN
* Cycle k has its reference edge at start + k periods. wide is read and fb moved for the next
* cycle 1.5 ns into the low half, when both clocks are low. Positive errors make fb lag.
* Two bisections, one for each sign, bracket the error at which wide sets between 0 and error_max.
* Each error is held for two cycles and the second decides, because the outcome near the
* threshold depends on the error of the cycle before.
echo "cycle error_s wide" > pfd_cycles.txt
let cycle = 0
let error = 0
let direction = 0
let low = 0
let high = error_max
let step = 0
let held = 0
let total = zero_cycles + 4 * search_steps
while cycle < total
  let t_check = t_start + cycle * t_period + t_period / 2 + 1.5n
  * A stop on equal time can be refused as lying in the past, so each cycle clears the last
  * stop and sets one on passing the check time.
  delete all
  stop when time > $&t_check
  if cycle = 0
    tran 1p 1u 0 $&step_max
  else
    resume
  end
  meas tran wide_now find v(wide) at=$&t_check
  let seen = 0
  if wide_now > half
    let seen = 1
  end
  echo "$&cycle $&error $&seen" >> pfd_cycles.txt

  * NEXT ERROR
  let decided = 0
  if cycle >= zero_cycles
    let held = held + 1
    if held = 2
      let held = 0
      let decided = 1
      if seen = 1
        let high = abs(error)
      else
        let low = abs(error)
      end
      let step = step + 1
      if step = search_steps
        let direction = direction + 1
        let low = 0
        let high = error_max
      end
    end
  end
  let cycle = cycle + 1
  if cycle >= zero_cycles
    if held = 0
      let error = (low + high) / 2
      if direction = 1
        let error = -error
      end
      if step = search_steps
        let step = 0
      end
    end
  end
  let t_fb = t_start + error
  alter @vfbsrc[pulse] = [ 0 $&vdd_level $&t_fb $&t_edge $&t_edge $&t_high $&t_period ]
end
wrdata pfd_wave.txt v(ref) v(fb) v(up) v(dn) v(wide) v(xpfd.rstb)
rusage accept time
.endc
.end
