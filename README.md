# isarclk

isarclk is a PLL clock generator for the network-on-chip fabric of a die on IHP SG13G2.
A four-stage differential npn13G2 CML ring runs at 2.4 to 3.6 GHz, a CML quadrature
divide-by-two gives I, Q, Ib and Qb at 1.2 to 1.8 GHz to the mesochronous router links,
and the feedback divides the I pair by n = 8 to 12 in a four-cell 2/3 chain controlled by
a dual-bit P1/P2 word. The loop locks to a 150 MHz reference with a 3 MHz closed-loop
bandwidth. Supplies are vcc = 2.5 V for the HBT and CML circuits and vdd = 1.2 V for
CMOS and logic.

```
 ref 150 MHz -> PFD -up/dn-> CP --vctrl--+-> V2I --ictl--> RING (4 x ring_stage) --3.6 GHz--> IQ_DIV -1.8 GHz-> 4 x CML2CMOS -> I Q Ib Qb
                 | wide       ^ pre      |            trim[5:0] ->  ^  <- band[2:0]                 | I pair      | Q pair
                 ^            |          +-> LPF                                                  v             v dummy input
                 |            |          +-> VWIN -hi/lo-> logic       CML_DIV23 (modout = fb) -> CML2CMOS -> TSPC_DIV23 x 3
                 |            |                                            ^ P1/P2 word through TSPC flops clocked by fb
                 +---- fb ----+------------------------------------------------------ fb/4 (TSPC_DIV4) -> logic
                              +-- pre, cp_en, icode, band, trim, p1p2, bias_en (logic pins)
```

## Results

The analog figures below come from ngspice runs in which the ring stage is drawn
(layout/ring_stage.py, doc/ring_stage_layout.rst) and simulated from its capacitance-only
extraction in all four positions of every bench that holds the ring; the other blocks are the
hand-written SPICE schematics, with the route between ring stages estimated in its own leaf
(doc/wire_load.rst). The model figures come from the real-number model (model/, doc/model.rst)
in Icarus with the block parameters that its bench measures on that netlist at the same corner.

The runs are `signoff run signoff/isarclk.toml` (CI) and, for one bench at one corner,
`signoff sim signoff/isarclk.toml BENCH --corner CORNER`, which give the same figures.
A limit marked (own) is the project's, not the specification's. Rows that are not met, or
not met at every corner, are listed with their reasons in `signoff/pending`, which CI prints.

