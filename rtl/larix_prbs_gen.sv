// PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) source, 32 bits a word clock in NRZ mode and
// 64 in PAM4 mode, word bit 0 first on the line. The state holds the next bits to send, oldest in
// bit 0, and starts from the all-ones seed whenever the source is disabled, so the first bits
// after enable are the seed. An error request flips bit 0 of the next word and leaves the
// pattern running.
module larix_prbs_gen
  import larix_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prbs15,
    input  logic        mode,
    input  logic        insert_error,
    output logic [63:0] word
);

  logic [14:0] head;
  logic [78:0] extended;

  assign extended = prbs_extend(head, prbs15);

  // the upper half stays low in NRZ mode
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      head <= '1;
      word <= '0;
    end else if (!enable) begin
      head <= '1;
      word <= '0;
    end else begin
      head <= mode ? extended[78:64] : extended[46:32];
      word <= {mode ? extended[63:32] : 32'd0, extended[31:0] ^ {31'd0, insert_error}};
    end

endmodule
