// Phase-error monitor and trim search, reference domain (R2, R6, review rule C1).
// Each decision: SETTLE periods after a trim change, then VOTE periods of votes. A vote comes from
// the bang-bang flop bb (1 = fb late) sampled at the reference's falling edge; while the phase
// error is large the PFD decides instead (rule C1): up still high at the reference's falling edge
// means fb is late by more than half a period, dn still high means it is early by as much, where
// the flop's sign can no longer be trusted (the rule asks for T_ref/4; the reference's falling
// edge is the finest threshold the logic has: doc/blocks/logic.md). Any such PFD vote in a decision's window decides it
// by the PFD's majority; otherwise bb's majority decides. fb late -> vc above V_eq -> raise Issc:
// the trim code goes up.
// Search: from `base` in steps of 2^k, halving, one decision each (full search: base 512, k = 8,
// nine decisions; around a stored code: k = 3, +-15 codes). The loop rings after each step
// (zeta about 0.5), so a decision close to the balance can read the ringing, not the balance, and
// a halving search cannot undo it: the search then walks one code at a time, up to WALK_MAX
// codes, while the decisions keep the last step's direction, and stops at the first reversal
// (the balance then lies within one code). Then the code is held. With `retrim` high (locked) one
// code is moved only when bb over RETRIM_PERIODS periods is one-sided beyond `deadband` (R6):
// ones > half + deadband or ones < half - deadband. A search or retrim that ends against either end of the code range
// reports end_hi or end_lo (seq steps the band toward it and searches again).
module pemon #(
  parameter int SETTLE_BIG     = 31,   // after a step of 64 codes or more (~3 loop time constants at ss; 24 left the loop ringing after a 256-code step at ss, N = 28)
  parameter int SETTLE_MID     = 16,   // after a step of 8 to 32 codes
  parameter int SETTLE_SMALL   = 8,    // after a step of 1 to 4 codes
  parameter int SETTLE_FIRST   = 2,    // before the first decision: the loop has just shown a good window
  parameter int VOTE_PERIODS   = 8,    // votes matter only within a code of the balance
  parameter int WALK_MAX       = 6,
  parameter int RETRIM_PERIODS = 2048
) (
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        load,           // one-cycle pulse: code <= load_val (no search)
  input  logic [9:0]  load_val,
  input  logic        start,          // one-cycle pulse: search from base in steps of 2^k
  input  logic [9:0]  base,
  input  logic [3:0]  k,              // first step 2^k (0..8)
  input  logic        retrim,         // hold-and-retrim mode (seq: locked, retrim enabled)
  input  logic [10:0] deadband,       // in bb counts over RETRIM_PERIODS
  input  logic        bb_f,           // bb sampled at the reference's falling edge
  input  logic        up_f,
  input  logic        dn_f,
  output logic [9:0]  code,
  output logic        busy,
  output logic        done,           // one-cycle pulse: search ended (end_hi/end_lo valid)
  output logic        end_hi,
  output logic        end_lo,
  output logic        retrimmed,      // one-cycle pulse: one-code retrim made
  output logic        retrim_end      // one-cycle pulse: a retrim wanted to pass an end
);
  typedef enum logic [1:0] {IDLE, SETTLE, VOTE} st_t;
  st_t st;
  logic [4:0]  pcnt;
  logic [4:0]  settle;               // settling periods before the present decision
  logic [4:0]  n_bb, n_late, n_early;
  logic [9:0]  step;
  logic        last_up;
  logic        walking;
  logic [2:0]  nwalk;
  logic [11:0] r_cnt, r_ones;

  wire late_maj  = (n_late + n_early != 5'd0) ? (n_late > n_early) : (n_bb > 5'(VOTE_PERIODS / 2));
  wire [10:0] up_sum = {1'b0, code} + {1'b0, step};
  wire [10:0] dn_sum = {1'b0, code} - {1'b0, step};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; pcnt <= '0; n_bb <= '0; n_late <= '0; n_early <= '0; step <= '0;
      settle <= 5'(SETTLE_SMALL); last_up <= 1'b0; walking <= 1'b0; nwalk <= '0; code <= 10'd512; busy <= 1'b0; done <= 1'b0; end_hi <= 1'b0;
      end_lo <= 1'b0; retrimmed <= 1'b0; retrim_end <= 1'b0; r_cnt <= '0; r_ones <= '0;
    end else begin
      done <= 1'b0; retrimmed <= 1'b0; retrim_end <= 1'b0;
      if (load && st != IDLE) begin
        st <= IDLE; busy <= 1'b0; code <= load_val;          // a relock abandons a search
      end else case (st)
        IDLE: begin
          if (load) begin
            code <= load_val; r_cnt <= '0; r_ones <= '0;
          end else if (start) begin
            code <= base; step <= 10'd1 << k; busy <= 1'b1; end_hi <= 1'b0; end_lo <= 1'b0;
            walking <= 1'b0; nwalk <= '0; settle <= 5'(SETTLE_FIRST);
            pcnt <= '0; st <= SETTLE; r_cnt <= '0; r_ones <= '0;
          end else if (retrim) begin
            r_cnt  <= r_cnt + 12'd1;
            r_ones <= r_ones + {11'd0, bb_f};
            if (r_cnt == 12'(RETRIM_PERIODS - 1)) begin
              r_cnt <= '0; r_ones <= '0;
              if (r_ones + {11'd0, bb_f} > 12'(RETRIM_PERIODS / 2) + {1'b0, deadband}) begin
                if (code == 10'd1023) retrim_end <= 1'b1;
                else begin code <= code + 10'd1; retrimmed <= 1'b1; end
              end else if (r_ones + {11'd0, bb_f} + {1'b0, deadband} < 12'(RETRIM_PERIODS / 2)) begin
                if (code == 10'd0) retrim_end <= 1'b1;
                else begin code <= code - 10'd1; retrimmed <= 1'b1; end
              end
            end
          end else begin
            r_cnt <= '0; r_ones <= '0;
          end
        end
        SETTLE: begin
          pcnt <= pcnt + 5'd1;
          if (pcnt >= settle - 5'd1) begin
            pcnt <= '0; n_bb <= '0; n_late <= '0; n_early <= '0; st <= VOTE;
          end
        end
        VOTE: begin
          pcnt    <= pcnt + 5'd1;
          n_bb    <= n_bb + {4'd0, bb_f};
          n_late  <= n_late + {4'd0, up_f};
          n_early <= n_early + {4'd0, dn_f};
          if (pcnt == 5'(VOTE_PERIODS)) begin
            // the last vote (registered at the previous edge) is in the counts now
            pcnt <= '0;
            last_up <= late_maj;
            if (walking && late_maj != last_up) begin
              // reversal: the balance lies between this code and the previous one; hold
              st <= IDLE; busy <= 1'b0; done <= 1'b1;
            end else begin
              if (late_maj) code <= (up_sum > 11'd1023) ? 10'd1023 : up_sum[9:0];
              else          code <= (dn_sum[10])        ? 10'd0    : dn_sum[9:0];
              if (step == 10'd1 && (nwalk == 3'(WALK_MAX) ||
                                    (late_maj && up_sum >= 11'd1023) || (!late_maj && (dn_sum[10] || dn_sum == 11'd0)))) begin
                st <= IDLE; busy <= 1'b0; done <= 1'b1;
                end_hi <= late_maj && (up_sum >= 11'd1023);
                end_lo <= !late_maj && (dn_sum[10] || dn_sum == 11'd0);
              end else begin
                if (step == 10'd1) begin walking <= 1'b1; nwalk <= nwalk + 3'd1; end
                else step <= step >> 1;
                settle <= (step >= 10'd64) ? 5'(SETTLE_BIG) : (step >= 10'd8) ? 5'(SETTLE_MID)
                                                            : 5'(SETTLE_SMALL);
                st <= SETTLE;
              end
            end
          end
        end
        default: st <= IDLE;
      endcase
    end
endmodule
