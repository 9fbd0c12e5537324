iq divider and output buffers driven by the ring at 3.6 GHz

.include ../ip/ring.sp

.param vdd=1.2 vcc=2.5

* SUPPLIES
* The divider and the four output buffers have their own sources for the power figure.
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvccl vccl 0 {vcc}
vvddl vddl 0 {vdd}

* BIAS STAND-INS
iibr vccl ibias_ring 20u
ribr vccl ibias_ring 1meg
iibv vccl ibias_v2i 20u
ribv vccl ibias_v2i 1meg
iibd vccl ibias_div 20u
ribd vccl ibias_div 1meg
iibi vccl ibias_i 20u
ribi vccl ibias_i 1meg
iibq vccl ibias_q 20u
ribq vccl ibias_q 1meg

* PTAT STAND-IN
* As in the ring bench: the bias block's top band share into ictl and the band units' reference.
bptat ptat_src 0 v = 2*ln(8)*1.380649e-23*(temper+273.15)/1.602177e-19
vptat ptat_src ptat_r 0
xr1_copy ptat_r 0 0 rppd w=0.5u l=15.92u
fptat vccl ictl vptat 3.32
fband vccl iptat vptat 1.02

* FILTER NODE
vvctrl vctrl_src 0 dc 0.6
rvctrl vctrl_src vctrl 1k

* CODES
vband0 band0_src 0 dc {vdd}
vband1 band1_src 0 dc 0
vband2 band2_src 0 dc {vdd}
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
xv2i vctrl ictl ibias_v2i vccl 0 v2i
xring ckp ckn ictl trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 ibias_ring iptat vccl vddl 0 ring

* START-UP KICK
ikick vccl ckp pulse(0 0.3m 20p 20p 20p 60p 1)

* DIVIDER AND LOADS
* With the ring in the deck the chain's first cell finds no operating point, so the
* copy of its input stage stands in on the I pair, as the dummy does on the Q pair.
xdiv ckp ckn ip in qp qn ibias_div vcc 0 iq_div
xchain_input ip in ibias_i vccl vddl 0 cml_div23_dummy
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let vdd_level = @vvdd[dc]

* BAND AND CONTROL VOLTAGE FOR 3.6 GHZ
* Short runs from band 5 at 0.6 V step the band until the ring lies within
* half a band of 3.6 GHz, then step vctrl until a step is under 3 %. The
* 11 % band spacing and a tuning gain of 0.6 of the frequency per volt only
* guide the steps. The ring reads about 1 % slow this early, and the post
* script checks the frequency that the long run reaches.
let band = 5
let vc = 0.6
let search = 0
while search < 4
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  let level = bit0 * vdd_level
  alter vband0 dc = $&level
  let level = bit1 * vdd_level
  alter vband1 dc = $&level
  let level = bit2 * vdd_level
  alter vband2 dc = $&level
  alter vvctrl dc = $&vc
  tran 1p 2.8n 0 4p
  let vd = v(ckp) - v(ckn)
  meas tran t_first when vd=0 rise=1 td=1n
  meas tran t_last when vd=0 rise=4 td=1n
  let ratio = 3.6e9 * (t_last - t_first) / 3
  let shift = floor(ln(ratio) / ln(1.11) + 0.5)
  if shift + band > 7
    let shift = 7 - band
  end
  if shift + band < 0
    let shift = -band
  end
  set shift_now = "$&shift"
  set ratio_now = "$&ratio"
  destroy all
  let band = band + $shift_now
  let search = search + 1
  if $shift_now = 0
    let vc = vc + ($ratio_now - 1) / 0.6
    if vc > 0.85
      let vc = 0.85
    end
    if vc < 0.35
      let vc = 0.35
    end
    if abs($ratio_now - 1) < 0.03
      let search = 4
    end
  end
end
alter vvctrl dc = $&vc
let bit0 = band - 2*floor(band/2)
let bit1 = floor(band/2) - 2*floor(band/4)
let bit2 = floor(band/4)
let level = bit0 * vdd_level
alter vband0 dc = $&level
let level = bit1 * vdd_level
alter vband1 dc = $&level
let level = bit2 * vdd_level
alter vband2 dc = $&level
echo "band_3g6 = $&band"
echo "vctrl_3g6 = $&vc"

* LONG RUN
tran 1p 14n 0 5p
wrdata iq_wave.txt v(out_i) v(out_q) v(out_ib) v(out_qb) i(vvcc) i(vvdd) v(vcc) v(vdd) v(ip) v(in) v(qp) v(qn) v(ckp) v(ckn) v(xdiv.cks_p) v(xdiv.cks_n) v(xdiv.tm) v(xdiv.ts) v(xdiv.mt) v(xdiv.mh) v(xdiv.st) v(xdiv.sh)
.endc
.end
