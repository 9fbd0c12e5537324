Ring band sweep ran too short in the low bands
==============================================

A fixed 9 ns transient could not hold the periods that the frequency
measure asked for in bands 0 and 1, and the measure failed out of its
interval. Each run's length is now set from a floor frequency that an
earlier run of the same sweep has measured.
