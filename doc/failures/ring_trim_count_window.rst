Ring trim steps read over shifted windows
=========================================

The ring bench's largest trim step at tt was 0.1396%, from code 38 to 39,
a step of bit 0 alone, against about 0.128% for its neighbours. Each trim
run counted 7 periods from the first rise that meas found after 1 ns. The
first rise of code 38 lay at 1.0026 ns and was counted, while that of
code 39 lay at 1.0011 ns, within one 4 ps step of the start, and meas
skipped it, so code 39 was counted from 1.275 ns. The ring still speeds up
by about 0.15% a nanosecond at that time, so the later window read faster
and the step came out 10% large. Across the sweep the same effect, with the
linear interpolation of meas between samples, scattered the steps by about
3%.

The trim runs now write their waveforms, and ring_post.py takes each
frequency over the same 1 ns after the start, with the edges timed on a
cubic through the samples and the count interpolated inside the periods at
both ends. The steps then fall smoothly with the code at tt, from 0.1298%
(0 to 1) to 0.1184% (62 to 63), with dips of about 0.003 points at the
carries into bits 3 to 5 (ring bench, tt, schematic). The runs end a period
after that window, so the trim sweep takes about 40% less time.
