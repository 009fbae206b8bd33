// PAM4 level training of the 5-bit LSB trim code. It sends the pattern 3, 1, 1, 1 in place of
// the data word and steps the code from start_code, one code a comparator decision and down on
// an answer of 1, until the answer turns, ending like larix_cal on the lowest code that answers 1.
// A second search from that code repeats this with one inversion of the signal against the
// comparator's offset (the pattern 0, 2, 2, 2 with chop low, the comparator's inputs swapped with
// chop high) and the answer inverted, so the offset cancels in the mean of the two codes.
// level_fail is raised when a search would have to pass 0 or 31.
module larix_level_cal #(
    parameter int SETTLE       = 32,
    parameter int FIRST_SETTLE = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        chop,
    input  logic [4:0]  start_code,
    input  logic        level_high,
    output logic        comp_clk,
    output logic        swap,
    output logic [63:0] word,
    output logic [4:0]  code,
    output logic        busy,
    output logic        done,
    output logic        level_fail,
    output logic [4:0]  first_code,
    output logic [4:0]  second_code,
    output logic [6:0]  steps
);

  // symbol pairs sent bit 0 first, Gray-coded
  localparam logic [63:0] PATTERN_3111 = {8{8'hA9}};
  localparam logic [63:0] PATTERN_0222 = {8{8'hFC}};

  // comparator clock high for the last HIGH word clocks of a step
  localparam int HIGH = 4;
  localparam int COUNT_BITS = $clog2(FIRST_SETTLE + HIGH);

  logic [COUNT_BITS-1:0] count;
  logic                  first;
  logic                  second;
  logic                  chopping;
  logic                  direction;
  logic                  sync1, sync2;
  logic                  raise;
  logic                  deciding;
  logic                  settled;
  logic [4:0]            found;
  logic [5:0]            sum;

  assign word  = second && !chopping ? PATTERN_0222 : PATTERN_3111;
  assign swap  = second && chopping;

  // the second search inverts the answer either way, so a 1 still lowers the code
  assign raise    = !(sync2 ^ second);
  assign deciding = count == COUNT_BITS'((first ? FIRST_SETTLE : SETTLE) + HIGH - 1);
  assign settled  = count >= COUNT_BITS'((first ? FIRST_SETTLE : SETTLE) - 1);

  // upper code of the pair whose answers differ
  assign found = raise ? code + 5'd1 : code;

  // Each crossing lies half a code below its search's code, so their midpoint is
  // (first + second - 1) / 2. A tie goes to the lower code, because RLM falls faster above the
  // ideal code than below it, the inner spacing shrinking faster than the outer one grows.
  assign sum   = {1'b0, first_code} + {1'b0, found} - 6'd1;

  // comparator answer into the word clock domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= level_high;
      sync2 <= sync1;
    end

  // searches
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count       <= '0;
      first       <= 1'b1;
      second      <= 1'b0;
      chopping    <= 1'b0;
      direction   <= 1'b0;
      code        <= 5'd8;
      busy        <= 1'b0;
      done        <= 1'b0;
      level_fail  <= 1'b0;
      first_code  <= '0;
      second_code <= '0;
      steps       <= '0;
      comp_clk    <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        count       <= '0;
        first       <= 1'b1;
        second      <= 1'b0;
        chopping    <= chop;
        code        <= start_code;
        busy        <= 1'b1;
        level_fail  <= 1'b0;
        first_code  <= '0;
        second_code <= '0;
        steps       <= '0;
        comp_clk    <= 1'b0;
      end else if (busy) begin
        count    <= count + 1'b1;
        comp_clk <= settled && !deciding;

        if (deciding) begin
          count <= '0;
          first <= 1'b0;
          if (first) direction <= raise;
          if (steps != 7'h7f) steps <= steps + 7'd1;

          if (!first && raise != direction) begin
            if (!second) begin
              first_code <= found;
              code       <= found;
              second     <= 1'b1;
              first      <= 1'b1;
            end else begin
              second_code <= found;
              code        <= sum[5:1];
              busy        <= 1'b0;
              done        <= 1'b1;
            end
          end else if (raise && code == 5'd31 || !raise && code == 5'd0) begin
            if (second) second_code <= code;
            else first_code <= code;
            busy       <= 1'b0;
            done       <= 1'b1;
            level_fail <= 1'b1;
          end else begin
            code <= raise ? code + 5'd1 : code - 5'd1;
          end
        end
      end
    end

endmodule
