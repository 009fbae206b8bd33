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

  function automatic logic [6:0] ones(input logic [63:0] bits);
    logic [6:0] count;
    count = '0;
    for (int n = 0; n < 64; n++) count = count + 7'(bits[n]);
    return count;
  endfunction

endpackage
