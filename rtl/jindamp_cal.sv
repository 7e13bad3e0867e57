// jindamp_cal: the offset-trim search of jindamp. EN low resets it asynchronously to
// mid-scale with cal, done and hl low. The first clock edge that sees EN through the
// two-flop synchroniser reads cal_en and heavy_load, copies heavy_load to hl for the bias
// and starts the search, one trim bit every two periods from comp, MSB first, then done
// two periods after cal falls (with cal_en low only those two periods, at mid-scale).
// With hl high the bias runs at 1/8 current, so the search first waits W periods, gives
// each bit K periods and waits R periods before done.

module jindamp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    input  logic       heavy_load,
    input  logic       comp,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic       hl
);

  localparam logic [5:0] MID = 6'b100000;

  // Heavy-load mode, in clock periods. heavy_load is read with cal_en at the third clock
  // edge after en rises, where the synchronised en is first seen, and en to done takes at
  // most 3 + W + 6K + R = 58 of the 60 allowed. With the tail at 1/8 the comparator needs
  // up to 5.7 us for a half-LSB decision after a full-scale one (slow_cold, 1 nF), so a bit
  // gets 8 periods. The bias switches to the mode at the reading edge and has W + K = 9
  // periods before the first decision; it is within 2 % 3.4 us after the switch
  // (slow_hot). The output recovers into 1 nF within 1 mV in 2.7 us after the
  // reconnection.
  localparam int K = 8;   // each bit
  localparam int W = 1;   // DAC line start-up, before the first bit
  localparam int R = 6;   // recovery into the heavy load, before done

  // normal mode
  localparam int BIT_PERIODS     = 2;
  localparam int RECOVER_PERIODS = 2;

  // Six bits hold every wait: with en to done within 60 periods, none reaches 64.
  typedef logic [5:0] count_t;

  typedef enum logic [1:0] {
    IDLE    = 2'd0,  // waiting for the synchronised en
    SEARCH  = 2'd1,  // one bit every two periods (W, then K a bit with hl), cal high
    RECOVER = 2'd2,  // for the compensation to settle
    READY   = 2'd3   // done high, trim held
  } state_t;

  logic       en_s1, en_s2;  // two-flop synchroniser of en, cleared by en low
  // every output is a flop's Q: no decoding glitch reaches the analog core
  state_t     state;
  logic [5:0] sel;           // one-hot: the bit on trial
  count_t     count;         // periods left in the current wait, minus one
  logic [5:0] kept;          // code with the trial bit decided from comp
  logic       heavy;         // the mode of the wait loaded at this edge
  count_t     first_wait, bit_wait, recover_wait;

  // hl only takes heavy_load at the reading edge, so the waits loaded there come from the pin.
  assign heavy = state == IDLE ? heavy_load : hl;

  assign first_wait   = heavy ? count_t'(W + K - 1) : count_t'(BIT_PERIODS - 1);
  assign bit_wait     = heavy ? count_t'(K - 1)     : count_t'(BIT_PERIODS - 1);
  assign recover_wait = heavy ? count_t'(R - 1)     : count_t'(RECOVER_PERIODS - 1);

  // Keep the trial bit while the correction is still too small (comp = 0). With
  // comp = 1 iff the trial code exceeds x, the search ends on floor(x), within 0..63.
  assign kept = comp ? (trim & ~sel) : trim;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
      state <= IDLE;
      sel   <= 6'b000000;
      hl    <= 1'b0;
      count <= '0;
      trim  <= MID;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
      unique case (state)
        IDLE: begin
          if (en_s2) begin
            hl <= heavy_load;      // the mode until en falls
            if (cal_en) begin
              cal   <= 1'b1;
              trim  <= MID;        // code 000000 with bit 5 on trial
              sel   <= 6'b100000;
              count <= first_wait;
              state <= SEARCH;
            end else begin
              count <= recover_wait;
              state <= RECOVER;    // mid-scale kept, no search
            end
          end
        end
        SEARCH: begin
          if (count != '0) begin
            count <= count - count_t'(1);
          end else begin          // edge that ends the bit's last period
            trim <= kept | (sel >> 1);  // decide this bit, try the next
            sel  <= sel >> 1;
            if (sel[0]) begin
              cal   <= 1'b0;
              count <= recover_wait;
              state <= RECOVER;
            end else begin
              count <= bit_wait;
            end
          end
        end
        RECOVER: begin
          if (count != '0) begin
            count <= count - count_t'(1);
          end else begin
            done  <= 1'b1;
            state <= READY;
          end
        end
        READY: ;                   // hold the code until en falls
        default: state <= IDLE;
      endcase
    end
  end

endmodule
