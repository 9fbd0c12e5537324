* Power-up of the ten-cycle run on transistors, up to the hand-over to split_cycles_control.sp.
* Nothing here is measured. The bench holds the ring still, so only the bias, pump and filter
* nodes move and the step limit can be coarser than the ring needs. The node voltages of the last
* point become the .ic lines of the cycles run.
.control
set num_threads=1
set filetype=binary
option method=trap
option klu

* CODES from the block measurement, and the preset off, as in the cycles run
alter @vpre[pulse] = [ 0 0 0 $&ramp 100p 1 2 ]
let volts = vlogic * (band - 2 * floor(band / 2))
alter @vband0[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(band / 2) - 2 * floor(band / 4))
alter @vband1[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(band / 4)
alter @vband2[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (trim - 2 * floor(trim / 2))
alter @vtrim0[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 2) - 2 * floor(trim / 4))
alter @vtrim1[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 4) - 2 * floor(trim / 8))
alter @vtrim2[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 8) - 2 * floor(trim / 16))
alter @vtrim3[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * (floor(trim / 16) - 2 * floor(trim / 32))
alter @vtrim4[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]
let volts = vlogic * floor(trim / 32)
alter @vtrim5[pulse] = [ 0 $&volts 0 $&ramp $&ramp 1 2 ]

* POWER-UP
* Only the last points are kept, with every node of the IP.
let t_keep = t_handover - 0.2e-9
tran 1p $&t_handover $&t_keep $&power_up_step
write power_up.raw
echo power_up_end = $&t_handover
rusage accept time
.endc
