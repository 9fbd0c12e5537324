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
RESULTS_TABLE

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
