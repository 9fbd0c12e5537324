pump currents, preset buffer, loop filter and window thresholds for the model

.param vdd=1.2 vcc=2.5

* SUPPLIES
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* BIAS
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ib_cp ib_v2i ib_ring ib_iq ib_div ib_dmy ib_win ip_ring ip_band vpre vwin_lo vwin_hi vcc vdd 0 bias
xd_v2i ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_ring ib_ring ib_ring 0 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_iq ib_iq ib_iq 0 0 sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_div ib_div ib_div 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_dmy ib_dmy ib_dmy 0 0 sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xd_ptat ip_ring ip_ring 0 0 sg13_hv_nmos w=2u l=1u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's control diode
xd_band ip_band ip_band 0 0 sg13_hv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ like the ring's band reference

* PUMP
* Switch inputs and codes are logic levels through 1 kohm. vctrl is held through the sense
* source for the currents, and released (rhold opened) for the preset buffer.
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
vpre pre_src 0 0
ven_cp cp_en_src 0 {vdd}
rpre pre_src pre 1k
ren_cp cp_en_src cp_en 1k
vicode0 icode0_src 0 0
vicode1 icode1_src 0 0
vicode2 icode2_src 0 0
vicode3 icode3_src 0 0
ricode0 icode0_src icode0 1k
ricode1 icode1_src icode1 1k
ricode2 icode2_src icode2 1k
ricode3 icode3_src icode3 1k
xcp up upb dn dnb vctrl pre vpre cp_en icode0 icode1 icode2 icode3 ib_cp vdd 0 cp
vhold hold 0 0.6
vsense hold held 0
rhold held vctrl 1m
iload 0 vctrl 0

* FILTER
* A separate copy takes the AC current. 1 Tohm gives its capacitors a DC path.
iac 0 lpf_node dc 0 ac 1
rdc lpf_node 0 1e12
xlpf lpf_node 0 lpf

* WINDOW COMPARATOR
* Its input is swept on its own node, so the pump's vctrl stays where it is held.
vsweep win_in 0 0.6
xwin win_in vwin_lo vwin_hi hi lo ib_win vdd 0 vwin
xhi_load hi_q hi vdd 0 sg13g2_inv_1
xlo_load lo_q lo vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let vdd_level = @vvdd[dc]
echo "icode vctrl_v up_a dn_a" > pump_currents.txt

* PUMP CURRENTS
* Current into vctrl flows out of the sense source's + node, so up reads negative.
* Every code is measured, since the DAC compresses towards code 15 at slow.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  let level = bit0 * vdd_level
  alter vicode0 dc = $&level
  let level = bit1 * vdd_level
  alter vicode1 dc = $&level
  let level = bit2 * vdd_level
  alter vicode2 dc = $&level
  let level = bit3 * vdd_level
  alter vicode3 dc = $&level
  foreach volts 0.35 0.6 0.85
    alter vhold dc = $volts
    alter vup dc = $&vdd_level
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = $&vdd_level
    op
    let up_current = -i(vsense)
    set up_value = "$&up_current"
    alter vup dc = 0
    alter vupb dc = $&vdd_level
    alter vdn dc = $&vdd_level
    alter vdnb dc = 0
    op
    let dn_current = i(vsense)
    set dn_value = "$&dn_current"
    echo "$code $volts $up_value $dn_value" >> pump_currents.txt
    destroy all
  end
end

* PRESET BUFFER
* Pump in preset with vctrl released: no load, then 20 uA into and out of vctrl.
alter vdn dc = 0
alter vdnb dc = $&vdd_level
alter vpre dc = $&vdd_level
alter rhold = 1e12
echo "load_a vctrl_v" > preset.txt
foreach load 0 2e-5 -2e-5
  alter iload dc = $load
  op
  let level = v(vctrl)
  set level_value = "$&level"
  echo "$load $level_value" >> preset.txt
  destroy all
end

* FILTER IMPEDANCE
ac dec 10 1k 10g
wrdata lpf_ac.txt v(lpf_node)
destroy all

* WINDOW THRESHOLDS
* A DC sweep starts each point from the one before, so the two directions show the hysteresis.
dc vsweep 0.3 0.9 1m
wrdata window_up.txt v(win_in) v(hi) v(lo)
destroy all
dc vsweep 0.9 0.3 -1m
wrdata window_down.txt v(win_in) v(hi) v(lo)
rusage accept time
.endc
.end
