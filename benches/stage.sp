four drawn ring stages closed as a ring, every band capacitor out, the whole tail on the signal pairs

.param vdd=1.2 vcc=2.5

* SUPPLIES
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* TAIL BIAS
* ms copies 17:6 of this diode, so 353 uA here puts the stage's whole 1 mA tail on its signal pair;
* the latch tail gate sits at ground.
iictl vcc ictl dc 353u
xdiode ictl ictl 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rvlat vlat 0 1k

* BAND SWITCHES OFF
* Each select line is held low by the band decoder's pull-down, as in ring_band, with its gate at vdd.
xoff1 sel1 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff2 sel2 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff3 sel3 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff4 sel4 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff5 sel5 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff6 sel6 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff7 sel7 vdd 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RING
xs1 outn outp s1p s1n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xs2 s1p s1n s2p s2n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xs3 s2p s2n s3p s3n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage
xs4 s3p s3n outp outn ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc 0 ring_stage

* START-UP KICK
ikick vcc outp pulse(0 0.3m 20p 20p 20p 60p 1)

.control
set num_threads=1
option method=trap
* 50 points a period at 4 GHz; the HBTs heat for a few ns, so the count starts at 8 ns.
tran 5p 14n 0 5p
let vdiff = v(outp) - v(outn)
meas tran t_first when vdiff=0 rise=1 from=8n
meas tran t_last when vdiff=0 rise=21 from=8n
let fmax_ghz = 20/(t_last - t_first)/1e9
print fmax_ghz
.endc
.end
