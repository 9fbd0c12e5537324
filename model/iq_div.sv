// Quadrature divide-by-two; the loop uses the I pair.
`timescale 1ps/1fs

module iq_div import isarclk_params::*; (
  input  logic ck,
  output logic i_out = 1'b0
);
  real t_delay;
  logic state = 1'b0;

  initial t_delay = param("iq_delay_s") * 1e12;

  always @(posedge ck) begin
    state = ~state;
    i_out <= #(t_delay) state;
  end
endmodule
