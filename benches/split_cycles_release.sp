* Release and ten reference cycles of the ten-cycle run on transistors for loop.sp, from the last
* point of split_cycles_control.sp. It stays in the run deck itself, because ngspice reads a $ in
* an included file as the start of a comment. The bench gives the trim and the reference and
* release times of that run, and adds the collector and emitter of every HBT to the save and
* wrdata lines.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
save v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.xlpf.nz) v(xcore.ring_p) v(xcore.ring_n)
let cycles = 10

* SUPPLIES AND PINS at their final levels
alter @vvcc[pwl] = [ 0 $&supply_high 1 $&supply_high ]
alter @vvdd[pwl] = [ 0 $&vlogic 1 $&vlogic ]
alter @vdrv[pwl] = [ 0 $&vlogic 1 $&vlogic ]
alter @vbias_en[pulse] = [ $&vlogic $&vlogic 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (icode - 2 * floor(icode / 2))
alter @vicode0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(icode / 2) - 2 * floor(icode / 4))
alter @vicode1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(icode / 4) - 2 * floor(icode / 8))
alter @vicode2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(icode / 8)
alter @vicode3[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (word - 2 * floor(word / 2))
alter @vword0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 2) - 2 * floor(word / 4))
alter @vword1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 4) - 2 * floor(word / 8))
alter @vword2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 8) - 2 * floor(word / 16))
alter @vword3[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 16) - 2 * floor(word / 32))
alter @vword4[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 32) - 2 * floor(word / 64))
alter @vword5[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(word / 64) - 2 * floor(word / 128))
alter @vword6[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(word / 128)
alter @vword7[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]

* CODES with the trim of the run before, and the preset off
alter @vpre[pulse] = [ 0 0 0 $&ramp 100p 1 2 ]
let volts = vlogic * (band - 2 * floor(band / 2))
alter @vband0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(band / 2) - 2 * floor(band / 4))
alter @vband1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(band / 4)
alter @vband2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (trim - 2 * floor(trim / 2))
alter @vtrim0[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 2) - 2 * floor(trim / 4))
alter @vtrim1[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 4) - 2 * floor(trim / 8))
alter @vtrim2[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 8) - 2 * floor(trim / 16))
alter @vtrim3[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 16) - 2 * floor(trim / 32))
alter @vtrim4[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(trim / 32)
alter @vtrim5[pulse] = [ $&volts $&volts 0 $&ramp $&ramp 1 2 ]

* REFERENCE AND RELEASE
let width = t_ref / 2 - edge
alter @vref[pulse] = [ 0 $&vlogic $&t_first $&edge $&edge $&width $&t_ref ]
alter @vcp_en[pulse] = [ 0 $&vlogic $&t_release 100p 100p 1 2 ]

* TEN CYCLES
let t_end = t_release + cycles * t_ref
tran 1p $&t_end 0 $&max_step

wrdata cycles_wave.txt v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.xlpf.nz) v(xcore.ring_p) v(xcore.ring_n)
echo cycles_count = $&cycles
echo cycles_offset = $&offset
echo cycles_t_release = $&t_release
echo cycles_t_end = $&t_end
rusage accept time
.endc
