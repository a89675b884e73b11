// Logic top for d_cosim

`timescale 1ns / 1ps

module vco_adc_logic_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic [3:0] q,
  output logic       kick,
  output logic [2:0] dout
);

  // Hold the identity set and leave the word path's outputs open
  // d_cosim maps ports in declaration order, so this top keeps exactly the
  // seven inputs and four outputs of the deck.
  vco_adc_logic u_logic (
    .clk             (clk),
    .rst_n           (rst_n),
    .test            (test),
    .q               (q),
    .kick            (kick),
    .dout            (dout),
    .c0              (28'sd1572864),
    .c1              (28'sd2097152),
    .c2              (28'sd0),
    .c3              (28'sd0),
    .coef_load       (1'b0),
    .word            (),
    .word_valid      (),
    .over_range      (),
    .under_range     (),
    .mean            (),
    .mean_valid      (),
    .mean_over_range (),
    .mean_under_range()
  );

endmodule
