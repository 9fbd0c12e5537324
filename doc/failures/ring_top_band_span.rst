Top bands tuned less than the lower ones
========================================

With a V-to-I gain of 83 uA/V band 7 spanned only 20.7% over the control
range, because the transistors' own delay is a larger share of the stage
delay when the band load is small. The V-to-I gain was raised to 107 uA/V.
Band 7 now spans 27% at tt and 23.9% at slow, and the tuning gain at
3.6 GHz is 2.2 GHz/V instead of the planned 1.5, so the pump current is set
from the measured gain (icode).
