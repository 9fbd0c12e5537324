Settling run's phase error was set by the time step
===================================================

The first behavioural oscillator integrated its frequency into a phase node
and drew the feedback from a tanh of that phase through 500 ohm. The PFD and
pump nodes hold a few femtofarads, less charge than ngspice's charge
tolerance, so nothing cut the 100 ps step at a feedback edge. The pump
pulses took the step's timing, and the phase error wandered by 30 to 50 ps
from cycle to cycle in lock. A 1 nF copy of the feedback, up and dn nodes
did not tighten the step either. The oscillator is now a d_osc on the
table of ring frequency against the ring's control node. It places every
feedback edge as an event, which the dac_bridge turns into a 50 ps analog
edge with breakpoints, and the error in lock now moves smoothly, by about
1 ps a cycle.
