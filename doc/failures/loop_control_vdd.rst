Loop control took the supply waveform for the logic level
=========================================================

The first run of the plain-deck loop bench set no code pin, no reference
phase and no release: every alter stopped with "too many args" and the run
went on in preset. The logic level was a .csparam vector named vdd, and once
the transient had run, vdd named the saved supply node, so every level built
from it was a waveform instead of a number. The level is now the vector
vlogic. The bench also fails a run on every message that a failing control
line leaves (alter, checkvalid, a breakpoint in the past), because ngspice
only warns and carries on.
