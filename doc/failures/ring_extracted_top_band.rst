Top band short of 3.6 GHz on the extracted stage
===============================================

With the drawn stage extracted in all four positions and the sizes of the
schematic unchanged, band 7 at 0.85 V ran at 3.542 GHz at slow, under
range_high's 3.6 GHz. The schematic's wire estimate gave each output 12 fF
for its terminals and 60 um of route, while the drawn cell alone puts
18.8 fF on outp (Metal3 trunk, TopMetal1 trunk, the bottom-plate edges of
seven switched capacitors and the crossing of the cross-coupled bases), and
the route to the next stage adds 6 fF in ip/ring_route.sp.

The fixed load capacitor took the difference. In four-stage runs of the
ring bench's slow deck with only that capacitor changed, band 7 at 0.85 V
ran at 3.542, 4.084 and 4.327 GHz with 4.32, 3.3 and 2.83 um sides. At
3.7 um (20.5 fF) the ring bench at slow gives 3.875 GHz, 7.6% above the
limit. The band capacitors were left as they were, since the load that
they switch against grew by about as much as the fixed capacitor lost.
