Divider chain has no DC operating point
=======================================

The CML 2/3 cell with its latches and the HBTs' self-heating nodes gave NaN
in every DC iteration, in the cell's own bench and in the whole IP. The
benches of the chain and the whole-loop bench therefore start from zero
supplies and ramp them up in 1 ns, as at power-up.
