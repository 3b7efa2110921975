// Reset synchroniser: asserts asynchronously, releases two clock edges after rst_n rises.
module friar_rstsync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_o
);
  logic r1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_n_o, r1} <= 2'b00;
    else        {rst_n_o, r1} <= {r1, 1'b1};
endmodule
