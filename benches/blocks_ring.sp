ring tuning table, trim step and temperature drift for the model

.include ../ip/ring.sp

.param vdd=1.2 vcc=2.5
* Run plan, set by benches/blocks.py. Pass 1 lets the HBTs heat up in an oscillating ring and
* writes every node. Pass 2 starts each point from an operating point with the ring's thermal
* nodes held at the heated values that ring_thermal.spice gives, then takes every band or the
* three nearest 3.6 GHz and the trim codes. The nearest band's points at both ends of vctrl run
* on to settle_end to show how far an operating-point start lies from the settled ring. Pass 3
* steps the trim of a running ring, as the preset trimming of the whole loop does. Pass 4 repeats
* one point of pass 2 (step_band, 0.6 V, trim 32) in a run of its own at each end of the model's
* temperature ramp, which blocks.py sets with .temp. There only the signal pairs' thermal nodes
* are held: with the latch pairs held too, the operating point fails at ss and -40 C.
.csparam pass=2
.csparam bands_all=1
.csparam temp_base=27
.csparam target_hz=3.6e9
.csparam f_slowest=1.5e9
.csparam settle_end=15n
.csparam step_band=5
.csparam step_vctrl=0.6
.csparam step_from=32
.csparam step_to=12
.csparam step_at=20n
.csparam step_end=40n

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ictl ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias

* Outputs whose block is not in this deck sink into a diode like the block's own input.
xd_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FILTER NODE
* vctrl steps through 1 kohm, about the filter's impedance at the ring's settling rate.
vvctrl vctrl_src 0 dc 0.6
rvctrl vctrl_src vctrl 1k

* CODES
vband0 band0_src 0 dc 0
vband1 band1_src 0 dc 0
vband2 band2_src 0 dc 0
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vtrim0 trim0_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim3 trim3_src 0 dc 0
vtrim4 trim4_src 0 dc 0
vtrim5 trim5_src 0 dc {vdd}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
rtrim5 trim5_src trim5 1k

* OSCILLATOR
xv2i vctrl ictl ib_v2i vcc 0 v2i
xring outp outn ictl trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 ib_ring ip_band vcc vdd 0 ring

.include ring_thermal.spice

* START-UP KICK
ikick vcc outp pulse(0 0.3m 20p 20p 20p 60p 1)

* I/Q DIVIDER WITH ITS LOADS
* The chain's first cell has no operating point, so its input stage, which cml_div23_dummy copies, stands in on the I pair.
xiq outp outn ip in qp qn ib_iq vcc 0 iq_div
xchain_in ip in ib_div vcc vdd 0 cml_div23_dummy
xdummy qp qn ib_dmy vcc vdd 0 cml_div23_dummy
xbuf_i ip in i vdd 0 cml2cmos
xbuf_ib in ip ib vdd 0 cml2cmos
xbuf_q qp qn q vdd 0 cml2cmos
xbuf_qb qn qp qb vdd 0 cml2cmos
xlink_i link_i i vdd 0 sg13g2_buf_4
xlink_ib link_ib ib vdd 0 sg13g2_buf_4
xlink_q link_q q vdd 0 sg13g2_buf_4
xlink_qb link_qb qb vdd 0 sg13g2_buf_4

.control
set num_threads=1
option method=trap
* The default sparse solver, not KLU: with the thermal nodes held, KLU returned a NaN operating
* point or a failed first time point at 14 of 120 slow-corner points (125 C), the sparse solver at
* none. It costs about a third more CPU time.
let vdd_level = @vvdd[dc]
let step_max = 4p
let t_heat = 15n
let t_keep = 8.5n
let t_start = 0.8n
let t_end = t_start + 3.2 / f_slowest
let trim_start = 0.6n
let trim_end = trim_start + 2.4 / f_slowest
compose vctrl_points values 0.35 0.45 0.6 0.75 0.85

