iq divider, chain input and output buffers driven by the ring at 3.6 GHz from zero supplies

.include ../ip/ring.sp

.param vdd=1.2 vcc=2.5
.param ramp=1e-9                      ; supplies from 0

* SCHEDULE
* The band and vctrl search runs while the divider bias and the buffers' coupling capacitors
* settle. The ring's latch reference (vlat) charges for about 30 ns after the supplies, and the
* ring runs fast until then, so the first count waits for it. Every later check counts the ring
* over count_window after the step before it has settled, and no check comes after t_search.
* iq_post.py measures from t_settle.
.param t_kick=2e-9
.param t_check=30e-9
.param code_settle=5e-9               ; a vctrl step or a released band capacitor settles in about 3 ns
.param cap_settle=12e-9               ; a band capacitor switched in comes within 2 % in 12 ns at fast_hot_low
.param count_window=3e-9              ; four periods at 1.6 GHz and up
.param t_search=62e-9
.param t_settle=80e-9                 ; 18 ns after the last step
.param t_stop={t_settle + 6e-9}
.csparam vlogic={vdd}
.csparam t_check={t_check}
.csparam code_settle={code_settle}
.csparam cap_settle={cap_settle}
.csparam count_window={count_window}
.csparam t_search={t_search}
.csparam t_stop={t_stop}
.csparam ramp={ramp}

* SUPPLIES, from 0 as at power-up
* The divider and the four output buffers have their own sources for the power figure.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvccl vccl 0 pwl(0 0 {ramp} {vcc})
vvddl vddl 0 pwl(0 0 {ramp} {vdd})
vsupply supply 0 pwl(0 0 {ramp} 1)   ; 0 to 1 with the supplies

* BIAS STAND-INS
iibr vccl ibias_ring pwl(0 0 {ramp} 20u)
ribr vccl ibias_ring 1meg
iibv vccl ibias_v2i pwl(0 0 {ramp} 20u)
ribv vccl ibias_v2i 1meg
iibd vccl ibias_div pwl(0 0 {ramp} 20u)
ribd vccl ibias_div 1meg
iibi vccl ibias_i pwl(0 0 {ramp} 20u)
ribi vccl ibias_i 1meg
iibq vccl ibias_q pwl(0 0 {ramp} 20u)
ribq vccl ibias_q 1meg

* PTAT STAND-IN
* As in the ring bench: the bias block's top band share into ictl and the band units' reference.
bptat ptat_src 0 v = 2*ln(8)*1.380649e-23*(temper+273.15)/1.602177e-19 * v(supply)
vptat ptat_src ptat_r 0
xr1_copy ptat_r 0 0 rppd w=0.5u l=15.92u
fptat vccl ictl vptat 3.32
fband vccl iptat vptat 1.02

* FILTER NODE
* Every code is a pulse that rises with the supplies, so .control can alter it.
vvctrl vctrl_src 0 pulse(0 0.6 0 {ramp} {ramp} 1 2)
rvctrl vctrl_src vctrl 1k

* CODES, band 5 and trim 32
vband0 band0_src 0 pulse(0 {vdd} 0 {ramp} {ramp} 1 2)
vband1 band1_src 0 pulse(0 0 0 {ramp} {ramp} 1 2)
vband2 band2_src 0 pulse(0 {vdd} 0 {ramp} {ramp} 1 2)
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
vtrim5 trim5_src 0 pwl(0 0 {ramp} {vdd})
rtrim5 trim5_src trim5 1k

* OSCILLATOR
xv2i vctrl ictl ibias_v2i vccl 0 v2i
xring ckp ckn ictl 0 0 0 0 0 trim5 band0 band1 band2 ibias_ring iptat vccl vddl 0 ring

* START-UP KICK
* The ring starts balanced from zero supplies and needs a push once they are up.
ikick vccl ckp pulse(0 0.3m {t_kick} 20p 20p 60p 1)

* DIVIDER AND Q LOAD
xdiv ckp ckn ip in qp qn ibias_div vcc 0 iq_div
xdummy qp qn ibias_q vccl vddl 0 cml_div23_dummy

* OUTPUT BUFFERS
xbuf_i ip in out_i vdd 0 cml2cmos
xbuf_ib in ip out_ib vdd 0 cml2cmos
xbuf_q qp qn out_q vdd 0 cml2cmos
xbuf_qb qn qp out_qb vdd 0 cml2cmos