| Row | Figure | Limit | Result | Source, bench, corners |
|---|---|---|---|---|
| range_low | lowest band at 0.35 V | at most 2.4 GHz | 1.594 (tt), 1.386 (slow), 1.855 GHz (fast) | extracted ring stage, ring, tt slow fast |
| range_high | highest band at 0.85 V | at least 3.6 GHz | 4.707 (tt), 3.876 (slow, 7.7% of margin), 5.584 GHz (fast) | extracted ring stage, ring, tt slow fast |
| band_overlap | smallest overlap of neighbouring bands | at least 8% | 19.3% (tt), 14.0% (slow), 24.9% (fast) | extracted ring stage, ring, tt slow fast |
| trim_lsb | largest trim step | at most 0.25% | 0.152% (tt), 0.105% (slow), 0.190% (fast) | extracted ring stage, ring, tt slow fast |
| trim_monotonic | smallest trim step | at least 0 | 0.139% (tt), 0.092% (slow), 0.178% (fast) | extracted ring stage, ring, tt slow fast |
| ring_vce | largest VCE in the ring | at most 1.6 V | 1.01 (tt), 0.92 (slow), 1.07 V (fast) | extracted ring stage, ring, tt slow fast |
| static_phase_error | offset at zero net pump charge | -50 to 50 ps | -20.2 to +31.1 ps, 30 samples (icode 9, the logic's code at slow) | schematic, pfd_cp, slow |
| iq_phase | largest deviation from 90 degrees | at most 4 deg | 3.638 deg, worst of 30 samples (sample 6); 3.886 deg on the buffers before (doc/failures/iq_phase_slow_corner.rst) | extracted ring stage, schematic divider and buffers, iq, tt |
| duty_low, duty_high | duty of I, Q, Ib and Qb | 47 to 53% | 48.82 to 49.63% in the same 30 samples; 49.86 to 50.83% on the buffers before | extracted ring stage, schematic divider and buffers, iq, tt |
| iq_vce | largest VCE in the I/Q divider | at most 1.6 V | 1.19 V (tt), 1.16 V (slow), 1.21 V (fast) | extracted ring stage, schematic divider, iq, tt slow fast |
| chain_glitches | divided periods of neither ratio | 0 | 0 at each corner and at fast_hot_low (twin chain_glitches_hot_low) | schematic, mmd, tt slow fast, fast at 125 C, 1.14 V, 2.375 V |
| lock_typical | largest phase error, ten cycles before the step | at most 100 ps | not met on the extracted stage: 367.2 ps; the run ends in band 5 at trim 63 with the ring read 0.25% slow in preset and places fb late; a start with fb leading gave 232.3 ps (doc/failures/loop_extracted_release.rst); 46.4 ps on the schematic stage | extracted ring stage, loop, tt |
| lock_start | phase error at release | at least 500 ps | not met: 447.5 ps (653.5 ps in the run with fb leading; 547 ps on the schematic stage) | extracted ring stage, loop, tt |
| ref_spur | reference spur at the ring output | at most -35 dBc | -59.2 dBc | extracted ring stage, loop, tt |
| power | both supplies in lock, 3.6 GHz | at most 40 mW | 25.9 mW | extracted ring stage, loop, tt |
| agree_peak, agree_settle | model against transistors on the 1 ns step | at most 20% | not printed on the extracted stage, since the release does not settle before the step and the run therefore ends two cycles after it; 12.0%, 7.7% on the schematic stage | model and extracted ring stage, loop, tt |
| lock_corners, lock_corners_start | settling run, last ten cycles and start | 100 ps, 500 ps | 44.3 ps (tt), 45.1 ps (slow), 33.9 ps (fast); 654.5, 520.3 and 595.0 ps | schematic front end with fitted oscillator, split, tt slow fast |
| agree_peak_corners, agree_settle_corners | model against the settling run | at most 20% | 3.1%, 9.0% (tt); 5.2%, 14.3% (slow); 11.0%, 0.24% (fast) | model and schematic front end, split, tt slow fast |
| cycles_count, cycles_sign | ten cycles on transistors from lock | 0, 1 | 0 and 1 at every corner | extracted ring stage, split, tt slow fast |
| loop_vce | largest VCE in the whole IP | at most 1.6 V | 1.160 V (tt), 1.087 V (slow), 1.222 V (fast) | extracted ring stage, split, tt slow fast |
| lock_time | reset to lock, worst of n = 8 to 12, the chain's retiming flops starting at word 0 | at most 20 us | 11.15 us (tt), 11.18 us (slow), 11.07 us (fast) | model, model, tt slow fast |
| ramp_slips, ramp_error | -40 to 125 C over 1 ms | 0, at most 200 ps | 0 at every corner; 95.8 ps (tt), 76.0 ps (slow), 113.9 ps (fast) | model, model, tt slow fast |
| ratio_glitches | periods of neither ratio across changes of n | 0 | 0 at every corner (6772, 5705 and 6939 periods) | model, model, tt slow fast |
| bandwidth | closed loop at n = 12 | 2.7 to 3.3 MHz | 3.00 MHz | model, model, tt |
| bandwidth_corners | closed loop at n = 12 | 2.4 to 3.6 MHz | 3.00 MHz (tt), 2.96 MHz (slow), 3.01 MHz (fast) | model, model, tt slow fast |
| model_range (own) | model evaluations outside the measured vctrl range | 0 | 0 at every corner | model, model, tt slow fast |
| ring_drift (own) | ring from -40 to 125 C at 0.6 V and trim 32, bands 0, 7 and nearest 3.6 GHz | at most 7% | 2.39% (tt), 2.54% (slow), 2.48% (fast) | extracted ring stage, ring_drift, tt slow fast |
| reset_test | outputs unknown after reset | 0 | 0 of 34 bits | RTL, reset (Icarus) |
| route_violations | detailed route violations, stock ORFS flow | 0 | 0 | routed logic, flow |
| setup_slack, hold_slack | worst of the slow and fast Liberty with a 5% derate | at least 0 ns | 1.569 ns setup (slow), 0.106 ns hold (fast) | routed logic, OpenSTA with OpenRCX, flow |
| flow_derate | on-chip variation derate in the flow's timing | at least 5% | 5%, early and late, cells and nets | flow's final SDC, flow |
| jitter | random jitter 10 kHz to 40 MHz at 3.6 GHz, estimate | at most 8 ps | not met: 59.57 ps at tt, 56.00 ps at slow (estimate); the bias block's noise on the ring's control current dominates, the ring's devices give 4.19 ps at tt; no operating point at one ring bias point at fast (doc/jitter.rst) | estimate from the extracted ring stage and schematic blocks, jitter, tt slow fast |
| supply_jitter (stretch) | peak jitter for 20 mV of 10 MHz ripple on vcc, estimate | at most 5 ps | 15.90 ps at tt, 4.68 ps at slow (estimate) | extracted ring stage, jitter (the same run), tt slow |
| logic_bench, logic_cases | self-checking logic bench | 0 failures, at least 6 cases | 0 failures in 40 cases | RTL and model, logic (band tables of the block measurement at tt, slow and fast) |
| wide_large_error (own) | wide set for a 3 ns error, fb lagging and leading | 1 | 1 at each corner | schematic, pfd_wide, tt slow fast |
| wide_small_error (own) | wide set for a 200 ps error | 0 | 0 at each corner | schematic, pfd_wide, tt slow fast |
| bias_startup (own) | bias settled after a 1 ns supply ramp | at most 100 ns | 46.2 ns (tt), 56.3 ns (slow), 34.0 ns (fast) | schematic, bias_ramp, tt slow fast |
| chain_ratios (own) | ratios 8 to 12 without a settled period | 0 | 0 at each corner | schematic, mmd, tt slow fast |
| chain_offsets (own) | word-change offsets not exercised, of 66 | 0 | 0 at each corner | schematic, mmd, tt slow fast |
| chain_modout_voltage (own) | first cell's converter node | at most 1.32 V | 0.87 V (fast) | schematic, mmd, tt slow fast |
| chain_switch_gate_voltage (own) | first cell's switch-gate node | at most 1.32 V | 1.30 V (fast) | schematic, mmd, tt slow fast |
| chain_lv_steady (own) | level held 200 ps across any two terminals of any sg13_lv device in the chain | at most 1.32 V | not met: 1.457 V (fast), 1.380 V (tt), 1.317 V (slow), three attempts | schematic, mmd, tt slow fast |
| chain_lv_overshoot (own) | peak across any two terminals of any sg13_lv device in the chain, ramp included | at most 1.6 V | 1.501 V (fast) | schematic, mmd, tt slow fast |
| chain_fb4, chain_ratios_low (own) | fb/4 periods not a quarter of fb; ratios without a settled period at a 1.2 GHz input | 0, 0 | 0 at each corner and at fast_hot_low | schematic, mmd, tt slow fast, twins at fast_hot_low |
| chain_glitches_low (own) | periods of neither ratio at a 1.2 GHz input | 0 | 0 at each corner and at fast_hot_low | schematic, mmd, tt slow fast |
| chain_hold, chain_hold_fb4 (own) | fb periods of other than 12 from the fourth fb edge and periods missing, and fb/4 errors, after 0.5 us from the supply ramp with the bias off and the input still | 0, 0 | 0 and 0 at each corner and at ff, 125 C, 1.26 V, 2.625 V, where the flops hold word 0 at the start (twins chain_hold_hot_high, chain_hold_fb4_hot_high) | schematic, mmd_hold, tt slow fast, fast at 125 C, 1.26 V, 2.625 V |
| buffer_lv_steady (own) | level held 200 ps across any lv device of the four output buffers | at most 1.32 V | 1.19 V (tt), 1.11 V (slow), 1.25 V (fast) | schematic, iq, tt slow fast |
| buffer_lv_overshoot (own) | peak across any lv device of the four output buffers, ramp included | at most 1.6 V | not met: 2.04 V (tt), 1.97 V (slow), 2.09 V (fast), at the input gates in the 1 ns supply ramp; the start-up clamp that met it stopped the chain at fast (doc/failures/iq_buffer_gate_overshoot.rst) | schematic, iq, tt slow fast |
| iq_phase_slow, iq_phase_fast (own) | iq_phase at slow and at fast | at most 4 deg | 3.574 deg (slow), 3.144 deg (fast), 30 samples each; 4.187 and 3.609 deg before the buffers' change (doc/failures/iq_phase_slow_corner.rst) | schematic divider and buffers driven by the ring's fitted clock without its mismatch, iq_mismatch, slow fast |
| duty_low_slow, duty_high_slow, duty_low_fast, duty_high_fast (own) | duty of I, Q, Ib and Qb at slow and at fast | 47 to 53% | 48.52 to 49.63% (slow), 48.74 to 49.76% (fast), 30 samples each | schematic divider and buffers, iq_mismatch, slow fast |
| range_low_hot_low, band_overlap_hot_low (own) | range_low and band_overlap at fast_hot_low | at most 2.4 GHz, at least 8% | 1.976 GHz, 14.29% | extracted ring stage, ring, fast at 125 C, 1.14 V, 2.375 V |
| v2i_gain (own) | V-to-I transconductance over the control range | 80 to 140 uA/V | 107.2 (tt), 90.3 (slow), 124.0 (fast) uA/V | schematic, v2i, tt slow fast |
| band_tables (own) | largest difference of the block measurement from the committed band table | at most 0.01% | 0 at each corner after recording | schematic, model, tt slow fast |

The figures in the table come from the clean-clone run of `.ci/run` with an empty HOME on
commit 35a5c56 (signoff run signoff/isarclk.toml, SIGNOFF OPEN with every open row in
`signoff/pending`, and SIGNOFF PASS for signoff/ring_stage.toml). The lock_typical and lock_start
figures of the run with fb leading come from a
`signoff sim signoff/isarclk.toml loop --corner tt` run of a changed bench that is not in the
tree. `signoff run signoff/ring_stage.toml` in the same run ended SIGNOFF PASS: DRC
zero, LVS match, capacitance-only extraction and stage_fmax at every corner.
The split bench's settling run keeps the PFD, pump, filter, window comparator, V-to-I and bias
on transistors and replaces the ring and dividers with an XSPICE oscillator fitted to the block
measurement, as the specification allows for that run. The ring's control current carries a
PTAT share that grows with the band code (doc/ring_drift.rst), and the logic sets the pump code
from the band and n after the band search (doc/pump_code.rst). On the extracted stage at tt,
3.6 GHz lies between the trim ranges of bands 5 and 6 at the preset vctrl, and the whole loop
does not settle its release before the step (doc/failures/loop_extracted_release.rst).

![Ring tuning at tt](doc/plots/ring_tuning_tt.png)
![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Lock from reset in the model at tt](doc/plots/model_lock_tt.png)
![Model against the split bench's settling run on the 1 ns step at tt](doc/plots/model_step_tt.png)

The lock transient plot is from the first loop run, and the ring tuning plot was made before
the PTAT share and the new trim DAC; both are of the schematic stage and have not been made
again on the extracted one. The model's lock from reset was made with the block parameters of
an earlier model bench at tt (schematic stage), when its band search ran through bands 4, 6, 5,
4 and 5 before lock at 11.1 us. The step plot compares the model with the split bench's settling
run at tt (schematic PFD, pump, filter and V-to-I with the fitted oscillator); it was made before
the model's PFD took the measured reset release, when the two agreed within 11.2% and 6.3%, and
has not been made again. The layout plot is of the drawn ring stage.

![Ring stage layout](doc/plots/ring_stage_layout.png)

The datasheet (doc/datasheet.rst) is generated by doc/datasheet/make_datasheet.py from the
sign-off record of the clean-clone CI run of 35a1580, which it names. The logic's d_cosim
hook-up is built (benches/ctrl_host.sv, benches/ctrl_cosim.sp) but the loop and split benches
still drive the logic pins from stand-in sources (`signoff/pending`).

## Control logic

The logic (rtl/, one module a file) runs on ctl_clk, the 150 MHz reference divided by two
inside, which the IP exports for its register port. After reset it enables the bias, waits
1 us, holds vctrl at the 0.60 V preset with the trim at mid-code for 0.5 us, searches the
band, releases the pump and declares lock after 64 reference cycles without wide. The band
search counts fb/4 in a window of 256 reference cycles (64 counts on frequency, about 7
counts a band) in three binary trials and a fourth on the neighbouring band, and keeps the
nearer band. cal_fail is set only when band 7 counts under 59 or band 0 over 69, and the
sequencer then stops with the pump off. Lock is lost at two wide cycles in eight or a window
count more than 2 from 64. In lock the drift tracker moves the trim one code at most every
4 us when the window comparator's hi or lo has held for 64 cycles. Every accepted new n and
a write of the restart bit restart the sequence at the preset.

The pump code icode (18 + 4 * icode uA nominal) holds the loop bandwidth near 3.0 MHz at
every corner. The band that the search finds tells the ring's corner, so icode is looked up
by band in force and n in rtl/pump_code.sv, a table that design/pump_code.py generates from
the block measurements of the three corners (doc/pump_code.rst). The code is registered and
follows the band through the search, so the searched band's code is in force from the
release on. Its override replaces the table's code from the next ctl_clk edge, also in lock.

| Address | Register | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | n | read, write | 12 | ratio; a write outside 8 to 12 is rejected (status bit 4) and the old n kept; a new legal n restarts the sequence |
| 1 | icode override | read, write | 0x04 | bit 7 enable, [3:0] icode; the table's code is replaced while enabled |
| 2 | band override | read, write | 0 | bit 7 enable, [2:0] band; the band search is skipped while enabled |
| 3 | trim override | read, write | 0x20 | bit 7 enable, [5:0] trim |
| 4 | status | read, write 1 to clear | 0 | bit 0 lock, bit 1 sticky loss of lock, bit 2 cal_fail, bit 3 trim saturated, bit 4 n rejected |
| 5 | band and icode | read | | [2:0] band in force, [7:4] icode in force |
| 6 | trim | read | | [5:0] trim in force |
| 7 | control | write, read | 0 | write bit 0 restarts at the preset; read [6:4] is the sequencer state (0 off, 1 bias, 2 preset, 3 search, 4 track, 5 fail) |

rdata is registered and shows the register addressed before the last rising edge of ctl_clk.
Writes are taken from the third ctl_clk edge after rst_n rises.

`signoff run signoff/ring_stage.toml --release` ended SIGNOFF PASS (1 min 36 s on one core, on
commit 3b7e423). `signoff run signoff/isarclk.toml --release` was not run: a release run repeats
the whole CI run, and it cannot pass while `signoff/pending` holds open rows.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It runs the benches at the corners of
  `signoff/isarclk.limits.toml` and judges every row. Only a run whose last line reads
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
  pending list.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Icarus Verilog (iverilog and vvp, `-g2012`) for the logic's benches and the real-number model.
- Python 3 with numpy and the klayout module, which draws the ring stage with the kit's PCells
  (pytest for the tests; matplotlib only for `make plots`).
- OpenROAD-flow-scripts under `$FLOW_HOME` (platform ihp-sg13g2), with OpenROAD, Yosys and
  KLayout, for the flow bench; they come with the machine image and `.ci/run` checks for them.
- Verilator and Yosys with read_slang, for `make rtl-check`.

## Use

```
make          # behavioural loop check, the ring stage's GDS, then the whole transistor loop at tt
make layout   # build/gds/ring_stage.gds from layout/ring_stage.py
make test     # unit tests, then signoff run on every configuration in signoff/
make rtl-check  # Verilator lint and Yosys synthesis of the logic
make crossings  # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
make flow       # the logic through the stock ORFS flow into build/flow (doc/logic_flow.rst)
make datasheet  # doc/datasheet.rst from the sign-off record of the CI run in doc/datasheet/run/
```

`.ci/run` installs Icarus Verilog if it is missing and the Python packages into `build/venv`,
and runs `make test`. Single
benches run with `signoff sim signoff/isarclk.toml BENCH --corner tt`.

## Contents

| Path | What |
|---|---|
| ip/ | one leaf block a file; `ring.sp`, `mmd.sp` and `isarclk_core.sp` hold only instances |
| layout/ | `ring_stage.py`, which draws the ring stage (doc/ring_stage_layout.rst) |
| rtl/ | the control logic, one module a file, and its testbenches in rtl/tb/ |
| flow/ | the ORFS settings, constraints and hooks of the logic, and `flow/run` |
| model/ | the real-number model, one block a file, and its testbenches |
| benches/ | ngspice decks and their scripts; `blocks.py` measures the model's parameters, `loop.py` runs the whole IP, `split.py` the split runs, `model.py`, `logic.py` and `reset.py` the model and logic benches |
| measure/ | measurement code used by the benches, with tests in tests/ |
| design/ | the behavioural loop check of the plan values |
| doc/ | the datasheet (generated, with its generator and run record in doc/datasheet/), divider chain logic, model, trim LSB, design review, wire-load rule, logic flow, loop timing, crossings, failures |
| signoff/ | sign-off configurations (`isarclk.toml` for the IP, `ring_stage.toml` for the drawn stage), the locked limits and the pending list; crossings/ holds the corners of `make crossings` |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
