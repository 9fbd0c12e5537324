// Feedback divide-by-four for the band search counter.
`timescale 1ps/1fs

module div4 import isarclk_params::*; (
  input  logic fb,
  output logic fb4 = 1'b0
);
  real t_delay;
  logic [1:0] count = 2'd0;

  initial t_delay = param("div4_delay_s") * 1e12;

  always @(posedge fb) begin
    count = count + 2'd1;
    fb4 <= #(t_delay) count[1];
  end
endmodule
