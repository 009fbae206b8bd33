// Shared PRBS arithmetic
package larix_pkg;

  // The 47 bits that follow from the next 7 (PRBS7) or 15 (PRBS15) bits of a pattern, oldest in
  // bit 0, by a[n] = a[n - order + 1] ^ a[n - order].
  function automatic logic [46:0] prbs_extend(input logic [14:0] head, input logic prbs15);
    logic [46:0] bits;
    bits = '0;
    if (prbs15) begin
      bits[14:0] = head;
      for (int n = 15; n < 47; n++) bits[n] = bits[n-14] ^ bits[n-15];
    end else begin
      bits[6:0] = head[6:0];
      for (int n = 7; n < 47; n++) bits[n] = bits[n-6] ^ bits[n-7];
    end
    return bits;
  endfunction

  function automatic logic [5:0] ones(input logic [31:0] bits);
    logic [5:0] count;
    count = '0;
    for (int n = 0; n < 32; n++) count = count + 6'(bits[n]);
    return count;
  endfunction

endpackage
