// Calibration logic in the transistor channel, with a successive-approximation bench digitizer

`timescale 1ps/1ps

module kenthal_cosim (
  input  logic        rst_n,
  input  logic        above,
  output logic [13:0] trial,
  output logic [7:0]  p1_change,
  output logic [7:0]  p2_change,
  output logic [7:0]  p3_change,
  output logic [7:0]  p4_change,
  output logic [5:0]  dac_change,
  output logic        cal,
  output logic        bypass,
  output logic        done
);

  localparam integer HALF_PERIOD = 5000;
  localparam integer BITS = 14;

  logic clk = 1'b0;
  logic sample_request;
  logic sample_valid = 1'b0;
  logic updated;
  logic converting = 1'b0;
  logic [BITS-1:0] result = '0;
  logic [BITS-1:0] pending_bit = '0;
  logic signed [BITS-1:0] code;
  logic [7:0] p1, p2, p3, p4;
  logic [5:0] dac;

  // Run the 100 MHz clock inside the logic, so that its edges add no analog time points
  always #HALF_PERIOD clk = ~clk;

  // Present each output as its difference from the reset state, because ngspice reads the outputs as 0
  // before the first event, and the channel's operating point must be the one of reset
  assign p1_change = p1 ^ 8'h80;
  assign p2_change = p2 ^ 8'h80;
  assign p3_change = p3 ^ 8'h80;
  assign p4_change = p4 ^ 8'h80;
  assign dac_change = ~dac;

  // Convert on request, one bit a cycle against the comparator, offset binary
  assign trial = converting ? (result | pending_bit) : result;
  assign code = {~result[BITS-1], result[BITS-2:0]};

  always @(posedge clk) begin
    sample_valid <= 1'b0;
    if (converting) begin
      if (above) result <= result | pending_bit;
      pending_bit <= pending_bit >> 1;
      if (pending_bit == 1) begin
        converting <= 1'b0;
        sample_valid <= 1'b1;
      end
    end else if (sample_request && !sample_valid) begin
      converting <= 1'b1;
      result <= '0;
      pending_bit <= 1 << (BITS - 1);
    end
  end

  kenthal_cal logic_under_test (
    .clk(clk), .rst_n(rst_n),
    .sample_code(code), .sample_valid(sample_valid), .sample_request(sample_request),
    .freeze(1'b0), .override(1'b0),
    .tester_p1(8'd0), .tester_p2(8'd0), .tester_p3(8'd0), .tester_p4(8'd0),
    .p1(p1), .p2(p2), .p3(p3), .p4(p4),
    .dac(dac), .cal(cal), .bypass(bypass), .done(done), .updated(updated)
  );

  // Report every reading that the logic takes and every update of the codes
  always @(posedge clk) begin
    if (sample_request && sample_valid)
      $display("cosim reading %0t %0d %0d %0d", $time, bypass, dac, code);
    if (updated)
      $display("cosim update %0t %0d %0d %0d %0d %0d", $time, p1, p2, p3, p4, done);
  end

endmodule
