// Event (pulse) crossing: the source flips a toggle on each one-cycle pulse; the destination
// synchronises the toggle over two flops and turns each change into one pulse. Source pulses
// must be at least three destination cycles apart (true for every event of friar_ctrl).
module friar_evsync (
  input  logic src_clk,
  input  logic src_rst_n,
  input  logic src_pulse,
  input  logic dst_clk,
  input  logic dst_rst_n,
  output logic dst_pulse
);
  logic tog, s1, s2, s3;
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) tog <= 1'b0;
    else if (src_pulse) tog <= ~tog;
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) {s3, s2, s1} <= 3'b000;
    else            {s3, s2, s1} <= {s2, s1, tog};
  assign dst_pulse = s3 ^ s2;
endmodule
