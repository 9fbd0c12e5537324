* AC-coupled CML to CMOS buffer with self-biased inverters.
.subckt cml2cmos inp inn out vcc vdd vss

* INPUT COUPLING
xccp inp ga cap_cmim w=11.5u l=11.5u   $ 200 fF against about 30 fF of gate and Miller
xccn inn gb cap_cmim w=11.5u l=11.5u

* FIRST STAGE
* Each inverter is biased at its own trip point through its feedback resistor, so its threshold offset does not move the edges.
xrf1a a1 ga vss rppd w=0.5u l=77u   $ 40 kOhm, high-pass near 130 MHz with the Miller gain
xrf1b b1 gb vss rppd w=0.5u l=77u
xm1an a1 ga vss vss sg13_lv_nmos w=4.5u l=0.2u as=1.53p ad=1.53p ps=9.68u pd=9.68u   $ 0.2 um halves the delay spread over 0.13 um
xm1ap a1 ga vdd vdd sg13_lv_pmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xm1bn b1 gb vss vss sg13_lv_nmos w=4.5u l=0.2u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xm1bp b1 gb vdd vdd sg13_lv_pmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* SECOND STAGE
xcc2a a1 ha cap_cmim w=10u l=10u   $ 150 fF against about 20 fF of gate and Miller
xcc2b b1 hb cap_cmim w=10u l=10u
xrf2a a2 ha vss rppd w=0.5u l=38.5u   $ 20 kOhm
xrf2b b2 hb vss rppd w=0.5u l=38.5u
xm2an a2 ha vss vss sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ p to n of 3.25 puts the trip point at vdd/2
xm2ap a2 ha vdd vdd sg13_lv_pmos w=9.75u l=0.2u as=3.315p ad=3.315p ps=20.18u pd=20.18u
xm2bn b2 hb vss vss sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm2bp b2 hb vdd vdd sg13_lv_pmos w=9.75u l=0.2u as=3.315p ad=3.315p ps=20.18u pd=20.18u

* CROSS-COUPLED PAIR
* Weak inverters between the two paths pull their edges together, which sets the duty cycle.
xmxan b2 a2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmxap b2 a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmxbn a2 b2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmxbp a2 b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* OUTPUT DRIVER
* The rising output edge comes from the falling edge of inn, which the CML latch drives hard.
xmon out b2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ buf_4 input and 25 fF of route at the slow corner
xmop out b2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdn balance a2 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   $ same gate load on a2 as on b2
xmdp balance a2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* WIRE LOAD
xw_inp inp vss cparasitic c=1f
xw_inn inn vss cparasitic c=1f
xw_ga ga vss cparasitic c=2f
xw_gb gb vss cparasitic c=2f
xw_a1 a1 vss cparasitic c=2f
xw_b1 b1 vss cparasitic c=2f
xw_ha ha vss cparasitic c=2f
xw_hb hb vss cparasitic c=2f
xw_a2 a2 vss cparasitic c=4.5f
xw_b2 b2 vss cparasitic c=4.5f
xw_balance balance vss cparasitic c=1f
xw_out out vss cparasitic c=6f
.ends cml2cmos
