Loop control lost its substitutions when included
=================================================

With the .control block of the loop bench in a file of its own and read by
.include, every line that used a vector's value (stop when time = $&t_band,
alter, echo) lost the rest of the line. ngspice strips a $ and what follows
as an end-of-line comment in included files, but not in the control block
of the deck it was started with. The bench now copies benches/loop_control.sp
into the run deck after the .include of benches/loop.sp.
