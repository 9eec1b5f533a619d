// Bench digitizer

`timescale 1ps/1fs

module digitizer #(
  parameter int BITS = 14,
  parameter real FULL_SCALE = 1.0
) (
  input  logic                   clock,
  input  logic                   request,
  input  real                    vp,
  input  real                    vn,
  output logic signed [BITS-1:0] code,
  output logic                   valid
);

  localparam real LSB = FULL_SCALE / (2.0 ** BITS);
  localparam int HIGHEST = 2 ** (BITS - 1) - 1;

  // Round to the nearest code, halves away from zero, and clip to the range
  function automatic int quantize(input real volts);
    real steps = volts / LSB;
    int rounded = steps < 0 ? -int'($floor(-steps + 0.5)) : int'($floor(steps + 0.5));
    if (rounded > HIGHEST) rounded = HIGHEST;
    if (rounded < -HIGHEST - 1) rounded = -HIGHEST - 1;
    return rounded;
  endfunction

  // Sample on the clock edge that sees a request, and present the code one cycle later
  initial begin
    code = 0;
    valid = 0;
  end

  always @(posedge clock) begin
    valid <= request;
    if (request) code <= BITS'(quantize(vp - vn));
  end

endmodule
