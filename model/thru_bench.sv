// Thru bench of the channel model: coherent sine, 64 held samples

`timescale 1ps/1fs

module thru_bench;

  localparam real SECOND = 1.0e12;
  localparam real PERIOD = 2.0e-9;
  localparam real EDGE = 30.0e-12;
  localparam real AMPLITUDE = 0.3;
  localparam real STEP = 5.0e-12;
  localparam real AHEAD = 20.0e-12;
  localparam int FIRST_HOLD = 16;
  localparam int SAMPLES = 64;

  logic clk = 1;
  logic [7:0] p1, p2, p3, p4;
  real vin = 0;
  real frequency = 31.0 / SAMPLES / PERIOD;
  real outp, outn;
  integer samples;

  kenthal_channel channel (
    .clk, .cal(1'b0), .bypass(1'b0), .dac(6'd63), .p1, .p2, .p3, .p4, .vin, .outp, .outn
  );

  // Codes and input cycles from the command line, 31 cycles (near Nyquist) unless given
  initial begin
    string path;
    int code;
    if (!$value$plusargs("p1=%d", code)) $fatal(1, "thru_bench: give +p1= to +p4=");
    p1 = 8'(code);
    if (!$value$plusargs("p2=%d", code)) $fatal(1, "thru_bench: give +p1= to +p4=");
    p2 = 8'(code);
    if (!$value$plusargs("p3=%d", code)) $fatal(1, "thru_bench: give +p1= to +p4=");
    p3 = 8'(code);
    if (!$value$plusargs("p4=%d", code)) $fatal(1, "thru_bench: give +p1= to +p4=");
    p4 = 8'(code);
    if (!$value$plusargs("samples=%s", path)) path = "thru_samples.txt";
    if ($value$plusargs("cycles=%d", code)) frequency = real'(code) / SAMPLES / PERIOD;
    samples = $fopen(path, "w");
  end

  // Sine input on a 5 ps grid, which the model takes as linear between points
  initial forever begin
    #(STEP * SECOND);
    vin = AMPLITUDE * $sin(2.0 * 3.14159265358979 * frequency * $realtime / SECOND);
  end

  // Clock falls through half supply 15 ps into its 30 ps edge, as the transistor bench's source does
  initial begin
    #((PERIOD / 2 + EDGE / 2) * SECOND);
    forever begin
      clk = 0;
      #(PERIOD / 2 * SECOND);
      clk = 1;
      #(PERIOD / 2 * SECOND);
    end
  end

  // Held samples 20 ps before each track phase
  initial begin
    for (int k = 0; k < SAMPLES; k++) begin
      #(((k + FIRST_HOLD + 1) * PERIOD - AHEAD) * SECOND - $realtime);
      $fdisplay(samples, "%.12e %.12e", outp, outn);
    end
    $fclose(samples);
    $finish;
  end

endmodule
