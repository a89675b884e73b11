// Word path at the top of the span

`timescale 1ns / 1ps

module tb_word_full;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam int Full = 229376;
  localparam int FullWord = 57344;
  localparam int LoadEdge = 2 * MeanClocks + 40;
  localparam int Clocks = 3 * MeanClocks + 2 * WordClocks;

  // A set whose coefficients sum to 66,000 word LSBs, so it saturates at x = 2^17
  localparam logic signed [27:0] S0 = 28'sd1920000;
  localparam logic signed [27:0] S1 = 28'sd1920000;
  localparam logic signed [27:0] S2 = 28'sd256000;
  localparam logic signed [27:0] S3 = 28'sd128000;

  int index;
  int decimated [$];
  int summed [$];

  // Keep the decimator's and the sum's registers after each edge
  initial begin
    #(ClockPeriod / 2 + 10);
    forever begin
      decimated.push_back(int'(dut.u_decimator.value));
      summed.push_back(int'(dut.u_sum.value));
      #(ClockPeriod);
    end
  end

  // Check d, m, the words and the means with the identity set, then saturated
  task automatic check_full();
    int b;
    int words;
    int saturated_words;
    words = 0;
    saturated_words = 0;
    for (int w = 3 * WordClocks; edge_of(0, w) >= 0 && edge_of(0, w) + WordLatency + 1 < run_count.size();
         w += WordClocks) begin
      b = edge_of(0, w);
      expect_true(decimated[b] == Full, $sformatf("d = %0d at working edge %0d", decimated[b], w));
      if (w <= LoadEdge) begin
        expect_word(b, FullWord, 1, 0, 0, $sformatf("identity word at working edge %0d", w));
        words++;
      end else begin
        expect_word(b, 65535, 1, 1, 0, $sformatf("saturated word at working edge %0d", w));
        saturated_words++;
      end
    end
    $display("%0d identity words of %0d and %0d saturated words of 65535", words, FullWord,
             saturated_words);
    expect_true(words > 10 && saturated_words > 10, "too few words");

    // Check the means of 1024 full clocks
    b = edge_of(0, 2 * MeanClocks);
    expect_true(summed[b] == Full, $sformatf("m = %0d at working edge 2048", summed[b]));
    expect_mean(b, FullWord, 1, 0, 0, "identity mean at working edge 2048");
    b = edge_of(0, 3 * MeanClocks);
    expect_true(summed[b] == Full, $sformatf("m = %0d at working edge 3072", summed[b]));
    expect_mean(b, 65535, 1, 1, 0, "saturated mean at working edge 3072");
    $display("means %0d and %0d", after_mean[edge_of(0, 2 * MeanClocks) + MeanLatency],
             after_mean[b + MeanLatency]);

    // Confirm the set's own value before saturation
    expect_true(corrected(Full, S0, S1, S2, S3) == 66000,
                $sformatf("the set corrects d = %0d to %0d", Full,
                          corrected(Full, S0, S1, S2, S3)));
  endtask

  initial begin
    index = 0;
    $display("advancing the ring 7 steps on every clock");
    reset_dut(4, johnson(index));
    for (int n = 0; n < Clocks; n++) begin
      index += 7;
      ring_step(index);
      coef_load = n == LoadEdge;
      if (n == LoadEdge) {c0, c1, c2, c3} = {S0, S1, S2, S3};
    end

    build_expectation();
    check_every_edge();
    check_full();
    finish_report();
  end

endmodule
