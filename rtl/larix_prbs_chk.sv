// Self-synchronising PRBS7/PRBS15 checker for 32-bit words in NRZ mode and 64-bit words in PAM4
// mode, bit 0 first. While unlocked it seeds its prediction from the last bits of every received
// word and counts words that match the prediction made from the word before, LOCK_WORDS in a row
// set lock (an all-zero word never counts). Once locked it runs on its own prediction and counts
// every differing bit, so one flipped bit on the line counts once. LOSS_WORDS words in a row with
// more than LOSS_BITS wrong bits drop the lock and it seeds again.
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

  logic [63:0] used;
  logic [14:0] tail;
  logic [14:0] head;
  logic [78:0] expected;
  logic [78:0] seeded;
  logic [6:0]  wrong;
  logic [2:0]  good;
  logic [2:0]  bad;

  // NRZ words use the lower half only
  assign used     = mode ? word : {32'd0, word[31:0]};
  assign tail     = mode ? word[63:49] : word[31:17];
  assign expected = prbs_extend(head, prbs15);
  assign seeded   = prbs_extend(prbs15 ? tail : {8'd0, tail[14:8]}, prbs15);
  assign wrong    = ones(used ^ (mode ? expected[63:0] : {32'd0, expected[31:0]}));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      head   <= '1;
      good   <= '0;
      bad    <= '0;
      locked <= 1'b0;
      errors <= '0;
    end else begin
      if (clear) errors <= '0;

      if (!enable) begin
        head   <= '1;
        good   <= '0;
        bad    <= '0;
        locked <= 1'b0;
      end else if (!locked) begin
        head <= prbs15 ? seeded[29:15] : seeded[21:7];
        if (wrong == 0 && used != 0) begin
          good <= good + 3'd1;
          if (good == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
        end else begin
          good <= '0;
        end
      end else begin
        head <= mode ? expected[78:64] : expected[46:32];
        if (!clear) errors <= (errors > 16'hffff - 16'(wrong)) ? 16'hffff : errors + 16'(wrong);
        if (wrong > 7'(LOSS_BITS)) begin
          bad <= bad + 3'd1;
          if (bad == 3'(LOSS_WORDS - 1)) begin
            locked <= 1'b0;
            good   <= '0;
            bad    <= '0;
          end
        end else begin
          bad <= '0;
        end
      end
    end

endmodule
