* Four-stage CML ring with band decoder and trim DAC
.subckt ring outp outn ictl trim0 trim1 trim2 trim3 trim4 trim5 band0 band1 band2 ibias iptat vcc vdd vss

* STAGES
* The last stage feeds the first crossed for the loop inversion.
xs1 outn outp s1p s1n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vss ring_stage
xs2 s1p s1n s2p s2n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vss ring_stage
xs3 s2p s2n s3p s3n ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vss ring_stage
xs4 s3p s3n outp outn ictl vlat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vss ring_stage
xroute outp outn s1p s1n s2p s2n s3p s3n ictl vlat vss ring_route

* CONTROL
xband band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vdd vss ring_band
xtrim ictl vlat trim0 trim1 trim2 trim3 trim4 trim5 ibias iptat sel1 sel2 sel3 sel4 sel5 sel6 sel7 vcc vdd vss ring_trim
.ends ring
