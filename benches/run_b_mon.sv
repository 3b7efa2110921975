// run B's frequency monitor: the RTL monitor of the logic (fmon, fed by ck16cnt through the
// Gray-code synchroniser, as in friar_ctrl) around the transistor ck16, for ngspice's d_cosim with
// Icarus. One window of W = 6 reference periods; the start comes on the third reference edge after
// `go` (the release), so that the count taken at the start (two edges late, through the
// synchroniser) is already of the reference's new phase: the bench moves the reference's phase at
// the release, and a window reaching back over that jump counted up to two extra. Ports: inputs
// first, then outputs (d_cosim maps them in this order, MSB first).
`timescale 1ps/1ps
module run_b_mon (
  input  logic        ref_clk,
  input  logic        ck16,
  input  logic        rst_n,
  input  logic        go,
  output logic [15:0] count,
  output logic        done
);
  localparam logic [11:0] W = 12'd6;
  logic rst_c, rst_r;
  friar_rstsync u_rc (.clk(ck16), .rst_n(rst_n), .rst_n_o(rst_c));
  friar_rstsync u_rr (.clk(ref_clk), .rst_n(rst_n), .rst_n_o(rst_r));

  logic [15:0] gray, gray_r, cnt16;
  ck16cnt u_cnt (.ck16(ck16), .rst_n(rst_c), .gray(gray));
  friar_sync #(.W(16)) u_sgray (.clk(ref_clk), .rst_n(rst_r), .d(gray), .q(gray_r));
  always_comb
    for (int i = 0; i < 16; i++) cnt16[i] = ^(gray_r >> i);      // Gray to binary

  // one start pulse, on the third reference edge after go
  logic [2:0] go_q;
  logic started, start, done_p, busy;
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) begin
      go_q <= 3'b000; started <= 1'b0;
    end else begin
      go_q <= {go_q[1:0], go};
      if (start) started <= 1'b1;
    end
  assign start = go_q[2] & ~started;

  fmon u_fmon (.clk(ref_clk), .rst_n(rst_r), .en(1'b1), .start(start), .cont(1'b0), .w(W),
               .cnt16(cnt16), .count(count), .busy(busy), .done(done_p));

  // done stays high once the window has ended
  always_ff @(posedge ref_clk or negedge rst_r)
    if (!rst_r) done <= 1'b0;
    else if (done_p) done <= 1'b1;
endmodule
