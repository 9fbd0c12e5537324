// Window comparator on vctrl with the hysteresis of each comparator.
`timescale 1ps/1fs

module vwin import isarclk_params::*; (
  input  real  vctrl,
  input  logic run,
  output logic hi = 1'b0,
  output logic lo = 1'b0
);
  real hi_set, hi_clear, lo_set, lo_clear;

  initial begin
    hi_set = param("vwin_hi");
    hi_clear = param("vwin_hi_clear");
    lo_set = param("vwin_lo");
    lo_clear = param("vwin_lo_clear");
  end

  always @(vctrl, run) begin
    if (!run) begin
      hi = 1'b0;
      lo = 1'b0;
    end else begin
      if (vctrl > hi_set) hi = 1'b1;
      else if (vctrl < hi_clear) hi = 1'b0;
      if (vctrl < lo_set) lo = 1'b1;
      else if (vctrl > lo_clear) lo = 1'b0;
    end
  end
endmodule
