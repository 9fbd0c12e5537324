// Real-number model of the isarclk analog top, with the logic pins of isarclk_ctrl.
`timescale 1ps/1fs

module isarclk_model import isarclk_params::*; (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       pre,
  input  logic       cp_en,
  input  logic [3:0] icode,
  input  logic [2:0] band,
  input  logic [5:0] trim,
  input  logic [7:0] p1p2,
  output logic       fb,
  output logic       fb4,
  output logic       wide,
  output logic       hi,
  output logic       lo,
  output real        vctrl
);
  // TEST HOOKS
  // Set from plusargs at time 0; a testbench may also write them through the hierarchy.
  real temperature_c;
  real ring_offset_pct = 0.0;
  real ring_hold_hz = 0.0;
  logic lock_claimed = 1'b0;
  logic slip_request = 1'b0;

  logic up, dn, ring_out, i_clk, fb_chain, dropping = 1'b0;
  logic [7:0] word;
  integer period_cycles;
  real i_pump, ring_hz;

  initial begin
    real value, at_ns;
    temperature_c = param("ring_temp_c");
    if ($value$plusargs("temp_c=%f", value)) temperature_c = value;
    if ($value$plusargs("ring_offset_pct=%f", value)) ring_offset_pct = value;
    if ($value$plusargs("ring_hold_ghz=%f", value)) begin
      at_ns = 0.0;
      void'($value$plusargs("ring_hold_ns=%f", at_ns));
      #(at_ns * 1e3) ring_hold_hz = value * 1e9;
    end
  end

  initial begin
    real at_ns;
    if ($value$plusargs("slip_ns=%f", at_ns)) begin
      #(at_ns * 1e3) slip_request = 1'b1;
    end
  end

  // BLOCKS
  pfd pd (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn), .wide(wide));

  cp pump (.up(up), .dn(dn), .active(bias_en && cp_en && !pre), .icode(icode), .vctrl(vctrl),
           .i_out(i_pump));

  lpf filter (.i_in(i_pump), .pre_on(bias_en && pre), .vctrl(vctrl));

  ring vco (.run(bias_en), .band(band), .trim(trim), .temperature_c(temperature_c),
            .offset_pct(ring_offset_pct), .hold_hz(ring_hold_hz), .out(ring_out), .frequency(ring_hz));

  iq_div quadrature (.ck(ring_out), .i_out(i_clk));

  mmd chain (.ck(i_clk), .p1p2(p1p2), .fb(fb_chain), .word(word), .period_cycles(period_cycles));

  div4 quarter (.fb(fb), .fb4(fb4));

  vwin window (.vctrl(vctrl), .run(bias_en), .hi(hi), .lo(lo));

  // INJECTED SLIP
  // One fb rising edge is dropped, which is what a loss of one whole reference period in the
  // ring looks like to the PFD and to fb4.
  always @(posedge slip_request) begin
    @(negedge fb_chain) dropping = 1'b1;
    @(negedge fb_chain) dropping = 1'b0;
    slip_request = 1'b0;
  end

  assign fb = fb_chain & ~dropping;

  // ASSERTIONS
  monitor check (.ref_clk(ref_clk), .fb(fb), .period_cycles(period_cycles), .p1p2(p1p2),
                 .lock_claimed(lock_claimed), .band(band), .trim(trim), .icode(icode), .pre(pre),
                 .cp_en(cp_en));
endmodule
