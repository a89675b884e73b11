// Sinc3 decimator by 32

`timescale 1ns / 1ps

module sinc3_decimator (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [2:0]  code,
  input  logic        boundary,
  output logic [17:0] value
);

  logic [17:0] i1;
  logic [17:0] i2;
  logic [17:0] i3;
  logic [17:0] i1_next;
  logic [17:0] i2_next;
  logic [17:0] i3_next;
  logic [17:0] s1;
  logic [17:0] s2;
  logic [17:0] s3;
  logic [17:0] k1;
  logic [17:0] k2;

  // Integrate every code, chained within the clock
  // Every sum wraps modulo 2^18. The combs take the differences modulo the
  // same, and the kernel's largest output, 229,376, still fits.
  assign i1_next = i1 + 18'(code);
  assign i2_next = i2 + i1_next;
  assign i3_next = i3 + i2_next;

  // Differentiate once a word
  assign k1 = i3_next - s1;
  assign k2 = k1 - s2;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      i1    <= '0;
      i2    <= '0;
      i3    <= '0;
      s1    <= '0;
      s2    <= '0;
      s3    <= '0;
      value <= '0;
    end else begin
      i1 <= i1_next;
      i2 <= i2_next;
      i3 <= i3_next;
      if (boundary) begin
        s1    <= i3_next;
        s2    <= k1;
        s3    <= k2;
        value <= k2 - s3;
      end
    end
  end

endmodule
