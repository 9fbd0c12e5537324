Ring bench lost an operating point at slow after the buffers' change
====================================================================

After the output buffers lost their cross-coupled pair and took 0.2 um drivers, the ring bench
at slow (ss, 125 C, 1.14 V, 2.375 V) found no operating point in run 49 (band 7, 0.6 V, trim
code 14). Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating
point all failed, with the matrix singular at internal nodes of the bias core's npn devices, and
the run left the frequency of trim code 13 in its place. signoff took the bench's ngspice errors
and gave no value for range_low, range_high, band_overlap, trim_lsb, trim_monotonic and ring_vce
at slow (``signoff sim signoff/isarclk.toml ring`` on 47cdab9). The other 98 runs at slow, and
every run at tt, fast and fast_hot_low, converged. The CI run of 47cdab9 failed its spec stage;
its printed tail does not name the row, and these rows are the only ones outside
``signoff/pending`` that failed in the runs of that tree made since, of every bench but flow
(whose logic changed only in a comment).

Cause
-----

The slow deck that signoff writes, with its run list cut to run 49 alone, fails in the same way,
so the failure belongs to that setting and not to the runs before it. The bias block did not
change; the buffers are in the same deck and changed the path of the solver's iterations. On
that one-run deck the shunt on every node decides it:

.. list-table::
   :header-rows: 1

   * - Convergence aid
     - Run 49 at slow
   * - 100 pS shunt (the bench's)
     - no operating point
   * - 1 pS, 10 pS
     - 3.44020 and 3.44022 GHz
   * - 300 pS, 1 nS
     - 3.44141 and 3.44394 GHz
   * - 100 pS and gmin 1e-11
     - 3.44055 GHz

A larger shunt moves the frequency by up to 0.11%, about a trim step, and the screen in the
failure note "Ring bench lost an operating point at slow on the extracted stage" found that 1 pS
and 10 pS each failed at other settings on the circuits then, so no shunt is taken for this.

Fix
---

The bench now sets nodesets on five nodes of the bias core: the Banba core's two inputs na and
nb at 0.65 V, the amplifier output z at 0.8 V, and the master and cascode gate voltages vbp and
vbpc at 0.85 V and 1.1 V under vcc. These are within 0.12 V of the operating points that the
bench found at tt, slow, fast and fast_hot_low, and they only start the iterations. On the
one-run deck, run 49 converged with these five nodes set to fixed values (3.44058 GHz) and
with twelve nodes set (3.44057 GHz).

``signoff sim signoff/isarclk.toml ring`` with the nodesets (schematic bias, V-to-I and
divider, ring stage extracted from its layout) found an operating point in every run at tt, slow, fast and
fast_hot_low, and met every ring row. Run 49 at slow reads 3.44058 GHz, between 3.43702 and
3.44411 GHz at codes 13 and 15. Against the run without nodesets, the other runs moved by at
most 3 ppm at tt, fast and fast_hot_low and by at most 64 ppm at slow, a sixteenth of a trim
step. trim_monotonic at slow reads 0.0915%, against 0.096% in the CI run of 981f9ec on the
buffers before, and trim_lsb at slow 0.1050%, as there.
