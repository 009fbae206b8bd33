// Runs larix_cal against a comparator table read from +table=FILE (64 lines of 0 or 1).
`timescale 1ps / 1ps
module larix_cal_harness;
  parameter int RESET_CODE = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       comp_up = 1'b0;
  logic       comp_clk;
  logic [5:0] code;
  logic       busy, done, cal_fail;
  logic [6:0] steps;

  logic       table_up[64];
  string      table_file;
  int         limit;
  int         clocks;

  larix_cal #(.RESET_CODE(RESET_CODE)) dut (.*);

  always #1000 clk = ~clk;

  // StrongARM: decides at the rising edge, resets its outputs while the clock is low
  always @(posedge comp_clk) comp_up <= #1000 table_up[code];
  always @(negedge comp_clk) comp_up <= #200 1'b0;

  // every decision, as the search takes it
  always @(posedge clk)
    if (busy && dut.phase == 3'd7) $display("step %0d code %0d up %0d", steps + 1, code, dut.sync2);

  initial begin
    if (!$value$plusargs("table=%s", table_file)) begin
      $display("error no +table");
      $finish(0);
    end
    if (!$value$plusargs("limit=%d", limit)) limit = 1024;
    for (int i = 0; i < 64; i++) table_up[i] = 1'bx;
    $readmemb(table_file, table_up);
    for (int i = 0; i < 64; i++)
      if (table_up[i] !== 1'b0 && table_up[i] !== 1'b1) begin
        $display("error table entry %0d unreadable", i);
        $finish(0);
      end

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
    if (done) $display("result code %0d cal_fail %0d steps %0d", code, cal_fail, steps);
    else $display("timeout clocks %0d", clocks);
    $finish(0);
  end
endmodule
