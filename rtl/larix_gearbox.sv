// Splits each word into four 16-lane groups on the 2 GHz lane clock. In NRZ mode (mode low)
// serial bit n of the 32-bit word goes to lane n mod 8, so lane 0 carries word bits 0, 8, 16 and
// 24 in turn, and lanes 15 to 8 stay low. In PAM4 mode the 64-bit word holds 32 symbols, symbol n
// being bits 2n (sent first) and 2n + 1, and symbol n goes to MSB lane n mod 8 as its first bit
// and to LSB lane 8 + n mod 8 as the xor of its two bits. The word side flips a flag with every
// word, and the lane side takes the new word one lane edge after it sees the flag change, which
// lines the two clocks up without a reset relation between them.
module larix_gearbox (
    input  logic        clk,
    input  logic        lane_clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic [63:0] word,
    output logic [15:0] lanes
);

  logic [63:0] groups;
  logic [63:0] held;
  logic        toggle;
  logic [47:0] staged;
  logic        seen, seen_before;

  // lane groups, MSB lanes in the lower byte of each
  always_comb
    for (int index = 0; index < 4; index++)
      for (int lane = 0; lane < 8; lane++)
        if (mode) begin
          groups[16*index+lane]   = word[2*(8*index+lane)];
          groups[16*index+8+lane] = word[2*(8*index+lane)] ^ word[2*(8*index+lane)+1];
        end else begin
          groups[16*index+lane]   = word[8*index+lane];
          groups[16*index+8+lane] = 1'b0;
        end

  // word clock side
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      held   <= '0;
      toggle <= 1'b0;
    end else begin
      held   <= groups;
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
  // The three later groups wait in a shift register rather than behind a group counter, which
  // keeps the lane side to 66 flops and each lane to a 2:1 mux.
  always_ff @(posedge lane_clk or negedge rst_n)
    if (!rst_n) begin
      staged <= '0;
      lanes  <= '0;
    end else if (seen != seen_before) begin
      staged <= held[63:16];
      lanes  <= held[15:0];
    end else begin
      staged <= {16'd0, staged[47:16]};
      lanes  <= staged[15:0];
    end

endmodule
