Power-up period counted by the mmd bench
========================================

After cell 0's bits moved to a second rank, the mmd bench at slow counted
one glitch in the 1.8 GHz case (ratio_glitches = 1), while every word
change of the run was clean. The period was one of 10 from 12.08 to 17.65
ns, with 11 requested since the start of the run and the first change 6.4
ns after it.

The bench counts periods from two periods of 12 before the first change,
which at slow began at 10.7 ns. A hand run of the first 25 ns of the deck
at slow, with the word held at 11, showed that cml2cmos gives ck1 an
irregular edge at 5.1 and 7.7 ns and clocks cell 1 steadily only from 10
ns on. Cells 1 to 3 then start from whatever state the power-up left. The
tree before the change did the same, with one odd period of 9.06 from 7.61
ns and 11 from 12.64 ns on. With the second rank the chain gave 9.36 and
then 10 before it settled at 17.65 ns, so the odd period fell inside the
count. The second rank had loaded the word's P1 of cell 0 at 5.44 ns, at
the first fall of ck1, and held it from then on.

Power-up from zero supplies is not what the row judges, and 11 was
requested from the start, so the count must begin after the chain has
settled. The first run now looks for t0 after 34 ns rather than 22 ns, which
puts the start of the count near 23 ns at slow (t0 = 36.0 ns). Every request
keeps its place in its period, and the run grows by 12 ns.

The slow run on the present bench counts no glitch (`signoff sim -j 1
signoff/isarclk.toml mmd --corner slow`, 1,012 CPU s).
