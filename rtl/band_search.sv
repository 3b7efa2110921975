// Band search (R4), reference domain. vc is parked at 0.85 V by vc_set (seq) throughout.
// Four binary steps from band 8 (code 15 is the fastest band): each trial band is counted, the
// ck16 count over COUNT_PERIODS reference periods against the target N * COUNT_PERIODS / 16; a
// count under the target keeps the bit. The search then counts the neighbour across the target
// (the one band of the final pair not counted yet) and keeps the band whose count is nearer the
// target, so the loop locks within about half a band step of 0.85 V. 4 or 5 counts in all.
module band_search #(
  parameter int COUNT_PERIODS  = 32,  // architecture.md: ck16 counted over 32 reference periods
  parameter int SETTLE_PERIODS = 1    // after a band change: the band switches settle in < 10 ns
) (
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        start,          // one-cycle pulse (seq)
  input  logic [5:0]  n,              // ratio N: 24, 28 or 32
  input  logic [15:0] cnt16,          // ck16 count, synchronised and decoded (binary)
  output logic [3:0]  band,           // band under test, then the band kept
  output logic        busy,
  output logic        done,           // one-cycle pulse: band holds the result
  output logic        at_end          // kept band 0 or 15 with the target beyond it
);
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, LAST} st_t;
  st_t st;
  logic [5:0]  pcnt;                  // period counter
  logic [15:0] c0;                    // count at the window's start
  logic [2:0]  bitn;                  // bit under trial (3..0), 4 = neighbour count
  logic [3:0]  code;                  // kept bits
  logic        lo_v, hi_v;            // counts known for band lo (under target) and hi (at or over)
  logic [3:0]  lo_b, hi_b;
  logic [7:0]  lo_c, hi_c;
  wire  [7:0]  target = {1'b0, n, 1'b0}; // N * 32 / 16 = 2 N
  wire  [15:0] diff   = cnt16 - c0;
  wire  [7:0]  cwin   = (diff > 16'd255) ? 8'd255 : diff[7:0];
  wire  [7:0]  dlo    = target - lo_c;  // lo_c < target
  wire  [7:0]  dhi    = hi_c - target;  // hi_c >= target

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; pcnt <= '0; c0 <= '0; bitn <= '0; code <= '0; band <= 4'd8;
      lo_v <= 1'b0; hi_v <= 1'b0; lo_b <= '0; hi_b <= '0; lo_c <= '0; hi_c <= '0;
      busy <= 1'b0; done <= 1'b0; at_end <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        IDLE: if (start) begin
          busy <= 1'b1; at_end <= 1'b0; code <= '0; bitn <= 3'd3; band <= 4'd8;
          lo_v <= 1'b0; hi_v <= 1'b0; pcnt <= '0; st <= SETTLE;
        end
        SETTLE: begin
          pcnt <= pcnt + 6'd1;
          if (pcnt >= 6'(SETTLE_PERIODS - 1)) begin
            pcnt <= '0; c0 <= cnt16; st <= COUNT;
          end
        end
        COUNT: begin
          pcnt <= pcnt + 6'd1;
          if (pcnt == 6'(COUNT_PERIODS - 2)) st <= DECIDE;   // DECIDE reads cnt16 32 edges after c0
        end
        DECIDE: begin
          // the window closed on the last edge: cnt16 now holds the count at its end
          if (cwin < target) begin
            lo_v <= 1'b1; lo_b <= band; lo_c <= cwin;
            if (bitn != 3'd4) code <= band;
          end else begin
            hi_v <= 1'b1; hi_b <= band; hi_c <= cwin;
          end
          st <= LAST;
        end
        LAST: begin
          pcnt <= '0;
          if (bitn != 3'd0 && bitn != 3'd4) begin
            // next binary trial
            bitn <= bitn - 3'd1;
            band <= code | (4'd1 << (bitn - 3'd1));
            st   <= SETTLE;
          end else if (bitn == 3'd0 && !(lo_v && lo_b == code)) begin
            // band 0 was never counted under the target: count it
            bitn <= 3'd4; band <= code; st <= SETTLE;
          end else if (bitn == 3'd0 && code != 4'd15 && !(hi_v && hi_b == code + 4'd1)) begin
            // the neighbour across the target
            bitn <= 3'd4; band <= code + 4'd1; st <= SETTLE;
          end else begin
            // keep the nearer of the pair (lo_b under the target, hi_b = lo_b + 1 at or over it)
            busy <= 1'b0; done <= 1'b1; st <= IDLE;
            if (hi_v && hi_b == 4'd0) begin
              band <= 4'd0; at_end <= 1'b1;                 // even band 0 is too fast
            end else if (lo_v && lo_b == 4'd15) begin
              band <= 4'd15; at_end <= 1'b1;                // even band 15 is too slow
            end else if (hi_v && hi_b == lo_b + 4'd1) begin
              band <= (dhi < dlo) ? hi_b : lo_b;
            end else begin
              band <= lo_b;
            end
          end
        end
        default: st <= IDLE;
      endcase
    end
endmodule
