// Closed loop of the control logic around the model: lock from reset, temperature ramp, changes of n.
`timescale 1ps/1fs

module tb_loop;
  localparam real T_REF = 1e12 / 150e6;  // ps

  logic ref_clk = 1'b0, rst_n = 1'b1;
  logic ctl_clk, fb4, wide, hi, lo, bias_en, pre, cp_en, lock, fb;
  logic [2:0] addr = 3'd0, band;
  logic [7:0] wdata = 8'd0, rdata, p1p2;
  logic we = 1'b0;
  logic [3:0] icode;
  logic [5:0] trim;
  real vctrl;

  isarclk_ctrl ctrl (.ref_clk(ref_clk), .rst_n(rst_n), .ctl_clk(ctl_clk), .fb4(fb4), .wide(wide), .hi(hi),
                     .lo(lo), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .bias_en(bias_en),
                     .pre(pre), .cp_en(cp_en), .icode(icode), .band(band), .trim(trim), .p1p2(p1p2),
                     .lock(lock));

  isarclk_model model (.ref_clk(ref_clk), .bias_en(bias_en), .pre(pre), .cp_en(cp_en), .icode(icode),
                       .band(band), .trim(trim), .p1p2(p1p2), .fb(fb), .fb4(fb4), .wide(wide), .hi(hi),
                       .lo(lo), .vctrl(vctrl));

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  always @* model.lock_claimed = lock;

  // REGISTER PORT
  task automatic write(input logic [2:0] address, input logic [7:0] value);
    @(negedge ctl_clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge ctl_clk);
    we = 1'b0;
  endtask

  // LOCK WITH A TIME-OUT
  real t_start, t_locked;

  task automatic wait_lock(input real limit_us, output logic locked);
    t_start = $realtime;
    locked = 1'b0;
    fork : watch
      begin
        wait (lock === 1'b1);
        locked = 1'b1;
        disable watch;
      end
      begin
        #(limit_us * 1e6);
        disable watch;
      end
    join
    t_locked = $realtime;
  endtask

  task automatic report_lock(input string name, input logic locked, input real since);
    $display("%s_locked = %0d", name, locked);
    $display("%s_time_ns = %.3f", name, (t_locked - since) / 1e3);
    $display("%s_band = %0d", name, band);
    $display("%s_trim = %0d", name, trim);
    $display("%s_vctrl = %.4f", name, vctrl);
    $display("%s_cal_fail = %0d", name, ctrl.cal_fail);
  endtask

  string scenario;
  integer n, slips_before, lock_losses = 0;
  real limit_us, t_reset;
  logic locked;

  always @(negedge lock) lock_losses++;

  // TRACE
  // vctrl and the codes every 10 ns from the release of reset, when +trace names a file
  integer trace = 0;
  string trace_path;
  real t_release;

  initial
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot write trace %s", trace_path);
      wait (rst_n === 1'b0);
      @(posedge rst_n);
      t_release = $realtime;
      forever begin
        $fdisplay(trace, "%.3f %.5f %0d %0d %0d", ($realtime - t_release) / 1e3, vctrl, band, trim, lock);
        #(10e3);
      end
    end

  // HOLD LOCK
  task automatic hold();
    real hold_us;
    if (!$value$plusargs("hold_us=%f", hold_us)) $fatal(1, "no +hold_us");
    slips_before = model.check.slips;
    #(hold_us * 1e6);
    $display("hold_slips = %0d", model.check.slips - slips_before);
    $display("hold_lock_losses = %0d", lock_losses);
    $display("hold_band = %0d", band);
    $display("hold_trim = %0d", trim);
    $display("hold_icode = %0d", icode);
    $display("hold_vctrl = %.4f", vctrl);
  endtask

  // TEMPERATURE RAMP
  // The ring is pulled off by an offset until vctrl comes within 10 mV of the window edge that
  // the ramp drives it towards, and the loop settles for 2 us, so the drift tracker must step the
  // trim almost from the start.
  task automatic ramp();
    real ramp_us, temp_end, temp_start, rate, near_edge;
    integer count, steps;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) $fatal(1, "no +ramp_us");
    if (!$value$plusargs("temp_end=%f", temp_end)) $fatal(1, "no +temp_end");
    temp_start = model.temperature_c;
    rate = model.vco.drift(temp_end) < model.vco.drift(temp_start) ? -0.05 : 0.05;
    near_edge = rate < 0.0 ? model.window.hi_set - 0.010 : model.window.lo_set + 0.010;
    count = 0;
    while ((rate < 0.0 ? vctrl < near_edge : vctrl > near_edge) && count < 400) begin
      #(100e3) model.ring_offset_pct += rate;
      count++;
    end
    if (count == 400) $fatal(1, "vctrl never came near the window edge");
    #(2e6);
    $display("ramp_offset_pct = %.3f", model.ring_offset_pct);
    $display("ramp_start_vctrl = %.4f", vctrl);
    $display("ramp_start_trim = %0d", trim);

    model.check.mark("ramp_start");
    slips_before = model.check.slips;
    lock_losses = 0;
    model.check.max_error_ps = 0.0;
    steps = $rtoi(ramp_us * 10.0);
    for (int k = 1; k <= steps; k++)
      #(100e3) model.temperature_c = temp_start + (temp_end - temp_start) * k / steps;
    model.check.mark("ramp_end");

    $display("ramp_slips_counted = %0d", model.check.slips - slips_before);
    $display("ramp_max_error_ps = %.1f", model.check.max_error_ps);
    $display("ramp_lock_losses = %0d", lock_losses);
    $display("ramp_end_trim = %0d", trim);
    $display("ramp_end_vctrl = %.4f", vctrl);
    $display("ramp_trim_saturated = %0d", ctrl.trim_saturated);
  endtask

  // CHANGES OF n IN LOCK
  task automatic change();
    string changes;
    integer position, target;
    if (!$value$plusargs("changes=%s", changes)) $fatal(1, "no +changes");
    position = 0;
    while (position < changes.len()) begin
      target = 0;
      while (position < changes.len() && changes[position] != ",") begin
        target = target * 10 + (changes[position] - "0");
        position++;
      end
      position++;
      #(1e6);
      model.check.mark($sformatf("change_%0d", target));
      t_start = $realtime;
      write(3'd0, target[7:0]);
      fork : unlock
        wait (lock === 1'b0) disable unlock;
        #(1e6) $fatal(1, "lock held 1 us after n changed to %0d", target);
      join
      wait_lock(limit_us, locked);
      report_lock($sformatf("change_%0d", target), locked, t_start);
      if (!locked) $finish;
    end
    #(1e6);
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("limit_us=%f", limit_us)) $fatal(1, "no +limit_us");

    // RESET, then the ratio
    #(1e3) rst_n = 1'b0;
    #(100e3) rst_n = 1'b1;
    t_reset = $realtime;
    if (n != 12) begin
      repeat (4) @(posedge ctl_clk);
      write(3'd0, n[7:0]);
    end
    wait_lock(limit_us, locked);
    report_lock("lock", locked, t_reset);
    if (!locked) $finish;
    lock_losses = 0;

    if (scenario == "lock") hold();
    else if (scenario == "ramp") ramp();
    else if (scenario == "change") change();
    else $fatal(1, "unknown scenario %s", scenario);

    $display("slips = %0d", model.check.slips);
    $display("glitches = %0d", model.check.glitches);
    $display("lock_errors = %0d", model.check.lock_errors);
    $display("periods = %0d", model.check.periods);
    $finish;
  end
endmodule
