// Start-up and relock sequencer, reference domain.
// OFF -> BIAS (en high, 32 periods for the bias and the ring to start, vc parked) -> BAND (band
// search, vc parked at 0.85 V, PFD in reset, pump off) -> CLOSE (loop closed; wait for the first
// good frequency window, R2) -> TRIM (trim search; lock is raised only when it has ended and the
// lock detector holds two good windows: rule C2) -> LOCKED (trim held, dead-band retrim, R6).
// A ratio write, a relock request, a loss of lock, a returning reference (PARK, R8) and, with the
// relock policy, vc near an edge of its window (R7) start again from band search. A trim search
// that ends at either end of its range steps the band one toward it and searches again; a second
// end in the same calibration (or a band already at its end) is a calibration failure: FAIL keeps
// the loop closed, never raises lock and sets cal_fail. Closing the loop without a good window
// within CLOSE_PERIODS (or no two good windows in a row within CLOSE_PERIODS after the trim search)
// also starts again from band search, at most RETRIES times, then FAIL.
module seq #(
  parameter int BIAS_PERIODS  = 32,
  parameter int CLOSE_PERIODS = 1024,   // 16 lock windows (33 us) to find a good window
  parameter int RETRIES       = 3
) (
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        en_req,         // CTRL.en (synchronised)
  input  logic        stored,         // CTRL.stored: first lock from the BAND and TRIM registers
  input  logic        around,         // CTRL.around: trim search +-2^k around the present code
  input  logic [3:0]  around_k,
  input  logic [3:0]  reg_band,
  input  logic [9:0]  reg_trim,
  input  logic        relock_req,     // pulse: ratio write or CTRL relock
  input  logic        ref_lost,       // refmon (synchronised)
  input  logic        vc_edge,        // pulse: vc near an edge (health)
  input  logic        policy_relock,  // CTRL.policy: 1 relock on vc_edge, 0 report only
  input  logic        bs_done,
  input  logic [3:0]  bs_band,
  input  logic        bs_at_end,
  input  logic        ld_good,
  input  logic        ld_locked,
  input  logic        ld_lol,
  input  logic        pe_done,
  input  logic        pe_end_hi,
  input  logic        pe_end_lo,
  input  logic        pe_retrim_end,
  input  logic [9:0]  pe_code,        // present trim code (base of a search around it)
  output logic [2:0]  state,
  output logic        en,
  output logic        vc_set,
  output logic        pfd_rst,
  output logic        cp_en,
  output logic        bs_start,
  output logic        use_bs_band,    // band output from band_search while high
  output logic [3:0]  band,
  output logic        pe_start,
  output logic [9:0]  pe_base,
  output logic [3:0]  pe_k,
  output logic        pe_retrim,
  output logic        trim_load,      // pulse: trim code to trim_val (mid code, or the stored one)
  output logic [9:0]  trim_val,
  output logic        ld_run,
  output logic        ld_armed,
  output logic        lock,
  output logic        cal_fail,       // level, until the next relock
  output logic        band_end,       // pulse: band search or band step ran out of bands
  output logic        trim_end,       // pulse: a trim search or retrim ended at an end
  output logic        relocked        // pulse: a relock started
);
  localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_BAND = 3'd2, S_CLOSE = 3'd3,
                         S_TRIM = 3'd4, S_LOCKED = 3'd5, S_FAIL = 3'd6, S_PARK = 3'd7;
  logic [10:0] pcnt;
  logic        stepped;              // one band step made in this calibration
  logic        pe_wait;              // trim search running
  logic [1:0]  tries;
  logic        first;                // first lock after enable (stored calibration applies)

  assign en        = (state != S_OFF);
  assign vc_set    = (state == S_OFF) || (state == S_BIAS) || (state == S_BAND) || (state == S_PARK);
  assign pfd_rst   = vc_set;
  assign cp_en     = !vc_set;
  assign ld_run    = (state == S_CLOSE) || (state == S_TRIM) || (state == S_LOCKED) || (state == S_FAIL);
  assign ld_armed  = (state == S_LOCKED);
  assign lock      = (state == S_LOCKED);
  assign pe_retrim = (state == S_LOCKED);
  assign use_bs_band = (state == S_BAND);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= S_OFF; pcnt <= '0; stepped <= 1'b0; pe_wait <= 1'b0; tries <= '0; first <= 1'b1;
      band <= 4'd8; bs_start <= 1'b0; pe_start <= 1'b0; pe_base <= 10'd512; pe_k <= 4'd8;
      trim_load <= 1'b0; trim_val <= 10'd512; cal_fail <= 1'b0; band_end <= 1'b0; trim_end <= 1'b0; relocked <= 1'b0;
    end else begin
      bs_start <= 1'b0; pe_start <= 1'b0; trim_load <= 1'b0; band_end <= 1'b0; trim_end <= 1'b0;
      relocked <= 1'b0;
      pcnt <= pcnt + 11'd1;
      if (!en_req) begin
        state <= S_OFF; pcnt <= '0; first <= 1'b1; cal_fail <= 1'b0; pe_wait <= 1'b0;
      end else if (ref_lost && state != S_OFF) begin
        state <= S_PARK; pcnt <= '0; pe_wait <= 1'b0;
      end else if (relock_req && state != S_OFF && state != S_BIAS) begin
        // ratio write or relock: from band search (the ratio is latched by friar_ctrl in BAND)
        state <= S_BAND; bs_start <= 1'b1; stepped <= 1'b0; tries <= '0; cal_fail <= 1'b0;
        pe_wait <= 1'b0; relocked <= 1'b1; first <= 1'b0;
        if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
      end else begin
        case (state)
          S_OFF: begin
            state <= S_BIAS; pcnt <= '0; stepped <= 1'b0; tries <= '0;
            if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
          end
          S_BIAS: if (pcnt == 11'(BIAS_PERIODS - 1)) begin
            pcnt <= '0;
            if (stored && first) begin
              band <= reg_band; state <= S_CLOSE; trim_load <= 1'b1; trim_val <= reg_trim;
            end else begin
              state <= S_BAND; bs_start <= 1'b1;
            end
          end
          S_PARK: begin
            // ref_lost has fallen: the reference is back
            state <= S_BAND; bs_start <= 1'b1; stepped <= 1'b0; tries <= '0; cal_fail <= 1'b0;
            relocked <= 1'b1; first <= 1'b0;
            if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
          end
          S_BAND: begin
            band <= bs_band;
            if (bs_done) begin
              pcnt <= '0; state <= S_CLOSE;
              if (bs_at_end) band_end <= 1'b1;
            end
          end
          S_CLOSE: begin
            if (ld_good) begin
              state <= S_TRIM; pe_start <= 1'b1; pe_wait <= 1'b1;
              if (around || (stored && first)) begin
                pe_base <= (stored && first) ? reg_trim : pe_code; pe_k <= around_k;
              end else begin
                pe_base <= 10'd512; pe_k <= 4'd8;
              end
            end else if (pcnt == 11'(CLOSE_PERIODS - 1)) begin
              pcnt <= '0;
              if (tries == 2'(RETRIES - 1)) begin
                state <= S_FAIL; cal_fail <= 1'b1;
              end else begin
                tries <= tries + 2'd1; state <= S_BAND; bs_start <= 1'b1; relocked <= 1'b1;
              end
            end
          end
          S_TRIM: begin
            if (pe_done) begin pe_wait <= 1'b0; pcnt <= '0; end
            if (pe_done && (pe_end_hi || pe_end_lo)) begin
              trim_end <= 1'b1;
              if (stepped || (pe_end_hi && band == 4'd15) || (pe_end_lo && band == 4'd0)) begin
                state <= S_FAIL; cal_fail <= 1'b1;
                if ((pe_end_hi && band == 4'd15) || (pe_end_lo && band == 4'd0)) band_end <= 1'b1;
              end else begin
                // trim at an end: one band toward it (faster band lowers vc), search again
                stepped <= 1'b1; pcnt <= '0; state <= S_CLOSE;
                band <= pe_end_hi ? band + 4'd1 : band - 4'd1;
                if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
              end
            end else if (!pe_wait && !pe_done && ld_locked) begin
              state <= S_LOCKED; first <= 1'b0; stepped <= 1'b0;
            end else if (!pe_wait && !pe_done && pcnt == 11'(CLOSE_PERIODS - 1)) begin
              // the trim has ended but two good windows in a row never came: as a failed close
              pcnt <= '0;
              if (tries == 2'(RETRIES - 1)) begin
                state <= S_FAIL; cal_fail <= 1'b1;
              end else begin
                tries <= tries + 2'd1; state <= S_BAND; bs_start <= 1'b1; relocked <= 1'b1;
                if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
              end
            end
          end
          S_LOCKED: begin
            if (ld_lol) begin
              state <= S_BAND; bs_start <= 1'b1; stepped <= 1'b0; tries <= '0; relocked <= 1'b1;
              if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
            end else if (vc_edge && policy_relock) begin
              state <= S_BAND; bs_start <= 1'b1; stepped <= 1'b0; tries <= '0; relocked <= 1'b1;
              if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
            end else if (pe_retrim_end) begin
              trim_end <= 1'b1;
              if (stepped || (pe_code == 10'd1023 && band == 4'd15) || (pe_code == 10'd0 && band == 4'd0)) begin
                state <= S_FAIL; cal_fail <= 1'b1;
              end else begin
                stepped <= 1'b1; pcnt <= '0; state <= S_CLOSE;
                band <= (pe_code == 10'd1023) ? band + 4'd1 : band - 4'd1;
                if (!around) begin trim_load <= 1'b1; trim_val <= 10'd512; end
              end
            end
          end
          S_FAIL: ;                    // held until en falls or a relock is asked for
          default: state <= S_OFF;
        endcase
      end
    end
endmodule
