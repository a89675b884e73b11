// Cubic corrector with one multiplier

`timescale 1ns / 1ps

module cubic_corrector (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               start,
  input  logic [17:0]        value,
  input  logic signed [27:0] c0,
  input  logic signed [27:0] c1,
  input  logic signed [27:0] c2,
  input  logic signed [27:0] c3,
  output logic               done,
  output logic [15:0]        result,
  output logic               over,
  output logic               under
);

  localparam logic signed [18:0] Reference = 19'sd98304;
  localparam logic signed [25:0] Largest   = 26'sd65535;

  logic [1:0]         step;
  logic signed [30:0] p;
  logic signed [18:0] x;
  logic signed [30:0] multiplicand;
  logic signed [30:0] addend;
  logic signed [49:0] product;
  logic signed [49:0] scaled;
  logic signed [30:0] horner;
  logic signed [31:0] biased;
  logic signed [25:0] rounded;

  // Centre the value on three steps
  assign x = $signed({1'b0, value}) - Reference;

  // Take c3 and c2 at the start, then p with c1, then p with c0
  always_comb begin
    case (step)
      2'd0: begin
        multiplicand = c3;
        addend       = c2;
      end
      2'd1: begin
        multiplicand = p;
        addend       = c1;
      end
      default: begin
        multiplicand = p;
        addend       = c0;
      end
    endcase
  end

  // Form one Horner step
  assign product = multiplicand * x;
  assign scaled  = product >>> 17;
  assign horner  = scaled[30:0] + addend;

  // Step through p1 and p2, and flag p3
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step <= '0;
      p    <= '0;
    end else if (start) begin
      step <= 2'd1;
      p    <= horner;
    end else if (step == 2'd1) begin
      step <= 2'd2;
      p    <= horner;
    end else begin
      step <= 2'd0;
    end
  end

  assign done = step == 2'd2;

  // Round to word LSBs and saturate
  assign biased  = {horner[30], horner} + 32'sd32;
  assign rounded = 26'(biased >>> 6);
  assign under   = rounded < 0;
  assign over    = rounded > Largest;

  assign result = under ? 16'd0 : over ? 16'hffff : rounded[15:0];

endmodule
