Real-number model
=================

The model describes every analog block of isarclk in real-number SystemVerilog, one block a file
in model/, and runs in Icarus (``iverilog -g2012``) around the unchanged control logic in rtl/.
Time is in picoseconds with a 1 fs precision, so ring half-periods are not rounded. Every figure
comes from the block benches at the same corner: benches/blocks.py writes ``model_params.txt``
(``name value`` a line), and each block reads its keys at time 0 from the file named by
``+params=FILE``. A missing file, key or number stops the run. The model bench measures the
blocks itself, while the split and logic benches read the committed band tables (below).

Blocks
------

.. list-table::
   :header-rows: 1

   * - File
     - Circuit
     - Model
   * - pfd.sv
     - pfd
     - up is set by ref, dn by fb. Both clear ``pfd_reset_s`` after both are high, and edges are
       lost until ``pfd_release_s`` after that, when the circuit's reset lets go. The up sampler
       reads up ``pfd_reset_s + pfd_wide_lag_s`` after ref, the dn sampler reads dn
       ``pfd_reset_s + pfd_wide_lead_s`` after fb, and wide is their OR.
   * - cp.sv
     - cp
     - I = up I_up(vctrl) - dn I_dn(vctrl). Each current is interpolated through 0.35, 0.6 and
       0.85 V at the reference code ``cp_code_ref`` and scaled by the current measured at 0.6 V
       at the code in force over that at the reference code (``cp_up_c0`` to ``cp_dn_c15``).
       Past 0.85 V the up current falls linearly to zero at vdd, and below 0.35 V the dn current
       to zero at 0 V, but a pulse that drives the filter from there is counted as a range
       error. No current unless cp_en and bias_en are high and pre is low.
   * - lpf.sv
     - lpf, preset buffer
     - Exact state of C1 and C2 from one input change to the next. With the pump alone the total
       charge grows with the current and the voltage across R1 relaxes with R1 C1 C2 / (C1 + C2). In
       preset, vctrl is pulled to ``vpre`` through ``pre_r`` and the two real poles are solved
       by the matrix exponential.
   * - ring.sv
     - v2i, ring
     - f = F_band(vctrl) exp(s_band (trim - 32)) (1 + tc (T - T_table)), with F_band piecewise linear
       through the five measured points and tc = ``ring_tc_cold_per_k`` below T_table,
       ``ring_tc_hot_per_k`` above it. Bands without a measured trim step take the nearest one.
   * - iq_div.sv
     - iq_div
     - I toggles ``iq_delay_s`` after each rising ring edge. The Q pair is not modelled.
   * - div23.sv, mmd.sv
     - cml_div23, tspc_div23, tspc_dff
     - The cell equations of the divider chain notes. Cell 0 is clocked by the I pair, cell 1 by
       the rising edge of A of cell 0, and cells 2 and 3 by the falling edge of A of the cell
       before, since a TSPC cell's out is not A. Cell 0's modout
       becomes fb ``fb_delay_s`` after its input edge, and cell 0 hands the number of input cycles
       since its last read over with it. The retiming flops start at word 0, which the TSPC
       flops leak to while fb stands still in a reset, and cell 3's modin is high, so that word
       divides by 16 until the first fb edge. They load the word at fb plus
       ``word_delay_s``. Cell 0's second rank of word flops is not modelled: it
       keeps the old word up to the fb edge and passes the new one before cell 0's
       next read, so for n = 8 to 12, the only ratios the register accepts, a new
       ratio starts on the same period in the model and in the circuit
       (doc/divider_chain.rst). For n = 2 and 3, which the chain supports but the
       register rejects, a change can take one period more in the circuit.
   * - div4.sv
     - tspc_div4
     - fb4 toggles ``div4_delay_s`` after every second fb edge.
   * - vwin.sv
     - vwin
     - hi and lo set and clear at the four measured thresholds.
   * - isarclk_model.sv
     - isarclk_core
     - The blocks, the test hooks and the assertions.

Read times
----------

The model's cells switch with no delay of their own. Without help, cell 1 would then make its
end-of-cycle read one input period before cell 0 and cell 2 five periods before, while the
chain bench measures each read as far as 3.7 ns before fb. Each cell therefore sees the retimed
word late by the difference, taken at the chain bench's input frequency of 1.8 GHz (n = 12 in
lock, T_in = 1 / (12 x 150 MHz)):

.. code-block:: text

   late(1) = -T_in - fb_delay - read_cell1
   late(2) = -5 T_in - fb_delay - read_cell2

A cell that reads after the model's own read has a negative late and sees the word that much
before the retiming flops' output, but never before fb. At slow cell 2 reads 33 ps after the
model's read (block measurement in tests/cases/band_table_slow.txt), well within the retiming
delay of 392 ps. Cell 3 takes the delay of cell 2. The word then reaches every cell with the
margin it has on transistors, and a change of n can only glitch in the model where it would in
the chain.

Simplifications
---------------

* The ring reads the filter every four periods (about 1 ns). Reading it every period costs
  twice the CPU and moves the response to a 1 ns phase step by under 4 ps.
