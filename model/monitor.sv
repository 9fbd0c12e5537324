// Loop assertions: phase error, cycle slips, ratio glitches and lock, with an optional edge log.
`timescale 1ps/1fs

module monitor import isarclk_params::*; (
  input  logic       ref_clk,
  input  logic       fb,
  input  integer     period_cycles,
  input  logic [7:0] p1p2,       // word loaded at each fb edge
  input  logic       lock_claimed,
  input  logic [2:0] band,
  input  logic [5:0] trim,
  input  logic [3:0] icode,
  input  logic       pre,
  input  logic       cp_en
);
  localparam real T_REF = 1e12 / 150e6;  // ps

  real t_ref = -1e12, t_fb = -1e12;
  real error_ps = 0.0, max_error_ps = 0.0, t_wide;
  logic decided = 1'b1;
  integer fb_in_window = 0;
  logic window_open = 1'b0;
  integer slips = 0, glitches = 0, lock_errors = 0, periods = 0;
  integer ratio [0:2] = '{0, 0, 0};  // ratio of the word loaded at the last three fb edges
  integer log = 0;
  string log_path;

  initial begin
    t_wide = param("pfd_wide_s") * 1e12;
    if ($value$plusargs("edges=%s", log_path)) begin
      log = $fopen(log_path, "w");
      if (log == 0) $fatal(1, "cannot write edge log %s", log_path);
    end
  end

  // RATIO OF A WORD
  // The last active cell is the lowest with P2 set; cells below it add their P1 bits.
  function automatic integer ratio_of(input logic [7:0] bits);
    integer length;
    if ($isunknown(bits)) return 0;
    length = 0;
    for (int k = 3; k >= 0; k--) if (bits[2 * k + 1]) length = k + 1;
    if (length == 0) return 0;
    ratio_of = 1 << length;
    for (int k = 0; k < length; k++) if (bits[2 * k]) ratio_of += 1 << k;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic judge(input real error);
    error_ps = error;
    if (magnitude(error) > max_error_ps) max_error_ps = magnitude(error);
    if (lock_claimed && magnitude(error) > t_wide) begin
      lock_errors++;
      $display("MODEL LOCK ERROR at %.0f ps: lock claimed with %.0f ps phase error", $realtime, error);
    end
  endtask

  // REFERENCE EDGES
  always @(posedge ref_clk) begin
    t_ref = $realtime;
    decided = 1'b0;
    if (t_ref - t_fb < T_REF / 2.0) begin
      judge(t_fb - t_ref);
      decided = 1'b1;
    end
    if (log) $fdisplay(log, "r %.3f", t_ref);
  end

  // SLIPS
  // Exactly one fb edge must fall within half a reference period of each reference edge.
  always @(posedge ref_clk) begin
    #(T_REF / 2.0);
    if (t_fb > 0.0 && fb_in_window != 1 && window_open) begin
      slips++;
      if (lock_claimed) $display("MODEL SLIP at %.0f ps: %0d fb edges around one reference edge", t_ref, fb_in_window);
    end
    window_open = t_fb > 0.0;
    fb_in_window = 0;
  end

  // FEEDBACK EDGES
  // A period closing at fb edge k was set by the word loaded at edge k - 2; the edge before
  // that holds the old ratio across a change.
  always @(posedge fb) begin
    t_fb = $realtime;
    fb_in_window++;
    if (!decided && t_fb - t_ref < T_REF / 2.0) begin
      judge(t_fb - t_ref);
      decided = 1'b1;
    end
    periods++;
    if (periods > 4 && ratio[1] > 0 && ratio[2] > 0
        && period_cycles != ratio[1] && period_cycles != ratio[2]) begin
      glitches++;
      $display("MODEL GLITCH at %.0f ps: period of %0d input cycles, word ratios %0d then %0d",
               $realtime, period_cycles, ratio[2], ratio[1]);
    end
    ratio[2] = ratio[1];
    ratio[1] = ratio[0];
    ratio[0] = ratio_of(p1p2);
    if (log) $fdisplay(log, "f %.3f %0d %0d", t_fb, period_cycles, ratio_of(p1p2));
  end

  // CODES AND LOCK
  always @(band, trim, icode, pre, cp_en)
    if (log) $fdisplay(log, "c %.3f %0d %0d %0d %0d %0d", $realtime, band, trim, icode, pre, cp_en);

  always @(lock_claimed)
    if (log) $fdisplay(log, "l %.3f %0d", $realtime, lock_claimed);

  task automatic mark(input string name);
    if (log) $fdisplay(log, "m %.3f %s", $realtime, name);
  endtask

  // RANGE ERRORS
  // The ring and the pump report every evaluation outside the vctrl range that the block
  // measurement covered, where their behaviour is assumed. The counts close every run.
  integer range_errors = 0, ring_range_errors = 0, pump_range_errors = 0;
  real range_first_ps = 0.0, range_first_v = 0.0, range_worst_v = 0.0, range_excess = 0.0;

  function automatic void range_error(input string block, input real v, input real low, input real high);
    real excess;
    excess = v > high ? v - high : low - v;
    if (range_errors == 0) begin
      range_first_ps = $realtime;
      range_first_v = v;
      $display("MODEL RANGE ERROR at %.0f ps: %s at vctrl %.4f V, measured from %.2f to %.2f V",
               $realtime, block, v, low, high);
    end
    if (excess > range_excess) begin
      range_excess = excess;
      range_worst_v = v;
    end
    range_errors++;
    if (block == "ring") ring_range_errors++;
    else pump_range_errors++;
  endfunction

  final begin
    $display("range_errors = %0d", range_errors);
    $display("range_errors_ring = %0d", ring_range_errors);
    $display("range_errors_pump = %0d", pump_range_errors);
    if (range_errors > 0) begin
      $display("range_error_first_ns = %.3f", range_first_ps / 1e3);
      $display("range_error_first_vctrl_v = %.4f", range_first_v);
      $display("range_error_worst_vctrl_v = %.4f", range_worst_v);
    end
  end
endmodule
