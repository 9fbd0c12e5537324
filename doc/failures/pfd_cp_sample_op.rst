Pump bench lost one mismatch sample to its operating point
==========================================================

The pfd_cp deck set gminsteps = 0 because gmin stepping never converges with
the kit flip-flops present, and source stepping alone was 25% faster. In
the first 30-sample run at slow, source stepping and the transient fallback
both failed in the DC operating point of sample 15, so the row had no
value. With gmin stepping left in place (it fails, and source stepping then
converges) sample 15 converges in all twelve operating points. The deck now
keeps ngspice's default order.
