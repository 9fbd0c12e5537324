// Divider chain of four 2/3 cells with the P1/P2 word retimed by fb.
`timescale 1ps/1fs

module mmd import isarclk_params::*; (
  input  logic       ck,         // I pair of the I/Q divider
  input  logic [7:0] p1p2,
  output logic       fb,
  output logic [7:0] word = 8'h00, // retiming flops
  output integer     period_cycles  // input cycles of the period that fb closes
);
  real t_fb, t_word, t_input;
  real t_late [0:3];
  real zero = 0.0;
  logic [7:0] seen [0:3] = '{8'h00, 8'h00, 8'h00, 8'h00};
  logic [3:0] out, modout;

  // READ TIMES
  // The cells switch with no delay of their own, so without help cell 1 would read one input
  // period and cell 2 five before cell 0. Each sees the retimed word late by what its read in
  // the chain bench leads that, so the word reaches every cell with the bench's margin. The
  // bench measures at n = 12 with the input at its lock frequency, 12 x 150 MHz. A cell that
  // reads later than the equations allow sees the word early instead, but never before fb.
  initial begin
    t_fb = param("fb_delay_s") * 1e12;
    t_word = param("word_delay_s") * 1e12;
    t_input = 1e12 / (12 * 150e6);
    t_late[0] = 0.0;
    t_late[1] = (-1.0 * t_input - t_fb) - param("read_cell1_s") * 1e12;
    t_late[2] = (-5.0 * t_input - t_fb) - param("read_cell2_s") * 1e12;
    for (int k = 1; k < 3; k++)
      if (t_word + t_late[k] < 0.0) begin
        $display("mmd: cell %0d reads %.1f ps after the word could reach it, word taken at fb",
                 k, -(t_word + t_late[k]));
        t_late[k] = -t_word;
      end
    t_late[3] = t_late[2];
  end

  // RETIMING FLOPS
  // They start at 0, the word that the TSPC flops leak to while fb stands still in a reset. With
  // no P2 bit set, cell 3 ends the chain through its modin and the first fb loads the word.
  always @(posedge fb) begin
    word <= #(t_word) p1p2;
    for (int k = 0; k < 4; k++) seen[k] <= #(t_word + t_late[k]) p1p2;
  end

  // CELLS
  // cml2cmos passes A of cell 0 on and a TSPC cell's out is not A, so cells 2 and 3 take the
  // falling edge of the A before them.
  div23 cell0 (.ck(ck), .p1(seen[0][0]), .p2(seen[0][1]), .modin(modout[1]), .t_mod(t_fb),
               .out(out[0]), .modout(modout[0]), .cycles(period_cycles));
  div23 #(.INVERTED(1'b1)) cell1 (.ck(out[0]), .p1(seen[1][2]), .p2(seen[1][3]), .modin(modout[2]),
                                  .t_mod(zero), .out(out[1]), .modout(modout[1]));
  div23 #(.INVERTED(1'b1)) cell2 (.ck(out[1]), .p1(seen[2][4]), .p2(seen[2][5]), .modin(modout[3]),
                                  .t_mod(zero), .out(out[2]), .modout(modout[2]));
  div23 #(.INVERTED(1'b1)) cell3 (.ck(out[2]), .p1(seen[3][6]), .p2(seen[3][7]), .modin(1'b1),
                                  .t_mod(zero), .out(out[3]), .modout(modout[3]));

  assign fb = modout[0];
endmodule
