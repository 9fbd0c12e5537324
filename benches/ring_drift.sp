ring frequency at -40 and 125 C at fixed vctrl and trim

.include ../ip/ring.sp

.param vdd=1.2 vcc=2.5
.csparam temp_cold=-40
.csparam temp_hot=125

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

* START-UP KICK
ikick vcc outp pulse(0 0.3m 20p 20p 20p 60p 1)

* I/Q DIVIDER WITH ITS LOADS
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
let vdd_level = @vvdd[dc]
let target = 3.6e9
let t_read = 1n
let periods = 3
let f_cold = vector(8)
let f_hot = vector(8)
let f_mean = vector(8)
let done = vector(8)
let f_cold = 0 * f_cold
let f_hot = 0 * f_hot
let done = 0 * done

* BAND ORDER
* Bands 0 and 7 come first. The walk then starts from the band that 11% steps below band 7 put
* nearest 3.6 GHz and moves towards it until two neighbouring bands that have run bracket it.
* The mean of a band is that of its cold and hot frequencies.
let phase = 0
let band = 0
let walk = 0
let finished = 0
while finished = 0
  if phase = 0
    let band = 0
  end
  if phase = 1
    let band = 7
  end
  if phase = 2
    let band = walk
  end

  if done[band] = 0
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4)
    let level = bit0 * vdd_level
    alter vband0 dc = $&level
    let level = bit1 * vdd_level
    alter vband1 dc = $&level
    let level = bit2 * vdd_level
    alter vband2 dc = $&level

    * Both temperatures read the same window after the operating point, so the ring's early
    * self-heating and vlat settling move both readings alike. A run sized from band 0 at a floor of
    * 1.0 GHz and 10% a band above it ends at least a period after the last counted rise. Band 0
    * runs near 2.3 GHz at fast and 1.7 GHz at slow; the low floor keeps a ring that has lost its
    * temperature compensation (1.02 GHz at slow and 125 C) inside the window, so that its
    * drift is read rather than left unread.
    let side = 0
    while side < 2
      if side = 0
        option temp=$&temp_cold
        let f_floor = 1.0e9
        if band > 0
          let f_floor = f_cold[0] * 1.1^band
        end
      else
        option temp=$&temp_hot
        let f_floor = 1.0e9
        if band > 0
          let f_floor = f_hot[0] * 1.1^band
        end
      end
      let tstop = t_read + (periods + 1.25) / (0.97 * f_floor)
      set f_value = "0"
      tran 1p $&tstop 0 4p
      let vd = v(outp) - v(outn)
      meas tran t_first when vd=0 rise=1 td=$&t_read
      meas tran t_last when vd=0 rise=4 td=$&t_read
      let f_run = periods / (t_last - t_first)
      set f_value = "$&f_run"
      destroy all
      if side = 0
        let f_cold[band] = $f_value
      else
        let f_hot[band] = $f_value
      end
      let side = side + 1
    end
    let done[band] = 1
    let f_mean[band] = sqrt(f_cold[band] * f_hot[band])
  end

  if phase = 2
    let next = walk + 1
    if f_mean[walk] > target
      let next = walk - 1
    end
    if next < 0
      let finished = 1
    end
    if next > 7
      let finished = 1
    end
    if finished = 0
      if done[next] = 1
        let finished = 1
      else
        let walk = next
      end
    end
  end
  if phase = 1
    let walk = floor(7.5 - ln(f_mean[7] / target) / ln(1.11))
    if walk < 1
      let walk = 1
    end
    if walk > 7
      let walk = 7
    end
    let phase = 2
  end
  if phase = 0
    let phase = 1
  end
end

* FIGURES
* A run whose frequency could not be read leaves a zero, and then no drift figure is printed.
let near = 0
let best = 1e12
let b = 0
while b < 8
  if done[b] = 1
    let error = abs(f_mean[b] - target)
    if error < best
      let best = error
      let near = b
    end
  end
  let b = b + 1
end
compose checked values 0 7 $&near
let valid = 1
let drift_max = 0
let k = 0
while k < 3
  let b = checked[k]
  if f_cold[b] > 0
    if f_hot[b] > 0
      let ratio = f_hot[b] / f_cold[b]
      let spread = 100 * (ratio - 1)
      if ratio < 1
        let spread = 100 * (1 / ratio - 1)
      end
      if spread > drift_max
        let drift_max = spread
      end
    else
      let valid = 0
    end
  else
    let valid = 0
  end
  let k = k + 1
end
let b = 0
while b < 8
  if done[b] = 1
    let f_c = f_cold[b] / 1e9
    let f_h = f_hot[b] / 1e9
    let d = 100 * (f_hot[b] / f_cold[b] - 1)
    echo "band $&b: f_cold_ghz $&f_c f_hot_ghz $&f_h hot_vs_cold_pct $&d"
  end
  let b = b + 1
end
let f_c = f_cold[0] / 1e9
echo "f_cold_b0_ghz = $&f_c"
let f_h = f_hot[0] / 1e9
echo "f_hot_b0_ghz = $&f_h"
let f_c = f_cold[7] / 1e9
echo "f_cold_b7_ghz = $&f_c"
let f_h = f_hot[7] / 1e9
echo "f_hot_b7_ghz = $&f_h"
echo "near_band = $&near"
let f_c = f_cold[near] / 1e9
echo "f_cold_near_ghz = $&f_c"
let f_h = f_hot[near] / 1e9
echo "f_hot_near_ghz = $&f_h"
if valid = 1
  let d = 100 * (f_hot[0] / f_cold[0] - 1)
  echo "drift_b0_pct = $&d"
  let d = 100 * (f_hot[7] / f_cold[7] - 1)
  echo "drift_b7_pct = $&d"
  let d = 100 * (f_hot[near] / f_cold[near] - 1)
  echo "drift_near_pct = $&d"
  echo "drift_max_pct = $&drift_max"
else
  echo "ring_drift: a frequency could not be read, no drift figure"
end
.endc
.end
