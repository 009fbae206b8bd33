// Self-synchronising PRBS7/PRBS15 checker for 32-bit words in NRZ mode and 64-bit words in PAM4
// mode, bit 0 first. While unlocked it predicts each word from the last bits of the word before
// and counts words that match, LOCK_WORDS in a row set lock (an all-zero word never counts). Once
// locked it predicts from its own prediction and counts every differing bit, so one flipped bit on
// the line counts once. LOSS_WORDS words in a row with more than LOSS_BITS wrong bits drop the
// lock and it seeds again.
module larix_prbs_chk
  import larix_pkg::*;
#(
    parameter int LOCK_WORDS = 4,
    parameter int LOSS_WORDS = 4,
    parameter int LOSS_BITS  = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs15,
    input  logic        mode,
    input  logic        clear,
    input  logic [63:0] word,
    output logic        locked,
    output logic [15:0] errors
);

  logic [63:0] mask;
  logic [63:0] used;
  logic [63:0] expected;
  logic [63:0] source;
  logic [14:0] tail;
  logic [78:0] continued;
  logic [63:0] predicted;
  logic [78:0] seed;
  logic [63:0] differing;
  logic        checked, counted;
  logic [6:0]  wrong;
  logic [16:0] total;
  logic [2:0]  good;
  logic [2:0]  bad;

  // NRZ words use the lower half only
  assign mask = mode ? '1 : {32'd0, 32'hffff_ffff};
  assign used = word & mask;

  // prediction of the coming word
  assign source    = locked ? expected : word;
  assign tail      = mode ? source[63:49] : source[31:17];
  assign continued = prbs_extend(prbs15 ? tail : {8'd0, tail[14:8]}, prbs15);
  assign predicted = prbs15 ? continued[78:15] : continued[70:7];
  assign seed      = prbs_extend('1, prbs15);

  // The wrong bits of a word are counted in the word clock after it, because the popcount,
  // the count's adder and the loss test do not fit in one word clock behind the compare.
  assign wrong = ones(differing);
  assign total = {1'b0, errors} + 17'(wrong);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      expected  <= '0;
      differing <= '0;
      checked   <= 1'b0;
      counted   <= 1'b0;
      good      <= '0;
      bad       <= '0;
      locked    <= 1'b0;
      errors    <= '0;
    end else begin
      differing <= used ^ (expected & mask);
      checked   <= enable && locked;
      counted   <= enable && locked && !clear;

      // a clear drops the word of its own clock and the one before
      if (clear) errors <= '0;
      else if (counted) errors <= total[16] ? 16'hffff : total[15:0];

      if (!enable) begin
        expected <= seed[63:0];
        good     <= '0;
        bad      <= '0;
        locked   <= 1'b0;
      end else if (!locked) begin
        expected <= predicted;
        if (used == (expected & mask) && used != 0) begin
          good <= good + 3'd1;
          if (good == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
        end else begin
          good <= '0;
        end
      end else begin
        expected <= predicted;
        if (checked && wrong > 7'(LOSS_BITS)) begin
          bad <= bad + 3'd1;
          if (bad == 3'(LOSS_WORDS - 1)) begin
            locked <= 1'b0;
            good   <= '0;
            bad    <= '0;
          end
        end else if (checked) begin
          bad <= '0;
        end
      end
    end

endmodule
