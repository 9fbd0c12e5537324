PFD search ran without its stops
================================

One block PFD run refused its first "stop when time = t" as a breakpoint in
the past, ran the whole transient at zero error and read wide clear at
every error. The deck now clears the stops of each cycle and stops when the
time passes the check time.
