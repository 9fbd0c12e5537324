cp_dc: pump currents and leak into vctrl, and the preset level, at DC

.param vdd=1.2

* SUPPLY
vvdd vdd 0 {vdd}

* PUMP AT CODE 4
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpre pre 0 0
vvpre vpre 0 0.6
ven en 0 {vdd}
vicode0 icode0 0 0
vicode1 icode1 0 0
vicode2 icode2 0 {vdd}
vicode3 icode3 0 0
ibias 0 ibias 20u
rbias ibias 0 1meg
xcp up upb dn dnb vctrl pre vpre en icode0 icode1 icode2 icode3 ibias vdd 0 cp

* VCTRL HOLD
* rhold is opened for the preset, which then sets vctrl itself.
vhold hold 0 0.6
vsense hold held 0
rhold held vctrl 1m
iload 0 vctrl 0

.control
set num_threads=1
let vdd_level = @vvdd[dc]

* LEAK AND PUMP CURRENTS
* Current into vctrl flows out of the sense source's + node, so it reads negative.
let leak_max = 0
foreach millivolts 350 600 850
  let volts = $millivolts / 1000
  alter vhold dc = $&volts
  alter vup dc = 0
  alter vupb dc = $&vdd_level
  alter vdn dc = 0
  alter vdnb dc = $&vdd_level
  op
  let leak = -1e9 * i(vsense)
  echo "leak_{$millivolts}mv_na = $&leak"
  if abs(leak) gt abs(leak_max)
    let leak_max = leak
  end
  alter vup dc = $&vdd_level
  alter vupb dc = 0
  op
  let current = -1e6 * i(vsense)
  echo "up_{$millivolts}mv_ua = $&current"
  alter vup dc = 0
  alter vupb dc = $&vdd_level
  alter vdn dc = $&vdd_level
  alter vdnb dc = 0
  op
  let current = 1e6 * i(vsense)
  echo "dn_{$millivolts}mv_ua = $&current"
  destroy all
end
echo "leak_max_na = $&leak_max"

* PRESET LEVEL
* Released vctrl with no load, then with 20 uA pushed into it.
alter vdn dc = 0
alter vdnb dc = $&vdd_level
alter vpre dc = $&vdd_level
alter rhold = 1e12
op
let level = v(vctrl)
echo "preset_v = $&level"
set level_value = "$&level"
destroy all
alter iload dc = 2e-5
op
let slope = (v(vctrl) - $level_value) / 2e-5
echo "preset_ohm = $&slope"
rusage time
.endc
.end
