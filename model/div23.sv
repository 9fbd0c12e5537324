// One 2/3 cell of the divider chain, from the cell equations of the divider chain notes.
`timescale 1ps/1fs

module div23 #(
  parameter bit INVERTED = 1'b0  // out is not A, as in tspc_div23
) (
  input  logic ck,
  input  logic p1,
  input  logic p2,
  input  logic modin,
  input  real  t_mod,            // input edge to modout, ps
  output logic out = INVERTED,
  output logic modout = 1'b0,
  output integer cycles = 0      // input cycles between the last two reads, with modout
);
  logic a = 1'b0, b = 1'b0;
  logic e, a_next, b_next, m_next;
  integer count = 0;

  always @(posedge ck) begin
    e = modin | p2;
    a_next = ~(a | b);
    b_next = a & p1 & e;
    m_next = a & e;
    a = a_next;
    b = b_next;
    count++;
    if (m_next) begin
      cycles <= #(t_mod) count;
      count = 0;
    end
    out <= a_next ^ INVERTED;
    modout <= #(t_mod) m_next;
  end
endmodule
