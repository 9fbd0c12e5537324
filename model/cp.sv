// Charge pump: up and dn currents against vctrl and icode, with their mismatch.
`timescale 1ps/1fs

module cp import isarclk_params::*; (
  input  logic       up,
  input  logic       dn,
  input  logic       active,     // en, bias up and no preset
  input  logic [3:0] icode,
  input  real        vctrl,
  output real        i_out = 0.0
);
  real up_low, up_mid, up_high, dn_low, dn_mid, dn_high, vdd;
  real up_code[16], dn_code[16];
  integer code_ref;
  real i_up, i_dn;

  initial begin
    up_low = param("cp_up_v350");
    up_mid = param("cp_up_v600");
    up_high = param("cp_up_v850");
    dn_low = param("cp_dn_v350");
    dn_mid = param("cp_dn_v600");
    dn_high = param("cp_dn_v850");
    code_ref = $rtoi(param("cp_code_ref"));
    for (int code = 0; code < 16; code++) begin
      up_code[code] = param($sformatf("cp_up_c%0d", code));
      dn_code[code] = param($sformatf("cp_dn_c%0d", code));
    end
    vdd = param("vdd_v");
  end

  // COMPLIANCE
  // Past the measured points the up source runs out of headroom towards vdd and the dn sink
  // towards ground, taken as a linear fall to zero, so vctrl stays between the rails.
  function automatic real headroom(input real v);
    if (v > 0.85) return v < vdd ? (vdd - v) / (vdd - 0.85) : 0.0;
    return 1.0;
  endfunction

  function automatic real footroom(input real v);
    if (v < 0.35) return v > 0.0 ? v / 0.35 : 0.0;
    return 1.0;
  endfunction

  // Both falls are assumed, so a pulse that drives the filter from beyond the measured points
  // is a range error.
  always @(up, dn, active, icode)
    if (active && (up || dn) && (vctrl < 0.35 || vctrl > 0.85))
      check.range_error("pump", vctrl, 0.35, 0.85);

  // Each current is taken at the switching edge and held through the pulse.
  always @(up, dn, active, icode) begin
    // The profile over vctrl is measured at the reference code and scaled to the code in force.
    i_up = interpolate(vctrl, 0.35, up_low, 0.6, up_mid, 0.85, up_high) * up_code[icode] / up_code[code_ref];
    i_dn = interpolate(vctrl, 0.35, dn_low, 0.6, dn_mid, 0.85, dn_high) * dn_code[icode] / dn_code[code_ref];
    i_up = i_up > 0.0 ? i_up * headroom(vctrl) : 0.0;
    i_dn = i_dn > 0.0 ? i_dn * footroom(vctrl) : 0.0;
    i_out = active ? (up ? i_up : 0.0) - (dn ? i_dn : 0.0) : 0.0;
  end
endmodule
