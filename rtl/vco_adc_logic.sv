// VCO ADC logic

`timescale 1ns / 1ps

module vco_adc_logic (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               test,
  input  logic [3:0]         q,
  output logic               kick,
  output logic [2:0]         dout,
  input  logic signed [27:0] c0,
  input  logic signed [27:0] c1,
  input  logic signed [27:0] c2,
  input  logic signed [27:0] c3,
  input  logic               coef_load,
  output logic [15:0]        word,
  output logic               word_valid,
  output logic               over_range,
  output logic               under_range,
  output logic [15:0]        mean,
  output logic               mean_valid,
  output logic               mean_over_range,
  output logic               mean_under_range
);

  logic       reset_n;
  logic       test_sync;
  logic [3:0] q_held;
  logic       q_valid;
  logic [2:0] phase;
  logic [2:0] phase_last;
  logic       phase_valid;
  logic [2:0] code;
  logic       serial;
  logic       frame;
  logic       fire;
  logic [2:0] dout_held;

  logic               boundary;
  logic               mean_boundary;
  logic [17:0]        decimated;
  logic [17:0]        summed;
  logic               start;
  logic               mean_turn;
  logic signed [27:0] active0;
  logic signed [27:0] active1;
  logic signed [27:0] active2;
  logic signed [27:0] active3;
  logic               done;
  logic [15:0]        result;
  logic               over;
  logic               under;

  // Test window and frame
  // A test pin that changes between edges k and k+1 takes effect on dout at
  // edge k+3. The first window starts with the code of sample k+1, the one
  // that edge would have put on dout, and a frame's MSB is on dout 3 edges
  // after its window's last sampling edge.
  localparam int unsigned WindowClocks = 4096;
  localparam int unsigned FrameBits    = 16;

  // Synchronize reset release and the test pin
  // Reset asserts at once and releases on the second clock edge.
  bit_synchronizer u_reset (
    .clk    (clk),
    .reset_n(rst_n),
    .d      (1'b1),
    .q      (reset_n)
  );

  bit_synchronizer u_test (
    .clk    (clk),
    .reset_n(reset_n),
    .d      (test),
    .q      (test_sync)
  );

  // Capture the samplers on the edge after they decide
  // Each sampler evaluates on its own delayed and buffered clock, and its
  // NOR latch holds q from one decision to the next. On the drawn core q
  // settles 4.9 to 16.2 ns after the clock pin, so the next edge sees a
  // stable code.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      q_held  <= '0;
      q_valid <= 1'b0;
    end else begin
      q_held  <= q;
      q_valid <= 1'b1;
    end
  end

  // Decode the phase index
  johnson_decoder u_decoder (
    .q    (q_held),
    .phase(phase)
  );

  // Difference successive phases modulo 8
  // The first code after reset is zero, because there is no earlier phase to
  // take the difference from.
  assign code = phase_valid ? phase - phase_last : 3'd0;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase_last  <= '0;
      phase_valid <= 1'b0;
    end else begin
      phase_last  <= phase;
      phase_valid <= q_valid;
    end
  end

  // Sum the codes over test windows and shift each sum out
  test_window #(
    .Window(WindowClocks),
    .Width (FrameBits)
  ) u_window (
    .clk    (clk),
    .reset_n(reset_n),
    .enable (test_sync),
    .code   (code),
    .serial (serial),
    .frame  (frame)
  );

  // Register the code, or the frame in test mode
  // In test mode dout[2] stays low, and dout[1:0] are low between frames.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) dout_held <= '0;
    else if (test_sync) dout_held <= {1'b0, frame, serial};
    else dout_held <= code;
  end

  // Hold dout low while rst_n is low
  // The register clears through the reset synchronizer, but a pin that is
  // low from time zero gives the simulators no falling edge, so the register
  // stays unknown until the first clock. The pin therefore also gates dout,
  // as it drives kick below.
  assign dout = rst_n ? dout_held : '0;

  // Restart a stalled ring
  stall_watchdog u_watchdog (
    .clk    (clk),
    .reset_n(reset_n),
    .changed(q ^ q_held),
    .fire   (fire)
  );

  // Kick the ring during reset and while the watchdog fires
  // rst_n also drives kick directly. A pin that is low from time zero gives
  // the simulators no falling edge, so the flops stay unknown until the first
  // clock, while kick must already be high.
  assign kick = fire | ~reset_n | ~rst_n;

  // Count slots and words, blank after kicks and hold the coefficients
  word_control u_control (
    .clk             (clk),
    .reset_n         (reset_n),
    .fire            (fire),
    .coef_load       (coef_load),
    .c0              (c0),
    .c1              (c1),
    .c2              (c2),
    .c3              (c3),
    .done            (done),
    .result          (result),
    .over            (over),
    .under           (under),
    .boundary        (boundary),
    .mean_boundary   (mean_boundary),
    .start           (start),
    .mean_turn       (mean_turn),
    .active0         (active0),
    .active1         (active1),
    .active2         (active2),
    .active3         (active3),
    .word            (word),
    .word_valid      (word_valid),
    .over_range      (over_range),
    .under_range     (under_range),
    .mean            (mean),
    .mean_valid      (mean_valid),
    .mean_over_range (mean_over_range),
    .mean_under_range(mean_under_range)
  );

  // Decimate the codes by 32
  sinc3_decimator u_decimator (
    .clk     (clk),
    .reset_n (reset_n),
    .code    (code),
    .boundary(boundary),
    .value   (decimated)
  );

  // Sum the codes over 1024 clocks
  code_sum u_sum (
    .clk     (clk),
    .reset_n (reset_n),
    .code    (code),
    .boundary(mean_boundary),
    .value   (summed)
  );

  // Correct the word, then the mean, through one multiplier
  cubic_corrector u_corrector (
    .clk    (clk),
    .reset_n(reset_n),
    .start  (start),
    .value  (mean_turn ? summed : decimated),
    .c0     (active0),
    .c1     (active1),
    .c2     (active2),
    .c3     (active3),
    .done   (done),
    .result (result),
    .over   (over),
    .under  (under)
  );

endmodule
