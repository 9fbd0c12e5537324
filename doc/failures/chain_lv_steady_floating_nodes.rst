Floating nodes held beyond the rails at the fast corner
=======================================================

The former row chain_lv_voltage bounded the instantaneous voltage across
any two terminals of every sg13_lv device in the chain at 1.32 V, and it
reached 1.49 to 1.52 V. Its largest figures came from cml2cmos's input
gates in the first 3 ns of the supply ramp, where the 400 fF coupling
capacitors drag them up faster than their 8 ns bias follows. The kit's own
sg13g2_and2_1 reaches 1.48 V inside at vdd = 1.26 V, so that bound could
not be met by kit logic either.

Two rows replace it, taken from the kit's limits for these devices. The
PSP cards of sg13_lv_nmos and sg13_lv_pmos carry 1.6 V as the safe limit
of every terminal pair (chain_lv_overshoot, instantaneous, over the whole
run and the ramp). The devices' operating supply is 1.2 V with 1.32 V as the
steady maximum (chain_lv_steady, the largest level held without a break
for 200 ps from 10 ns after the supplies start).

chain_lv_overshoot is met at every corner and crossing. The stack-order fix
of the TSPC cells removed the bbar level of 1.46 V that cells 1 to 3 held
for 40 to 60% of the time (bbar of cell 1 now holds 1.357 V for 200 ps and
0.91 V for 1 ns at fast).

What is left are floating nodes pushed beyond a rail by a falling gate and
then held, because at -40 C nothing leaks them back before the next edge:

- the series node of the NMOS stack inside kit cells (the and2 that drives
  s in cell 1, 1.480 V, and the gates that drive s and sb in cell 0,
  1.446 V), about 0.2 V below vss under an output at vdd,
- the stack and first-stage nodes of the TSPC cells and retiming flops (up
  to 1.419 V across kb2 and xb of cell 1, 1.401 V in tspc_div4).

A longer hold does not help. At fast the largest level held for 1 ns is
1.472 V and for 5 ns 1.449 V. Before the attempts below the row was met at
slow (1.317 V) and fast_hot_low (1.277 V), and it reached 1.480 V at fast,
1.404 V at tt, 1.482 V at mos_ff_passives_wcs, 1.361 V at slow_cold,
1.326 V at mos_ss_passives_bcs and 1.366 V at tt and 125 C.

Attempts
--------

Three attempts were made. The first is in the design. The other two were
made on copies under build/ and run by hand as the 1.2 GHz case of the
bench deck alone at the fast corner's models, temperature and supplies,
with the lv block written for the copies by benches/mmd_lv.py's functions.
The same hand run of the committed tree gives 1.456 V (the and2 of cell 1),
1.446 V (the gates of cell 0) and 1.416 V (kb2 to xb of cell 1), which is
the baseline for the last two.

1. Pin order of the control gates in tspc_div23. The static bit now drives
   the device at the rail end of each series stack (P2 in the or2, P1 in
   the and2), and the switching input the one at the output end. The
   and2's stack node then floats only after P1 falls at a word change,
   until e next rises, and e can no longer push it. The full bench gives
   1.457 V at fast (from 1.480 V), 1.380 V at tt (from 1.404 V), 1.317 V
   at slow and 1.274 V at fast_hot_low (`signoff sim -j 1
   signoff/isarclk.toml mmd` at each corner, 933 to 1,021 CPU s a run).
   The largest level is still that node of the and2 in cell 1, followed by
   the gates of cell 0 (1.446 V) and the TSPC nodes (1.42 V).

2. s of cells 1 to 3 from our own pass-gate AND (a transmission gate from
   e under P1 and its complement, an NMOS to vss under the complement and
   an inverter for it), which has no series node. The hand run gives
   1.446 V with no wrong period (926 s of analysis time on a loaded
   machine). The nodes of cell 1's and2 are gone, and the largest level
   moves to the gates of cell 0 (1.446 V), then to the TSPC nodes (1.413
   V). The copy was not taken into the design, because the row figure does
   not change with it and every chain row would need its runs again.

3. Attempt 2 together with s and sb of cell 0 built the same way, in a copy
   of cml_div23 (sb passes eb, with a PMOS to vdd). The hand run gives
   1.413 V (286 s of analysis time). Every kit-gate node has left the list,
   and the largest levels are now the clocked stack nodes of the TSPC
   second stages in cell 1 (na1, nb1 and nc1 against their outputs, 1.412
   to 1.413 V), the second-rank flop of cell 0 (1.406 V) and the PMOS stack
   node of flop A in cell 2 (1.402 V). Cell 0's pass gates, driven by the
   or2 into the 20 um hv switch gates, delayed s so much that the chain gave
   a wrong period at every change (4 of 24), so this form is not usable as
   drawn.

Outcome
-------

The row is not met and stays on the pending list. Its best figures are
1.457 V at fast and 1.380 V at tt, with slow and fast_hot_low met. Two
things stand between it and 1.32 V:

- The gates that drive s and sb in cell 0 (cml_div23) need a form without
  a floating series node that still drives the hv switch pair in time.
- Every dynamic node of the TSPC cells, retiming flops and tspc_div4 sits
  0.13 to 0.16 V beyond a rail at fast. At vdd = 1.26 V the row leaves 60
  mV, so each such node would need a keeper or a precharge device, or the
  cells would need static flops. None of this was tried.
