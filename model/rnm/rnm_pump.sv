// Charge pump: i = +Icp while up, -Icp (1 + mismatch) while dn, into Cp; nothing while en is low.
// Icp per ratio at vc = 0.85 V follows the trim's top five bits (the bias cell's pump DAC): a
// quadratic in c = trim[9:5] through the fitted codes 0, 512 and 1023 (icp_N_0, icp_N,
// icp_N_1023). bias_k scales it with the bias current (drift).
`timescale 1ns/1fs
module rnm_pump (
  input  logic       up,
  input  logic       dn,
  input  logic       en,          // cp_en
  input  logic [1:0] ratio,       // {r1, r0}
  input  logic [9:0] trim,
  input  real        bias_k,      // bias current relative to the parameter file's corner
  output real        i_pump
);
  import rnm_pkg::*;
  real lo[3], mid[3], hi[3], mm;
  initial begin
    lo[0] = param("icp_24_0");  mid[0] = param("icp_24");  hi[0] = param("icp_24_1023");
    lo[1] = param("icp_28_0");  mid[1] = param("icp_28");  hi[1] = param("icp_28_1023");
    lo[2] = param("icp_32_0");  mid[2] = param("icp_32");  hi[2] = param("icp_32_1023");
    mm     = param("icp_mismatch");
    i_pump = 0.0;
  end

  // Lagrange quadratic through c = 0, 16, 31
  function automatic real icp_of(int k, real c);
    return lo[k] * (c - 16.0) * (c - 31.0) / 496.0
         - mid[k] * c * (c - 31.0) / 240.0
         + hi[k] * c * (c - 16.0) / 465.0;
  endfunction

  always @(up or dn or en or ratio or trim or bias_k) begin
    real icp;
    int  k;
    k   = (ratio == 2'b00) ? 0 : (ratio == 2'b01) ? 1 : 2;
    icp = icp_of(k, real'(trim[9:5])) * bias_k;
    i_pump = en ? ((up ? icp : 0.0) - (dn ? icp * (1.0 + mm) : 0.0)) : 0.0;
  end
endmodule
