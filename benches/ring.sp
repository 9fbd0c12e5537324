ring oscillator bands, tuning, trim and VCE

.include ../ip/ring.sp

.param vdd=1.2 vcc=2.5

* SUPPLIES
* The ring and V-to-I have their own sources for the power figure. Their bias currents come from the bias block's supply.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvddl vddl 0 {vdd}

* BIAS
* The bias block itself feeds the ring, V-to-I and divider, as in the loop, so the flat and PTAT
* currents follow the corner and temperature as the loop's do.
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ibias_v2i ibias_ring ibias_div ib_chain ib_dmy ib_win ictl iptat vpre vwin_lo vwin_hi vccl vddl 0 bias
* Guesses of the bias core's operating point, within 0.12 V of it at tt, slow, fast and
* fast_hot_low, start the iterations of every run's operating point. Without them one trim code
* at slow found none (doc/failures/ring_bench_bias_nodeset.rst).
.nodeset v(xbias.na)=0.65 v(xbias.nb)=0.65 v(xbias.z)=0.8
.nodeset v(xbias.vbp)={vcc-0.85} v(xbias.vbpc)={vcc-1.1}

* Outputs whose block is not in this deck sink into a diode like the block's own input.
xd_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_chain ib_chain ib_chain 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_dmy ib_dmy ib_dmy 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
xv2i vctrl ictl ibias_v2i vcc 0 v2i
xring outp outn ictl trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 ibias_ring iptat vcc vdd 0 ring

* START-UP KICK
ikick vcc outp pulse(0 0.3m 20p 20p 20p 60p 1)

* DIVIDER AND ITS LOADS
* The ring sees only the divider's clock input. The chain input and its dummy on the
* divider outputs are left out, since they do not reach the ring.
xdiv outp outn ip in qp qn ibias_div vccl 0 iq_div
xbuf_i ip in out_i vddl 0 cml2cmos
xbuf_ib in ip out_ib vddl 0 cml2cmos
xbuf_q qp qn out_q vddl 0 cml2cmos
xbuf_qb qn qp out_qb vddl 0 cml2cmos

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
* A 100 pS shunt on every node lets the bias block's operating point converge at slow (ss,
* 125 C, low supplies) at every band, vctrl and trim code of the run list. 1 pS and 10 pS each
* left a run without one on the extracted stage (doc/failures/ring_bench_operating_point.rst).
* 100 pS at 1 V is 100 pA, against the bias block's 18 uA branches and a 0.2 uA trim unit.
option rshunt=1e10
let vdd_level = @vvdd[dc]
let settle = 1n
let hold = 18n
let trim_span = 1n

