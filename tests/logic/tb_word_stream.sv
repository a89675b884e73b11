// Word path stream runner

`timescale 1ns / 1ps

module tb_word_stream;

  `include "ring_model.svh"

  localparam longint Largest = 134217727;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               test = 1'b0;
  logic [3:0]         q = 4'b0000;
  logic               kick;
  logic [2:0]         dout;
  logic signed [27:0] c0 = 28'sd1572864;
  logic signed [27:0] c1 = 28'sd2097152;
  logic signed [27:0] c2 = 28'sd0;
  logic signed [27:0] c3 = 28'sd0;
  logic               coef_load = 1'b0;
  logic [15:0]        word;
  logic               word_valid;
  logic               over_range;
  logic               under_range;
  logic [15:0]        mean;
  logic               mean_valid;
  logic               mean_over_range;
  logic               mean_under_range;

  logic [3:0]         q_rows [$];
  logic               test_rows [$];
  logic               reset_rows [$];
  logic               load_rows [$];
  longint             c0_rows [$];
  longint             c1_rows [$];
  longint             c2_rows [$];
  longint             c3_rows [$];

  vco_adc_logic dut (
    .clk             (clk),
    .rst_n           (rst_n),
    .test            (test),
    .q               (q),
    .kick            (kick),
    .dout            (dout),
    .c0              (c0),
    .c1              (c1),
    .c2              (c2),
    .c3              (c3),
    .coef_load       (coef_load),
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

  // Assert reset 1 ns in, so that every register is cleared before edge 0
  // A pin that is low from time zero gives the simulator no falling edge.
  initial #1 rst_n = 1'b0;

  // Whether a field is one binary digit
  function automatic bit is_bit(input string field);
    return field == "0" || field == "1";
  endfunction

  // Read one row a clock: q[3:0], test, rst_n, coef_load, c0..c3
  // Each row is read as a whole line, so that a short or long row cannot
  // borrow fields from the next one.
  task automatic read_stimulus(input string path);
    int         fd;
    int         found;
    int         line;
    string      text;
    string      q_field;
    string      test_field;
    string      reset_field;
    string      load_field;
    string      extra;
    logic [3:0] q_value;
    longint     a0;
    longint     a1;
    longint     a2;
    longint     a3;
    bit         readable;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the stimulus %s", path);
    if ($fgets(text, fd) == 0) $fatal(1, "%s: no header line", path);
    line = 1;
    while ($fgets(text, fd) != 0) begin
      line++;
      found = $sscanf(text, "%s %s %s %s %d %d %d %d %s", q_field, test_field, reset_field,
                      load_field, a0, a1, a2, a3, extra);
      readable = found == 8 && q_field.len() == 4 && is_bit(test_field) &&
                 is_bit(reset_field) && is_bit(load_field);
      for (int k = 0; k < q_field.len(); k++)
        if (q_field[k] != "0" && q_field[k] != "1") readable = 0;
      if (a0 < -Largest - 1 || a0 > Largest || a1 < -Largest - 1 || a1 > Largest ||
          a2 < -Largest - 1 || a2 > Largest || a3 < -Largest - 1 || a3 > Largest)
        readable = 0;
      if (!readable) $fatal(1, "%s line %0d: unreadable row", path, line);
      found = $sscanf(q_field, "%b", q_value);
      q_rows.push_back(q_value);
      test_rows.push_back(test_field == "1");
      reset_rows.push_back(reset_field == "1");
      load_rows.push_back(load_field == "1");
      c0_rows.push_back(a0);
      c1_rows.push_back(a1);
      c2_rows.push_back(a2);
      c3_rows.push_back(a3);
    end
    $fclose(fd);
    if (q_rows.size() == 0) $fatal(1, "%s: no rows", path);
  endtask

  // Apply each row 3 ns after its edge and print one line per edge
  // Inputs and internal signals are read 1 ns before the edge, the outputs
  // 10 ns after it.
  task automatic run_rows();
    logic               reset_before;
    logic [2:0]         code_before;
    logic               fire_before;
    logic               load_before;
    logic signed [27:0] a0;
    logic signed [27:0] a1;
    logic signed [27:0] a2;
    logic signed [27:0] a3;

    #(ClockPeriod / 2 - 1);
    $display("edges");
    for (int n = 0; n < q_rows.size(); n++) begin
      reset_before = dut.reset_n;
      code_before = dut.code;
      fire_before = dut.fire;
      load_before = coef_load;
      a0 = c0;
      a1 = c1;
      a2 = c2;
      a3 = c3;
      @(posedge clk);
      #(SamplerDelay);
      q = q_rows[n];
      test = test_rows[n];
      rst_n = reset_rows[n];
      coef_load = load_rows[n];
      c0 = 28'(c0_rows[n]);
      c1 = 28'(c1_rows[n]);
      c2 = 28'(c2_rows[n]);
      c3 = 28'(c3_rows[n]);
      #(10.0 - SamplerDelay);
      $display("e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
               n, reset_before, dut.reset_n, code_before, fire_before, load_before, a0, a1, a2,
               a3, word, word_valid, over_range, under_range, mean, mean_valid, mean_over_range,
               mean_under_range, dout);
      #(ClockPeriod - 11.0);
    end
    $display("edges: %0d", q_rows.size());
  endtask

  initial begin
    string path;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
    read_stimulus(path);
    run_rows();
    $display("DONE");
    $finish;
  end

endmodule