* The pump current is taken at the switching edge and held through the pulse. Its fall outside
  0.35 to 0.85 V is assumed, not measured, and serves only to keep vctrl between the rails, and
  the ring's end segments beyond the table are extensions. Both count as range errors (below).
* The bias follows bias_en at once. The logic waits 1 us, against 231 ns measured at tt.
* Temperature acts on the ring alone, piecewise linear about the corner's temperature. Each
  side is the chord from the corner to the end of the -40 to 125 C ramp on that side, taken in
  the nearest band at 0.6 V and trim 32. A corner at an end of the ramp has one chord, and the
  other side, which the ramp never reaches, repeats it.
* The slip hook drops one fb edge, which is what the loss of a whole reference period in the
  ring looks like to the PFD and to fb4.

Test hooks and assertions
-------------------------

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Variable
     - Effect
   * - ``+temp_c=T``
     - temperature_c
     - ring temperature, written again by the ramp bench every 100 ns
   * - ``+ring_offset_pct=X``
     - ring_offset_pct
     - ring frequency times 1 + X/100, vctrl still tunes
   * - ``+ring_hold_ghz=F``, ``+ring_hold_ns=T``
     - ring_hold_hz
     - from T the ring runs at F whatever vctrl, band and trim
   * - ``+slip_ns=T``
     - slip_request
     - one fb edge is dropped after T
   * - ``+edges=FILE``
     -
     - log of reference and fb edges, code changes, lock and marks

The monitor counts a slip for every reference edge without exactly one fb edge within half a
reference period, a ratio glitch for every fb period whose input cycles match neither the ratio
loaded two fb edges before nor the one loaded three before, and a lock error for every reference
cycle with more than ``pfd_wide_s`` of phase error while lock is claimed. Glitches and lock errors
are printed whenever they occur, slips only while lock is claimed.

Range errors
------------

The block measurement covers vctrl from 0.35 to 0.85 V at every corner, the ring at five points
and the pump at three. The model goes on beyond that range, so that a run still ends, but every
evaluation there is a range error:

* the ring, at each reading of vctrl (about every 1 ns) outside 0.35 to 0.85 V, except on the
  approach from 0 V after the bias comes up and before vctrl first reaches 0.35 V, when only the
  preset drives the filter and the logic reads no count,
* the pump, at each switching event outside 0.35 to 0.85 V while up or dn drives the filter.

The monitor prints the first one (``MODEL RANGE ERROR``) and closes every run with
``range_errors``, split into ``range_errors_ring`` and ``range_errors_pump``, and where there
were any, the time and vctrl of the first and the vctrl furthest outside the range.

Runner
------

``benches/modelsim.py`` compiles the model (with the RTL where a case needs it) once per folder,
runs vvp, and measures the edge log. It raises when Icarus is missing, the build or run fails, the
run does not reach its end or prints no count of range errors, or the log cannot be read. Phase errors are taken from the nearest fb
edge to each reference edge, positive when fb lags.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Bench
     - Run
   * - step
     - tb_step
     - codes forced, filter charged to the start voltage with pre held, reference aligned from the
       model's own fb with the start error, release, then a reference phase step
   * - lock
     - tb_loop
     - reset, n written, lock, lock held
   * - ramp
     - tb_loop
     - lock at -40 C, offset to 10 mV inside the window edge the ramp drives vctrl to, 2 us, then
       the temperature ramp
   * - change
     - tb_loop
     - lock, then each n of a list written in turn, relock after each

Model bench
-----------

``benches/model.py`` runs the block benches at the corner with every band, compares their
parameters with the committed band table of the corner, runs the model, and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - lock_time_us
     - reset to lock, band search included, worst of n = 8 to 12 (each n also printed)
   * - ramp_slips, ramp_error_ps
     - slips and largest phase error at the PFD through -40 to 125 C over 1 ms at n = 12
   * - ratio_glitches, ratio_periods
     - glitches and fb periods judged over the changes 11 to 12, 12 to 8 and 8 to 12
   * - bandwidth_mhz, margin_deg
     - closed loop at n = 12 from the pump current and ring gain at the lock point of the band the
       search chose, N = 24, and R1, C1, C2 of the corner
   * - step_cpu_s, model_cpu_s
     - CPU of one step case and of every model run of the bench
   * - range_errors_CASE, range_errors
     - range errors of each case (lock_n8 to lock_n12, change, step, ramp) and their sum
   * - table_mismatch_pct
     - largest difference between the block parameters and the committed band table (below)

A case with range errors prints its count and none of its figures, so the rows that need them
fail as missing. A figure over several cases goes with any one of them (lock_time_us with every
lock case), and the bandwidth goes with the lock case at n = 12, whose lock point it takes.

Band tables
-----------

A CI run measures the blocks once a corner, with every band, in the model bench. The split and
logic benches read the committed band tables ``tests/cases/band_table_tt.txt``, ``_slow.txt`` and
``_fast.txt`` instead. Each is a copy of the model bench's ``blocks/model_params.txt`` at that
corner under a first line that names the run. The split bench checks that the table's
temperature and supplies are those of its corner.

