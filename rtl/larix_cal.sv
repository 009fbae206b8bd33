// Termination calibration. On start the replica code is loaded with RESET_CODE and the
// comparator is clocked once a step of eight word clocks, high for the last four, so the
// replica settles for 8 ns before each decision and the answer has 4 ns before it is sampled.
// Each answer, taken through a two-flop synchroniser, moves the code by one toward it (1 raises
// the code). The search stops at the first answer that differs from the first one and ends on
// the upper code of the pair that answered 1 then 0, whichever way it came, and it raises
// cal_fail when the code would have to go past 0 or 63.
module larix_cal #(
    parameter int RESET_CODE = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp_up,
    output logic       comp_clk,
    output logic [5:0] code,
    output logic       busy,
    output logic       done,
    output logic       cal_fail,
    output logic [6:0] steps
);

  logic [2:0] phase;
  logic       first;
  logic       direction;
  logic       sync1, sync2;

  // comparator answer into the word clock domain
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= comp_up;
      sync2 <= sync1;
    end

  // search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= '0;
      first     <= 1'b1;
      direction <= 1'b0;
      code      <= 6'(RESET_CODE);
      busy      <= 1'b0;
      done      <= 1'b0;
      cal_fail  <= 1'b0;
      steps     <= '0;
      comp_clk  <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase    <= '0;
        first    <= 1'b1;
        code     <= 6'(RESET_CODE);
        busy     <= 1'b1;
        cal_fail <= 1'b0;
        steps    <= '0;
        comp_clk <= 1'b0;
      end else if (busy) begin
        phase    <= phase + 3'd1;
        comp_clk <= phase >= 3'd3 && phase != 3'd7;

        // decide on the answer to the comparator edge at phase 4
        if (phase == 3'd7) begin
          first <= 1'b0;
          if (first) direction <= sync2;
          if (steps != 7'h7f) steps <= steps + 7'd1;

          if (!first && sync2 != direction) begin
            busy <= 1'b0;
            done <= 1'b1;
            if (sync2) code <= code + 6'd1;
          end else if (sync2 && code == 6'd63 || !sync2 && code == 6'd0) begin
            busy     <= 1'b0;
            done     <= 1'b1;
            cal_fail <= 1'b1;
          end else begin
            code <= sync2 ? code + 6'd1 : code - 6'd1;
          end
        end
      end
    end

endmodule
