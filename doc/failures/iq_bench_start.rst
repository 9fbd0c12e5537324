I/Q bench started with unbalanced coupling capacitors
=====================================================

A clock source that starts at its low level leaves the latches and the
buffers' coupling capacitors unbalanced at the operating point, and the
first nanoseconds of duty cycle were wrong. The bench's clock now starts at
its common mode.
