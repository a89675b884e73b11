// Word path reference and edge records

localparam int WordClocks = 32;
localparam int MeanClocks = 1024;
localparam int Taps = 94;
localparam int ReleaseLatency = 3;
localparam int WordLatency = 3;
localparam int MeanLatency = 6;
localparam int WordQuiet = 95;
localparam int MeanQuiet = 1025;
localparam longint Reference = 98304;
localparam int ShownMismatches = 10;

int kernel [Taps];
int ring_index = 0;

// Inputs as read 1 ns before each edge
bit     before_reset [$];
int     before_code [$];
bit     before_fire [$];
bit     before_load [$];
longint before_c0 [$];
longint before_c1 [$];
longint before_c2 [$];
longint before_c3 [$];
int     before_index [$];

// Outputs as read 10 ns after each edge
int after_word [$];
bit after_valid [$];
bit after_over [$];
bit after_under [$];
int after_mean [$];
bit after_mean_valid [$];
bit after_mean_over [$];
bit after_mean_under [$];

// Reference readings and the working edge count of each edge, 0 in reset
int expected_word [$];
bit expected_valid [$];
bit expected_over [$];
bit expected_under [$];
int expected_mean [$];
bit expected_mean_valid [$];
bit expected_mean_over [$];
bit expected_mean_under [$];
int run_count [$];

// Codes since the last release, kept here because this Icarus release
// crashes on a queue declared inside an automatic task
int run_codes [$];

// Boundaries seen by the reference, with their values before correction
int boundary_edge [$];
int boundary_d [$];
bit boundary_blank [$];
int mean_edge [$];
int mean_m [$];
bit mean_blank [$];

