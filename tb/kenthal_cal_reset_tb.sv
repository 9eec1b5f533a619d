// Reset test of the calibration logic
`timescale 1ns / 1ps

module kenthal_cal_reset_tb;

  localparam integer REPORTED_FAILURES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [13:0] sample_code = 'x;
  logic sample_valid = 1'bx;
  logic sample_request;
  logic freeze = 1'bx;
  logic override = 1'bx;
  logic [7:0] tester = 'x;
  logic [7:0] p1, p2, p3, p4;
  logic [5:0] dac;
  logic cal, bypass, done, updated;

  kenthal_cal dut (
    .clk, .rst_n, .sample_code, .sample_valid, .sample_request, .freeze, .override,
    .tester_p1(tester), .tester_p2(tester), .tester_p3(tester), .tester_p4(tester),
    .p1, .p2, .p3, .p4, .dac, .cal, .bypass, .done, .updated
  );

  always #5 clk = ~clk;

  wire [44:0] outputs = {p1, p2, p3, p4, dac, cal, bypass, done, updated, sample_request};

  integer unknowns = 0;
  integer failures = 0;
  integer cycle = 0;
  integer iterations = 0;
  logic checking = 1'b0;
  logic in_reset = 1'b1;

  function automatic void fail(input string message);
    failures++;
    if (failures <= REPORTED_FAILURES) $display("FAIL at cycle %0d: %s", cycle, message);
  endfunction

  // Count unknown output bits, and the reset values while reset is held
  always @(negedge clk) begin
    cycle++;
    if (updated === 1'b1) iterations++;
    if (checking) begin
      for (int k = 0; k < 45; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknowns++;
      if (in_reset && !(p1 === 8'd128 && p2 === 8'd128 && p3 === 8'd128 && p4 === 8'd128 && cal === 1'b0
                        && bypass === 1'b0 && dac === 6'd63 && done === 1'b0 && updated === 1'b0
                        && sample_request === 1'b0))
        fail($sformatf("reset values: codes %0d,%0d,%0d,%0d cal %b bypass %b dac %0d done %b request %b", p1, p2,
                       p3, p4, cal, bypass, dac, done, sample_request));
    end
  end

  // Digitizer with a plain ramp, so that iterations run before the second reset
  always @(posedge clk)
    if (!in_reset && sample_request && sample_valid !== 1'b1) begin
      sample_valid <= 1'b1;
      sample_code <= 14'(bypass ? 80 * dac - 2520 : 81 * dac - 2600);
    end else begin
      sample_valid <= 1'b0;
      sample_code <= 'x;
    end

  initial begin
    // reset with every other input unknown
    repeat (3) @(negedge clk);
    checking = 1'b1;
    repeat (5) @(negedge clk);
    $display("reset held with unknown inputs: %0d unknown output bits", unknowns);

    // release with the tester pins low and the digitizer's code still unknown
    freeze = 1'b0;
    override = 1'b0;
    @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk);
    in_reset = 1'b0;
    repeat (50000) @(negedge clk);
    if (iterations < 2) fail($sformatf("%0d iterations after reset", iterations));
    $display("after release and %0d iterations: %0d unknown output bits", iterations, unknowns);

    // reset again in the y phase of an iteration
    wait (cal === 1'b1 && bypass === 1'b0);
    repeat (500) @(negedge clk);
    #2 rst_n = 1'b0;
    in_reset = 1'b1;
    repeat (5) @(negedge clk);
    @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk);
    in_reset = 1'b0;
    repeat (300) @(negedge clk);
    $display("after a second reset in the y phase: %0d unknown output bits", unknowns);

    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