* PASS 1
* Band 0, 0.35 V and trim 0 give the slowest ring, whose period sets every later window. The
* tails always add up to 1 mA a stage, but the split between the pairs, and so their heating,
* follows ictl. blocks.py scales the table for what is left to settle after each start.
if pass = 1
  alter vtrim5 dc = 0
  alter vvctrl dc = 0.35
  set wr_singlescale
  set wr_vecnames
  tran 1p $&t_heat $&t_keep $&step_max
  wrdata ring_heat.txt all
  rusage accept time
  quit
end

* Every later pass reads the ring and the I pair alone, so only they are kept.
save v(outp) v(outn) v(ip) v(in)

* PASS 3
* With step_from equal to step_to it is a plain run that shows how far an operating-point start
* lies from the settled ring.
if pass = 3
  set wr_singlescale
  set wr_vecnames
  let bit0 = step_band - 2*floor(step_band/2)
  let bit1 = floor(step_band/2) - 2*floor(step_band/4)
  let bit2 = floor(step_band/4)
  let level = bit0 * vdd_level
  alter vband0 dc = $&level
  let level = bit1 * vdd_level
  alter vband1 dc = $&level
  let level = bit2 * vdd_level
  alter vband2 dc = $&level
  alter vvctrl dc = $&step_vctrl
  let code = step_from
  let index = 0
  while index < 2
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8) - 2*floor(code/16)
    let bit4 = floor(code/16) - 2*floor(code/32)
    let bit5 = floor(code/32)
    let level = bit0 * vdd_level
    alter vtrim0 dc = $&level
    let level = bit1 * vdd_level
    alter vtrim1 dc = $&level
    let level = bit2 * vdd_level
    alter vtrim2 dc = $&level
    let level = bit3 * vdd_level
    alter vtrim3 dc = $&level
    let level = bit4 * vdd_level
    alter vtrim4 dc = $&level
    let level = bit5 * vdd_level
    alter vtrim5 dc = $&level
    if index = 0
      stop when time > $&step_at
      tran 1p $&step_end 0 $&step_max
    else
      delete all
      resume
    end
    let code = step_to
    let index = index + 1
  end
  wrdata ring_step.txt v(outp) v(outn)
  quit
end

* PASS 4
if pass = 4
  set wr_singlescale
  set wr_vecnames
  let bit0 = step_band - 2*floor(step_band/2)
  let bit1 = floor(step_band/2) - 2*floor(step_band/4)
  let bit2 = floor(step_band/4)
  let level = bit0 * vdd_level
  alter vband0 dc = $&level
  let level = bit1 * vdd_level
  alter vband1 dc = $&level
  let level = bit2 * vdd_level
  alter vband2 dc = $&level
  alter vvctrl dc = 0.6
  tran 1p $&t_end 0 $&step_max
  wrdata ring_temp.txt v(outp) v(outn)
  echo "temp_start = $&t_start"
  echo "temp_end = $&t_end"
  quit
end

* PASS 2 PLAN
* Phase 0 takes the 0.6 V point of every band with bands_all, otherwise it walks from band 4
* towards target_hz until it passes it. Phase 1 takes the other vctrl points of every band, or of
* the three bands around the nearest, and runs the nearest band's 0.35 and 0.85 V points on to
* settle_end for the settling windows. Phase 2 takes trim codes 0 and 63 at 0.6 V in the three
* bands around the nearest over the shorter trim window.
* Loop state lives in the const plot, and each point's figures are passed out of its own plot.
set wr_singlescale
set appendwrite
shell rm -f ring_points.txt ring_wave.txt
echo "point band vctrl_v trim temp_c t_start t_end" > ring_points.txt
let point = 0
let near = -1
let f_mid = vector(8)
let searched = vector(8)
let done = 0
let phase = 0
let band = 4
let vc_index = 2
let trim = 32
if bands_all = 1
  let band = 0
end
let sweep_first = 0
let sweep_last = 7
let trim_last = 7
set temp_value = "$&temp_base"

