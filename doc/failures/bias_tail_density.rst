Larger amplifier tail shifted the bias current
==============================================

Raising the bias amplifier's tail fourfold left its load devices at another
current density than the master NMOS, and the output moved to 20.19 uA and
vpre to 0.606 V. The loads were widened to 32 um to restore the density.
