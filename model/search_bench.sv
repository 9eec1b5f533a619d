// Search bench: the channel model, the bench digitizer and a search

`timescale 1ps/1fs

module search_bench;

  parameter int SETTLE_CYCLES = 147;
  parameter int ITERATIONS = 96;

  logic clock = 0;
  logic rst_n = 0;
  logic signed [13:0] code;
  logic valid, request, done, updated;
  logic cal, bypass;
  logic [5:0] dac;
  logic [7:0] p1, p2, p3, p4;
  real outp, outn;
  integer record;
  int iteration = 0;

  // 100 MHz logic clock, the channel's own clock parked low in calibration
  always #5000 clock = ~clock;

  kenthal_channel channel (
    .clk(1'b0), .cal, .bypass, .dac, .p1, .p2, .p3, .p4, .vin(0.0), .outp, .outn
  );

  digitizer adc (.clock, .request, .vp(outp), .vn(outn), .code, .valid);

`ifdef KENTHAL_LOGIC
  kenthal_cal #(.SETTLE_CYCLES(SETTLE_CYCLES)) search (
`else
  search_bridge #(.SETTLE_CYCLES(SETTLE_CYCLES)) search (
`endif
    .clk(clock), .rst_n, .sample_code(code), .sample_valid(valid), .sample_request(request),
    .freeze(1'b0), .override(1'b0), .tester_p1(8'd128), .tester_p2(8'd128), .tester_p3(8'd128),
    .tester_p4(8'd128), .p1, .p2, .p3, .p4, .dac, .cal, .bypass, .done, .updated
  );

  // The level that the digitizer converts on the edge that sees a request
  real converted;

  always @(posedge clock) if (request) converted <= outp - outn;

  // Record every reading, with the level it was converted from, and every update of the codes
  initial begin
    string path;
    if (!$value$plusargs("record=%s", path)) path = "search.txt";
    record = $fopen(path, "w");
    repeat (4) @(posedge clock);
    rst_n = 1;
  end

  always @(posedge clock) begin
    if (valid && request) $fdisplay(record, "reading %0d %0d %0d %0d %.9e", iteration, bypass, dac, code, converted);
    if (updated) begin
      iteration++;
      $fdisplay(record, "update %0d %0d %0d %0d %0d %0d", iteration, p1, p2, p3, p4, done);
      $fflush(record);
`ifdef KENTHAL_LOGIC
      if (iteration == ITERATIONS) $finish;
`endif
    end
  end

endmodule
