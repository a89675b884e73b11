// Word path on a stalled ring

`timescale 1ns / 1ps

module tb_word_stall;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam int Clocks = 2200;
  localparam int Phase = 2;

  int noisy_bit;
  int seed;

  // Latch the ring with one sampler bit toggling at random
  task automatic run_stalled();
    logic [3:0] sample;
    reset_dut(4, johnson(Phase));
    for (int n = 0; n < Clocks; n++) begin
      sample = johnson(Phase);
      sample[noisy_bit] = 1'($urandom(seed));
      seed = seed + 1;
      clock_with(sample);
    end
  endtask

  // Check that the watchdog kicked and that nothing was ever valid
  task automatic check_blank();
    int first;
    int kicks_seen;
    int means_seen;
    bit blank;

    kicks_seen = 0;
    for (int n = 1; n < before_fire.size(); n++)
      if (before_fire[n] && !before_fire[n - 1]) kicks_seen++;
    $display("%0d kicks in %0d clocks", kicks_seen, Clocks);
    expect_true(kicks_seen >= Clocks / 20 - 2, $sformatf("only %0d kicks on a stalled ring", kicks_seen));

    foreach (after_valid[n]) begin
      expect_true(!after_valid[n] && !after_mean_valid[n],
                  $sformatf("edge %0d: word_valid %b, mean_valid %b on a stalled ring", n,
                            after_valid[n], after_mean_valid[n]));
    end

    // Read 0 with the under flags from the first boundary on
    first = edge_of(0, WordClocks);
    means_seen = 0;
    for (int n = first; n < after_word.size(); n++) begin
      blank = after_word[n] == 0 && after_under[n] && !after_over[n] &&
              after_mean[n] == 0 && after_mean_under[n] && !after_mean_over[n];
      expect_true(blank, $sformatf("edge %0d: word %0d over %b under %b, mean %0d over %b under %b",
                                   n, after_word[n], after_over[n], after_under[n], after_mean[n],
                                   after_mean_over[n], after_mean_under[n]));
      if (run_count[n] % MeanClocks == MeanLatency) means_seen++;
    end
    $display("%0d word boundaries and %0d mean boundaries read blank", boundary_edge.size(),
             means_seen);
    expect_true(means_seen >= 2, "the run did not pass two mean boundaries");
  endtask

  initial begin
    if (!$value$plusargs("bit=%d", noisy_bit)) noisy_bit = 0;
    seed = 23 + noisy_bit;
    $display("stalled ring with sampler bit %0d toggling at random", noisy_bit);
    run_stalled();

    build_expectation();
    check_every_edge();
    check_blank();
    finish_report();
  end

endmodule
