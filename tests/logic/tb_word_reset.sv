// Word and mean validity after reset

`timescale 1ns / 1ps

module tb_word_reset;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam real Advance = 3.3;
  localparam int FirstValidWord = 3 * WordClocks;
  localparam int FirstValidMean = 2 * MeanClocks;
  localparam int FirstRun = FirstValidMean + 2 * WordClocks;
  localparam int SecondRun = 6 * WordClocks;

  real position;

  // Run the ring at a steady advance
  task automatic run_ring(input int clocks);
    repeat (clocks) begin
      position += Advance;
      ring_step($floor(position));
    end
  endtask

  // Check the words of the run that starts at edge from
  // A word must be valid exactly 3 edges after each boundary from the third
  // on, with the identity word of the kernel over the ring's own codes.
  task automatic check_words(input int from);
    int release_edge;
    int first;
    int count;
    int wrong;
    int b;
    bit wanted;

    release_edge = edge_of(from, 1);
    first = -1;
    count = 0;
    wrong = 0;
    for (int n = release_edge; n < run_count.size() && run_count[n] > 0; n++) begin
      wanted = run_count[n] > WordLatency && (run_count[n] - WordLatency) % WordClocks == 0 &&
               run_count[n] - WordLatency >= FirstValidWord;
      if (after_valid[n] != wanted) wrong++;
      if (after_valid[n]) count++;
      if (after_valid[n] && first < 0) first = n;
    end
    $display("first working edge %0d: %0d valid words, the first at edge %0d", release_edge,
             count, first);
    expect_true(wrong == 0 && count > 2,
                $sformatf("%0d edges with a wrong word_valid after the release at edge %0d",
                          wrong, release_edge));

    // Blank the first two boundaries, whose kernels reach back past the release
    for (int k = 1; k <= 2; k++)
      expect_word(edge_of(from, k * WordClocks), 0, 0, 0, 1, $sformatf("boundary %0d", k));
    b = edge_of(from, FirstValidWord);
    expect_true(first == b + WordLatency,
                $sformatf("first valid word at edge %0d, expected at edge %0d", first,
                          b + WordLatency));
    expect_word(b, identity_word(ring_d(b)), 1, 0, 0, "boundary 3");
    $display("first valid word %0d at working edge %0d, quiet %0d", after_word[b + WordLatency],
             run_count[b], run_count[b] - 1);
  endtask

  // Check the means of the first run
  task automatic check_means();
    int b;
    int first_valid;
    int sum;

    first_valid = -1;
    foreach (after_mean_valid[n]) if (after_mean_valid[n] && first_valid < 0) first_valid = n;
    b = edge_of(0, FirstValidMean);
    expect_true(first_valid == b + MeanLatency,
                $sformatf("first valid mean at edge %0d, expected at edge %0d", first_valid,
                          b + MeanLatency));

    // Blank the mean at the first mean boundary, where quiet is 1023
    expect_mean(edge_of(0, MeanClocks), 0, 0, 0, 1, "mean boundary 1");

    // Scale the ring's own advance over 1024 clocks by 32 / 4
    sum = ring_sum(b);
    expect_mean(b, 8 * sum, 1, 0, 0, "mean boundary 2");
    $display("first valid mean %0d at working edge %0d, %0d steps in 1024 clocks",
             after_mean[b + MeanLatency], run_count[b], sum);
  endtask

  initial begin
    int second;
    position = 0.3;

    // Release reset with the ring running and pass two mean boundaries
    $display("running the ring at a = %0.1f steps per clock after reset", Advance);
    reset_dut(4, johnson($floor(position)));
    run_ring(FirstRun);

    // Reset again in the middle of a word
    $display("resetting after %0d clocks", FirstRun);
    reset_dut(4, johnson($floor(position)));
    second = after_word.size();
    run_ring(SecondRun);

    build_expectation();
    check_every_edge();
    check_words(0);
    check_means();
    check_words(second);
    finish_report();
  end

endmodule