* RUN LIST
* Runs 0 to 23 take every band at 0.35, 0.6 and 0.85 V, runs 24 to 34 step
* vctrl by 50 mV in the band nearest 3.6 GHz, runs 35 to 98 step the trim there.
* A run reads its frequency 1 ns after its operating point, when the ring
* still runs up to 1.4 % slow (doc/failures/ring_start_drift.rst). The drift
* cancels in the band overlap to within 0.6 % and in the trim steps, and
* runs 0 and 23, which give range_low and range_high, hold 18 ns first.
* Runs 24 and 34 repeat a run of the band sweep with the same start, so they
* copy its figures. ring_post.py takes the trim frequencies from the written
* waveforms over trim_span after the start, because the first rise that meas
* counts lies a period later in some runs than in their neighbours while the
* ring is still speeding up (failure note "Ring trim steps read over shifted
* windows").
echo "run band vctrl_v trim freq_hz vce_v" > ring_runs.txt
shell rm -f ring_trim.txt
let best_band = 0
let best_error = 1e12
let best_low = 0
let best_mid = 0
let band_low = 1.3e9
let freq_sweep = vector(24)
let vce_sweep = vector(24)
let freq_last = 0
let run = 0
while run < 99
  let start = settle
  let source_run = -1
  if run < 24
    let band = floor(run/3)
    let vc = 0.35 + 0.25*(run - 3*band)
    let trim = 32
    if run = 0
      let start = hold
    end
    if run = 23
      let start = hold
    end
  else
    let band = best_band
    if run < 35
      let vc = 0.35 + 0.05*(run - 24)
      let trim = 32
      if run = 24
        let source_run = 3*band
      end
      if run = 34
        let source_run = 3*band + 2
      end
      if source_run = 0
        let source_run = -1
      end
      if source_run = 23
        let source_run = -1
      end
    else
      let vc = 0.6
      let trim = run - 35
    end
  end

  if source_run >= 0
    let freq = freq_sweep[source_run]
    let vce = vce_sweep[source_run]
    echo "$&run $&band $&vc $&trim $&freq $&vce" >> ring_runs.txt
    let freq_last = freq
  else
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
    alter vvctrl dc = $&vc

    * RUN LENGTH
    * Each run ends a quarter period after its last counted rise at a floor
    * frequency, 3 % under a run that the list already measured and that runs
    * slower: the band below at the same vctrl, the band's run at the vctrl
    * below, the tuning or trim run before, and for band 0 at 0.35 V 1.3 GHz.
    * Trim code 0 sits less than 7 % below 0.6 V, and a run after an 18 ns hold
    * reads up to 1.4 % fast. A trim run goes on a period past trim_span. Run 29, whose waveform gives the power, keeps the
    * length that the power figure was taken over.
    let periods = 6
    let floor_hz = band_low
    if run < 24
      let place = run - 3*band
      if band > 0
        let below = run - 3
        let floor_hz = freq_sweep[below]
      end
      if place > 0
        let below = run - 1
        if freq_sweep[below] > floor_hz
          let floor_hz = freq_sweep[below]
        end
      end
    else
      let floor_hz = freq_last
      if run = 24
        let floor_hz = 0.95 * best_low
      end
      if run > 34
        let periods = 4
        if run = 35
          let floor_hz = 0.93 * best_mid / 0.97
        end
      end
    end
    let tstop = start + (periods + 0.25) / (0.97 * floor_hz)
    if run > 34
      let tstop = start + trim_span + 1.25 / (0.97 * floor_hz)
    end
    if run = 29
      let tstop = start + (periods + 1.5) / (0.9 * best_low)
    end
    tran 1p $&tstop 0 4p

    * FREQUENCY OVER WHOLE PERIODS
    let vd = v(outp) - v(outn)
    meas tran t_first when vd=0 rise=1 td=$&start
    meas tran t_last when vd=0 rise=$&periods td=$&start
    let freq = ($&periods - 1) / (t_last - t_first)

    * VCE OF EVERY RING HBT
    let vce = 0
    let vce_node = v(xring.s1p) - v(xring.xs1.es)
    meas tran vce_0 max vce_node from=$&start
    let vce = max(vce, vce_0)
    let vce_node = v(xring.s1p) - v(xring.xs1.el)
    meas tran vce_1 max vce_node from=$&start
    let vce = max(vce, vce_1)
    let vce_node = v(xring.s1n) - v(xring.xs1.es)
    meas tran vce_2 max vce_node from=$&start
    let vce = max(vce, vce_2)
    let vce_node = v(xring.s1n) - v(xring.xs1.el)
    meas tran vce_3 max vce_node from=$&start
    let vce = max(vce, vce_3)
    let vce_node = v(xring.s2p) - v(xring.xs2.es)
    meas tran vce_4 max vce_node from=$&start
    let vce = max(vce, vce_4)
    let vce_node = v(xring.s2p) - v(xring.xs2.el)
    meas tran vce_5 max vce_node from=$&start
    let vce = max(vce, vce_5)
    let vce_node = v(xring.s2n) - v(xring.xs2.es)
    meas tran vce_6 max vce_node from=$&start
    let vce = max(vce, vce_6)
    let vce_node = v(xring.s2n) - v(xring.xs2.el)
    meas tran vce_7 max vce_node from=$&start
    let vce = max(vce, vce_7)
    let vce_node = v(xring.s3p) - v(xring.xs3.es)
    meas tran vce_8 max vce_node from=$&start
    let vce = max(vce, vce_8)
    let vce_node = v(xring.s3p) - v(xring.xs3.el)
    meas tran vce_9 max vce_node from=$&start
    let vce = max(vce, vce_9)
    let vce_node = v(xring.s3n) - v(xring.xs3.es)
    meas tran vce_10 max vce_node from=$&start
    let vce = max(vce, vce_10)
    let vce_node = v(xring.s3n) - v(xring.xs3.el)
    meas tran vce_11 max vce_node from=$&start
    let vce = max(vce, vce_11)
    let vce_node = v(outp) - v(xring.xs4.es)
    meas tran vce_12 max vce_node from=$&start
    let vce = max(vce, vce_12)
    let vce_node = v(outp) - v(xring.xs4.el)
    meas tran vce_13 max vce_node from=$&start
    let vce = max(vce, vce_13)
    let vce_node = v(outn) - v(xring.xs4.es)
    meas tran vce_14 max vce_node from=$&start
    let vce = max(vce, vce_14)
    let vce_node = v(outn) - v(xring.xs4.el)
    meas tran vce_15 max vce_node from=$&start
    let vce = max(vce, vce_15)
    echo "$&run $&band $&vc $&trim $&freq $&vce" >> ring_runs.txt
    if run = 29
      wrdata ring_wave.txt v(outp) v(outn) v(vcc) v(vdd) i(vvcc) i(vvdd)
    end
    if run > 34
      set appendwrite
      unset wr_vecnames
      wrdata ring_trim.txt vd
      unset appendwrite
      set wr_vecnames
    end
    set freq_now = "$&freq"
    set vce_now = "$&vce"
    destroy all
    let freq_last = $freq_now
    if run < 24
      let freq_sweep[run] = $freq_now
      let vce_sweep[run] = $vce_now
    end
  end

  * FLOOR FREQUENCIES AND THE BAND FOR N = 12
  if run < 24
    if run - 3*band = 0
      let band_low = $freq_now
    end
    if run - 3*band = 1
      let error = abs($freq_now - 3.6e9)
      if error < best_error
        let best_error = error
        let best_band = band
        let best_low = band_low
        let best_mid = $freq_now
      end
    end
  end
  let run = run + 1
end
.endc
.end
