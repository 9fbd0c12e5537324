* Dummy input stage of the CML 2/3 cell, loading the Q pair as the cell loads the I pair.
.subckt cml_div23_dummy inp inn ibias vcc vdd vss

* BIAS
xmb ibias ibias vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA, as in the cell

* INPUT FOLLOWERS
xqip vcc inp ckp vss npn13G2
xqin vcc inn ckn vss npn13G2
xmip ckp ibias vss vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 40 uA, as in the cell
xmin ckn ibias vss vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* CLOCK PAIRS
* Six pairs share one 80 uA tail, so each base sees the cell's capacitance at a smaller current.
* The collectors sit one VBE below vcc, where the cell's data pairs hold them, rather than at vcc,
* which put 1.70 V across them at the fast corner.
xq1 cp ckp e1 vss npn13G2
xq2 cn ckn e1 vss npn13G2
xq3 cp ckp e2 vss npn13G2
xq4 cn ckn e2 vss npn13G2
xq5 cp ckp e3 vss npn13G2
xq6 cn ckn e3 vss npn13G2
xq7 cp ckp e4 vss npn13G2
xq8 cn ckn e4 vss npn13G2
xq9 cp ckp e5 vss npn13G2
xq10 cn ckn e5 vss npn13G2
xq11 cp ckp e6 vss npn13G2
xq12 cn ckn e6 vss npn13G2
xqcp vcc vcc cp vss npn13G2 $ base on vcc as the cell's data pairs sit near it, VCE one VBE
xqcn vcc vcc cn vss npn13G2
xrs1 e1 tail vss rppd w=0.5u l=2u $ 1.2 kOhm each, so the pairs share the tail
xrs2 e2 tail vss rppd w=0.5u l=2u
xrs3 e3 tail vss rppd w=0.5u l=2u
xrs4 e4 tail vss rppd w=0.5u l=2u
xrs5 e5 tail vss rppd w=0.5u l=2u
xrs6 e6 tail vss rppd w=0.5u l=2u
xmt tail ibias vss vss sg13_hv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 80 uA

* WIRE LOAD
xw_ckn ckn vss cparasitic c=4f
xw_ckp ckp vss cparasitic c=4f
xw_cn cn vss cparasitic c=3f
xw_cp cp vss cparasitic c=3f
xw_e1 e1 vss cparasitic c=1.5f
xw_e2 e2 vss cparasitic c=1.5f
xw_e3 e3 vss cparasitic c=1.5f
xw_e4 e4 vss cparasitic c=1.5f
xw_e5 e5 vss cparasitic c=1.5f
xw_e6 e6 vss cparasitic c=1.5f
xw_ibias ibias vss cparasitic c=2.5f
xw_inn inn vss cparasitic c=1f
xw_inp inp vss cparasitic c=1f
xw_tail tail vss cparasitic c=3.5f
.ends cml_div23_dummy
