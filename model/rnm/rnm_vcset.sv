// vcset: while set is high, a switch ties vc to a divider tap at vset_v through R_SET.
// R_SET * Cp = 17 ns, the transistor cell's time constant on Cp (doc/blocks/vcset.md: 8.2 kOhm).
// The current is updated every 2 ns while set is high (explicit step, 2 ns << 17 ns).
`timescale 1ns/1fs
module rnm_vcset (
  input  logic set,
  input  real  vc,
  input  real  slope,
  input  real  t0,
  output real  i_set
);
  import rnm_pkg::*;
  real vset, r_set;
  initial begin
    vset  = param("vset_v");
    r_set = 17e-9 / param("cp");
    i_set = 0.0;
  end
  always begin
    if (set) begin
      i_set = (vset - (vc + slope * (($realtime / 1.0e9) - t0))) / r_set;
      #2;
    end else begin
      i_set = 0.0;
      @(posedge set);
    end
  end
endmodule
