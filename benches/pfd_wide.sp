PFD wide output with the feedback lagging and leading the reference

.param vdd=1.2 period=6.6667n edge=25p offset=0

* 0.1 nS from every node to ground lets the operating point converge at ss and -40 C, where the
* preset buffer's switched-off source nodes carry only femtoamps.
.options rshunt=1e10

* SUPPLIES
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

* CLOCKS, through kit inverters for real edges
vrefsrc refsrc 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
vfbsrc fbsrc 0 pulse(0 {vdd} {5n+offset} {edge} {edge} {period/2-edge} {period})
xr1 refin refsrc vdrv 0 sg13g2_inv_2
xr2 ref refin vdrv 0 sg13g2_inv_2
xf1 fbin fbsrc vdrv 0 sg13g2_inv_2
xf2 fb fbin vdrv 0 sg13g2_inv_2

* PFD WITH ITS PUMP AND FILTER
xpfd ref fb up upb dn dnb wide vdd 0 pfd
xcp up upb dn dnb vctrl pre vpre en c0 c1 c2 c3 ibias vdd 0 cp
xlpf vctrl 0 lpf
xwload wide_load wide vdrv 0 sg13g2_buf_1
vpre pre 0 0
vvpre vpre 0 0.6
ven en 0 {vdd}
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg
.ic v(vctrl)=0.6

* OFFSETS
* Positive offsets make fb lag the reference. wide is read at the end of the fourth cycle.
.control
set num_threads=1
option method=trap
let half = @vvdd[dc] / 2
let large = 1
let small = 0
let run = 0
foreach off 3n -3n 200p -200p
  alterparam offset = $off
  reset
  tran 5p 40n 0 20p
  meas tran level find v(wide) at=38n
  let seen = level gt half
  echo offset $off wide $&seen
  if run < 2
    let large = large * seen
  else
    let small = small + seen
  end
  let run = run + 1
end
echo wide_large_min = $&large
echo wide_small_max = $&small
.endc
.end
