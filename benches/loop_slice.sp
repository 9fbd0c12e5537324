* Timed slice of loop.sp: power-up to the first trim, then slice_ns of the running IP
* in preset with band and trim as loop.sp sets them.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu
save v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.ring_p) v(xcore.ring_n) i(vvcc) i(vvdd) v(vcc) v(vdd)
let t_slice = t_trim + slice_ns * 1e-9
stop when time = $&t_trim
tran 1p $&t_slice 0 $&max_step
rusage accept time
resume
rusage accept time
wrdata slice_wave.txt v(ref) v(fb) v(cp_en) v(vctrl) v(xcore.ring_p) v(xcore.ring_n) i(vvcc) i(vvdd) v(vcc) v(vdd)
.endc
