// Test window and frame shift-out

`timescale 1ns / 1ps

module test_window #(
  parameter int unsigned Window = 4096,
  parameter int unsigned Width  = 16
) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic [2:0] code,
  output logic       serial,
  output logic       frame
);

  localparam int unsigned CountWidth = $clog2(Window);
  localparam int unsigned BitsWidth  = $clog2(Width + 1);

  logic [CountWidth-1:0] count;
  logic [Width-1:0]      sum;
  logic [Width-1:0]      shift;
  logic [BitsWidth-1:0]  remaining;
  logic [Width-1:0]      total;

  assign total = sum + Width'(code);

  // Accumulate each window and load its sum at the last clock
  // A low enable clears the window and drops a frame in flight, which is
  // how a falling test aborts both.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count     <= '0;
      sum       <= '0;
      shift     <= '0;
      remaining <= '0;
    end else if (!enable) begin
      count     <= '0;
      sum       <= '0;
      shift     <= '0;
      remaining <= '0;
    end else if (count == CountWidth'(Window - 1)) begin
      count     <= '0;
      sum       <= '0;
      shift     <= total;
      remaining <= BitsWidth'(Width);
    end else begin
      count <= count + 1'b1;
      sum   <= total;
      if (remaining != 0) begin
        shift     <= shift << 1;
        remaining <= remaining - 1'b1;
      end
    end
  end

  // Send the frame MSB first
  assign frame  = remaining != 0;
  assign serial = frame & shift[Width-1];

endmodule
