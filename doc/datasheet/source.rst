isarclk datasheet
=================

isarclk is an integer-N charge-pump PLL clock generator for the network-on-chip fabric of a die
on IHP SG13G2. A four-stage differential npn13G2 CML ring runs at 2.4 to 3.6 GHz, and a CML
quadrature divide-by-two gives I, Q, Ib and Qb at 1.2 to 1.8 GHz to the mesochronous router
links. The feedback divides the I pair by n = 8 to 12 in a four-cell 2/3 chain with a dual-bit
P1/P2 word, against a 150 MHz reference. The control logic brings the loop up from reset,
searches the ring's band, sets the pump code for a 3 MHz bandwidth, declares lock and tracks
temperature drift with the tail trim.

@RUN@

Key figures
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Output frequency (I, Q, Ib, Qb)
     - 1.2 to 1.8 GHz in 150 MHz steps (n = 8 to 12)
     - design
   * - Ring range, highest band at 0.85 V, slow corner
     - @RANGE_HIGH_SLOW@
     - schematic, ring stage extracted
   * - Ring range, lowest band at 0.35 V, fast corner
     - @RANGE_LOW_FAST@
     - schematic, ring stage extracted
   * - Reset to lock, worst n, tt
     - @LOCK_TIME@
     - model
   * - Random jitter, 10 kHz to 40 MHz at 3.6 GHz, tt
     - @JITTER@
     - estimate
   * - Power of both supplies in lock at 3.6 GHz, tt
     - @POWER@
     - schematic, ring stage extracted

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - ref
     - input
     - vdd
     - 150 MHz reference, CMOS levels
   * - rst_n
     - input
     - vdd
     - asynchronous reset of the logic, low active
   * - i, q, ib, qb
     - output
     - vdd
     - four phases at half the ring frequency, CMOS levels, for the router links
   * - ctl_clk
     - output
     - vdd
     - the reference divided by two (75 MHz), clock of the register port
   * - addr[2:0], wdata[7:0], we
     - input
     - vdd
     - register port, sampled on the rising edge of ctl_clk
   * - rdata[7:0]
     - output
     - vdd
     - register port, registered on ctl_clk
   * - lock
     - output
     - vdd
     - lock detector's flag (also status bit 0)
   * - vcc
     - supply
     -
     - 2.5 V ±5% for the HBT and CML circuits (ring, I/Q divider, first chain cell, CML side of the buffers, bias core, V-to-I output)
   * - vdd
     - supply
     -
     - 1.2 V ±5% for CMOS and logic (PFD, pump, comparator, TSPC cells, CMOS side of the buffers, logic)
   * - vss
     - ground
     -
     - common ground

The analog top ``ip/isarclk_core.sp`` also brings out fb, fb4, wide, hi, lo and vctrl for the
logic and for test, and takes the logic's pre, cp_en, icode, band, trim, p1p2 and bias_en.
The four outputs must each drive the load that the iq bench places on them; no sg13_lv device
of the IP sees more than 1.32 V in steady operation, except where the results below say so.

Operating range: process corners tt, ss and ff of the kit with their resistor, capacitor and HBT
corners, vdd 1.14 to 1.26 V, vcc 2.375 to 2.625 V, -40 to 125 C.

Operation
---------

After rst_n rises the logic enables the bias, waits 1 us, holds vctrl at the 0.60 V preset with
the trim at mid-code for 0.5 us, and searches the ring's band by counting fb/4 against the
reference in a window of 256 reference cycles. It then sets the pump code for the band in force
and n, releases the pump, and asserts lock after 64 reference cycles without the PFD's wide
output. In lock the drift tracker steps the trim one code at most every 4 us when the window
comparator on vctrl (0.45 and 0.75 V) has held for 64 cycles. Lock is lost at two wide cycles
in eight or a window count more than 2 from its target. cal_fail is set when no band can reach
the target, and the sequence then stops with the pump off. A write of a new legal n, or of the
restart bit, restarts the sequence at the preset.

Register map
------------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Reset
     - Bits
   * - 0
     - n
     - read, write
     - 12
     - ratio; a write outside 8 to 12 is rejected (status bit 4) and the old n kept; a new legal n restarts the sequence
   * - 1
     - icode override
     - read, write
     - 0x04
     - bit 7 enable, [3:0] icode; the table's code is replaced while enabled
   * - 2
     - band override
     - read, write
     - 0
     - bit 7 enable, [2:0] band; the band search is skipped while enabled
   * - 3
     - trim override
     - read, write
     - 0x20
     - bit 7 enable, [5:0] trim
   * - 4
     - status
     - read, write 1 to clear
     - 0
     - bit 0 lock, bit 1 sticky loss of lock, bit 2 cal_fail, bit 3 trim saturated, bit 4 n rejected
   * - 5
     - band and icode
     - read
     -
     - [2:0] band in force, [7:4] icode in force
   * - 6
     - trim
     - read
     -
     - [5:0] trim in force
   * - 7
     - control
     - write, read
     - 0
     - write bit 0 restarts at the preset; read [6:4] is the sequencer state (0 off, 1 bias, 2 preset, 3 search, 4 track, 5 fail)

rdata shows the register addressed before the last rising edge of ctl_clk. Writes are taken
from the third ctl_clk edge after rst_n rises.

Power
-----

The whole transistor loop at tt in lock at 3.6 GHz draws @POWER@ from both supplies. The
benches do not measure the blocks' power one by one, so the split below is the design's
allocation at tt, not a measurement.

.. list-table::
   :header-rows: 1

   * - Block
     - Allocation (mW)
   * - Ring, four stages and trim
     - 13
   * - I/Q divider
     - 6
   * - First chain cell (CML 2/3)
     - 3
   * - Four output buffers
     - 4
   * - Bias generator
     - 1.2
   * - V-to-I
     - 0.8
   * - Pump, PFD, TSPC cells and comparator
     - 1.5
   * - Logic
     - 0.5
   * - Total
     - 30

Results
-------

Every row of the specification and of the project's own limits, at every corner where it is
judged. The margin is the distance of the worst value from its limit, in the row's unit
(negative when the row is not met). A row marked open is listed, with its reason and best
figure, in the pending list below. Stretch rows are printed and gate nothing. Figures labelled
an estimate (jitter) come from simulated sensitivities and device noise, since ngspice has no
periodic noise analysis and its devices are silent in transient.

@RESULTS@

The drawn ring stage has its own configuration, in which sign-off also requires zero DRC
errors and an LVS match and simulates the capacitance-only extraction.

@RESULTS_RING_STAGE@

Plots
-----

.. figure:: plots/ring_tuning_tt.png

   Ring tuning at tt, every band at trim 32 (schematic, ring stage extracted; ring bench of the
   run above).

.. figure:: plots/lock_transient_tt.png

   Phase error and control voltage of the whole transistor loop at tt from release through the
   1 ns reference step (schematic, ring stage extracted; loop bench of the run above).

.. figure:: plots/model_lock_tt.png

   Lock from reset in the model at tt with the block parameters of the run above (model).

.. figure:: plots/model_step_tt.png

   The model against the transistors on the 1 ns reference step at tt (model and schematic).

.. figure:: plots/phase_noise_tt.png

   Phase noise by source at 3.6 GHz at tt (estimate; jitter bench of the run above).

.. figure:: plots/ring_stage_layout.png

   Layout of the ring stage, drawn by layout/ring_stage.py (doc/ring_stage_layout.rst).

Open items
----------

@PENDING@
