// Reset test: every output of larix_top must be 0 or 1 at every clock edge after reset.
`timescale 1ps / 1ps
module larix_reset_tb;
  localparam int CYCLES = 3000;

  logic        clk = 1'b0;
  logic        c90 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        write = 1'b0;
  logic        bias_ready = 1'b0;
  logic        comp_up = 1'b0;

  logic [15:0] rdata;
  logic        comp_clk;
  logic [5:0]  cal_code;
  logic        cal_fail;
  logic [5:0]  term;
  logic [2:0]  ffe, fb1, fb2;
  logic [7:0]  lanes;

  larix_top dut (.*);

  always #1000 clk = ~clk;
  initial begin
    #125;
    forever #250 c90 = ~c90;
  end

  // comparator with a crossing at code 30
  always @(posedge comp_clk) comp_up <= #1000 (cal_code < 30);
  always @(negedge comp_clk) comp_up <= #200 1'b0;

  // check at every edge of both clocks once the first reset clock has passed
  logic checking = 1'b0;
  int   failures = 0;
  int   cycles = 0;

  task automatic check(string edge_name);
    if (checking && $isunknown({rdata, comp_clk, cal_code, cal_fail, term, ffe, fb1, fb2, lanes})) begin
      if (failures < 5)
        $display("reset test failed at %0t ps: %s rdata=%b comp_clk=%b cal_code=%b cal_fail=%b term=%b ffe=%b fb1=%b fb2=%b lanes=%b",
                 $time, edge_name, rdata, comp_clk, cal_code, cal_fail, term, ffe, fb1, fb2, lanes);
      failures++;
    end
  endtask

  always @(posedge clk) #1 check("clk rise");
  always @(negedge clk) #1 check("clk fall");
  always @(posedge c90) #1 check("c90 rise");
  always @(negedge c90) #1 check("c90 fall");

  // bus traffic: bring-up, then the pattern on PRBS15 with errors and reads of every address
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  initial begin
    @(posedge clk);
    checking = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    bus_write(4'h0, 16'h0001);
    repeat (50) @(negedge clk);
    bias_ready = 1'b1;
    repeat (600) @(negedge clk);
    bus_write(4'h0, 16'h0006);
    bus_write(4'h0, 16'h000e);
    bus_write(4'h3, 16'h0011);
    for (int address = 0; address < 16; address++) begin
      @(negedge clk);
      addr = 4'(address);
    end

    wait (cycles >= CYCLES);
    #1;
    if (failures == 0) $display("reset test passed, %0d word clocks checked", cycles);
    $finish(0);
  end

  always @(posedge clk) if (checking) cycles++;
endmodule
