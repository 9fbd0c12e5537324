// Open bench of the model with forced codes: release from a phase error, then a reference phase step.
`timescale 1ps/1fs

module tb_step;
  localparam real T_REF = 1e12 / 150e6;  // ps

  logic ref_clk = 1'b0, pre = 1'b1, cp_en = 1'b0;
  logic [3:0] icode;
  logic [2:0] band;
  logic [5:0] trim;
  logic [7:0] p1p2;
  logic fb, fb4, wide, hi, lo;
  real vctrl;

  isarclk_model dut (.ref_clk(ref_clk), .bias_en(1'b1), .pre(pre), .cp_en(cp_en), .icode(icode),
                     .band(band), .trim(trim), .p1p2(p1p2), .fb(fb), .fb4(fb4), .wide(wide), .hi(hi),
                     .lo(lo), .vctrl(vctrl));

  // P1/P2 WORD of the divider chain notes
  function automatic logic [7:0] word_of(input integer n);
    integer length;
    word_of = 8'h00;
    length = 0;
    for (int k = 1; k < 5; k++) if (n >= (1 << k)) length = k;
    for (int k = 0; k < length; k++) word_of[2 * k] = n[k];
    word_of[2 * length - 1] = 1'b1;
  endfunction

  function automatic integer required(input string name);
    integer value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "no +%s", name);
    return value;
  endfunction

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s", name);
    return value;
  endfunction

  real t_fb = 0.0;
  real vctrl_start, start_error, align_at, release_delay, step, t_first;
  integer n, step_cycle, cycles_after, lead;

  always @(posedge fb) t_fb = $realtime;

  initial begin
    band = required("band");
    trim = required("trim");
    icode = required("icode");
    n = required("n");
    p1p2 = word_of(n);
    vctrl_start = required_real("vctrl");
    start_error = required_real("start_error_ps");
    align_at = required_real("align_ns") * 1e3;
    release_delay = required_real("release_delay_ps");
    step_cycle = required("step_cycle");
    step = required_real("step_ps");
    cycles_after = required("cycles_after");
    lead = required("lead_cycles");

    // PRESET
    #1 dut.filter.charge(vctrl_start);
    #(align_at - 1.0);

    // REFERENCE PHASE, fb lagging by the start error at the first edge after release
    if (t_fb <= 0.0) $fatal(1, "no fb edge before %.0f ps", align_at);
    t_first = t_fb + (2.0 + lead) * T_REF - start_error;
    #(t_first - lead * T_REF - $realtime);
    fork
      begin
        #(lead * T_REF + release_delay) pre = 1'b0;
        cp_en = 1'b1;
      end
      for (int k = -lead; k <= step_cycle + cycles_after; k++) begin
        #(t_first + k * T_REF - (k >= step_cycle ? step : 0.0) - $realtime) ref_clk = 1'b1;
        #(T_REF / 2.0) ref_clk = 1'b0;
      end
    join
    #(T_REF / 2.0);
    $display("slips = %0d", dut.check.slips);
    $display("glitches = %0d", dut.check.glitches);
    $finish;
  end
endmodule
