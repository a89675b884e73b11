// Corrector with coefficients of both signs

`timescale 1ns / 1ps

module tb_word_signs;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam int Steady = 4;
  localparam int SteadyClocks = 300;
  localparam int SweepClocks = 1000;
  localparam int LoadEdge = 10;

  // c0 and c2 positive, c1 and c3 negative, each off a whole word LSB
  localparam logic signed [27:0] C0 = 28'sd1536037;
  localparam logic signed [27:0] C1 = -28'sd2560029;
  localparam logic signed [27:0] C2 = 28'sd1920011;
  localparam logic signed [27:0] C3 = -28'sd1600003;

  // Steady advances, their exact d and the words the set gives them
  // At 0.5 steps the set reads 66,823 and at 7 steps -11,000, both valid.
  real advances [Steady] = '{2.5, 4.5, 7.0, 0.5};
  int  exact_d [Steady] = '{81920, 147456, 229376, 16384};
  int  known_word [Steady] = '{29518, 11901, 0, 65535};
  bit  known_over [Steady] = '{0, 0, 0, 1};
  bit  known_under [Steady] = '{0, 0, 1, 0};

  real position;

  // Check the known words and count the sweep's readings
  task automatic check_signs();
    int hits [Steady];
    int b;
    int n;
    longint d;
    int negative;
    int positive;
    int overs;
    int unders;

    foreach (hits[i]) hits[i] = 0;
    negative = 0;
    positive = 0;
    overs = 0;
    unders = 0;
    foreach (boundary_edge[k]) begin
      b = boundary_edge[k];
      n = b + WordLatency;
      if (boundary_blank[k] || n >= after_word.size()) continue;
      d = ring_d(b);
      expect_true(d == boundary_d[k], $sformatf("edge %0d: d %0d from the ring, %0d from the codes",
                                                b, d, boundary_d[k]));
      for (int i = 0; i < Steady; i++) begin
        if (d != exact_d[i]) continue;
        expect_word(b, known_word[i], 1, known_over[i], known_under[i],
                    $sformatf("a = %0.1f", advances[i]));
        hits[i]++;
      end
      if (d < Reference) negative++;
      if (d > Reference) positive++;
      if (after_over[n]) overs++;
      if (after_under[n]) unders++;
    end
    for (int i = 0; i < Steady; i++) begin
      $display("a = %0.1f: %0d words of %0d", advances[i], hits[i], known_word[i]);
      expect_true(hits[i] >= 3, $sformatf("a = %0.1f: %0d known words", advances[i], hits[i]));
    end
    $display("%0d valid words below d_ref and %0d above, %0d over range and %0d under range",
             negative, positive, overs, unders);
    expect_true(negative > 10 && positive > 10 && overs > 3 && unders > 3,
                "the sweep does not reach both signs of x and both flags");
  endtask

  initial begin
    int clocks;
    position = 0.3;
    $display("correcting with c0 %0d, c1 %0d, c2 %0d, c3 %0d", C0, C1, C2, C3);
    reset_dut(4, johnson($floor(position)));

    // Hold each steady advance, then sweep from 0.5 to 6.9 steps
    clocks = 0;
    for (int i = 0; i < Steady; i++) begin
      $display("running the ring at a = %0.1f steps per clock", advances[i]);
      repeat (i == 0 ? SteadyClocks + 100 : SteadyClocks) begin
        position += advances[i];
        ring_step($floor(position));
        coef_load = clocks == LoadEdge;
        if (clocks == LoadEdge) {c0, c1, c2, c3} = {C0, C1, C2, C3};
        clocks++;
      end
    end
    $display("sweeping the ring from a = 0.5 to 6.9 steps per clock");
    for (int n = 0; n < SweepClocks; n++) begin
      position += 0.5 + 6.4 * n / SweepClocks;
      ring_step($floor(position));
    end

    build_expectation();
    check_every_edge();
    check_signs();
    finish_report();
  end

endmodule
