Start-up release point spread with mobility
============================================

A long NMOS as the start-up sink released the start-up anywhere from 34 to
79% of the core current over the corners. A 120 kohm rppd sink switched by
en tracks the core current and releases at 71 to 80%.
