// jindamp_cal: the offset-trim search of jindamp. EN low resets it asynchronously to
// mid-scale with cal and done low; after EN rises and passes a two-flop synchroniser, it
// raises cal and decides one trim bit every two clock periods from comp, MSB first,
// keeping a bit while comp = 0. It then drops cal and raises done two periods later;
// with cal_en low it skips the search and keeps mid-scale.

module jindamp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_en,
    input  logic       comp,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);

  localparam logic [5:0] MID = 6'b100000;

  typedef enum logic [1:0] {
    IDLE    = 2'd0,  // waiting for the synchronised en
    SEARCH  = 2'd1,  // one bit every two periods, cal high
    RECOVER = 2'd2,  // two periods for the compensation to settle
    READY   = 2'd3   // done high, trim held
  } state_t;

  logic       en_s1, en_s2;  // two-flop synchroniser of en, cleared by en low
  // every output is a flop's Q: no decoding glitch reaches the analog core
  state_t     state;
  logic [5:0] sel;           // one-hot: the bit on trial
  logic       half;          // 0: first period of a wait, 1: second period
  logic [5:0] kept;          // code with the trial bit decided from comp

  // Keep the trial bit while the correction is still too small (comp = 0). With
  // comp = 1 iff the trial code exceeds x, the search ends on floor(x), within 0..63.
  assign kept = comp ? (trim & ~sel) : trim;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_s1 <= 1'b0;
      en_s2 <= 1'b0;
      state <= IDLE;
      sel   <= 6'b000000;
      half  <= 1'b0;
      trim  <= MID;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else begin
      en_s1 <= 1'b1;
      en_s2 <= en_s1;
      unique case (state)
        IDLE: begin
          if (en_s2) begin
            half <= 1'b0;
            if (cal_en) begin
              cal   <= 1'b1;
              trim  <= MID;        // code 000000 with bit 5 on trial
              sel   <= 6'b100000;
              state <= SEARCH;
            end else begin
              state <= RECOVER;    // mid-scale kept, no search
            end
          end
        end
        SEARCH: begin
          half <= ~half;
          if (half) begin          // edge that ends the second period
            trim <= kept | (sel >> 1);  // decide this bit, try the next
            sel  <= sel >> 1;
            if (sel[0]) begin
              cal   <= 1'b0;
              state <= RECOVER;
            end
          end
        end
        RECOVER: begin
          half <= ~half;
          if (half) begin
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
