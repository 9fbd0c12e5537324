Model bench stopped on an unknown band in the code log
======================================================

The first pump code register sat in isarclk_ctrl and took its reset value
in the same time step as the band and trim flops. Icarus ran the model
monitor's code logger on the new icode before the band and trim outputs
had left x, so the first line of every lock log read ``c 1000.000 x x 4 1 0``
and benches/modelsim.py stopped the model bench at tt and at slow on it.
The register now sits in regs beside the other register outputs, which
Icarus updates after band and trim, as the old icode register did. That
order is the simulator's own choice, not a rule of the language, so the
logger can still meet it after another change to the logic. A logger that
prints once the time step has settled would remove the hazard.