// Record every edge from the first one on
initial begin
  #(ClockPeriod / 2 - 1);
  forever begin
    before_reset.push_back(rst_n === 1'b1);
    before_code.push_back(int'(dut.code));
    before_fire.push_back(dut.fire === 1'b1);
    before_load.push_back(coef_load === 1'b1);
    before_c0.push_back(longint'(c0));
    before_c1.push_back(longint'(c1));
    before_c2.push_back(longint'(c2));
    before_c3.push_back(longint'(c3));
    before_index.push_back(ring_index);
    @(posedge clk);
    #10;
    after_word.push_back(int'(word));
    after_valid.push_back(word_valid === 1'b1);
    after_over.push_back(over_range === 1'b1);
    after_under.push_back(under_range === 1'b1);
    after_mean.push_back(int'(mean));
    after_mean_valid.push_back(mean_valid === 1'b1);
    after_mean_over.push_back(mean_over_range === 1'b1);
    after_mean_under.push_back(mean_under_range === 1'b1);
    #(ClockPeriod - 11);
  end
end

// Move the ring to a phase index for one clock
task automatic ring_step(input int index);
  clock_with(johnson(index));
  ring_index = index;
endtask

// Build the sinc3 kernel as three 32-clock boxes in a row
task automatic build_kernel();
  int pair [2 * WordClocks - 1];
  int total;
  foreach (pair[k]) pair[k] = 0;
  foreach (kernel[k]) kernel[k] = 0;
  for (int i = 0; i < WordClocks; i++)
    for (int j = 0; j < WordClocks; j++) pair[i + j]++;
  for (int i = 0; i < 2 * WordClocks - 1; i++)
    for (int j = 0; j < WordClocks; j++) kernel[i + j] += pair[i];
  total = 0;
  foreach (kernel[k]) total += kernel[k];
  expect_true(total == 32768 && kernel[0] == 1 && kernel[46] == kernel[47],
              $sformatf("sinc3 kernel sums to %0d", total));
endtask

// Correct a value with a set, before saturation
function automatic longint corrected(input longint value, input longint a0, input longint a1,
                                     input longint a2, input longint a3);
  longint x;
  longint p;
  x = value - Reference;
  p = ((a3 * x) >>> 17) + a2;
  p = ((p * x) >>> 17) + a1;
  p = ((p * x) >>> 17) + a0;
  return (p + 32) >>> 6;
endfunction

// Saturate a corrected value to a word
function automatic int saturated(input longint r);
  if (r < 0) return 0;
  if (r > 65535) return 65535;
  return int'(r);
endfunction

// Whether the word path works at edge n
// reset_n rises on the second edge after rst_n and falls with it.
function automatic bit working(input int n);
  if (n < ReleaseLatency - 1) return 0;
  for (int e = n - ReleaseLatency + 1; e <= n; e++) if (!before_reset[e]) return 0;
  return 1;
endfunction

// Expected readings at every recorded edge
task automatic build_expectation();
  int     run;
  int     quiet;
  int     stall_words;
  bit     pending;
  bit     boundary;
  bit     blank;
  longint shadow [4];
  longint active [4];
  longint d;
  longint m;
  longint r;
  int     word_at;
  int     mean_at;
  int     next_word;
  bit     next_over;
  bit     next_under;
  bit     next_blank;
  int     next_mean;
  bit     next_mean_over;
  bit     next_mean_under;
  bit     next_mean_blank;
  int     out_word;
  bit     out_valid;
  bit     out_over;
  bit     out_under;
  int     out_mean;
  bit     out_mean_valid;
  bit     out_mean_over;
  bit     out_mean_under;

  build_kernel();
  for (int n = 0; n < after_word.size(); n++) begin
    if (!working(n)) begin
      // Clear every register
      run_codes.delete();
      run = 0;
      quiet = 0;
      stall_words = 0;
      pending = 0;
      shadow = '{IdentityOffset, IdentitySlope, 0, 0};
      active = '{IdentityOffset, IdentitySlope, 0, 0};
      word_at = -1;
      mean_at = -1;
      out_word = 0;
      out_valid = 0;
      out_over = 0;
      out_under = 1;
      out_mean = 0;
      out_mean_valid = 0;
      out_mean_over = 0;
      out_mean_under = 1;
    end else begin
      run++;
      run_codes.push_back(before_code[n]);

      // Show a word or a mean corrected since its boundary
      out_valid = 0;
      out_mean_valid = 0;
      if (word_at == n) begin
        out_word = next_blank ? 0 : next_word;
        out_valid = !next_blank;
        out_over = !next_blank && next_over;
        out_under = next_blank || next_under;
      end
      if (mean_at == n) begin
        out_mean = next_mean_blank ? 0 : next_mean;
        out_mean_valid = !next_mean_blank;
        out_mean_over = !next_mean_blank && next_mean_over;
        out_mean_under = next_mean_blank || next_mean_under;
      end

      // Decimate at a boundary with the set that becomes active there
      boundary = run % WordClocks == 0;
      if (boundary) begin
        if (pending) foreach (active[i]) active[i] = shadow[i];
        d = 0;
        for (int k = 0; k < Taps && k < run_codes.size(); k++)
          d += kernel[k] * run_codes[run_codes.size() - 1 - k];
        blank = before_fire[n] || stall_words > 0 || quiet < WordQuiet;
        r = corrected(d, active[0], active[1], active[2], active[3]);
        next_word = saturated(r);
        next_over = r > 65535;
        next_under = r < 0;
        next_blank = blank;
        word_at = n + WordLatency;
        boundary_edge.push_back(n);
        boundary_d.push_back(int'(d));
        boundary_blank.push_back(blank);

        // Sum the last 1024 codes at a mean boundary
        if (run % MeanClocks == 0) begin
          m = 0;
          for (int k = 0; k < MeanClocks; k++) m += run_codes[run_codes.size() - 1 - k];
          m = 32 * m;
          blank = before_fire[n] || stall_words > 0 || quiet < MeanQuiet;
          r = corrected(m, active[0], active[1], active[2], active[3]);
          next_mean = saturated(r);
          next_mean_over = r > 65535;
          next_mean_under = r < 0;
          next_mean_blank = blank;
          mean_at = n + MeanLatency;
          mean_edge.push_back(n);
          mean_m.push_back(int'(m));
          mean_blank.push_back(blank);
        end
      end

      // Take a loaded set into the shadow
      if (before_load[n]) begin
        shadow = '{before_c0[n], before_c1[n], before_c2[n], before_c3[n]};
        pending = 1;
      end else if (boundary) begin
        pending = 0;
      end

      // Count quiet clocks and stalled words
      if (before_fire[n]) stall_words = 3;
      else if (boundary && stall_words > 0) stall_words--;
      if (before_fire[n]) quiet = 0;
      else if (quiet < 2047) quiet++;
    end

    run_count.push_back(run);
    expected_word.push_back(out_word);
    expected_valid.push_back(out_valid);
    expected_over.push_back(out_over);
    expected_under.push_back(out_under);
    expected_mean.push_back(out_mean);
    expected_mean_valid.push_back(out_mean_valid);
    expected_mean_over.push_back(out_mean_over);
    expected_mean_under.push_back(out_mean_under);
  end
endtask

// Compare every edge's eight outputs with the reference
task automatic check_every_edge();
  int shown = 0;
  bit same;
  $display("comparing %0d edges with the reference", after_word.size());
  for (int n = 0; n < after_word.size(); n++) begin
    same = after_word[n] == expected_word[n] && after_valid[n] == expected_valid[n] &&
           after_over[n] == expected_over[n] && after_under[n] == expected_under[n] &&
           after_mean[n] == expected_mean[n] && after_mean_valid[n] == expected_mean_valid[n] &&
           after_mean_over[n] == expected_mean_over[n] &&
           after_mean_under[n] == expected_mean_under[n];
    checks++;
    if (!same) begin
      failures++;
      shown++;
      if (shown <= ShownMismatches)
        $display("FAIL: edge %0d (working edge %0d): word %0d %b%b%b mean %0d %b%b%b, expected word %0d %b%b%b mean %0d %b%b%b",
                 n, run_count[n], after_word[n], after_valid[n], after_over[n], after_under[n],
                 after_mean[n], after_mean_valid[n], after_mean_over[n], after_mean_under[n],
                 expected_word[n], expected_valid[n], expected_over[n], expected_under[n],
                 expected_mean[n], expected_mean_valid[n], expected_mean_over[n],
                 expected_mean_under[n]);
    end
  end
  if (shown > ShownMismatches) $display("%0d more edges differ", shown - ShownMismatches);
endtask

// Edge of working edge w in the first run at or after edge from, or -1
function automatic int edge_of(input int from, input int w);
  bit started = 0;
  for (int n = from; n < run_count.size(); n++) begin
    if (run_count[n] == w) return n;
    if (run_count[n] > 0) started = 1;
    else if (started) return -1;
  end
  return -1;
endfunction

// Ring's own code at edge n, from the phase indices it was given
function automatic int ring_code(input int n);
  if (!working(n - 1) || !working(n - 2)) return 0;
  return ((before_index[n - 1] - before_index[n - 2]) % 8 + 8) % 8;
endfunction

// Sinc3 value at edge n from the ring's own codes since the release
function automatic longint ring_d(input int n);
  longint d = 0;
  for (int k = 0; k < Taps && k < run_count[n]; k++) d += kernel[k] * ring_code(n - k);
  return d;
endfunction

// Sum of the ring's own codes over the 1024 edges up to edge n
function automatic int ring_sum(input int n);
  int total = 0;
  for (int k = 0; k < MeanClocks && k < run_count[n]; k++) total += ring_code(n - k);
  return total;
endfunction

// Identity word of a value, d / 4 rounded half up
function automatic int identity_word(input longint d);
  return int'((d + 2) >>> 2);
endfunction

// Check the word shown 3 edges after boundary edge b
task automatic expect_word(input int b, input int value, input bit valid, input bit over,
                           input bit under, input string what);
  int n = b + WordLatency;
  expect_true(after_word[n] == value && after_valid[n] == valid && after_over[n] == over &&
              after_under[n] == under && !after_valid[n - 1] && !after_valid[n + 1],
              $sformatf("%s: boundary at edge %0d reads %0d valid %b over %b under %b, expected %0d %b %b %b",
                        what, b, after_word[n], after_valid[n], after_over[n], after_under[n],
                        value, valid, over, under));
endtask

// Check the mean shown 6 edges after mean boundary edge b
task automatic expect_mean(input int b, input int value, input bit valid, input bit over,
                           input bit under, input string what);
  int n = b + MeanLatency;
  expect_true(after_mean[n] == value && after_mean_valid[n] == valid &&
              after_mean_over[n] == over && after_mean_under[n] == under &&
              !after_mean_valid[n - 1] && !after_mean_valid[n + 1],
              $sformatf("%s: mean boundary at edge %0d reads %0d valid %b over %b under %b, expected %0d %b %b %b",
                        what, b, after_mean[n], after_mean_valid[n], after_mean_over[n],
                        after_mean_under[n], value, valid, over, under));
endtask