while done = 0
  * CODES
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  let level = bit0 * vdd_level
  alter vband0 dc = $&level
  let level = bit1 * vdd_level
  alter vband1 dc = $&level
  let level = bit2 * vdd_level
  alter vband2 dc = $&level
  let bit0 = trim - 2*floor(trim/2)
  let bit1 = floor(trim/2) - 2*floor(trim/4)
  let bit2 = floor(trim/4) - 2*floor(trim/8)
  let bit3 = floor(trim/8) - 2*floor(trim/16)
  let bit4 = floor(trim/16) - 2*floor(trim/32)
  let bit5 = floor(trim/32)
  let level = bit0 * vdd_level
  alter vtrim0 dc = $&level
  let level = bit1 * vdd_level
  alter vtrim1 dc = $&level
  let level = bit2 * vdd_level
  alter vtrim2 dc = $&level
  let level = bit3 * vdd_level
  alter vtrim3 dc = $&level
  let level = bit4 * vdd_level
  alter vtrim4 dc = $&level
  let level = bit5 * vdd_level
  alter vtrim5 dc = $&level
  let vc = vctrl_points[vc_index]
  alter vvctrl dc = $&vc

  * WINDOW AND RUN LENGTH
  let window_start = t_start
  let window_end = t_end
  let stop_at = t_end
  if phase = 1
    if band = near
      if vc_index = 0
        let stop_at = settle_end
      end
      if vc_index = 4
        let stop_at = settle_end
      end
    end
  end
  if phase = 2
    let window_start = trim_start
    let window_end = trim_end
    let stop_at = trim_end
  end

  * RUN THE POINT
  tran 1p $&stop_at 0 $&step_max
  wrdata ring_wave.txt v(outp) v(outn) v(ip) v(in)
  let vd = v(outp) - v(outn)
  meas tran tp_first when vd=0 rise=1 td=$&window_start
  meas tran tp_second when vd=0 rise=2 td=$&window_start
  let f_point = 1 / (tp_second - tp_first)
  set f_value = "$&f_point"
  setplot const
  let f_now = $f_value
  echo "$&point $&band $&vc $&trim $temp_value $&window_start $&window_end" >> ring_points.txt
  let point = point + 1
  if phase = 0
    let f_mid[band] = f_now
    let searched[band] = 1
  end

  * NEXT POINT
  if phase = 0
    if bands_all = 1
      let band = band + 1
      if band > 7
        let phase = 1
      end
    else
      let next = band - 1
      if f_now < target_hz
        let next = band + 1
      end
      if next < 0
        let phase = 1
      end
      if next > 7
        let phase = 1
      end
      if phase = 0
        if searched[next] = 1
          let phase = 1
        else
          let band = next
        end
      end
    end
    if phase = 1
      let best_error = 1e12
      let b = 0
      while b < 8
        if searched[b] = 1
          let error = abs(f_mid[b] - target_hz)
          if error < best_error
            let best_error = error
            let near = b
          end
        end
        let b = b + 1
      end
      let trim_first = near - 1
      if trim_first < 0
        let trim_first = 0
      end
      let trim_last = near + 1
      if trim_last > 7
        let trim_last = 7
      end
      if bands_all = 0
        let sweep_first = trim_first
        let sweep_last = trim_last
      end
      let band = sweep_first
      let vc_index = 0
    end
  else
    if phase = 1
      let vc_index = vc_index + 1
      if vc_index = 2
        if searched[band] = 1
          let vc_index = 3
        end
      end
      if vc_index > 4
        let vc_index = 0
        let band = band + 1
      end
      if band > sweep_last
        let phase = 2
        let band = trim_first
        let trim = 0
        let vc_index = 2
      end
    else
      if trim = 0
        let trim = 63
      else
        let trim = 0
        let band = band + 1
        if band > trim_last
          let done = 1
        end
      end
    end
  end
end
echo "near_band = $&near"
.endc
.end
