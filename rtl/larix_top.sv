// Larix lane logic: register bank, bring-up sequencer, termination calibration, PRBS source
// with its looped-back checker, and the gearbox to the eight 2 GHz lanes. clk is the 500 MHz
// word clock and c90 the 2 GHz phase that clocks the lane register.
module larix_top #(
    parameter int BIAS_TIMEOUT = 2000,
    parameter int CAL_TIMEOUT  = 1024,
    parameter int LOCK_TIMEOUT = 64,
    parameter int RESET_CODE   = 32
) (
    input  logic        clk,
    input  logic        c90,
    input  logic        rst_n,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    input  logic        bias_ready,
    input  logic        comp_up,
    output logic        comp_clk,
    output logic [5:0]  cal_code,
    output logic        cal_fail,

    output logic [5:0]  term,
    output logic [2:0]  ffe,
    output logic [2:0]  fb1,
    output logic [2:0]  fb2,
    output logic [7:0]  lanes
);

  logic        start, prbs15, data_on, insert_error, clear_errors;
  logic        cal_start, cal_busy, cal_done;
  logic [6:0]  cal_steps;
  logic        data_enable, pattern_on;
  logic [2:0]  seq_state, status_code;
  logic [31:0] word;
  logic        locked;
  logic [15:0] errors;

  larix_regs regs (
      .clk, .rst_n, .addr, .wdata, .write, .rdata,
      .start, .prbs15, .data_on, .insert_error, .clear_errors,
      .fb1, .fb2, .ffe, .term,
      .cal_load(cal_done && !cal_fail), .cal_code, .cal_steps,
      .seq_state, .status_code, .cal_busy, .cal_fail, .locked, .errors
  );

  larix_seq #(
      .BIAS_TIMEOUT(BIAS_TIMEOUT),
      .CAL_TIMEOUT (CAL_TIMEOUT),
      .LOCK_TIMEOUT(LOCK_TIMEOUT)
  ) seq (
      .clk, .rst_n, .start, .bias_ready, .cal_done, .cal_fail, .locked,
      .cal_start, .data_enable, .state(seq_state), .status_code
  );

  larix_cal #(.RESET_CODE(RESET_CODE)) cal (
      .clk, .rst_n, .start(cal_start), .comp_up, .comp_clk,
      .code(cal_code), .busy(cal_busy), .done(cal_done), .cal_fail, .steps(cal_steps)
  );

  // the host can send the pattern without the sequencer
  assign pattern_on = data_enable || data_on;

  larix_prbs_gen source (
      .clk, .rst_n, .enable(pattern_on), .prbs15, .insert_error, .word
  );

  larix_prbs_chk receiver (
      .clk, .rst_n, .enable(pattern_on), .prbs15, .clear(clear_errors), .word, .locked, .errors
  );

  larix_gearbox gearbox (
      .clk, .lane_clk(c90), .rst_n, .word, .lanes
  );

endmodule
