Pump benches found no operating point at ss and -40 C
=====================================================

With the preset buffer's source switches in place
(doc/failures/pump_preset_leak.rst), pfd_cp and pfd_wide found no DC
operating point at slow_cold (ss, 1.14 V, -40 C). Gmin stepping, source
stepping and the transient fallback all failed at every level. The pump
alone (cp_dc) converged there, and so did pfd_cp with the source switches
taken out of a copy of the cell. With the switches open, the source nodes
of the two input devices are tied to the rest of the circuit only through
subthreshold channels, which carry femtoamps at -40 C. Together with the
PFD flops the search did not settle. Raising gmin or the iteration limits
and setting nodes did not help.

Both decks now set rshunt to 1e10 ohm, which puts 0.1 nS from every node
to ground. The operating point then converges at slow_cold by dynamic gmin
stepping. In pfd_cp it takes 60 pA from the pump output at 0.6 V, and the
nominal figures at tt moved by 0.1 ps at most (20.20 to 20.25 ps worst).

The other benches that hold the pump were not run at slow_cold after the
change.