* ROUTER LINK INPUTS
xlink_i link_i out_i vddl 0 sg13g2_buf_4
xlink_ib link_ib out_ib vddl 0 sg13g2_buf_4
xlink_q link_q out_q vddl 0 sg13g2_buf_4
xlink_qb link_qb out_qb vddl 0 sg13g2_buf_4
xroute_i out_i 0 cparasitic c=20f
xroute_ib out_ib 0 cparasitic c=20f
xroute_q out_q 0 cparasitic c=20f
xroute_qb out_qb 0 cparasitic c=20f

* CHAIN INPUT, THE I LOAD
* The chain's first cell with its word bits at n = 12 (p1 and p2 low, so it divides by two)
* and modin low, as between the modulus pulses of the next cell. Its outputs go into the
* chain's own buffer. It comes last in the deck, so the instances above keep their mismatch
* draws whatever loads the I pair.
xchain ip in c0p c0n 0 0 0 modout ibias_i vccl vddl 0 cml_div23
xchain_buf c0p c0n ck1 vddl 0 cml2cmos

.control
shell rm -f iq_lv.txt
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* BAND AND CONTROL VOLTAGE FOR 3.6 GHZ
* Each check steps the band until the ring lies within half a band of 3.6 GHz, and then steps
* vctrl. The 11 % band spacing and a tuning gain of 0.6 of the frequency per volt only guide
* the steps. Every check up to t_search is used, because the ring still drifts by up to 1.5 %
* while the divider bias settles, and the post script checks the frequency that it holds in the
* measured window. A lower band switches capacitors in, and the band decoder's weak pull-up
* raises their switch gates slowly at 125 C and low vcc, so the check after a lower band waits
* cap_settle.
let band = 5
let vc = 0.6
let check = t_check
let searching = 1
let last_shift = 0
stop when time = $&check
tran 1p $&t_stop 0 5p uic
while searching
  let vd = v(ckp) - v(ckn)
  let start = check - count_window
  meas tran t_first when vd=0 rise=1 td=$&start
  meas tran t_last when vd=0 rise=5 td=$&start
  let ratio = 3.6e9 * (t_last - t_first) / 4
  let shift = floor(ln(ratio) / ln(1.11) + 0.5)
  if shift + band > 7
    let shift = 7 - band
  end
  if shift + band < 0
    let shift = -band
  end
  * A single step back to the band just left means that 3.6 GHz lies between the two bands
  * (13 % apart at mos_ff_passives_wcs), so vctrl takes over rather than the band toggling.
  if abs(shift) = 1
    if shift * last_shift < 0
      let shift = 0
    end
  end
  if shift <> 0
    let last_shift = shift
  end
  let band = band + shift
  let settling = code_settle
  if shift < 0
    let settling = cap_settle
  end
  if shift = 0
    let vc = vc + (ratio - 1) / 0.6
    if vc > 0.85
      let vc = 0.85
    end
    if vc < 0.35
      let vc = 0.35
    end
  end
  let level = vlogic * (band - 2 * floor(band / 2))
  alter @vband0[pulse] = [ 0 $&level 0 $&ramp $&ramp 1 2 ]
  let level = vlogic * (floor(band / 2) - 2 * floor(band / 4))
  alter @vband1[pulse] = [ 0 $&level 0 $&ramp $&ramp 1 2 ]
  let level = vlogic * floor(band / 4)
  alter @vband2[pulse] = [ 0 $&level 0 $&ramp $&ramp 1 2 ]
  alter @vvctrl[pulse] = [ 0 $&vc 0 $&ramp $&ramp 1 2 ]
  let check = check + settling + count_window
  if check > t_search
    let searching = 0
  else
    stop when time = $&check
  end
  resume
end
echo "band_3g6 = $&band"
echo "vctrl_3g6 = $&vc"

