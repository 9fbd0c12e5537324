isarclk jitter: ring node noise at bias points of the cycle, and control noise

.param vdd=1.2 vcc=2.5
.param vctrl_lock=0.6
.param band0_on=0
.param band1_on=0
.param band2_on=0
.param bias_p=2.3
.param bias_n=2.3
.csparam control_run=0

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ictl ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias
xd_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd_win ib_win ib_win 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FILTER NODE
* Noiseless, so that the control noise is the V-to-I's, the bias block's and the ring's own.
vvctrl vctrl_src 0 dc {vctrl_lock} ac 1
rvctrl vctrl_src vctrl 1k noisy=0

* CODES
vband0 band0_src 0 dc {band0_on*vdd}
vband1 band1_src 0 dc {band1_on*vdd}
vband2 band2_src 0 dc {band2_on*vdd}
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

* RING, OPENED AT THE LAST STAGE'S INPUT
* The stages, route, band decoder and trim DAC of the ring subcircuit, written out so that the
* last stage's inputs can be held at a bias point of the cycle. Its outputs keep their loads.
xv2i vctrl ictl ib_v2i vcc 0 v2i
xs1 outn outp s1p s1n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xs2 s1p s1n s2p s2n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xs3 s2p s2n s3p s3n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xs4 b4p b4n outp outn ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xroute outp outn s1p s1n s2p s2n s3p s3n ictl vlat 0 ring_route
xband band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vdd 0 ring_band
xtrim ictl vlat trim0 trim1 trim2 trim3 trim4 trim5 ib_ring ip_band sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vdd 0 ring_trim
vb4p b4p 0 dc {bias_p}
vb4n b4n 0 dc {bias_n}

* TEST CURRENT
* From outn into outp, as the charge kicks of the transient.
itest outn outp dc 0 ac 1

* The I/Q divider is left out: its master-slave latches, held by a static clock, gave no operating
* point away from the balanced one. Its clock input's base noise on outp and outn is therefore
* not counted.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* No KLU here: it breaks .noise. A 100 pS shunt on every node helps the bias block's operating
* point, as in the ring bench. Its noise is 1e-30 A^2/Hz, far below any device's.
option rshunt=1e10

* CONTROL NOISE
* v(ictl) sets every tail, so its noise referred to vctrl stands for the V-to-I and the bias block.
* It is taken with the ring balanced, which is where the last stage's inputs start.
if control_run = 1
  noise v(ictl) vvctrl dec 10 1k 1G
  setplot noise1
  wrdata jitter_noise_control.txt inoise_spectrum onoise_spectrum
end

* NODE NOISE
* jitter.py writes the bias point here, one a run. A point whose operating point fails makes
* no plot, and with no other noise plot in the run nothing is written for it.
*POINTS
rusage time
.endc
.end
