CML 2/3 cell bias started slowly
================================

About 1.2 pF of hv mirror gates on the 20 uA diode took about 100 ns to
charge. The mirrors now use L = 0.5 um, a quarter of the gate area.
