Ring drift of opposite sign in band 0 and band 7
================================================

The ring_drift row (at most 7% from -40 to 125 C at 0.6 V and trim 32 in bands 0, 7 and the
band nearest 3.6 GHz) was not met with a PTAT share that is the same in every band, because the
ring's own drift at fixed currents has opposite signs at the two ends of the band range.

Before the change, with every band run at tt, slow and fast (doc/ring_drift.rst), band 7 fell
by 12.3 to 12.9% from -40 to 125 C and band 0 rose by 4.0 to 5.0%. Band 1 fell by only 0.4 to
1.4%, so the rise comes with capacitor 1, the large one switched in for band 0 alone. The
pattern is the same at every corner within 1%, so the corner moves the drift less than the
band does.

An added control current also moves band 0 further than band 7. A PTAT share of 40 uA at
27 C, 20.8 uA more at 125 C than at -40 C (ideal sources into ictl, with the 40 uA taken back
by a flat sink), moved the drift by about 0.39% a uA of share at 27 C in band 0 and 0.24% in band 7 at tt,
0.43% and 0.26% at slow, and 0.36% and 0.21% at fast. A flat 10 uA into ictl at tt and 27 C
raised band 0 by 7.7% and band 7 by 4.5%, and 5% more bias current into ring_trim lowered them
by 2.7% and 1.3%. Neither knob, nor the two together in any practical amount, turns band 0
one way and band 7 the other.

The best share for the row balances the rise of band 0 against the fall of band 7, about
14 uA at 27 C, which the linear fit put at 10.7% in both. The bias block's four Q1 copies give
13.3 uA at 27 C at tt and the bench reads 10.7% at slow, 10.9% at tt and 11.8% at fast, in
band 0 at tt and fast and band 7 at slow.

The fix is a share that depends on the band. ring_trim has a band unit for each band
capacitor, switched by the same sel_k, which trades PTAT fingers of 3.3 uA for equal flat
fingers at 27 C, and the bias block's PTAT output now carries the band 7 share (13 fingers).
Band 0 keeps one finger less than nothing and band 7 all 13, so ictl at 27 C is the same in
every band. The bench now reads 2.91% at tt, 2.82% at slow and 3.21% at fast, and every band
stays within 3.3% at every corner (doc/ring_drift.rst).
