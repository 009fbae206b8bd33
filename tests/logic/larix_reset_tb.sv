// Reset test: every output of larix_top must be 0 or 1 at every clock edge after reset.
`timescale 1ps / 1ps
module larix_reset_tb;
  localparam int CYCLES = 6000;

  logic        clk = 1'b0;
  logic        c90 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0;
  logic        write = 1'b0;
  logic        bias_ready = 1'b0;
  logic        comp_up = 1'b0;
  logic        level_high = 1'b0;

  logic [15:0] rdata;
  logic        comp_clk;
  logic [5:0]  cal_code;
  logic        cal_fail;
  logic        level_clk, level_swap;
  logic [5:0]  term;
  logic [2:0]  ffe, fb1, fb2;
  logic        mode;
  logic [4:0]  trim;
  logic [15:0] lanes;

  larix_top dut (.*);

  always #1000 clk = ~clk;
  initial begin
    #125;
    forever #250 c90 = ~c90;
  end

  // comparator with a crossing at code 30
  always @(posedge comp_clk) comp_up <= #1000 (cal_code < 30);
  always @(negedge comp_clk) comp_up <= #200 1'b0;

  // level comparator with its crossing at trim code 10; the LSB lanes are all high in the
  // pattern 3, 1, 1, 1 and all low in 0, 2, 2, 2
  always @(posedge level_clk) level_high <= #1000 (lanes[8] ~^ (trim >= 5'd10)) ^ level_swap;
  always @(negedge level_clk) level_high <= #200 1'b0;

  // check at every edge of both clocks once the first reset clock has passed
  logic checking = 1'b0;
  int   failures = 0;
  int   cycles = 0;

  task automatic check(string edge_name);
    if (checking && $isunknown({rdata, comp_clk, cal_code, cal_fail, level_clk, level_swap, term, ffe, fb1, fb2, mode,
                                trim, lanes})) begin
      if (failures < 5)
        $display("reset test failed at %0t ps: %s rdata=%b comp_clk=%b cal_code=%b cal_fail=%b level_clk=%b level_swap=%b term=%b ffe=%b fb1=%b fb2=%b mode=%b trim=%b lanes=%b",
                 $time, edge_name, rdata, comp_clk, cal_code, cal_fail, level_clk, level_swap, term, ffe, fb1, fb2,
                 mode, trim, lanes);
      failures++;
    end
  endtask

  always @(posedge clk) #1 check("clk rise");
  always @(negedge clk) #1 check("clk fall");
  always @(posedge c90) #1 check("c90 rise");
  always @(negedge c90) #1 check("c90 fall");

  // bus traffic: NRZ bring-up, the pattern on PRBS15 with errors, a change to PAM4 with its
  // training, a PAM4 bring-up on the chopped comparator, a change back to NRZ, and reads of every
  // address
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
    repeat (50) @(negedge clk);
    bus_write(4'h7, 16'h0001);
    repeat (1500) @(negedge clk);
    bus_write(4'h7, 16'h0003);
    bus_write(4'h0, 16'h0001);
    repeat (2000) @(negedge clk);
    bus_write(4'h7, 16'h0000);
    repeat (50) @(negedge clk);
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
