PFD wide threshold moved with the time step
===========================================

With a 20 ps step limit the block bench found wide set at 391 ps with fb
leading, against 429 ps with 5 ps and 10 ps; the reset overlap moved from
236 to 254 ps at 50 ps. The PFD deck now runs at 10 ps, where both figures
agree with 5 ps within 1 ps.
