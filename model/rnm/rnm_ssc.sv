// Signal sensing circuit, once per ck4 period (architecture.md, "Loop equations"):
//   charge: Issc charges Cx while ck4 is high, t_ch = 2 / f (two oscillator periods)
//           Vx = Issc * t_ch / Cx + vx0
//   Phi1:   when ck4 falls, Cx shares with Cp (rnm_cp: vc <- (Cp vc + Cx Vx) / (Cp + Cx));
//           held open while en is low or set is high (vcset parks vc)
//   Phi2:   Cx emptied before the next charge
//   Issc(code) = ssc_i_N * bias_k * issc_k * (1 + (code + dsm - 512) * ssc_lsb)
// (ssc_lsb = 1/1024 gives architecture.md's ssc_i_N (0.5 + (code + dsm) / 1024)).
// issc_k and trim_k are the bench's handles on a sensing current or a trim that misses its
// design (1.0 = as the parameter file says).
`timescale 1ns/1fs
module rnm_ssc (
  input  logic       ck4,
  input  logic       en,
  input  logic       set,
  input  logic [1:0] ratio,
  input  logic [9:0] trim,
  input  logic       dsm,
  input  real        bias_k,
  input  real        issc_k,
  input  real        trim_k,
  output logic       share,
  output real        vx,
  output real        cx
);
  import rnm_pkg::*;
  real i24, i28, i32, lsb, vx0, t_rise;
  initial begin
    i24 = param("ssc_i_24");
    i28 = param("ssc_i_28");
    i32 = param("ssc_i_32");
    cx  = param("ssc_cx");
    vx0 = param("ssc_vx0");
    lsb = param("ssc_lsb");
    share = 1'b0;
    vx = 0.0;
    t_rise = 0.0;
  end
  always @(posedge ck4) t_rise = ($realtime / 1.0e9);
  always @(negedge ck4) begin
    real issc, inom;
    inom = (ratio == 2'b00) ? i24 : (ratio == 2'b01) ? i28 : i32;
    issc = inom * bias_k * issc_k * (1.0 + (real'(trim) + (dsm ? 1.0 : 0.0) - 512.0) * lsb * trim_k);
    vx   = issc * (($realtime / 1.0e9) - t_rise) / cx + vx0;
    if (en && !set) share = ~share;
  end
endmodule
