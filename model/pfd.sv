// Tri-state phase-frequency detector with its reset delay and the wide-error samplers.
`timescale 1ps/1fs

module pfd import isarclk_params::*; (
  input  logic ref_clk,
  input  logic fb,
  output logic up = 1'b0,
  output logic dn = 1'b0,
  output logic wide
);
  real t_reset, t_release, t_sample_up, t_sample_dn;  // ps
  logic resetting = 1'b0;
  logic wide_up = 1'b0, wide_dn = 1'b0;

  // A pulse lasts the phase error plus the reset delay, so sampling that much after the
  // measured threshold sets wide exactly beyond it, with fb lagging and with fb leading.
  initial begin
    t_reset = param("pfd_reset_s") * 1e12;
    t_release = param("pfd_release_s") * 1e12;
    if (t_release <= t_reset) $fatal(1, "the PFD reset lets go before its pulses end");
    t_sample_up = t_reset + param("pfd_wide_lag_s") * 1e12;
    t_sample_dn = t_reset + param("pfd_wide_lead_s") * 1e12;
  end

  // PHASE FLOPS
  always @(posedge ref_clk) if (!resetting) up = 1'b1;
  always @(posedge fb) if (!resetting) dn = 1'b1;

  // RESET PATH
  // The flops stay in reset until the reset has come back through its delay gate, well after the
  // pulses end, and an edge in that time is lost as in the circuit. With dn left set by the
  // preset, this swallows the first fb edge after a late reference edge.
  always begin
    wait (up && dn);
    resetting = 1'b1;
    #(t_reset);
    up = 1'b0;
    dn = 1'b0;
    #(t_release - t_reset);
    resetting = 1'b0;
  end

  // WIDE SAMPLERS
  always @(posedge ref_clk) begin
    #(t_sample_up);
    wide_up = up;
  end

  always @(posedge fb) begin
    #(t_sample_dn);
    wide_dn = dn;
  end

  assign wide = wide_up | wide_dn;
endmodule
