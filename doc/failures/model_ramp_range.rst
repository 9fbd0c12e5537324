Ramp figure at slow read from beyond the measured range
=======================================================

In the temperature ramp at slow, vctrl climbs to 0.99 V, while the block
measurement covers 0.35 to 0.85 V. Above 0.85 V the ring followed the
extension of its last table segment and the pump an assumed fall to zero at
vdd, so the ramp's 340 ps error was partly read from a part of the model
that nothing measured. The model now counts every evaluation of the ring or
the pump outside the measured range as a range error, and the model bench
prints no figure from a case that had one, only its count. The slow ramp
reports 507,251 range errors and its rows fail as missing until the ring's
temperature drift is taken up inside the measured range.
