* AC-coupled CML to CMOS buffer with self-biased inverters.
* The delay spread between the four output buffers sets iq_phase, so every device is at 0.2 um,
* and no cross-coupled pair joins the two paths: a pair of 0.13 um inverters there spread the
* delay as much as either stage.
.subckt cml2cmos inp inn out vdd vss

* INPUT COUPLING
xccp inp ga cap_cmim w=16.3u l=16.3u   $ 400 fF against about 60 fF of gate and Miller
xccn inn gb cap_cmim w=16.3u l=16.3u

* FIRST STAGE
* Each inverter is biased at its own trip point through its feedback resistor, so its threshold offset does not move the edges.
xrf1a a1 ga vss rppd w=0.5u l=38.5u   $ 20 kOhm, high-pass near 130 MHz with the Miller gain
xrf1b b1 gb vss rppd w=0.5u l=38.5u
xm1an a1 ga vss vss sg13_lv_nmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u   $ 0.2 um halves the delay spread over 0.13 um, and double width cuts it by a further 1.4 for quadrature
xm1ap a1 ga vdd vdd sg13_lv_pmos w=18u l=0.2u as=6.12p ad=6.12p ps=36.68u pd=36.68u
xm1bn b1 gb vss vss sg13_lv_nmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xm1bp b1 gb vdd vdd sg13_lv_pmos w=18u l=0.2u as=6.12p ad=6.12p ps=36.68u pd=36.68u

* SECOND STAGE
xcc2a a1 ha cap_cmim w=14.1u l=14.1u   $ 300 fF against about 40 fF of gate and Miller
xcc2b b1 hb cap_cmim w=14.1u l=14.1u
xrf2a a2 ha vss rppd w=0.5u l=19.25u   $ 10 kOhm
xrf2b b2 hb vss rppd w=0.5u l=19.25u
xm2an a2 ha vss vss sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ p to n of 3.25 puts the trip point at vdd/2
xm2ap a2 ha vdd vdd sg13_lv_pmos w=19.5u l=0.2u as=6.63p ad=6.63p ps=39.68u pd=39.68u
xm2bn b2 hb vss vss sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm2bp b2 hb vdd vdd sg13_lv_pmos w=19.5u l=0.2u as=6.63p ad=6.63p ps=39.68u pd=39.68u

* OUTPUT DRIVER
* The rising output edge comes from the falling edge of inn, which the CML latch drives hard.
xmon out b2 vss vss sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ 0.2 um rather than 0.13 um cuts the buffer's delay spread by about a quarter; buf_4 input and 25 fF of route
xmop out b2 vdd vdd sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmdn balance a2 vss vss sg13_lv_nmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ same gate load on a2 as on b2
xmdp balance a2 vdd vdd sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u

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
