pfd_cp: PFD, charge pump and loop filter, net pump charge against phase offset
* A residual net charge per reference cycle moves vctrl, which the ring turns into a frequency
* step of about 1.5 GHz/V, so the loop only rests at the offset where the net charge is zero.
* That offset is the static phase error, found here with vctrl held at each level.

.param vdd=1.2 vcc=2.5
.param period=6.6667n edge=25p
* Gmin stepping fails with the flops in the circuit and source stepping then converges; without
* the gmin attempt source stepping alone failed for one mismatch sample at slow.
.options method=trap
* 0.1 nS from every node to ground lets the operating point converge at ss and -40 C, where the
* preset buffer's switched-off source nodes carry only femtoamps. It draws 60 pA from the pump
* output at 0.6 V.
.options rshunt=1e10

* SUPPLIES
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd} ; clock drivers, kept out of the power figure

* REFERENCE AND FEEDBACK THROUGH KIT DRIVERS
* fb runs 40 ps a cycle slower than ref, so its offset walks from -100 ps to +60 ps over 5 cycles.
* The first cycle only clears the PFD flops, and the post script pairs each later cycle with its
* measured offset (about -65, -25, +15 and +55 ps after the drivers), which brackets every
* zero-charge point inside the 50 ps limit.
vrefsrc refsrc 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vfbsrc fbsrc 0 pulse(0 {vdd} {1n-100p} {edge} {edge} {period/2-edge} {period+40p})
xref_drv1 refin refsrc vdrv 0 sg13g2_inv_2
xref_drv2 ref refin vdrv 0 sg13g2_inv_2
xfb_drv1 fbin fbsrc vdrv 0 sg13g2_inv_2
xfb_drv2 fb fbin vdrv 0 sg13g2_inv_2

* DEVICE UNDER TEST
xpfd ref fb up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb vpump pre vpre en icode0 icode1 icode2 icode3 ibias vdd 0 cp
xlpf vctrl 0 lpf

* WIDE LOAD
* The lock detector input is one kit flip-flop.
xwide_load widq widqn ref wide vdd vdd 0 sg13g2_dfrbp_1

* CONTROL INPUTS
* en holds both currents in the dump node through the operating point and the first reference
* cycle, whose edge pair clears the flops from whatever state they power up in. The preset stays
* off, since its tail node recharges from vctrl for more than 60 ns after a release
* (doc/failures/pfd_cp_preset_tail.rst).
vpre pre 0 0
vvpre vpre 0 0.6
ven en 0 pwl(0 0 3n 0 3.03n {vdd})

* PUMP CODE
* The logic picks code 4 at tt, 9 at slow and 2 at fast for n = 12 (bands 5, 7 and 3). No corner
* parameter names the process, so the kit's oxide factor for the lv nmos (1.04 at ss, 1.0 at tt,
* 0.96 at ff) selects the code, and the post script checks it against the corner.
.param icode = {sg13g2_lv_nmos_toxo > 1.03 ? 9 : (sg13g2_lv_nmos_toxo < 0.97 ? 2 : 4)}
vicode0 icode0 0 {vdd * (icode - 2 * floor(icode / 2))}
vicode1 icode1 0 {vdd * (floor(icode / 2) - 2 * floor(icode / 4))}
vicode2 icode2 0 {vdd * (floor(icode / 4) - 2 * floor(icode / 8))}
vicode3 icode3 0 {vdd * floor(icode / 8)}
vcode code 0 {icode}

* BIAS STAND-IN
ibias 0 ibias 20u
rbias ibias 0 1meg

* VCTRL HOLD
* The pump current is sensed apart from the filter, whose capacitors across an ideal source
* ring from step to step under trap integration.
vhold vctrl 0 0.6
vsense vpump vctrl 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* Each level starts from a reset circuit, because an operating point searched from the state that
* the level before left behind failed for one mismatch sample at slow. reset also restarts the
* analysis time, so it is printed after each level.
foreach level 0.35 0.6 0.85
  reset
  alter vhold dc = $level
  tran 2p 31.2n 0 20p
  wrdata pfd_cp_{$level}.txt v(ref) v(fb) i(vsense) i(vvdd) v(code)
  rusage time
  destroy all
end
.endc
.end
