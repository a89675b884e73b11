// Word path after one stall of a running ring

`timescale 1ns / 1ps

module tb_word_kick;

  `include "ring_model.svh"
  `include "top_harness.svh"
  `include "word_model.svh"

  localparam real Advance = 3.3;
  localparam int Clocks = 4 * MeanClocks + 2 * WordClocks;
  localparam int MostStalled = 40;

  real position;
  int  stall_at;

  // Run the ring at a steady advance
  task automatic run_ring(input int clocks);
    repeat (clocks) begin
      position += Advance;
      ring_step($floor(position));
    end
  endtask

  // Hold q still until the watchdog kicks, then let the ring run again
  // The held phase lies 4 steps on, so every bit changes once and then stays.
  task automatic stall_once();
    int held;
    position = $floor(position) + 4;
    held = 0;
    while (kick !== 1'b1 && held < MostStalled) begin
      ring_step($floor(position));
      held++;
    end
    $display("ring held for %0d clocks", held);
    expect_true(kick === 1'b1, "no kick on the held ring");
  endtask

  // Check the words and means after the last kick
  task automatic check_after_kick();
    int last_fire;
    int episodes;
    int b;
    int found;
    int quiet;
    int blank_means;
    int valid_means;

    last_fire = -1;
    episodes = 0;
    foreach (before_fire[n]) begin
      if (before_fire[n]) last_fire = n;
      if (n > 0 && before_fire[n] && !before_fire[n - 1]) episodes++;
    end
    expect_true(episodes == 1, $sformatf("%0d kicks, one expected", episodes));
    $display("last kick at working edge %0d, slot %0d", run_count[last_fire],
             (run_count[last_fire] - 1) % WordClocks);

    // Blank the three boundaries after the last kick, then read the fourth
    found = 0;
    for (int n = last_fire + 1; found < 4 && n < run_count.size(); n++) begin
      if (run_count[n] % WordClocks != 0) continue;
      found++;
      if (found < 4)
        expect_word(n, 0, 0, 0, 1, $sformatf("boundary %0d after the kick", found));
      else
        expect_word(n, identity_word(ring_d(n)), 1, 0, 0, "boundary 4 after the kick");
      $display("boundary %0d after the kick at working edge %0d reads %0d, valid %b", found,
               run_count[n], after_word[n + WordLatency], after_valid[n + WordLatency]);
    end
    expect_true(found == 4, "the run ended before the fourth boundary after the kick");

    // Blank each mean until 1025 quiet clocks precede its boundary
    blank_means = 0;
    valid_means = 0;
    for (int n = last_fire + 1; n + MeanLatency < run_count.size(); n++) begin
      if (run_count[n] % MeanClocks != 0) continue;
      quiet = n - last_fire - 1 < 2047 ? n - last_fire - 1 : 2047;
      if (quiet < MeanQuiet) begin
        expect_mean(n, 0, 0, 0, 1, $sformatf("mean boundary with quiet %0d", quiet));
        blank_means++;
      end else begin
        expect_mean(n, 8 * ring_sum(n), 1, 0, 0, $sformatf("mean boundary with quiet %0d", quiet));
        valid_means++;
      end
      $display("mean boundary at working edge %0d, quiet %0d, reads %0d, valid %b", run_count[n],
               quiet, after_mean[n + MeanLatency], after_mean_valid[n + MeanLatency]);
    end
    expect_true(blank_means > 0 && valid_means > 0,
                $sformatf("%0d blank and %0d valid means after the kick, one of each needed",
                          blank_means, valid_means));
  endtask

  initial begin
    if (!$value$plusargs("stall=%d", stall_at)) stall_at = 2300;
    position = 0.3;
    $display("stalling a ring at a = %0.1f steps per clock after %0d clocks", Advance, stall_at);

    reset_dut(4, johnson($floor(position)));
    run_ring(stall_at);
    stall_once();
    run_ring(Clocks - after_word.size());

    build_expectation();
    check_every_edge();
    check_after_kick();
    finish_report();
  end

endmodule
