Model clocked every chain cell on the rising edge of A
======================================================

The model of the divider chain and its cycle-level check clocked every cell
on the rising edge of A of the cell before. In the netlist only cell 1 does
so, through cml2cmos. tspc_div23 takes its out from the node abar, so cells 2
and 3 run on the falling edge of A, which a hand run of the chain deck at tt
confirms. With the wrong edge cell 2 raised its modout three input cycles
before cell 0 instead of five, the model's read time for cell 2 was set from
that count (1.39 ns of added delay at tt instead of 0.28 ns), and the
cycle-level check gave two input edges more margin for a late word than the
chain has. The model's TSPC cells now put out not A, the read time of cell 2
counts five input periods, and the check clocks the cells as the netlist
does. Changes within n = 8 to 12 need the word by the fourth input edge after
fb, and changes within 8 to 15 by the third.
