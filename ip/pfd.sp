* Tri-state phase-frequency detector with a wide-error flag.
.subckt pfd ref fb up upb dn dnb wide vdd vss

* PHASE FLOPS
xup_ff upq upqn ref vdd rstb vdd vss sg13g2_dfrbp_1
xdn_ff dnq dnqn fb vdd rstb vdd vss sg13g2_dfrbp_1

* RESET PATH
* The delay keeps both pulses wide enough for the pump switches to settle, which removes the dead zone.
xrst_nand rstn upq dnq vdd vss sg13g2_nand2_1
xrst_delay rstb rstn vdd vss sg13g2_dlygate4sd1_1 ; about 200 ps at tt

* OUTPUT GATES
* The delayed reset ends both pulses through one gate each, which keeps the slow and poorly
* matched reset-to-Q of the flops out of the pulse widths. upb and dn each follow their partner
* by one inverter, so in the pump a dump switch opens only after its vctrl switch has closed.
xup_gate upn upq rstb vdd vss sg13g2_nand2_2
xup_inv up upn vdd vss sg13g2_inv_2
xupb_inv upb up vdd vss sg13g2_inv_2
xdn_gate dnb dnq rstb vdd vss sg13g2_nand2_2
xdn_inv dn dnb vdd vss sg13g2_inv_2

* WIDE ERROR SAMPLERS
* Three delay gates give about 1.05 ns at tt. A pulse lasts the phase error plus about 0.55 ns,
* so wide is set for errors beyond about 0.5 ns, and both terms scale alike over the corners.
xref_delay1 refd1 ref vdd vss sg13g2_dlygate4sd3_1
xref_delay2 refd2 refd1 vdd vss sg13g2_dlygate4sd3_1
xref_delay3 refd3 refd2 vdd vss sg13g2_dlygate4sd3_1
xfb_delay1 fbd1 fb vdd vss sg13g2_dlygate4sd3_1
xfb_delay2 fbd2 fbd1 vdd vss sg13g2_dlygate4sd3_1
xfb_delay3 fbd3 fbd2 vdd vss sg13g2_dlygate4sd3_1
xwide_up_ff wideu wideun refd3 up vdd vdd vss sg13g2_dfrbp_1
xwide_dn_ff wided widedn fbd3 dn vdd vdd vss sg13g2_dfrbp_1
xwide_or wide wideu wided vdd vss sg13g2_or2_1

* WIRE LOAD
xw_upq upq vss cparasitic c=1f
xw_upqn upqn vss cparasitic c=1f
xw_upn upn vss cparasitic c=1f
xw_dnq dnq vss cparasitic c=1f
xw_dnqn dnqn vss cparasitic c=1f
xw_rstn rstn vss cparasitic c=1f
xw_rstb rstb vss cparasitic c=2f
xw_refd1 refd1 vss cparasitic c=1f
xw_refd2 refd2 vss cparasitic c=1f
xw_refd3 refd3 vss cparasitic c=1f
xw_fbd1 fbd1 vss cparasitic c=1f
xw_fbd2 fbd2 vss cparasitic c=1f
xw_fbd3 fbd3 vss cparasitic c=1f
xw_wideu wideu vss cparasitic c=1f
xw_wideun wideun vss cparasitic c=1f
xw_wided wided vss cparasitic c=1f
xw_widedn widedn vss cparasitic c=1f
xw_ref ref vss cparasitic c=1.5f
xw_fb fb vss cparasitic c=1.5f
xw_up up vss cparasitic c=6f ; route to the pump
xw_upb upb vss cparasitic c=6f
xw_dn dn vss cparasitic c=6f
xw_dnb dnb vss cparasitic c=6f
xw_wide wide vss cparasitic c=6f
.ends pfd
