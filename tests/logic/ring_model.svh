// Ring and checker helpers

localparam real ClockPeriod = 50.0;
localparam real SamplerDelay = 3.0;
localparam int Latency = 2;

int checks = 0;
int failures = 0;

initial $timeformat(-9, 1, " ns", 0);

// Encode a phase index as q[3:0], stage 1 in q[0]
function automatic logic [3:0] johnson(input int index);
  logic [3:0] q;
  int wrapped;
  wrapped = ((index % 8) + 8) % 8;
  for (int k = 0; k < 4; k++) q[k] = (((wrapped - k - 1) % 8 + 8) % 8) < 4;
  return q;
endfunction

// Turn a code written stage 1 first into q[3:0]
function automatic logic [3:0] written(input logic [3:0] code);
  return {code[0], code[1], code[2], code[3]};
endfunction

// Record one check
task automatic expect_true(input bit condition, input string message);
  checks++;
  if (!condition) begin
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  end
endtask

// Print the totals
// They are kept out of the "name = number" form, which the sign-off benches
// read as figures. A failed check ends the run with an error status.
task automatic finish_report();
  $display("checks: %0d", checks);
  $display("failed checks: %0d", failures);
  $display("DONE");
  if (failures != 0) $fatal(1, "%0d failed checks", failures);
  $finish;
endtask
