// Bring-up sequencer. A start pulse waits for bias_ready, runs calibration, runs the level
// training when the mode is PAM4, then turns the data on and waits for the checker to lock on
// the looped-back pattern. A mode change in LOCK or RUN turns the data off, trains on a change to
// PAM4, and turns the data on again. Each wait has its own time-out in word clocks, and a
// time-out or a failed search stops in FAIL with data off and a status code that stays until
// the next start.
module larix_seq #(
    parameter int BIAS_TIMEOUT  = 2000,
    parameter int CAL_TIMEOUT   = 1024,
    parameter int LEVEL_TIMEOUT = 4096,
    parameter int LOCK_TIMEOUT  = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       bias_ready,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       level_done,
    input  logic       level_fail,
    input  logic       locked,
    output logic       cal_start,
    output logic       level_start,
    output logic       data_enable,
    output logic [2:0] state,
    output logic [2:0] status_code
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] CALIBRATE = 3'd2;
  localparam logic [2:0] LOCK = 3'd3;
  localparam logic [2:0] RUN = 3'd4;
  localparam logic [2:0] FAIL = 3'd5;
  localparam logic [2:0] LEVEL = 3'd6;
  localparam logic [2:0] SWITCH = 3'd7;

  localparam logic [2:0] NO_ERROR = 3'd0;
  localparam logic [2:0] BIAS_TIMED_OUT = 3'd1;
  localparam logic [2:0] CAL_TIMED_OUT = 3'd2;
  localparam logic [2:0] CAL_OUT_OF_RANGE = 3'd3;
  localparam logic [2:0] LOCK_TIMED_OUT = 3'd4;
  localparam logic [2:0] LEVEL_TIMED_OUT = 3'd5;
  localparam logic [2:0] LEVEL_OUT_OF_RANGE = 3'd6;

  localparam int TIMER_BITS = $clog2(BIAS_TIMEOUT + CAL_TIMEOUT + LEVEL_TIMEOUT + LOCK_TIMEOUT + 1);

  logic [TIMER_BITS-1:0] timer;
  logic                  bias_meta, bias_sync;
  logic                  applied;

  // bias_ready comes from the analog side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      bias_meta <= bias_ready;
      bias_sync <= bias_meta;
    end

  assign data_enable = state == LOCK || state == RUN;

  // applied is the mode that the lane was last brought up in
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      status_code <= NO_ERROR;
      timer       <= '0;
      cal_start   <= 1'b0;
      level_start <= 1'b0;
      applied     <= 1'b0;
    end else begin
      cal_start   <= 1'b0;
      level_start <= 1'b0;
      if (state == BIAS || state == CALIBRATE || state == LEVEL || state == LOCK) timer <= timer + 1'b1;

      case (state)
        IDLE, FAIL:
          if (start) begin
            state       <= BIAS;
            status_code <= NO_ERROR;
            timer       <= '0;
          end

        BIAS:
          if (bias_sync) begin
            state     <= CALIBRATE;
            cal_start <= 1'b1;
            timer     <= '0;
          end else if (timer == TIMER_BITS'(BIAS_TIMEOUT - 1)) begin
            state       <= FAIL;
            status_code <= BIAS_TIMED_OUT;
          end

        CALIBRATE:
          if (cal_done) begin
            timer <= '0;
            if (cal_fail) begin
              state       <= FAIL;
              status_code <= CAL_OUT_OF_RANGE;
            end else begin
              applied     <= mode;
              state       <= mode ? LEVEL : LOCK;
              level_start <= mode;
            end
          end else if (timer == TIMER_BITS'(CAL_TIMEOUT - 1)) begin
            state       <= FAIL;
            status_code <= CAL_TIMED_OUT;
          end

        // A training that ends after a change to NRZ fails nothing, because NRZ never uses
        // the trim code.
        LEVEL:
          if (level_done) begin
            timer <= '0;
            if (level_fail && mode) begin
              state       <= FAIL;
              status_code <= LEVEL_OUT_OF_RANGE;
            end else begin
              state <= LOCK;
            end
          end else if (timer == TIMER_BITS'(LEVEL_TIMEOUT - 1)) begin
            state       <= FAIL;
            status_code <= LEVEL_TIMED_OUT;
          end

        LOCK, RUN:
          if (state == RUN && start) begin
            state       <= BIAS;
            status_code <= NO_ERROR;
            timer       <= '0;
          end else if (mode != applied) begin
            applied     <= mode;
            timer       <= '0;
            state       <= mode ? LEVEL : SWITCH;
            level_start <= mode;
          end else if (state == LOCK && locked) begin
            state <= RUN;
          end else if (state == LOCK && timer == TIMER_BITS'(LOCK_TIMEOUT - 1)) begin
            state       <= FAIL;
            status_code <= LOCK_TIMED_OUT;
          end

        // one word clock with the data off resets the source and the checker
        SWITCH: begin
          state <= LOCK;
          timer <= '0;
        end
      endcase
    end

endmodule
