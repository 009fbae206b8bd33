// Register bank on a simple bus: the write lands on the clock edge while write is high, and
// rdata follows addr without a clock. Start, error insertion and error clear are pulses that
// last one word clock and read back as 0. The termination code is written by the bus or loaded
// from calibration when it finishes, and the trim code likewise from the level training. A bus
// write in the same clock wins.
module larix_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    output logic        start,
    output logic        prbs15,
    output logic        data_on,
    output logic        insert_error,
    output logic        clear_errors,
    output logic [2:0]  fb1,
    output logic [2:0]  fb2,
    output logic [2:0]  ffe,
    output logic [5:0]  term,
    output logic        mode,
    output logic        level_chop,
    output logic [4:0]  trim,

    input  logic        cal_load,
    input  logic [5:0]  cal_code,
    input  logic [6:0]  cal_steps,
    input  logic [2:0]  seq_state,
    input  logic [2:0]  status_code,
    input  logic        cal_busy,
    input  logic        cal_fail,
    input  logic        locked,
    input  logic [15:0] errors,
    input  logic        level_load,
    input  logic [4:0]  level_code,
    input  logic [6:0]  level_steps,
    input  logic        level_busy,
    input  logic        level_fail,
    input  logic [4:0]  level_first,
    input  logic [4:0]  level_second
);

  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] FEEDBACK = 4'h1;
  localparam logic [3:0] FFE = 4'h2;
  localparam logic [3:0] TERM = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] ERRORS = 4'h5;
  localparam logic [3:0] CALIBRATION = 4'h6;
  localparam logic [3:0] MODE = 4'h7;
  localparam logic [3:0] TRIM = 4'h8;
  localparam logic [3:0] LEVEL = 4'h9;
  localparam logic [3:0] LEVEL_CODES = 4'hA;

  // Each mode keeps its own FFE code, because the model chooses them apart and a mode change
  // must not wait for the host.
  logic [2:0] ffe_nrz, ffe_pam4;

  assign ffe = mode ? ffe_pam4 : ffe_nrz;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start        <= 1'b0;
      prbs15       <= 1'b0;
      data_on      <= 1'b0;
      insert_error <= 1'b0;
      clear_errors <= 1'b0;
      fb1          <= 3'd4;
      fb2          <= 3'd4;
      ffe_nrz      <= 3'd3;
      ffe_pam4     <= 3'd3;
      term         <= 6'd32;
      mode         <= 1'b0;
      level_chop   <= 1'b0;
      trim         <= 5'd15;
    end else begin
      start        <= write && addr == CONTROL && wdata[0];
      insert_error <= write && addr == CONTROL && wdata[3];
      clear_errors <= write && addr == CONTROL && wdata[4];

      if (cal_load) term <= cal_code;
      if (level_load) trim <= level_code;

      if (write)
        case (addr)
          CONTROL: begin
            prbs15  <= wdata[1];
            data_on <= wdata[2];
          end
          FEEDBACK: begin
            fb1 <= wdata[2:0];
            fb2 <= wdata[6:4];
          end
          FFE: begin
            ffe_nrz  <= wdata[2:0];
            ffe_pam4 <= wdata[6:4];
          end
          TERM: term <= wdata[5:0];
          MODE: begin
            mode       <= wdata[0];
            level_chop <= wdata[1];
          end
          TRIM: trim <= wdata[4:0];
          default: ;
        endcase
    end

  // reads, with a level_fail left from PAM4 hidden in NRZ
  always_comb
    case (addr)
      CONTROL:     rdata = {13'd0, data_on, prbs15, 1'b0};
      FEEDBACK:    rdata = {9'd0, fb2, 1'b0, fb1};
      FFE:         rdata = {9'd0, ffe_pam4, 1'b0, ffe_nrz};
      TERM:        rdata = {10'd0, term};
      STATUS:      rdata = {6'd0, locked, cal_fail, 1'b0, status_code, cal_busy, seq_state};
      ERRORS:      rdata = errors;
      CALIBRATION: rdata = {1'b0, cal_steps, 2'd0, cal_code};
      MODE:        rdata = {14'd0, level_chop, mode};
      TRIM:        rdata = {11'd0, trim};
      LEVEL:       rdata = {1'b0, level_steps, 6'd0, level_fail && mode, level_busy};
      LEVEL_CODES: rdata = {3'd0, level_second, 3'd0, level_first};
      default:     rdata = '0;
    endcase

endmodule
