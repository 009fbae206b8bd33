// PAM4 level training of the 5-bit LSB trim code. It sends the pattern 3, 1, 1, 1 in place of
// the data word and walks the code up from 0, one code a comparator decision, until the
// comparator first answers 1. A second search walks down from 31 with one inversion of the
// signal against the comparator's offset (the pattern 0, 2, 2, 2 with chop low, the comparator's
// inputs swapped with chop high) until it too first answers 1, and the mean of the two codes is
// loaded, so the offset cancels. level_fail is raised when a search answers 1 at its first code
// or reaches the far end without one, and the code then returns to start_code.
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
  logic                  sync1, sync2;
  logic                  deciding;
  logic                  settled;
  logic [5:0]            sum;

  assign word = second && !chopping ? PATTERN_0222 : PATTERN_3111;
  assign swap = second && chopping;

  assign deciding = count == COUNT_BITS'((first ? FIRST_SETTLE : SETTLE) + HIGH - 1);
  assign settled  = count >= COUNT_BITS'((first ? FIRST_SETTLE : SETTLE) - 1);

  // The first crossing lies half a code below its code and the second half a code above, so
  // their midpoint is the mean of the two codes. A tie goes to the upper code, because the far
  // end wants a little more LSB weight than the held levels balance. At ss the lower code of a
  // tie gave the lane a far-end RLM of 0.944, and a superposition of the two segments' pulses
  // puts the upper one near 0.97.
  assign sum = {1'b0, first_code} + {1'b0, code} + 6'd1;

  // comparator answer into the word clock domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= level_high;
      sync2 <= sync1;
    end

  // Both searches walk toward the crossing from the end where the comparator answers 0 and stop
  // on its first 1. The StrongARM's SR latch moves its trip by about 1 mV with the last answer,
  // so each search's deciding answer must follow a 0 for that shift to cancel in the mean too.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count       <= '0;
      first       <= 1'b1;
      second      <= 1'b0;
      chopping    <= 1'b0;
      code        <= 5'd15;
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
        code        <= 5'd0;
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
          if (steps != 7'h7f) steps <= steps + 7'd1;

          if (sync2 && first || !sync2 && code == (second ? 5'd0 : 5'd31)) begin
            if (second) second_code <= code;
            else first_code <= code;
            code       <= start_code;
            busy       <= 1'b0;
            done       <= 1'b1;
            level_fail <= 1'b1;
          end else if (sync2) begin
            if (!second) begin
              first_code <= code;
              code       <= 5'd31;
              second     <= 1'b1;
              first      <= 1'b1;
            end else begin
              second_code <= code;
              code        <= sum[5:1];
              busy        <= 1'b0;
              done        <= 1'b1;
            end
          end else begin
            code <= second ? code - 5'd1 : code + 5'd1;
          end
        end
      end
    end

endmodule
