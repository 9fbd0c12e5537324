Pump bench lost a mismatch sample to the operating point of its second level
============================================================================

After the preset buffer got its source switches and output switch
(doc/failures/pump_preset_leak.rst), the 30-sample run of pfd_cp at slow
lost sample 15. Its 0.35 V level ran, but at 0.6 V gmin stepping, source
stepping and the transient fallback all failed in the operating point, so
the row had no value. The same deck with the 0.6 V level alone converged
by source stepping, and so did a plain operating point at 0.6 V. The search
only failed when it started from the state that the 0.35 V transient had
left behind.

The deck now runs reset before each level, so that every operating point is
searched from the same start. Sample 15 then converges at all three levels
in a hand run of its deck. The mismatch draw is kept across reset.
