// Shared PRBS arithmetic
package larix_pkg;

  // The 79 bits that follow from the next 7 (PRBS7) or 15 (PRBS15) bits of a pattern, oldest in
  // bit 0, by a[n] = a[n - order + 1] ^ a[n - order].
  function automatic logic [78:0] prbs_extend(input logic [14:0] head, input logic prbs15);
    logic [78:0] bits;
    bits = '0;
    if (prbs15) begin
      bits[14:0] = head;
      for (int n = 15; n < 79; n++) bits[n] = bits[n-14] ^ bits[n-15];
    end else begin
      bits[6:0] = head[6:0];
      for (int n = 7; n < 79; n++) bits[n] = bits[n-6] ^ bits[n-7];
    end
    return bits;
  endfunction

  // Pairwise sums, so the adder depth grows with log2 of the word and not with its width
  function automatic logic [6:0] ones(input logic [63:0] bits);
    logic [6:0] sums[64];
    for (int n = 0; n < 64; n++) sums[n] = 7'(bits[n]);
    for (int width = 64; width > 1; width = width / 2)
      for (int n = 0; n < width / 2; n++) sums[n] = sums[2*n] + sums[2*n+1];
    return sums[0];
  endfunction

endpackage
