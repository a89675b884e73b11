// Test-mode testbench around the model

`timescale 1ns / 1ps

module tb_test_mode;

  `include "ring_model.svh"

  // Datasheet latencies in clocks
  // A pin that changes between edges k and k+1 acts at edge k + 3, a frame's
  // MSB comes 3 edges after its window's last sampling edge, and the logic
  // works again 3 edges after rst_n rises.
  localparam int EntryLatency = 3;
  localparam int ExitLatency = 3;
  localparam int FrameLatency = 3;
  localparam int ReleaseLatency = 3;
  localparam int WindowClocks = 4096;
  localparam int FrameBits = 16;
  localparam int ShownFailures = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [3:0] q = 4'b0000;
  logic       kick;
  logic [2:0] dout;

  logic [15:0] word;
  logic        word_valid;
  logic        over_range;
  logic        under_range;
  logic [15:0] mean;
  logic        mean_valid;
  logic        mean_over_range;
  logic        mean_under_range;

  logic [3:0] q_rows [$];
  int         code_rows [$];
  logic       test_rows [$];
  logic       reset_rows [$];
  logic [2:0] outputs [$];
  logic [2:0] expected [$];
  bit         testing [$];

  // Hold the identity set, which reset also loads
  vco_adc_logic dut (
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
    .word            (word),
    .word_valid      (word_valid),
    .over_range      (over_range),
    .under_range     (under_range),
    .mean            (mean),
    .mean_valid      (mean_valid),
    .mean_over_range (mean_over_range),
    .mean_under_range(mean_under_range)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // Count a failed check and show the first few
  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= ShownFailures) $display("FAIL: %s", message);
    end
  endtask

  // Read one row a clock: q[3:0], the model's code, test, rst_n
  task automatic read_stimulus(input string path);
    int    fd;
    int    found;
    int    line;
    string header;
    logic [3:0] q_value;
    int    code_value;
    logic  test_value;
    logic  reset_value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the stimulus %s", path);
    found = $fgets(header, fd);
    line = 1;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%b %d %b %b\n", q_value, code_value, test_value, reset_value);
      line++;
      if (found == -1) break;
      // Test each value apart, because this Icarus release reports a known
      // concatenation as unknown
      if (found != 4 || $isunknown(q_value) || $isunknown(test_value) ||
          $isunknown(reset_value) || code_value < 0 || code_value > 7)
        $fatal(1, "%s line %0d: unreadable row", path, line);
      q_rows.push_back(q_value);
      code_rows.push_back(code_value);
      test_rows.push_back(test_value);
      reset_rows.push_back(reset_value);
    end
    $fclose(fd);
    if (q_rows.size() < ReleaseLatency + 1 || reset_rows[0] !== 1'b0)
      $fatal(1, "%s: the stimulus must start in reset", path);
  endtask

  // Whether the flops run at edge e
  function automatic bit working(input int e);
    if (e < ReleaseLatency) return 0;
    for (int r = e - ReleaseLatency; r < e; r++) if (!reset_rows[r]) return 0;
    return 1;
  endfunction

  // Whether dout is held at zero when it is read after edge e
  // A row's rst_n is applied before the read of its own edge, and a low
  // rst_n clears dout at once.
  function automatic bit cleared(input int e);
    return !working(e) || !reset_rows[e];
  endfunction

  // Code that normal mode puts on dout at edge e
  // The first code after reset is zero.
  function automatic int code_at(input int e);
    if (!working(e) || !working(e - 1) || !working(e - 2)) return 0;
    return code_rows[e - Latency];
  endfunction

  // Sum of the model's codes over one window of samples
  function automatic int window_sum(input int first);
    int total = 0;
    for (int n = first; n < first + WindowClocks; n++) total += code_rows[n];
    return total;
  endfunction

  // Expected dout at every edge
  task automatic build_expectation();
    int start;
    int position;
    int window;
    int bit_index;
    int frame_value;
    bit mode;

    start = -1;
    for (int e = 0; e < q_rows.size(); e++) begin
      // Follow the synchronized test pin, which restarts after reset
      mode = 0;
      if (e >= ReleaseLatency + 2 && !cleared(e) && working(e - 1) && working(e - 2)) begin
        if (start >= 0) mode = test_rows[e - ExitLatency];
        else mode = test_rows[e - EntryLatency];
      end
      testing.push_back(mode);

      if (cleared(e)) begin
        expected.push_back(3'd0);
        start = -1;
      end else if (!mode) begin
        expected.push_back(3'(code_at(e)));
        start = -1;
      end else begin
        if (start < 0) start = e;

        // Place frame bits after each whole window
        position = e - start - (FrameLatency - Latency - 1);
        window = position / WindowClocks;
        bit_index = position % WindowClocks;
        if (position >= WindowClocks && bit_index < FrameBits) begin
          frame_value = window_sum(start - Latency + (window - 1) * WindowClocks);
          expected.push_back({1'b0, 1'b1, 1'(frame_value >> (FrameBits - 1 - bit_index))});
        end else begin
          expected.push_back(3'd0);
        end
      end
    end
  endtask

  // Drive each row 3 ns after its edge and read dout 10 ns after it
  task automatic run_rows();
    for (int n = 0; n < q_rows.size(); n++) begin
      @(posedge clk);
      #(SamplerDelay);
      q = q_rows[n];
      test = test_rows[n];
      rst_n = reset_rows[n];
      #(10.0 - SamplerDelay);
      outputs.push_back(dout);
    end
  endtask

  // Compare every edge
  task automatic check_edges();
    string kind;
    logic [2:0] wanted;
    for (int e = 0; e < outputs.size(); e++) begin
      wanted = expected[e];
      if (cleared(e)) kind = "reset";
      else if (!testing[e]) kind = "normal code";
      else if (wanted[1]) kind = "frame bit";
      else kind = "test mode";
      check(outputs[e] === expected[e],
            $sformatf("edge %0d: dout %b, expected %b (%s)", e, outputs[e], expected[e], kind));
    end
  endtask

  // Report each test session, its latencies and its frames
  task automatic check_sessions();
    int start;
    int stop;
    int first;
    int frame;
    int read;
    int sum;
    int pin;
    logic [2:0] observed;

    start = -1;
    frame = 0;
    for (int e = 0; e <= outputs.size(); e++) begin
      if (e < outputs.size() && testing[e]) begin
        if (start < 0) start = e;
        continue;
      end
      if (start < 0) continue;
      stop = e - 1;
      $display("test mode from edge %0d to edge %0d", start, stop);

      // Check that the stimulus can show the entry and exit latencies
      pin = start - EntryLatency;
      if (test_rows[pin] && (pin == 0 || !test_rows[pin - 1]))
        check(code_at(start) != 0,
              $sformatf("edge %0d: a zero code hides the entry latency", start));
      if (e < outputs.size() && !cleared(e)) begin
        check(code_at(e) != 0, $sformatf("edge %0d: a zero code hides the exit latency", e));
        $display("test fell in clock %0d, normal codes from edge %0d", e - ExitLatency, e);
      end else if (e < outputs.size()) begin
        $display("reset after edge %0d", stop);
      end

      // Read every whole frame as the tester does
      first = start - Latency;
      while (first + WindowClocks - 1 + FrameLatency + FrameBits - 1 <= stop) begin
        read = 0;
        for (int b = 0; b < FrameBits; b++) begin
          observed = outputs[first + WindowClocks - 1 + FrameLatency + b];
          read = (read << 1) | (observed[0] === 1'b1);
        end
        sum = window_sum(first);
        check(read == sum, $sformatf("frame %0d read %0d, expected %0d", frame, read, sum));
        $display("frame %0d: samples %0d to %0d, read %0d, expected %0d",
                 frame, first, first + WindowClocks - 1, read, sum);
        frame++;
        first += WindowClocks;
      end
      start = -1;
    end
    if (failures > ShownFailures) $display("%0d more failures not shown", failures - ShownFailures);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");

    $display("reading %s", path);
    read_stimulus(path);
    build_expectation();

    $display("running %0d clocks", q_rows.size());
    run_rows();

    check_edges();
    check_sessions();
    finish_report();
  end

endmodule
