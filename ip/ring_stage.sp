* CML ring delay stage with tail steering and switched band capacitors
.subckt ring_stage inp inn outp outn ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vss

* LOADS
xrp vcc outp vss rppd w=1u l=1.2u  $ 370 ohm, 0.37 V swing at 1 mA
xrn vcc outn vss rppd w=1u l=1.2u

* SIGNAL PAIR
xq1 outn inp es vss npn13G2  $ single emitter, 1 mA peak
xq2 outp inn es vss npn13G2

* CROSS-COUPLED PAIR
xq3 outn outp el vss npn13G2
xq4 outp outn el vss npn13G2

* TAILS
* The two sinks always add up to 1 mA because ring_trim derives vlat from the reference minus ictl.
xms es ictl vss vss sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 17:6 of the ictl diode
xml el vlat vss vss sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 17:1 of the vlat diode

* FIXED LOAD
xcp0 outp vss cap_cmim w=3.7u l=3.7u  $ 20.5 fF sets the top band beside 19 fF of extracted wiring
xcn0 outn vss cap_cmim w=3.7u l=3.7u

* BAND CAPACITORS
* Sized from simulation for 11 % between bands 1 to 7. The delay grows faster than the load, so the steps are nearly equal.
* Capacitor 1 is switched in at band 0 only. It is larger than the others to widen the step from band 0 to band 1
* to about 20 %, so that the band search still reaches n = 8 (2.4 GHz) from the 0.6 V preset at the fast corner.
xcp1 outp cp1 cap_cmim w=4.8u l=4.8u  $ 34.6 fF, band 0 at 2.46 GHz at fast; more gains little through the switch
xcn1 outn cn1 cap_cmim w=4.8u l=4.8u
xcp2 outp cp2 cap_cmim w=3.12u l=3.12u  $ 14.6 fF
xcn2 outn cn2 cap_cmim w=3.12u l=3.12u
xcp3 outp cp3 cap_cmim w=3.04u l=3.04u  $ 13.9 fF
xcn3 outn cn3 cap_cmim w=3.04u l=3.04u
xcp4 outp cp4 cap_cmim w=2.98u l=2.98u  $ 13.3 fF
xcn4 outn cn4 cap_cmim w=2.98u l=2.98u
xcp5 outp cp5 cap_cmim w=2.91u l=2.91u  $ 12.7 fF
xcn5 outn cn5 cap_cmim w=2.91u l=2.91u
xcp6 outp cp6 cap_cmim w=2.91u l=2.91u  $ 12.7 fF
xcn6 outn cn6 cap_cmim w=2.91u l=2.91u
xcp7 outp cp7 cap_cmim w=2.92u l=2.92u  $ 12.8 fF
xcn7 outn cn7 cap_cmim w=2.92u l=2.92u

* BAND SWITCHES
xsp1 cp1 sel1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.5 kohm on; at 4 um its off junction slows bands 1 to 7 by 1.2 %
xsn1 cn1 sel1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp2 cp2 sel2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.5 kohm on, small beside 1/(wC)
xsn2 cn2 sel2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp3 cp3 sel3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn3 cn3 sel3 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp4 cp4 sel4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn4 cn4 sel4 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp5 cp5 sel5 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn5 cn5 sel5 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp6 cp6 sel6 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn6 cn6 sel6 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsp7 cp7 sel7 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn7 cn7 sel7 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ring_stage