* LV DEVICE VOLTAGES
* After each transient, for each pair of terminals of every sg13_lv device under xbuf_i and xbuf_ib and xbuf_q and xbuf_qb, append
* its peak voltage over the run and the largest levels it holds for 200 ps and 1000 ps and 5000 ps
* from 70 ns on to iq_lv.txt. The list is generated by benches/mmd_lv.py.
set lvplot = $curplot
foreach pair v(out_i) v(out_i)-v(vdd) v(out_i)-v(xbuf_i.b2) v(out_ib) v(out_ib)-v(vdd) v(out_ib)-v(xbuf_ib.b2)
+ v(out_q) v(out_q)-v(vdd) v(out_q)-v(xbuf_q.b2) v(out_qb) v(out_qb)-v(vdd) v(out_qb)-v(xbuf_qb.b2)
+ v(vdd)-v(xbuf_i.a1) v(vdd)-v(xbuf_i.a2) v(vdd)-v(xbuf_i.b1) v(vdd)-v(xbuf_i.b2) v(vdd)-v(xbuf_i.balance)
+ v(vdd)-v(xbuf_i.ga) v(vdd)-v(xbuf_i.gb) v(vdd)-v(xbuf_i.ha) v(vdd)-v(xbuf_i.hb) v(vdd)-v(xbuf_ib.a1)
+ v(vdd)-v(xbuf_ib.a2) v(vdd)-v(xbuf_ib.b1) v(vdd)-v(xbuf_ib.b2) v(vdd)-v(xbuf_ib.balance)
+ v(vdd)-v(xbuf_ib.ga) v(vdd)-v(xbuf_ib.gb) v(vdd)-v(xbuf_ib.ha) v(vdd)-v(xbuf_ib.hb) v(vdd)-v(xbuf_q.a1)
+ v(vdd)-v(xbuf_q.a2) v(vdd)-v(xbuf_q.b1) v(vdd)-v(xbuf_q.b2) v(vdd)-v(xbuf_q.balance) v(vdd)-v(xbuf_q.ga)
+ v(vdd)-v(xbuf_q.gb) v(vdd)-v(xbuf_q.ha) v(vdd)-v(xbuf_q.hb) v(vdd)-v(xbuf_qb.a1) v(vdd)-v(xbuf_qb.a2)
+ v(vdd)-v(xbuf_qb.b1) v(vdd)-v(xbuf_qb.b2) v(vdd)-v(xbuf_qb.balance) v(vdd)-v(xbuf_qb.ga)
+ v(vdd)-v(xbuf_qb.gb) v(vdd)-v(xbuf_qb.ha) v(vdd)-v(xbuf_qb.hb) v(xbuf_i.a1) v(xbuf_i.a1)-v(xbuf_i.ga)
+ v(xbuf_i.a2) v(xbuf_i.a2)-v(xbuf_i.balance) v(xbuf_i.a2)-v(xbuf_i.ha) v(xbuf_i.b1) v(xbuf_i.b1)-v(xbuf_i.gb)
+ v(xbuf_i.b2) v(xbuf_i.b2)-v(xbuf_i.hb) v(xbuf_i.balance) v(xbuf_i.ga) v(xbuf_i.gb) v(xbuf_i.ha) v(xbuf_i.hb)
+ v(xbuf_ib.a1) v(xbuf_ib.a1)-v(xbuf_ib.ga) v(xbuf_ib.a2) v(xbuf_ib.a2)-v(xbuf_ib.balance)
+ v(xbuf_ib.a2)-v(xbuf_ib.ha) v(xbuf_ib.b1) v(xbuf_ib.b1)-v(xbuf_ib.gb) v(xbuf_ib.b2)
+ v(xbuf_ib.b2)-v(xbuf_ib.hb) v(xbuf_ib.balance) v(xbuf_ib.ga) v(xbuf_ib.gb) v(xbuf_ib.ha) v(xbuf_ib.hb)
+ v(xbuf_q.a1) v(xbuf_q.a1)-v(xbuf_q.ga) v(xbuf_q.a2) v(xbuf_q.a2)-v(xbuf_q.balance) v(xbuf_q.a2)-v(xbuf_q.ha)
+ v(xbuf_q.b1) v(xbuf_q.b1)-v(xbuf_q.gb) v(xbuf_q.b2) v(xbuf_q.b2)-v(xbuf_q.hb) v(xbuf_q.balance) v(xbuf_q.ga)
+ v(xbuf_q.gb) v(xbuf_q.ha) v(xbuf_q.hb) v(xbuf_qb.a1) v(xbuf_qb.a1)-v(xbuf_qb.ga) v(xbuf_qb.a2)
+ v(xbuf_qb.a2)-v(xbuf_qb.balance) v(xbuf_qb.a2)-v(xbuf_qb.ha) v(xbuf_qb.b1) v(xbuf_qb.b1)-v(xbuf_qb.gb)
+ v(xbuf_qb.b2) v(xbuf_qb.b2)-v(xbuf_qb.hb) v(xbuf_qb.balance) v(xbuf_qb.ga) v(xbuf_qb.gb) v(xbuf_qb.ha)
+ v(xbuf_qb.hb)
  let across = abs($pair)
  let peak = vecmax(across)
  set peak = $&peak
  linearize across
  set lvflat = $curplot
  let dt = time[1] - time[0]
  let x = across[floor(7e-08 / dt + 0.5), length(across) - 1]
  let n = length(x)
  let x = (x[0, n - 2] + x[1, n - 1] - abs(x[0, n - 2] - x[1, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 3] + x[2, n - 1] - abs(x[0, n - 3] - x[2, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 5] + x[4, n - 1] - abs(x[0, n - 5] - x[4, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 9] + x[8, n - 1] - abs(x[0, n - 9] - x[8, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 17] + x[16, n - 1] - abs(x[0, n - 17] - x[16, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 33] + x[32, n - 1] - abs(x[0, n - 33] - x[32, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 65] + x[64, n - 1] - abs(x[0, n - 65] - x[64, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 74] + x[73, n - 1] - abs(x[0, n - 74] - x[73, n - 1])) / 2
  let held0 = vecmax(x)
  set held0 = $&held0
  let n = length(x)
  let x = (x[0, n - 2] + x[1, n - 1] - abs(x[0, n - 2] - x[1, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 3] + x[2, n - 1] - abs(x[0, n - 3] - x[2, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 5] + x[4, n - 1] - abs(x[0, n - 5] - x[4, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 9] + x[8, n - 1] - abs(x[0, n - 9] - x[8, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 17] + x[16, n - 1] - abs(x[0, n - 17] - x[16, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 33] + x[32, n - 1] - abs(x[0, n - 33] - x[32, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 65] + x[64, n - 1] - abs(x[0, n - 65] - x[64, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 129] + x[128, n - 1] - abs(x[0, n - 129] - x[128, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 257] + x[256, n - 1] - abs(x[0, n - 257] - x[256, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 290] + x[289, n - 1] - abs(x[0, n - 290] - x[289, n - 1])) / 2
  let held1 = vecmax(x)
  set held1 = $&held1
  let n = length(x)
  let x = (x[0, n - 2] + x[1, n - 1] - abs(x[0, n - 2] - x[1, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 3] + x[2, n - 1] - abs(x[0, n - 3] - x[2, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 5] + x[4, n - 1] - abs(x[0, n - 5] - x[4, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 9] + x[8, n - 1] - abs(x[0, n - 9] - x[8, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 17] + x[16, n - 1] - abs(x[0, n - 17] - x[16, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 33] + x[32, n - 1] - abs(x[0, n - 33] - x[32, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 65] + x[64, n - 1] - abs(x[0, n - 65] - x[64, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 129] + x[128, n - 1] - abs(x[0, n - 129] - x[128, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 257] + x[256, n - 1] - abs(x[0, n - 257] - x[256, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 513] + x[512, n - 1] - abs(x[0, n - 513] - x[512, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 1025] + x[1024, n - 1] - abs(x[0, n - 1025] - x[1024, n - 1])) / 2
  let n = length(x)
  let x = (x[0, n - 1954] + x[1953, n - 1] - abs(x[0, n - 1954] - x[1953, n - 1])) / 2
  let held2 = vecmax(x)
  set held2 = $&held2
  let wrong = abs(dt / 1e-12 - 1) gt 0.001
  set wrong = $&wrong
  setplot $lvplot
  destroy $lvflat
  if $wrong
    echo $pair step $&dt >> iq_lv.txt
  else
    echo $pair $peak $held0 $held1 $held2 >> iq_lv.txt
  end
end
* END LV DEVICE VOLTAGES

wrdata iq_wave.txt v(out_i) v(out_q) v(out_ib) v(out_qb) i(vvcc) i(vvdd) v(vcc) v(vdd) v(ip) v(in) v(qp) v(qn) v(ckp) v(ckn) v(xdiv.cks_p) v(xdiv.cks_n) v(xdiv.tm) v(xdiv.ts) v(xdiv.mt) v(xdiv.mh) v(xdiv.st) v(xdiv.sh)
rusage accept time
.endc
.end
