// Charge pump: i = +Icp while up, -Icp (1 + mismatch) while dn, into Cp; nothing while en is low.
// Icp per ratio at vc = 0.85 V (icp_24/28/32); bias_k scales it with the bias current (drift).
`timescale 1ns/1fs
module rnm_pump (
  input  logic       up,
  input  logic       dn,
  input  logic       en,          // cp_en
  input  logic [1:0] ratio,       // {r1, r0}
  input  real        bias_k,      // bias current relative to the parameter file's corner
  output real        i_pump
);
  import rnm_pkg::*;
  real icp_24, icp_28, icp_32, mm;
  initial begin
    icp_24 = param("icp_24");
    icp_28 = param("icp_28");
    icp_32 = param("icp_32");
    mm     = param("icp_mismatch");
    i_pump = 0.0;
  end
  always @(up or dn or en or ratio or bias_k) begin
    real icp;
    icp = (ratio == 2'b00) ? icp_24 : (ratio == 2'b01) ? icp_28 : icp_32;
    icp = icp * bias_k;
    i_pump = en ? ((up ? icp : 0.0) - (dn ? icp * (1.0 + mm) : 0.0)) : 0.0;
  end
endmodule
