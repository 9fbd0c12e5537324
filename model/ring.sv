// V-to-I converter and ring as one oscillator: frequency against vctrl, band, trim and temperature.
`timescale 1ps/1fs

module ring import isarclk_params::*; (
  input  logic       run,        // bias up
  input  logic [2:0] band,
  input  logic [5:0] trim,
  input  real        temperature_c,
  input  real        offset_pct, // frequency scaled by 1 + offset_pct / 100
  input  real        hold_hz,    // above zero, the ring runs at exactly this frequency
  output logic       out = 1'b0,
  output real        frequency = 1e9
);

  real table_hz [0:39];          // band * 5 + point
  real vctrl_point [0:4];
  integer millivolts [0:4];
  real trim_step [0:7];
  real tc_cold, tc_hot, t_table;
  integer first, last, near;

  // TABLES
  // Trim steps are measured in the bands around the 3.6 GHz one; the others take the nearest.
  initial begin
    millivolts = '{350, 450, 600, 750, 850};
    for (int k = 0; k < 5; k++) vctrl_point[k] = millivolts[k] / 1000.0;
    first = $rtoi(param("ring_band_first"));
    last = $rtoi(param("ring_band_last"));
    near = $rtoi(param("ring_band_near"));
    for (int b = 0; b < 8; b++) begin
      for (int k = 0; k < 5; k++)
        table_hz[b * 5 + k] = (b >= first && b <= last) ?
          param($sformatf("ring_f_b%0d_v%0d", b, millivolts[k])) : 0.0;
      trim_step[b] = param($sformatf("ring_trim_step_b%0d",
                                     b < near - 1 ? (near > 0 ? near - 1 : 0) :
                                     b > near + 1 ? (near < 7 ? near + 1 : 7) : b));
    end
    tc_cold = param("ring_tc_cold_per_k");
    tc_hot = param("ring_tc_hot_per_k");
    t_table = param("ring_temp_c");
  end

  // TEMPERATURE
  // Piecewise linear about the table's temperature, each side the chord to the end of the ramp
  // on that side.
  function real drift(input real t);
    return 1.0 + (t < t_table ? tc_cold : tc_hot) * (t - t_table);
  endfunction

  // FREQUENCY
  // Piecewise linear in vctrl through the five points, extended along the end segments. Trim,
  // temperature and offset scale the band's curve and are worked out only when they change.
  real scale;

  always @(band, trim, temperature_c, offset_pct) begin
    if (band < first || band > last)
      $fatal(1, "band %0d is not in the parameter file", band);
    scale = $exp(trim_step[band] * (trim - 32.0)) * drift(temperature_c) * (1.0 + offset_pct / 100.0);
  end

  function real tuned(input real v);
    integer k, base;
    real f;
    base = band * 5;
    k = 0;
    while (k < 3 && v > vctrl_point[k + 1]) k++;
    f = table_hz[base + k] + (table_hz[base + k + 1] - table_hz[base + k])
        * (v - vctrl_point[k]) / (vctrl_point[k + 1] - vctrl_point[k]);
    f = f * scale;
    // pump compliance keeps vctrl far from the point where the extension would stop the ring
    return f > 1e8 ? f : 1e8;
  endfunction

  // RANGE
  // Readings outside the table are range errors, except on the approach from 0 V after the bias
  // comes up. Until vctrl first enters the table from below, the preset alone drives the filter
  // and the logic reads no count.
  logic entered = 1'b0;

  function real measured(input real v);
    if (v >= vctrl_point[0] && v <= vctrl_point[4]) entered = 1'b1;
    else if (entered || v > vctrl_point[4]) check.range_error("ring", v, vctrl_point[0], vctrl_point[4]);
    return v;
  endfunction

  // EDGES
  // The filter voltage changes between pump events, so it is read every four periods (about
  // 1 ns). Reading it every period costs twice the CPU and moves the response to a 1 ns phase
  // step by under 4 ps.
  localparam integer PERIODS_PER_READ = 4;

  always begin
    if (!run) begin
      out = 1'b0;
      entered = 1'b0;
      wait (run);
    end
    frequency = hold_hz > 0.0 ? hold_hz : tuned(measured(filter.vctrl_at($realtime)));
    repeat (PERIODS_PER_READ) begin
      #(0.5e12 / frequency) out = 1'b1;
      #(0.5e12 / frequency) out = 1'b0;
    end
  end
endmodule
