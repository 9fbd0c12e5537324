Pump code
=========

The loop bandwidth of the charge pump loop is close to Icp R1 Kv / (2 pi N), where N is the
ring's division to the reference (2 n). With Kv written as (Kv/f) f and f = N f_ref, this is
Icp R1 (Kv/f) f_ref / (2 pi), so the ratio drops out and the bandwidth follows Icp R1 (Kv/f).
Kv/f depends mostly on the band and on where vctrl sits in it (at tt about 0.81/V in band 0
down to 0.48/V in band 7), and it moves with the corner in the same band (0.55, 0.60 and
0.65/V in band 5 at slow, tt and fast). The pump current and R1 move with the corner too.
With one pump code the bandwidth at n = 12 was 2.10 MHz at slow, 3.05 MHz at tt and
3.76 MHz at fast.

The band that the search finds tells us where the ring sits against the reference, so the
logic looks the pump code up by band in force and n. The band is the corner's fingerprint: at
n = 12 the search finds band 7 at slow, band 5 at tt and band 3 at fast.

Pump DAC
--------

The pump current is twice the DAC current, and the DAC gives 9 uA plus 2 uA a code step from
1 uA units of the 20 uA bias input, so the pump gives 18 + 4 * icode uA nominal. Code 4 is the
34 uA of the former code 1. The DAC compresses towards code 15 at slow (3.4 uA a step from
code 0 to 4 and 2.4 uA from 14 to 15 in the blocks bench at slow, schematic), so the block
measurement takes the current at every code at 0.6 V and the profile over vctrl at code 4. The model scales that profile by the current at
the code in force (model/cp.sv, ``pump_current`` in benches/model.py).

Table
-----

design/pump_code.py generates rtl/pump_code.sv from the block measurements of the three
corners in tests/cases/band_table_{tt,slow,fast}.txt:

* For each corner and n from 8 to 12, the band is the one nearest the target at the preset,
  as the search counts it, and the lock vctrl is where that band reaches 2 n f_ref with the
  trim at mid-code.
* The closed form of the model bench (``bandwidth`` in benches/model.py) gives the bandwidth
  at every code there, and the code that gives 3.0 MHz is found as a real number between the
  two codes that bracket it, on the log of the bandwidth.
* Two corners in the same band and n would be averaged. A band that no corner uses at a ratio
  takes the code interpolated over the band between the nearest used bands, extended along
  the end pair beyond them.
* The code is rounded and limited to 0 to 15.

The generated table:

.. list-table::
   :header-rows: 1

   * - n
     - band 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - 8
     - 1 (fast)
     - 2
     - 3 (tt)
     - 4 (slow)
     - 6
     - 7
     - 9
     - 10
   * - 9
     - 1
     - 2 (fast)
     - 2
     - 3 (tt)
     - 5 (slow)
     - 7
     - 9
     - 11
   * - 10
     - 1
     - 1
     - 2 (fast)
     - 2
     - 3 (tt)
     - 6 (slow)
     - 8
     - 11
   * - 11
     - 0
     - 0
     - 1
     - 2 (fast)
     - 3
     - 3 (tt)
     - 7 (slow)
     - 11
   * - 12
     - 0
     - 0
     - 0
     - 1
     - 2 (fast)
     - 3
     - 4 (tt)
     - 9 (slow)

The bandwidth of the closed form at the chosen codes, from the recorded block measurements
(blocks bench inside the model bench at each corner, on the extracted ring stage and the
other blocks' schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - n = 8
     - 9
     - 10
     - 11
     - 12
   * - slow
     - 2.96 MHz (code 4)
     - 3.06 MHz (5)
     - 3.07 MHz (6)
     - 2.99 MHz (7)
     - 2.96 MHz (9)
   * - tt
     - 3.16 MHz (3)
     - 3.10 MHz (3)
     - 3.00 MHz (3)
     - 2.87 MHz (3)
     - 3.00 MHz (4)
   * - fast
     - 2.87 MHz (1)
     - 3.09 MHz (2)
     - 3.08 MHz (2)
     - 3.05 MHz (2)
     - 3.01 MHz (2)

One code is about 12% of the current near code 4, so the rounding leaves up to about 6% of
bandwidth error. Fast uses code 1 and 2, which leaves two codes below it, and slow uses code 9
at most, which leaves six codes above it.

The model bench (``signoff sim signoff/isarclk.toml model``, model on the blocks measured on
the schematic) with the table in the logic:

.. list-table::
   :header-rows: 1

   * - Corner
     - icode at n = 12
     - bandwidth_mhz
     - lock_time_us
     - ramp_error_ps
     - ramp_slips
     - ratio_glitches
   * - slow
     - 9
     - 3.10
     - 11.1
     - 338.7
     - 0
     - 0
   * - tt
     - 4
     - 3.06
     - 11.1
     - 85.2
     - 0
     - 0
   * - fast
     - 2
     - 3.01
     - 11.2
     - 95.5
     - 0
     - 0

At slow the trim reaches code 63 during the temperature ramp and vctrl ends at 0.99 V, past
the pump's measured range of 0.85 V, so the ramp row misses there for a reason the pump code does not reach.

The static phase error bench (benches/pfd_cp.sp) runs the pump at the code that the logic picks
at n = 12 for the corner's process: 4 at tt, 9 at ss and 2 at ff. No corner parameter names
the process, so the deck reads the kit's oxide factor for the lv nmos, and the post script
fails the run when the code does not match the corner. At the crossings the code follows the
MOS process alone, although the band that the search finds there may differ.

The figures below are from the schematic after the preset buffer was cut off vctrl
(doc/failures/pump_preset_leak.rst), with the sweep of four measured cycles and the deck as it
stands (a reset before each level and the 0.1 nS node shunt).

.. list-table::
   :header-rows: 1

   * - Corner
     - icode
     - static_error_ps
     - 0.35, 0.6, 0.85 V (ps)
     - Run
   * - slow, 30 samples
     - 9
     - -20.2 to +31.1
     - mean +4.0, sigma 13.9
     - ``signoff sim signoff/isarclk.toml pfd_cp --corner slow``
   * - tt
     - 4
     - +20.25
     - +20.25, +5.2, -8.6
     - ``--corner tt --samples 0``

A nominal run at fast (code 2) gave +24.0 ps (+24.0, +10.1 and -20.7 ps at the three levels)
before the node shunt was added. Only slow is run with mismatch, because the row names slow, and
tt and fast were not run with samples. The 30 samples take 699 CPU s of analysis in ngspice
(about 23 s a sample).

Timing and override
-------------------

The code is registered in regs and follows the band in force, so it changes with each trial
band of the search while the pump is off, and the searched band's code is in force from the
release on. When the search keeps the band of its third trial over the fourth, the code
returns to it on the same ctl_clk edge as the release. The icode override register replaces
the table's code on the next ctl_clk edge, also in lock, and the band register reads the code
in force in its upper four bits.

Regenerating
------------

When the ring's tables change, the band tables are recorded again from the blocks bench at
each corner (blocks/model_params.txt of the model bench, with its run line), and
``python3 design/pump_code.py`` writes rtl/pump_code.sv again. A unit test fails while the
committed RTL differs from what the tables give, and the logic bench checks the code at
release in every lock case and the closed-form bandwidth at each corner's code at n = 12.
