// Reset testbench

`timescale 1ns / 1ps

module tb_reset;

  `include "ring_model.svh"
  `include "top_harness.svh"

  // Edges after a release at which kick falls and dout may first be non-zero
  localparam int KickEdges = 2;
  localparam int CodeEdges = 5;
  localparam int FrameClocks = 4200;

  int unknowns = 0;
  int since_release = 0;
  logic test_level;
  real position;

  // Count rising edges since rst_n last rose
  always @(negedge rst_n) since_release = 0;
  always @(posedge clk) if (rst_n === 1'b1) since_release++;

  // Watch kick and dout from time zero
  // Both are read every nanosecond, a quarter nanosecond off the stimulus,
  // so that an unknown or a late clear shows even between clock edges.
  initial begin
    #0.25;
    forever begin
      check_outputs();
      #1;
    end
  end

  // Check both outputs against the reset's own timing
  // kick is high while rst_n is low and up to the second edge after it rises,
  // and dout is low up to the fifth edge, when the first code after reset
  // can show.
  task automatic check_outputs();
    bit in_reset;
    checks++;

    // Test each port apart, because this Icarus release reports a known
    // concatenation as unknown
    if ($isunknown(kick) || $isunknown(dout)) begin
      unknowns++;
      failures++;
      if (unknowns <= 10) $display("FAIL at %0t: unknown output %b %b", $time, kick, dout);
      return;
    end
    in_reset = rst_n !== 1'b1;
    expect_true(kick === (in_reset || since_release < KickEdges),
                $sformatf("kick %b, rst_n %b, %0d edges after release", kick, rst_n,
                          since_release));
    if (in_reset || since_release < CodeEdges)
      expect_true(dout === 3'd0,
                  $sformatf("dout %b, rst_n %b, %0d edges after release", dout, rst_n,
                            since_release));
  endtask

  // Run the ring for some clocks
  task automatic run_ring(input int clocks);
    repeat (clocks) begin
      position += 3.3;
      clock_with(johnson($floor(position)));
    end
  endtask

  // Run the ring until a frame is on dout, then into its middle
  task automatic run_into_frame();
    int clocks = 0;
    while (dout[1] !== 1'b1 && clocks < FrameClocks) begin
      run_ring(1);
      clocks++;
    end
    $display("frame on dout after %0d clocks", clocks);
    run_ring(8);
  endtask

  // Assert reset between edges while dout is not zero
  task automatic reset_busy_output(input string when);
    #(ClockPeriod / 4);
    expect_true(dout !== 3'd0, {"dout is already zero ", when, ", so its clear cannot show"});
    rst_n = 1'b0;
    #0.5;
    expect_true(kick === 1'b1 && dout === 3'd0,
                $sformatf("kick %b, dout %b just after rst_n fell %s", kick, dout, when));
  endtask

  // Release reset between edges and count edges until kick falls
  task automatic release_reset();
    int edges;
    #(ClockPeriod / 4) rst_n = 1'b1;
    edges = 0;
    while (kick === 1'b1 && edges < 10) begin
      run_ring(1);
      edges++;
    end
    expect_true(edges == KickEdges,
                $sformatf("kick fell %0d edges after release, expected %0d", edges, KickEdges));
  endtask

  initial begin
    if (!$value$plusargs("test=%b", test_level)) test_level = 1'b0;
    test = test_level;
    position = 0.4;
    $display("reset test with test = %b", test_level);

    // Start in reset, as a co-simulation does, and run a few edges
    #(ClockPeriod * 1.3);
    for (int n = 0; n < 3; n++) clock_with(johnson(0));
    release_reset();

    // Reach a non-zero dout, a code or a frame bit
    if (test_level) run_into_frame();
    else run_ring(20);

    // Assert reset with a busy dout and hold it with the ring running
    $display("reset %s", test_level ? "inside a frame" : "in normal mode");
    reset_busy_output("with the ring running");
    run_ring(6);
    release_reset();

    // Pulse reset between two edges, so that only the asynchronous clear of
    // the registers can keep dout low after the pin rises
    if (test_level) run_into_frame();
    else run_ring(20);
    $display("reset pulse between edges");
    reset_busy_output("for a pulse");
    #(ClockPeriod / 4) rst_n = 1'b1;
    #0.5;
    expect_true(dout === 3'd0, $sformatf("dout %b after a reset pulse ended", dout));

    // Run the ring after reset
    run_ring(200);

    $display("unknowns = %0d", unknowns);
    finish_report();
  end

endmodule
