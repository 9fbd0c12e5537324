// Second-order passive loop filter, advanced exactly from one input change to the next.
`timescale 1ps/1fs

module lpf import isarclk_params::*; (
  input  real  i_in,             // pump current into vctrl, A
  input  logic pre_on,           // preset buffer active
  output real  vctrl = 0.0
);
  localparam real PS = 1e-12;
  localparam real REFRESH = 2000.0;    // ps

  real r1, c1, c2, g_pre, vpre;
  real v_zero = 0.0;             // C1, at the node between R1 and C1
  real v_out = 0.0;              // C2, at vctrl
  real t_state = 0.0;            // ps
  real solved_zero;              // C1 voltage of the last settle
  real i_state = 0.0;
  logic pre_state = 1'b0;

  initial begin
    r1 = param("lpf_r1");
    c1 = param("lpf_c1");
    c2 = param("lpf_c2");
    g_pre = 1.0 / param("pre_r");
    vpre = param("vpre");
  end

  // STATE AFTER dt SECONDS
  // Pump only: the charge on C1 + C2 grows with the current, and the difference across R1
  // relaxes with R1 C1 C2 / (C1 + C2). Preset: two real poles, from the matrix exponential.
  function real settle(input real dt);
    real c_sum, tau, mean, diff, diff_end, a, b, h, m, q, l1, l2, e1, e2;
    real x1, x2, y1, y2, v_end;
    c_sum = c1 + c2;
    if (!pre_state) begin
      tau = r1 * c1 * c2 / c_sum;
      mean = (c1 * v_zero + c2 * v_out) / c_sum + i_state * dt / c_sum;
      diff_end = i_state * r1 * c1 / c_sum;
      diff = diff_end + (v_out - v_zero - diff_end) * $exp(-dt / tau);
      solved_zero = mean - diff * c2 / c_sum;
      return mean + diff * c1 / c_sum;
    end else begin
      a = 1.0 / (r1 * c1);
      b = 1.0 / (r1 * c2);
      h = g_pre / c2;
      m = -(a + b + h) / 2.0;
      q = $sqrt(m * m - a * h);
      l1 = m + q;
      l2 = m - q;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      v_end = vpre + i_state / g_pre;
      x1 = v_zero - v_end;
      x2 = v_out - v_end;
      // exp(A dt) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2), A = [-a a; b -(b + h)]
      y1 = (e1 * ((-a - l2) * x1 + a * x2) - e2 * ((-a - l1) * x1 + a * x2)) / (l1 - l2);
      y2 = (e1 * (b * x1 + (-b - h - l2) * x2) - e2 * (b * x1 + (-b - h - l1) * x2)) / (l1 - l2);
      solved_zero = v_end + y1;
      return v_end + y2;
    end
  endfunction

  function real vctrl_at(input real t);
    return settle((t - t_state) * PS);
  endfunction

  task automatic advance();
    v_out = settle(($realtime - t_state) * PS);
    v_zero = solved_zero;
    t_state = $realtime;
    vctrl = v_out;
  endtask

  // Used by the step bench to start the loop from a charged filter.
  task automatic charge(input real v);
    advance();
    v_zero = v;
    v_out = v;
    vctrl = v;
  endtask

  // INPUT CHANGES
  always @(i_in, pre_on) begin
    advance();
    i_state = i_in;
    pre_state = pre_on;
  end

  // The pump and ring read the exact value; this refresh serves the comparators and readback.
  always #(REFRESH) vctrl = vctrl_at($realtime);
endmodule
