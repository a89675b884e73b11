// Coefficient loads in the middle of a word

`timescale 1ns / 1ps

module tb_word_load;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam real Advance = 5.3;
  localparam int Loads = 8;
  localparam int Words = 10;
  localparam int Clocks = 2 * MeanClocks + 3 * WordClocks;

  // Two sets whose words differ, the second with c2 and c3 of the first swapped
  localparam logic signed [27:0] A0 = 28'sd1280005;
  localparam logic signed [27:0] A1 = 28'sd2559997;
  localparam logic signed [27:0] A2 = 28'sd384007;
  localparam logic signed [27:0] A3 = -28'sd191999;

  // Working edges of the loads and the set each loads, 0 for A and 1 for B
  // The first load falls between the word's boundary and its output, the
  // second on a boundary, the fourth on a boundary with a load pending, the
  // fifth and sixth in one word, the seventh just before a boundary, and the
  // last during the correction of a mean.
  int load_edges [Loads] = '{130, 192, 240, 256, 300, 310, 351, 2053};
  bit load_sets [Loads] = '{0, 1, 0, 1, 0, 1, 0, 1};

  // Boundaries checked and the set each word must use, 2 for the identity set
  int word_edges [Words] = '{128, 160, 192, 224, 256, 288, 320, 352, 2048, 2080};
  int word_sets [Words] = '{2, 0, 0, 1, 0, 1, 1, 0, 0, 1};

  real position;
  int  seed;

  // Run one clock with a load or with random coefficients that must not count
  task automatic run_clock(input int working_edge);
    int which;
    which = -1;
    for (int i = 0; i < Loads; i++) if (load_edges[i] == working_edge) which = i;
    position += Advance;
    ring_step($floor(position));
    if (which >= 0) begin
      coef_load = 1'b1;
      c0 = A0;
      c1 = A1;
      c2 = load_sets[which] ? A3 : A2;
      c3 = load_sets[which] ? A2 : A3;
    end else begin
      coef_load = 1'b0;
      c0 = 28'($urandom(seed));
      c1 = 28'($urandom(seed));
      c2 = 28'($urandom(seed));
      c3 = 28'($urandom(seed));
    end
  endtask

  // Word of a value with set 0 (A), 1 (B) or 2 (identity)
  function automatic int word_with(input longint d, input int set);
    if (set == 0) return saturated(corrected(d, A0, A1, A2, A3));
    if (set == 1) return saturated(corrected(d, A0, A1, A3, A2));
    return identity_word(d);
  endfunction

  function automatic string set_name(input int set);
    if (set == 0) return "A";
    if (set == 1) return "B";
    return "identity";
  endfunction

  // Check each listed word against its own set and the others
  task automatic check_words();
    int b;
    int value;
    longint d;

    // Confirm that every load reached its working edge
    for (int i = 0; i < Loads; i++) begin
      b = edge_of(0, load_edges[i]);
      expect_true(before_load[b] && !before_load[b - 1] && !before_load[b + 1],
                  $sformatf("no load at working edge %0d", load_edges[i]));
    end

    for (int i = 0; i < Words; i++) begin
      b = edge_of(0, word_edges[i]);
      d = ring_d(b);
      value = word_with(d, word_sets[i]);
      expect_word(b, value, 1, 0, 0, $sformatf("word at working edge %0d", word_edges[i]));
      for (int other = 0; other < 3; other++) begin
        if (other != word_sets[i])
          expect_true(word_with(d, other) != value,
                      $sformatf("working edge %0d: set %0d gives the same word %0d", word_edges[i],
                                other, value));
      end
      $display("word at working edge %0d: d %0d, read %0d, set %s %0d, A %0d, B %0d, identity %0d",
               word_edges[i], d, after_word[b + WordLatency], set_name(word_sets[i]), value,
               word_with(d, 0), word_with(d, 1), word_with(d, 2));
    end

    // The mean at the second mean boundary is corrected after the last load
    b = edge_of(0, 2 * MeanClocks);
    value = word_with(32 * ring_sum(b), 0);
    expect_mean(b, value, 1, 0, 0, "mean at working edge 2048");
    expect_true(word_with(32 * ring_sum(b), 1) != value, "the two sets give the same mean");
    $display("mean at working edge 2048: read %0d, set A %0d, B %0d", after_mean[b + MeanLatency],
             value, word_with(32 * ring_sum(b), 1));
  endtask

  initial begin
    seed = 41;
    position = 0.3;
    $display("loading coefficients at a = %0.1f steps per clock", Advance);
    reset_dut(4, johnson($floor(position)));

    // Apply the inputs of working edge n after the edge before it
    // The first working edge is the third after the release, so the first
    // clock's inputs are read at working edge 0 (none) and the next at 1.
    for (int n = 0; n < Clocks; n++) run_clock(n);

    build_expectation();
    check_every_edge();
    check_words();
    finish_report();
  end

endmodule
