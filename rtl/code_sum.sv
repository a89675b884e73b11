// 1024-clock code sum

`timescale 1ns / 1ps

module code_sum (
  input  logic        clk,
  input  logic        reset_n,
  input  logic [2:0]  code,
  input  logic        boundary,
  output logic [17:0] value
);

  logic [12:0] sum;
  logic [12:0] total;

  assign total = sum + 13'(code);

  // Scale the sum by 32 to the decimator's gain and start the next one
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sum   <= '0;
      value <= '0;
    end else if (boundary) begin
      sum   <= '0;
      value <= {total, 5'b00000};
    end else begin
      sum <= total;
    end
  end

endmodule
