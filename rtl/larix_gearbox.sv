// Splits each 32-bit word into four 8-bit lane groups on the 2 GHz lane clock, serial bit n on
// lane n mod 8, so lane 0 carries word bits 0, 8, 16 and 24 in turn. The word side flips a flag
// with every word, and the lane side takes the new word one lane edge after it sees the flag
// change, which lines the two clocks up without a reset relation between them.
module larix_gearbox (
    input  logic        clk,
    input  logic        lane_clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    output logic [7:0]  lanes
);

  logic [31:0] held;
  logic        toggle;
  logic [31:0] staged;
  logic        seen, seen_before;
  logic [1:0]  group;

  // word clock side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= word;
      toggle <= ~toggle;
    end

  // Only toggle -> seen crosses in one lane cycle. held is read a lane edge later, so
  // held -> staged and held -> lanes are two-cycle paths on the lane clock.
  always_ff @(posedge lane_clk or negedge rst_n)
    if (!rst_n) begin
      seen        <= 1'b0;
      seen_before <= 1'b0;
    end else begin
      seen        <= toggle;
      seen_before <= seen;
    end

  // The lane register runs on c90 at the top level. mux4 accepts lanes that change from 127 ps
  // before to 364 ps after a rise of c0 at tt, and c90 puts the change 125 ps after it.
  always_ff @(posedge lane_clk or negedge rst_n)
    if (!rst_n) begin
      staged <= '0;
      group  <= '0;
      lanes  <= '0;
    end else if (seen != seen_before) begin
      staged <= held;
      lanes  <= held[7:0];
      group  <= 2'd1;
    end else begin
      lanes <= staged[8*group+:8];
      group <= group + 2'd1;
    end

endmodule
