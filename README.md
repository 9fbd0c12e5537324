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

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads,
doc/wire_load.rst). Nothing is drawn or extracted yet, and the model does not exist yet.

The runs are `signoff run signoff/isarclk.toml` (CI) and, for one bench at one corner,
`signoff sim signoff/isarclk.toml BENCH --corner CORNER`, which give the same figures.
A limit marked (own) is the project's, not the specification's.

| Row | Figure | Limit | Result | Bench, corners |
|---|---|---|---|---|
| range_low | lowest band at 0.35 V | at most 2.4 GHz | 2.17 GHz (fast) | ring, tt slow fast |
| range_high | highest band at 0.85 V | at least 3.6 GHz | 3.66 GHz (slow) | ring, tt slow fast |
| band_overlap | smallest overlap of neighbouring bands | at least 8% | 15.0% (slow) | ring, tt slow fast |
| trim_lsb | largest trim step | at most 0.25% | 0.184% (fast) | ring, tt slow fast |
| trim_monotonic | smallest trim step | at least 0 | 0.097% (slow) | ring, tt slow fast |
| ring_vce | largest VCE in the ring | at most 1.6 V | 1.07 V (fast) | ring, tt slow fast |
| static_phase_error | offset at zero net pump charge | -50 to 50 ps | -13 to +44 ps, 30 samples | pfd_cp, slow |
| iq_phase | largest deviation from 90 degrees | at most 4 deg | 3.55 deg, 30 samples | iq, tt |
| duty_low, duty_high | duty of I, Q, Ib, Qb | 47 to 53% | 49.8 to 51.1%, 30 samples | iq, tt |
| iq_vce | largest VCE in the I/Q divider | at most 1.6 V | 1.21 V (fast) | iq, tt slow fast |
| chain_glitches | divided periods of neither ratio | 0 | 0 of 87 periods at each corner | mmd, tt slow fast |
| lock_typical | largest phase error, ten cycles before the step | at most 100 ps | 8.4 ps | loop, tt |
| lock_start | phase error at release | at least 500 ps | 765 ps | loop, tt |
| ref_spur | reference spur at the ring output | at most -35 dBc | -77 dBc | loop, tt |
| power | both supplies in lock, 3.6 GHz | at most 40 mW | 23.1 mW | loop, tt |
| wide_large_error (own) | wide set for a 3 ns error, fb lagging and leading | 1 | 1 at each corner | pfd_wide, tt slow fast |
| wide_small_error (own) | wide set for a 200 ps error | 0 | 0 at each corner | pfd_wide, tt slow fast |
| bias_startup (own) | bias settled after a 1 ns supply ramp | at most 1000 ns | 231 ns (tt), 287 ns (slow) | bias_ramp, tt slow fast |

Other figures of the same runs: the ring covers 1.77 to 4.90 GHz at tt in eight bands
about 11% apart, with a tuning gain of 2.19 GHz/V at 3.6 GHz (band 5, 0.61 V), so the pump
runs at icode 1 (34 uA) for a closed-loop bandwidth of 2.9 MHz with the planned filter
(4 kohm, 65 pF, 5.2 pF). In the loop run the IP powers up in preset, the ring runs at
3.70 GHz in band 5 before trimming and at 3.575 GHz with the trim at code 0 (the trim LSB
measures 0.091% in the loop), and the loop then locks at 3.601 GHz with vctrl at 0.610 V.
The phase error falls from 765 ps at release to under 100 ps in about 300 ns, with no
cycle slip, before the 1 ns reference step. In hand runs at tt, made before the last change to the
first cell's modout converter and not repeated since, the divider chain divided by every n
from 8 to 15 and by 2, 3, 5, 7, 16, 21 and 31 (doc/divider_chain.rst holds its logic and
truth table).

![Ring tuning at tt](doc/plots/ring_tuning_tt.png)
![Lock transient at tt](doc/plots/lock_transient_tt.png)

Not built yet, and listed in `signoff/pending`: the SystemVerilog logic, the real-number
model and its agreement rows, the split runs at slow and fast, the jitter budget, the drawn
ring stage, the logic's flow and the four faults. The I/Q bench drives the divider from a
CML source with the ring's levels, not yet from the ring itself.

Rows not met, and every part of the specification that is not built yet, are listed with
their reasons in `signoff/pending`, which CI prints.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It runs the benches at the corners of
  `signoff/isarclk.limits.toml` and judges every row. Only a run whose last line reads
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
  pending list.
- ngspice 45 with the kit's OSDI models, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy (and pytest for the tests; matplotlib only for `make plots`).

## Use

```
make          # behavioural loop check, then the whole transistor loop at tt
make test     # unit tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages into `build/venv` and runs `make test`. Single
benches run with `signoff sim signoff/isarclk.toml BENCH --corner tt`.

## Contents

| Path | What |
|---|---|
| ip/ | one leaf block a file; `ring.sp`, `mmd.sp` and `isarclk_core.sp` hold only instances |
| benches/ | ngspice decks and their post scripts; `loop.py` runs the whole IP |
| measure/ | measurement code used by the benches, with tests in tests/ |
| design/ | the behavioural loop check of the plan values |
| doc/ | divider chain logic, design review, wire-load rule, loop timing, failures |
| signoff/ | sign-off configuration, the locked limits and the pending list |