The model bench prints ``table_mismatch_pct``, the largest difference between its own
measurement and the table of its corner, relative to the smaller of the two values. It covers
every entry the model reads:

* the fixed names in model/\*.sv,
* the pump currents at every code,
* the ring at every point of the measured bands,
* the trim steps of the three bands around the nearest one, which the other bands take.

Entries that only the block measurement uses, such as ``ring_settle_v350``, are left out. A
table that lacks a key the model would read from it, or a value that is zero in one table and not
in the other, leaves the figure unprinted, so the row fails. Where the nearest band has moved, the
trim steps that only one table holds are skipped, and ``ring_band_near`` differs instead. The band_tables row holds the figure to 0.01%. The measurement is
deterministic, so an unchanged circuit gives 0, and a change that the block benches see fails
the row until the tables are recorded again. ``signoff sim signoff/isarclk.toml model --corner tt``
on this tree gives 0 against the committed tt table (schematic), with every other figure of the
bench as it was before the comparison was added. The same bench on a copy of the tree with
tests/faults/v2i_degeneration_half.patch applied gives 278% (``ring_tc_hot_per_k``, with the
nearest band moved from 5 to 2). After such a change, each corner's table is
recorded from a design run of the model bench:

.. code-block:: sh

   signoff sim signoff/isarclk.toml model --corner tt
   python3 benches/blocks.py --record tt

The second command copies ``build/signoff/isarclk.sim.model/spec/model/tt/blocks/model_params.txt``
(another run folder with ``--run FOLDER``) and refuses a run of another corner or one that measured
only the bands near 3.6 GHz. The logic's pump code table is generated from the band tables, so
``python3 design/pump_code.py`` follows once all three are recorded (doc/pump_code.rst).

Results
-------

The model bench through ``signoff sim signoff/isarclk.toml model --corner tt``, with the block
benches on the schematic at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - lock_time_us (n = 8, 9, 10, 11, 12)
     - 11.07 (10.98, 10.67, 10.99, 10.80, 11.07)
   * - ramp_slips
     - 0
   * - ramp_error_ps
     - 85.3 (trim 32 to 63, vctrl 0.745 to 0.817 V)
   * - ratio_glitches, ratio_periods
     - 0 of 6858, relocked after every change
   * - bandwidth_mhz
     - 3.08 (35.2 uA, 2.27 GHz/V at 0.544 V in band 5, margin 59.3 degrees, peaking 1.9 dB)
   * - step_cpu_s
     - 0.12
   * - model_cpu_s
     - 53.7 (block benches 830)

The ramp row comes from a later run of the same bench, after the ring was measured at both
ends of the ramp. In band 5 at 0.6 V and trim 32 the ring runs at 3.760 GHz at -40 C and
3.487 GHz at 125 C (chords of -2.73e-4 /K below 27 C and -5.67e-4 /K above it, schematic), so
it slows by 7.3% over the ramp. The trim covers 3.7% above mid-code, where the lock leaves it,
and reaches code 63 at 63 C. vctrl takes up the rest and ends at 0.82 V, inside the pump's
range. The same bench gives 81.3 ps at fast and 337.8 ps at slow, where the ring slows by 13%
over the ramp (failure note "Temperature ramp at slow with the ring measured at both ends").

With cells 2 and 3 of the chain on the falling edge of A (doc/divider_chain.rst), a later run of
``signoff sim signoff/isarclk.toml model --corner tt`` gave ratio_glitches 0 of 6,818 periods,
lock_time_us 11.06, ramp_error_ps 85.3, bandwidth_mhz 3.05 and no range error in any case. Its
block measurement put the word 565 ps late at cell 1 and 281 ps late at cell 2.

With the parameter files of one block measurement at tt, slow and fast (schematic, the band tables
under tests/cases) and the development file, the bench run alone (``benches/model.py --params``)
leaves the measured range in one case only, the ramp at slow. There vctrl passes 0.85 V 577 us
into the ramp (near 55 C) and reaches 0.993 V. The case counts 507,251 range errors (380,446 ring
readings and 126,805 pump events) and prints none of its figures, where it printed 340.5 ps of
ramp error before. Every other case at every corner has none, and ratio_glitches is 0 (6,818,
5,750 and 7,191 periods at tt, slow and fast).

With tests/faults/v2i_degeneration_half.patch applied to a copy of the tree (the V2I degeneration
resistor halved), the same bench at tt gives a ring gain of 3.34 GHz/V in band 2 and a bandwidth of
4.46 MHz, outside the bandwidth row. The faster ring also leaves n = 8 and 9 beyond band 0, so the
band search sets cal_fail and lock_time_us reads the 40 us limit.

With the retiming flops starting at word 0 and cell 3's modin high, ``signoff sim
signoff/isarclk.toml model --corner tt,slow,fast`` (extracted ring stage, other blocks schematic)
gave lock_time_us 11.149, 11.176 and 11.069, ratio_glitches 0 of 6,772, 5,677 and 6,939 periods,
bandwidth_mhz 3.003, 2.956 and 3.009, no range error, and table_mismatch_pct under 1e-5 % against
the committed band tables at tt, slow and fast.
