.subckt bias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd vss

* ENABLE LEVEL SHIFTER
xinv enb_l en vdd vss sg13g2_inv_1
xmls1 enb_h en vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; strong against the pull-up at vdd = 1.14 V
xmls2 en_h enb_l vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmls3 en_h enb_h vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak latch
xmls4 enb_h en_h vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BANBA CORE
* Q1 is two and Q2 sixteen parallel instances because HBT mismatch falls only with the instance count. Q1 sits at the centre of the array.
* Self-heating is off in the core, because at 5 uA an emitter it is under 0.1 K and its thermal node stops the DC solution at -40 C.
xq1a na na vss vss npn13G2 Nx=1 selft=0
xq1b na na vss vss npn13G2 Nx=1 selft=0
xq2a nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2b nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2c nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2d nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2e nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2f nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2g nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2h nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2i nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2j nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2k nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2l nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2m nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2n nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2o nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xq2p nq2 nq2 vss vss npn13G2 Nx=1 selft=0
xr1 nb nq2 vss rppd w=0.5u l=15.92u  ; 8.2 k, PTAT part 6.5 uA
xr3a na vss vss rppd w=0.5u l=103.09u  ; 52 k, VBE/R3 plus PTAT gives 20 uA
xr3b nb vss vss rppd w=0.5u l=103.09u

* CORE AMPLIFIER
xmtail tail vbpc s_tail s_tail sg13_hv_pmos w=32u l=0.5u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmtailm s_tail vbp vcc vcc sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 40 uA tail, slews z in start-up
xmin1 od na tail tail sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; inputs at 0.7 V, small gate so the tail charges in start-up
xmin2 z nb tail tail sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmld1 od od vss vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; same density as xmn, no systematic offset
xmld2 z od vss vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xcc z zc cap_cmim w=25.8u l=25.8u  ; 1 pF dominant pole, 23 MHz crossing at tt
xrcc zc vss vss rppd w=0.5u l=5u  ; 2.7 k, zero near 60 MHz; a lower zero leaves a slow tail of Rz Cc

* MASTER AND CASCODE BIAS
* The cascode bias takes its current from a resistor instead of from z, so vbpc is in place as soon as vcc is up and the core and amplifier tail can conduct while z is still being preset.
xmn vbp z vss vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 20 uA, the load density, so z sits at the load VGS
xmp vbp vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; short, so the vbp pole sits above the loop crossing
xrpc vbpc s_pc vss rppd w=0.5u l=132u  ; 67 k, 20 uA
xmpcen s_pc en_h vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpc vbpc vbpc vcc vcc sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; leaves 0.35 V on each mirror device

* CORE CURRENT SOURCES
xmam s_a vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 20 uA at 0.2 V overdrive
xmac na vbpc s_a s_a sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; cascode bulk on its source
xmbm s_b vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbc nb vbpc s_b s_b sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* START-UP
* st stays low until the core gives about 75% of its current. While it is low, z and vbp are driven to replicas of their final values, so the core starts close to its operating point and the state with both bipolars off has no solution.
* The sink is rppd, so this fraction tracks the core current over process and temperature.
xmsts s_st vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmstc st vbpc s_st s_st sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; cascoded like the core, so st sees the current the core really gets
xrst st nst vss rppd w=0.5u l=236u  ; 120 k, release above 15 uA
xmstn nst en_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; no sink current while disabled
xmki kick st vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkn kick st vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Z PRESET
* The follower sources into z until z reaches the replica of the xmn gate. While the kick is on, a sink of eight replica currents loads z, so the follower stops at zr instead of drifting above it. After release neither conducts, and the amplifier alone drives z.
xrzr vcc g_z vss rppd w=0.5u l=272u  ; 140 k, about 6 uA
xmfr g_z g_z zr vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; short, little gate on g_z
xmzr zr zr s_zr vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; quarter of xmn
xmzen s_zr en_h vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; replicas off while disabled
xmstp kz st vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; follower supply while st is low
xmfz kz g_z z vss sg13_hv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; eight times xmfr, over 100 uA well below the target
xmzsw z kick kzs vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmzs kzs zr vss vss sg13_hv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; eight times xmzr, so xmfz runs at the replica density and z stops at zr

* VBP PRESET
* The clamp sinks from vbp only while vbp sits above the replica of the xmp gate.
xmpr vbr vbr vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; quarter of xmp
xmcr g_v g_v vbr vbr sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrvr g_v s_vr vss rppd w=0.5u l=272u  ; 140 k, about 6 uA
xmven s_vr en_h vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcv kv g_v vbp vbp sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; four times xmcr, so the clamp lets go near the final current
xmksw kv kick vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DISABLE
xmdis1 vbp en_h vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdis2 st en_h vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdis3 z enb_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* REFERENCE VOLTAGES
* The string takes one branch current, so each tap is a ratio of rppd to R3 times the bandgap voltage.
xmrm s_r vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrc vwin_hi vbpc s_r s_r sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xrs3 vwin_hi vpre vss rppd w=0.5u l=14.51u  ; 7.5 k
xrs2 vpre vwin_lo vss rppd w=0.5u l=14.51u  ; 7.5 k
xrs1 vwin_lo vss vss rppd w=0.5u l=44.07u  ; 22.5 k

