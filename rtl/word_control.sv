// Word path control

`timescale 1ns / 1ps

module word_control (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               fire,
  input  logic               coef_load,
  input  logic signed [27:0] c0,
  input  logic signed [27:0] c1,
  input  logic signed [27:0] c2,
  input  logic signed [27:0] c3,
  input  logic               done,
  input  logic [15:0]        result,
  input  logic               over,
  input  logic               under,
  output logic               boundary,
  output logic               mean_boundary,
  output logic               start,
  output logic               mean_turn,
  output logic signed [27:0] active0,
  output logic signed [27:0] active1,
  output logic signed [27:0] active2,
  output logic signed [27:0] active3,
  output logic [15:0]        word,
  output logic               word_valid,
  output logic               over_range,
  output logic               under_range,
  output logic [15:0]        mean,
  output logic               mean_valid,
  output logic               mean_over_range,
  output logic               mean_under_range
);

  // Reset to the identity set, which gives d / 4 rounded half up
  // c0 is 24,576 and c1 is 32,768 word LSBs, each with 6 fractional bits.
  localparam logic signed [27:0] Offset = 28'sd1572864;
  localparam logic signed [27:0] Slope  = 28'sd2097152;

  // Quiet clocks that the kernel and the 1024-clock sum need after a kick
  localparam logic [10:0] WordQuiet = 11'd95;
  localparam logic [10:0] MeanQuiet = 11'd1025;

  logic [4:0]         slot;
  logic [4:0]         word_count;
  logic [10:0]        quiet;
  logic [1:0]         stall_words;
  logic               blank_word;
  logic               blank_mean;
  logic               mean_due;
  logic               pending;
  logic signed [27:0] shadow0;
  logic signed [27:0] shadow1;
  logic signed [27:0] shadow2;
  logic signed [27:0] shadow3;
  logic               word_done;
  logic               mean_done;

  assign boundary      = slot == 5'd31;
  assign mean_boundary = boundary && word_count == 5'd31;

  // Count clocks, words and quiet clocks
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      slot        <= '0;
      word_count  <= '0;
      quiet       <= '0;
      stall_words <= '0;
    end else begin
      slot <= slot + 1'b1;
      if (boundary) word_count <= word_count + 1'b1;
      if (fire) quiet <= '0;
      else if (quiet != '1) quiet <= quiet + 1'b1;
      if (fire) stall_words <= 2'd3;
      else if (boundary && stall_words != 0) stall_words <= stall_words - 1'b1;
    end
  end

  // Hold the blanking of each word and mean from its boundary
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      blank_word <= 1'b1;
      blank_mean <= 1'b1;
    end else if (boundary) begin
      blank_word <= fire || stall_words != 0 || quiet < WordQuiet;
      blank_mean <= fire || stall_words != 0 || quiet < MeanQuiet;
    end
  end

  // Take a new set at any clock and use it from the next boundary
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pending <= 1'b0;
      shadow0 <= Offset;
      shadow1 <= Slope;
      shadow2 <= '0;
      shadow3 <= '0;
      active0 <= Offset;
      active1 <= Slope;
      active2 <= '0;
      active3 <= '0;
    end else begin
      if (boundary && pending) begin
        active0 <= shadow0;
        active1 <= shadow1;
        active2 <= shadow2;
        active3 <= shadow3;
      end
      if (coef_load) begin
        shadow0 <= c0;
        shadow1 <= c1;
        shadow2 <= c2;
        shadow3 <= c3;
      end
      pending <= coef_load || (pending && !boundary);
    end
  end

  // Correct the word after each boundary, then the mean after a mean boundary
  // The mean starts on the clock after the word's last step, so the two
  // never need the multiplier at once.
  assign word_done = done && !mean_turn;
  assign mean_done = done && mean_turn;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start     <= 1'b0;
      mean_due  <= 1'b0;
      mean_turn <= 1'b0;
    end else begin
      start <= boundary || (word_done && mean_due);
      if (boundary) mean_due <= mean_boundary;
      else if (word_done) mean_due <= 1'b0;
      if (word_done && mean_due) mean_turn <= 1'b1;
      else if (mean_done) mean_turn <= 1'b0;
    end
  end

  // Register the word and its flags, or a blank reading
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word        <= '0;
      word_valid  <= 1'b0;
      over_range  <= 1'b0;
      under_range <= 1'b1;
    end else if (word_done) begin
      word        <= blank_word ? '0 : result;
      word_valid  <= !blank_word;
      over_range  <= !blank_word && over;
      under_range <= blank_word || under;
    end else begin
      word_valid <= 1'b0;
    end
  end

  // Register the mean the same way
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mean             <= '0;
      mean_valid       <= 1'b0;
      mean_over_range  <= 1'b0;
      mean_under_range <= 1'b1;
    end else if (mean_done) begin
      mean             <= blank_mean ? '0 : result;
      mean_valid       <= !blank_mean;
      mean_over_range  <= !blank_mean && over;
      mean_under_range <= blank_mean || under;
    end else begin
      mean_valid <= 1'b0;
    end
  end

endmodule
