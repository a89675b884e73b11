// Logic top harness

logic       clk = 1'b0;
logic       rst_n = 1'b0;
logic       test = 1'b0;
logic [3:0] q = 4'b0000;
logic       kick;
logic [2:0] dout;

// Coefficients, reset to the identity set
localparam logic signed [27:0] IdentityOffset = 28'sd1572864;
localparam logic signed [27:0] IdentitySlope  = 28'sd2097152;

logic signed [27:0] c0 = IdentityOffset;
logic signed [27:0] c1 = IdentitySlope;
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

logic [3:0] sampled [$];
logic [2:0] codes [$];
logic       kicks [$];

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

// Run one clock: the samplers answer after their delay, then read the outputs
task automatic clock_with(input logic [3:0] code);
  @(posedge clk);
  #(SamplerDelay) q = code;
  #(10.0 - SamplerDelay);
  sampled.push_back(code);
  codes.push_back(dout);
  kicks.push_back(kick);
endtask

// Forget what earlier runs recorded
task automatic clear_records();
  sampled.delete();
  codes.delete();
  kicks.delete();
endtask

// Hold reset for some clocks and release it between edges
task automatic reset_dut(input int cycles, input logic [3:0] code);
  #(ClockPeriod / 4) rst_n = 1'b0;
  repeat (cycles) clock_with(code);
  #(ClockPeriod / 4) rst_n = 1'b1;
endtask

// Code of the clock interval that ends at sample m
function automatic int interval_code(input int m);
  return codes[m + Latency];
endfunction
