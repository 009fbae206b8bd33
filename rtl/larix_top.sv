// Larix lane logic: register bank, bring-up sequencer, termination calibration, PAM4 level
// training, PRBS source with its looped-back checker, and the gearbox to the sixteen 2 GHz
// lanes. clk is the 500 MHz word clock and c90 the 2 GHz phase that clocks the lane register.
module larix_top #(
    parameter int BIAS_TIMEOUT  = 2000,
    parameter int CAL_TIMEOUT   = 1024,
    parameter int LEVEL_TIMEOUT = 4096,
    parameter int LOCK_TIMEOUT  = 64,
    parameter int RESET_CODE    = 32,
    parameter int SETTLE        = 32,
    parameter int FIRST_SETTLE  = 128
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

    input  logic        level_high,
    output logic        level_clk,
    output logic        level_swap,

    output logic [5:0]  term,
    output logic [2:0]  ffe,
    output logic [2:0]  fb1,
    output logic [2:0]  fb2,
    output logic        mode,
    output logic [4:0]  trim,
    output logic [15:0] lanes
);

  logic        start, prbs15, data_on, insert_error, clear_errors;
  logic        cal_start, cal_busy, cal_done;
  logic [6:0]  cal_steps;
  logic        level_chop, level_start, level_busy, level_done, level_fail;
  logic [4:0]  trim_register, level_code, level_first, level_second;
  logic [6:0]  level_steps;
  logic [63:0] level_word;
  logic        data_enable, pattern_on;
  logic [2:0]  seq_state, status_code;
  logic [63:0] prbs_word, word;
  logic        locked;
  logic [15:0] errors;

  larix_regs regs (
      .clk, .rst_n, .addr, .wdata, .write, .rdata,
      .start, .prbs15, .data_on, .insert_error, .clear_errors,
      .fb1, .fb2, .ffe, .term, .mode, .level_chop, .trim(trim_register),
      .cal_load(cal_done && !cal_fail), .cal_code, .cal_steps,
      .seq_state, .status_code, .cal_busy, .cal_fail, .locked, .errors,
      .level_load(level_done && !level_fail && mode), .level_code, .level_steps, .level_busy,
      .level_fail, .level_first, .level_second
  );

  larix_seq #(
      .BIAS_TIMEOUT (BIAS_TIMEOUT),
      .CAL_TIMEOUT  (CAL_TIMEOUT),
      .LEVEL_TIMEOUT(LEVEL_TIMEOUT),
      .LOCK_TIMEOUT (LOCK_TIMEOUT)
  ) seq (
      .clk, .rst_n, .start, .mode, .bias_ready, .cal_done, .cal_fail, .level_done, .level_fail, .locked,
      .cal_start, .level_start, .data_enable, .state(seq_state), .status_code
  );

  larix_cal #(.RESET_CODE(RESET_CODE)) cal (
      .clk, .rst_n, .start(cal_start), .comp_up, .comp_clk,
      .code(cal_code), .busy(cal_busy), .done(cal_done), .cal_fail, .steps(cal_steps)
  );

  larix_level_cal #(
      .SETTLE      (SETTLE),
      .FIRST_SETTLE(FIRST_SETTLE)
  ) level (
      .clk, .rst_n, .start(level_start), .chop(level_chop), .start_code(trim_register), .level_high,
      .comp_clk(level_clk), .swap(level_swap), .word(level_word), .code(level_code), .busy(level_busy),
      .done(level_done), .level_fail, .first_code(level_first), .second_code(level_second),
      .steps(level_steps)
  );

  // The training drives the trim pins and the word while it runs. Its result reaches the
  // register a word clock after busy falls, so the pins hold it through that clock.
  assign trim = level_busy || level_done ? level_code : trim_register;

  // the host can send the pattern without the sequencer
  assign pattern_on = data_enable || data_on;

  larix_prbs_gen source (
      .clk, .rst_n, .enable(pattern_on), .prbs15, .mode, .insert_error, .word(prbs_word)
  );

  larix_prbs_chk receiver (
      .clk, .rst_n, .enable(pattern_on), .prbs15, .mode, .clear(clear_errors), .word(prbs_word), .locked,
      .errors
  );

  assign word = level_busy ? level_word : prbs_word;

  larix_gearbox gearbox (
      .clk, .lane_clk(c90), .rst_n, .mode, .word, .lanes
  );

endmodule