* OUTPUT SOURCES
* Each output copies a core branch, cascoded so that its drain can sit anywhere from 0.4 V to 1.6 V.
xm1m s_1 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1c ib_cp vbpc s_1 s_1 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2m s_2 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2c ib_v2i vbpc s_2 s_2 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm3m s_3 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3c ib_ring vbpc s_3 s_3 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm4m s_4 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4c ib_iq vbpc s_4 s_4 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm5m s_5 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm5c ib_div vbpc s_5 s_5 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm6m s_6 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm6c ib_dmy vbpc s_6 s_6 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm7m s_7 vbp vcc vcc sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm7c ib_win vbpc s_7 s_7 sg13_hv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* PTAT OUTPUT
* Each copy of a Q1 instance sits on the Q1 base and so carries half the core's PTAT current, the current of the Q2 array through R1.
* The two pmos diodes hold the copies' collectors two gate voltages below vcc, well under BVCEO.
xqp1 pc na vss vss npn13G2 Nx=1 selft=0  ; four copies, twice the PTAT branch, about 13 uA at 27 C
xqp2 pc na vss vss npn13G2 Nx=1 selft=0
xqp3 pc na vss vss npn13G2 Nx=1 selft=0
xqp4 pc na vss vss npn13G2 Nx=1 selft=0
xmpl pc pc pm pm sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; level shift only, wide with its bulk on its source so it drops about one threshold
xmpd pm pm vcc vcc sg13_hv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long, so the outputs copy the diode, in fingers of 3.3 uA
xmpo ip_ring pm vcc vcc sg13_hv_pmos w=4u l=2u m=13 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 13 fingers, 43 uA at 27 C, the top band's share in the ring's control diode
xmpb ip_band pm vcc vcc sg13_hv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:1, reference of the ring's band units

* WIRE LOAD
xw_en en vss cparasitic c=1f
xw_enb_l enb_l vss cparasitic c=1f
xw_en_h en_h vss cparasitic c=4f
xw_enb_h enb_h vss cparasitic c=2f
xw_na na vss cparasitic c=3f
xw_nb nb vss cparasitic c=2f
xw_nq2 nq2 vss cparasitic c=16.5f
xw_tail tail vss cparasitic c=2.5f
xw_s_tail s_tail vss cparasitic c=1.5f
xw_od od vss cparasitic c=2f
xw_z z vss cparasitic c=3.5f
xw_zc zc vss cparasitic c=1f
xw_vbp vbp vss cparasitic c=9f
xw_vbpc vbpc vss cparasitic c=7f
xw_st st vss cparasitic c=3f
xw_s_pc s_pc vss cparasitic c=1f
xw_s_st s_st vss cparasitic c=1.5f
xw_nst nst vss cparasitic c=1f
xw_kick kick vss cparasitic c=1.5f
xw_g_z g_z vss cparasitic c=2f
xw_zr zr vss cparasitic c=1.5f
xw_s_zr s_zr vss cparasitic c=1f
xw_kz kz vss cparasitic c=1f
xw_kzs kzs vss cparasitic c=1f
xw_vbr vbr vss cparasitic c=2f
xw_g_v g_v vss cparasitic c=2f
xw_s_vr s_vr vss cparasitic c=1f
xw_kv kv vss cparasitic c=1f
xw_s_a s_a vss cparasitic c=1.5f
xw_s_b s_b vss cparasitic c=1.5f
xw_s_r s_r vss cparasitic c=1.5f
xw_s_1 s_1 vss cparasitic c=1.5f
xw_s_2 s_2 vss cparasitic c=1.5f
xw_s_3 s_3 vss cparasitic c=1.5f
xw_s_4 s_4 vss cparasitic c=1.5f
xw_s_5 s_5 vss cparasitic c=1.5f
xw_s_6 s_6 vss cparasitic c=1.5f
xw_s_7 s_7 vss cparasitic c=1.5f
xw_vwin_hi vwin_hi vss cparasitic c=6f
xw_vpre vpre vss cparasitic c=6f
xw_vwin_lo vwin_lo vss cparasitic c=6f
xw_ib_cp ib_cp vss cparasitic c=6f
xw_ib_v2i ib_v2i vss cparasitic c=6f
xw_ib_ring ib_ring vss cparasitic c=6f
xw_ib_iq ib_iq vss cparasitic c=6f
xw_ib_div ib_div vss cparasitic c=6f
xw_ib_dmy ib_dmy vss cparasitic c=6f
xw_ib_win ib_win vss cparasitic c=6f
xw_pc pc vss cparasitic c=3f
xw_pm pm vss cparasitic c=3f
xw_ip_ring ip_ring vss cparasitic c=6f
xw_ip_band ip_band vss cparasitic c=6f
.ends bias
