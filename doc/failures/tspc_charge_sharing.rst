TSPC first stage shared its stack charge
========================================

At fast_hot_low (ff, vdd 1.14 V, vcc 2.375 V, 125 C, bcs passives) the chain
divided by 18 for n = 10 and by 15 for n = 11, while 8, 9 and 12 were right.
The mmd bench found 14 wrong periods of 91 there, in a run with the inner
nodes written out and the word held.

In tspc_div23 the first stage of each flop had its clocked PMOS at vdd and
the data PMOS below it, so the stack node ka sat between them. Cell 1's
divide-by-three cycle holds cell 2's clock high for 2.6 ns. When abar fell
during that phase, ka, charged to vdd, dumped onto the floating first-stage
output xa and lifted it to 0.35 V. At ff and 125 C the 0.5/0.13 NMOS under
xa carries 2.6 uA at that gate voltage, which drained the precharged node ya
from 1.14 V to 0.52 V within 1.6 ns. abar then rose with ck still high and
the cell counted an extra cycle. ff, 125 C and vdd 1.26 V failed the same
way. tspc_div4 had the same stack order and divided fb by two at every n at
ff and 125 C. At tt and 125 C it failed at an fb of 120 MHz.

The clocked PMOS now sits next to the output node in every first stage of
tspc_div23 (flops A, B and M) and tspc_div4 (both toggles), as tspc_dff
already had it. The data PMOS charge the stack node from vdd, and the
clocked device keeps it off xa while ck is high.

The usual corner pairing (ss hot, ff cold) never puts leaky devices together
with a long clock phase, so the mmd bench now has a case at a 1.2 GHz input
and rows at ff, 125 C and the low supplies, and it counts fb/4 against fb.

After the fix the mmd bench at fast_hot_low and at tt and 125 C gives no
wrong period and no fb4 error at 1.8 and 1.2 GHz, with every ratio from 8
to 12 settled.
