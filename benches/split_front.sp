* Bias block, V-to-I and the ring's control input, as the settling run and its map share them.
* The including deck supplies vdd and vcc, and drives bias_en, vctrl and the trim pins.

* BIAS
xbias bias_en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ictl ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias

* BIAS OUTPUTS OF THE OSCILLATOR SIDE
* The I/Q divider, chain and dummy end their bias inputs in these diodes.
xd_iq ib_iq ib_iq 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_div ib_div ib_div 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_dmy ib_dmy ib_dmy 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* V-TO-I
xv2i vctrl ictl ib_v2i vcc 0 v2i

* RING CONTROL INPUT
* The ring's own trim DAC and control diode, and the gates of the eight tails of its four stages.
* The band units stay off, as in band 7. The map and the settling run read the same node, so the
* oscillator table still pairs each vctrl with its band's frequency.
xtrim ictl vlat trim0 trim1 trim2 trim3 trim4 trim5 ib_ring ip_band 0 0 0 0 0 0 0 vcc vdd 0 ring_trim
xtail_s1 vcc ictl 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ xms of stage 1
xtail_s2 vcc ictl 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_s3 vcc ictl 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_s4 vcc ictl 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_l1 vcc vlat 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ xml of stage 1
xtail_l2 vcc vlat 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_l3 vcc vlat 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_l4 vcc vlat 0 0 sg13_hv_nmos w=2u l=1u m=17 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw_ictl ictl 0 cparasitic c=4f  $ 1 fF a stage
xw_vlat vlat 0 cparasitic c=4f
