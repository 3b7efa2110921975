// vcset: while set is high, a switch ties vc to a divider tap at vset_v through R_SET.
// R_SET * Cp = 60 ns: vc comes within 1 % of the tap in 0.3 us (doc/blocks/vcset.md's budget).
// The current is updated every 5 ns while set is high (explicit step, 5 ns << 60 ns).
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
    r_set = 60e-9 / param("cp");
    i_set = 0.0;
  end
  always begin
    if (set) begin
      i_set = (vset - (vc + slope * (($realtime / 1.0e9) - t0))) / r_set;
      #5;
    end else begin
      i_set = 0.0;
      @(posedge set);
    end
  end
endmodule
