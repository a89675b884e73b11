// Identity words at steady advances

`timescale 1ns / 1ps

module tb_word_identity;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam int Advances = 9;
  localparam int Words = 16;
  localparam int Clocks = 3 * WordClocks + Words * WordClocks + 8;

  real advances [Advances] = '{0.5, 1.25, 1.7, 2.5, 3.3, 3.7, 4.75, 6.1, 6.5};
  int  starts [Advances];
  real position;

  // Check every valid word of the run at advance i
  // Half-way values must round up, whether the quotient below is odd or even.
  task automatic check_run(input int i, inout int halves_odd, inout int halves_even);
    int b;
    int mismatched_codes;
    longint d;
    int words;

    mismatched_codes = 0;
    for (int n = edge_of(starts[i], 1); n >= 0 && n < run_count.size() && run_count[n] > 0; n++)
      if (before_code[n] != ring_code(n)) mismatched_codes++;
    expect_true(mismatched_codes == 0,
                $sformatf("a = %0.2f: %0d codes differ from the ring's own", advances[i],
                          mismatched_codes));

    words = 0;
    for (int k = 3; k < 3 + Words; k++) begin
      b = edge_of(starts[i], k * WordClocks);
      d = ring_d(b);
      expect_word(b, int'((d + 2) / 4), 1, 0, 0,
                  $sformatf("a = %0.2f, d = %0d", advances[i], d));
      if (d % 4 == 2 && (d / 4) % 2 == 1) halves_odd++;
      if (d % 4 == 2 && (d / 4) % 2 == 0) halves_even++;
      words++;
    end
    $display("a = %0.2f: %0d words, the last d = %0d, word %0d", advances[i], words, d,
             after_word[b + WordLatency]);
  endtask

  initial begin
    int halves_odd;
    int halves_even;

    // Run each advance from its own reset
    for (int i = 0; i < Advances; i++) begin
      $display("running the ring at a = %0.2f steps per clock", advances[i]);
      position = 0.3;
      starts[i] = after_word.size();
      reset_dut(4, johnson($floor(position)));
      repeat (Clocks) begin
        position += advances[i];
        ring_step($floor(position));
      end
    end

    build_expectation();
    check_every_edge();
    halves_odd = 0;
    halves_even = 0;
    for (int i = 0; i < Advances; i++) check_run(i, halves_odd, halves_even);
    $display("%0d half-way values above an odd quotient, %0d above an even one", halves_odd,
             halves_even);
    expect_true(halves_odd > 0 && halves_even > 0, "the advances give no half-way value of both kinds");
    finish_report();
  end

endmodule
