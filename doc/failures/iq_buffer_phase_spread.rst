Output buffers spread the quadrature phase under mismatch
========================================================

Small-swing inverters act as linear amplifiers on slow ramps, so their delay
followed output conductance and length mismatch, and iq_phase failed in 2 to
3 of 30 samples (worst 6.1 degrees). The buffers now use L = 0.2 um, wider
first stages and self-biasing through feedback resistors, and the divider's
clock followers and clock pairs are two parallel HBTs each. The worst of 30
samples is now 3.6 degrees at tt and 3.7 at slow.
