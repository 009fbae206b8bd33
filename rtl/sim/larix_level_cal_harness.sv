// Runs larix_level_cal against comparator tables of 32 lines of 0 or 1, one a trim code, read
// from +high_a=FILE (pattern 3, 1, 1, 1) and +high_b=FILE (pattern 0, 2, 2, 2), both with the
// inputs not swapped. With swap high the comparator answers the inverse of the table, as an
// offset-free comparator would. A comparator with an offset answers otherwise, so its swapped
// answers are then given as tables of their own in +swapped_a=FILE and +swapped_b=FILE.
`timescale 1ps / 1ps
module larix_level_cal_harness;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        chop = 1'b0;
  logic        level_high = 1'b0;
  logic [4:0]  trim;
  logic        comp_clk, swap, busy, done, level_fail;
  logic [63:0] word;
  logic [4:0]  code, first_code, second_code;
  logic [6:0]  steps;

  logic        high_a[32], high_b[32], swapped_a[32], swapped_b[32];
  logic        answer;
  string       file;
  int          limit;
  int          clocks;
  int          value;

  larix_level_cal dut (.start_code(trim), .*);

  always #1000 clk = ~clk;

  // Gray-coded pattern of one symbol then three of another, bit 2n first
  function automatic logic [63:0] pattern(input int first, input int rest);
    logic [63:0] bits;
    int          level;
    for (int n = 0; n < 32; n++) begin
      level       = n % 4 == 0 ? first : rest;
      bits[2*n]   = level >= 2;
      bits[2*n+1] = (level >= 2) ^ level[0];
    end
    return bits;
  endfunction

  // StrongARM on the word the logic sends: decides at the rising edge, resets while the clock is low
  always @(posedge comp_clk) begin
    if (word === pattern(3, 1)) answer = swap ? swapped_a[code] : high_a[code];
    else if (word === pattern(0, 2)) answer = swap ? swapped_b[code] : high_b[code];
    else begin
      $display("error word %h is neither pattern", word);
      $finish(0);
    end
    level_high <= #1000 answer;
  end
  always @(negedge comp_clk) level_high <= #200 1'b0;

  // the trim register takes a result that did not fail
  always @(posedge clk) if (done && !level_fail) trim <= code;

  // every decision, as the search takes it
  always @(posedge clk)
    if (busy && dut.deciding)
      $display("step %0d search %0d code %0d high %0d", steps + 1, dut.second + 1, code, dut.sync2);

  // unread entries stay x and fail the check below
  initial begin
    for (int i = 0; i < 32; i++) begin
      high_a[i]    = 1'bx;
      high_b[i]    = 1'bx;
      swapped_a[i] = 1'bx;
      swapped_b[i] = 1'bx;
    end
    if (!$value$plusargs("high_a=%s", file)) begin
      $display("error no +high_a");
      $finish(0);
    end
    $readmemb(file, high_a);
    if (!$value$plusargs("high_b=%s", file)) begin
      $display("error no +high_b");
      $finish(0);
    end
    $readmemb(file, high_b);
    if ($value$plusargs("swapped_a=%s", file)) $readmemb(file, swapped_a);
    else for (int i = 0; i < 32; i++) swapped_a[i] = !high_a[i];
    if ($value$plusargs("swapped_b=%s", file)) $readmemb(file, swapped_b);
    else for (int i = 0; i < 32; i++) swapped_b[i] = !high_b[i];
    for (int i = 0; i < 32; i++)
      if (^{high_a[i], high_b[i], swapped_a[i], swapped_b[i]} === 1'bx) begin
        $display("error table entry %0d unreadable", i);
        $finish(0);
      end

    if (!$value$plusargs("start=%d", value)) value = 15;
    trim = 5'(value);
    if ($value$plusargs("chop=%d", value)) chop = value[0];
    if (!$value$plusargs("limit=%d", limit)) limit = 4096;

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    // sample away from the active edge
    clocks = 0;
    do begin
      @(negedge clk);
      clocks++;
    end while (!done && clocks < limit);
    if (done) begin
      @(negedge clk);
      $display("result code %0d level_fail %0d first %0d second %0d steps %0d clocks %0d", trim, level_fail,
               first_code, second_code, steps, clocks);
    end else $display("timeout clocks %0d", clocks);
    $finish(0);
  end
endmodule
