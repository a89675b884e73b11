// Stall watchdog testbench

`timescale 1ns / 1ps

module tb_watchdog;

  `include "ring_model.svh"
  `include "top_harness.svh"

  localparam int Window = 16;
  localparam int Pulse = 4;

  string mode;
  real   advance;
  int    noisy_bit;
  int    seed;

  // Start the ring after reset
  task automatic start_ring(output real position);
    position = 0.3;
    reset_dut(4, johnson(0));
    for (int n = 0; n < 40; n++) begin
      position += 3.3;
      clock_with(johnson($floor(position)));
    end
    clear_records();
  endtask

  // Stall the ring and check every clock's kick
  // The stalled code lies 4 steps from the last running one, so every bit
  // changes at the first stalled sample. kick is then high from the 17th
  // recorded clock, after 16 clocks without a change, for exactly 4 clocks,
  // and again after each further 16.
  task automatic check_stall(input logic [3:0] code, input bit noisy);
    logic [3:0] sample;
    int first;
    int width;
    bit wanted;

    for (int n = 0; n < 60; n++) begin
      sample = code;
      if (noisy && n > 0) sample[noisy_bit] = $urandom(seed) & 1;
      seed = seed + 1;
      clock_with(sample);
    end

    // Compare each clock with the watchdog's period of 16 quiet and 4 kicking
    foreach (kicks[n]) begin
      wanted = n > Window && (n - Window - 1) % (Window + Pulse) < Pulse;
      expect_true(kicks[n] === wanted,
                  $sformatf("clock %0d after the stall: kick %b, expected %b", n, kicks[n], wanted));
    end

    // Report the first kick
    first = -1;
    width = 0;
    foreach (kicks[n]) begin
      if (kicks[n] && first < 0) first = n;
      if (first >= 0 && kicks[n] && n == first + width) width++;
    end
    $display("kick %0d clocks after the last change, %0d clocks long", first, width);
  endtask

  // Run the ring at a steady advance and expect no kick
  task automatic check_running(input real advance);
    real position;
    int index [$];
    int total;
    int code;

    position = 0.3;
    reset_dut(4, johnson(0));
    repeat (8) begin
      position += advance;
      clock_with(johnson($floor(position)));
    end
    clear_records();
    for (int n = 0; n < 4000; n++) begin
      position += advance;
      index.push_back($floor(position));
      clock_with(johnson($floor(position)));
    end

    // Check no kick, each code, and the sum against the ring's advance
    total = 0;
    foreach (kicks[n]) expect_true(!kicks[n], $sformatf("kick at clock %0d, a = %0.2f", n, advance));
    for (int m = 1; m + Latency < codes.size(); m++) begin
      code = interval_code(m);
      total += code;
      expect_true(code == $floor(advance) || code == $ceil(advance),
                  $sformatf("code %0d at a = %0.2f", code, advance));
    end
    expect_true(total == index[codes.size() - Latency - 1] - index[0],
                $sformatf("codes sum to %0d at a = %0.2f, the ring advanced %0d", total, advance,
                          index[codes.size() - Latency - 1] - index[0]));
  endtask

  initial begin
    real position;
    if (!$value$plusargs("mode=%s", mode)) mode = "stall";
    if (!$value$plusargs("bit=%d", noisy_bit)) noisy_bit = 0;
    if (!$value$plusargs("advance=%f", advance)) advance = 0.5;
    seed = 5;

    if (mode == "stall") begin
      $display("stalling the ring");
      start_ring(position);
      check_stall(johnson($floor(position) + 4), 1'b0);
    end else if (mode == "noisy") begin
      $display("latching the ring with sampler bit %0d toggling at random", noisy_bit);
      start_ring(position);
      check_stall(johnson($floor(position) + 4), 1'b1);
    end else if (mode == "running") begin
      $display("running the ring at a = %0.2f steps per clock", advance);
      check_running(advance);
    end else begin
      expect_true(1'b0, {"unknown mode ", mode});
    end

    finish_report();
  end

endmodule
