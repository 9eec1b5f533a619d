// Replay bench of the calibration logic
`timescale 1ns / 1ps

module kenthal_cal_tb #(
  parameter integer SETTLE_CYCLES = 147,
  parameter integer GAIN_POLARITY = 1,
  parameter integer OFFSET_POLARITY = 1,
  parameter integer ODD_POLARITY = -1,
  parameter integer EVEN_POLARITY = -1,
  parameter logic [63:0] GAIN_ZONE_NUM = 64'd3,
  parameter logic [63:0] GAIN_ZONE_DEN = 64'd10000,
  parameter logic [63:0] OFFSET_ZONE_NUM = 64'd3,
  parameter logic [63:0] OFFSET_ZONE_DEN = 64'd1,
  parameter logic [63:0] ODD_ZONE_NUM = 64'd1,
  parameter logic [63:0] ODD_ZONE_DEN = 64'd503316480000,
  parameter logic [63:0] EVEN_ZONE_NUM = 64'd1,
  parameter logic [63:0] EVEN_ZONE_DEN = 64'd122880000
);

  localparam integer MAX_SWEEPS = 512;
  localparam integer MAX_ITERATIONS = 256;
  localparam integer READINGS = 128;
  localparam integer HOLD_LATENCY = 4;
  localparam integer CYCLE_LIMIT = 4000000;
  localparam integer REPORTED_FAILURES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [13:0] sample_code = '0;
  logic sample_valid = 1'b0;
  logic sample_request;
  logic freeze = 1'b0;
  logic override = 1'b0;
  logic [7:0] tester [4];
  logic [7:0] p1, p2, p3, p4;
  logic [5:0] dac;
  logic cal, bypass, done, updated;

  kenthal_cal #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .GAIN_POLARITY(GAIN_POLARITY), .OFFSET_POLARITY(OFFSET_POLARITY),
    .ODD_POLARITY(ODD_POLARITY), .EVEN_POLARITY(EVEN_POLARITY),
    .GAIN_ZONE_NUM(GAIN_ZONE_NUM), .GAIN_ZONE_DEN(GAIN_ZONE_DEN),
    .OFFSET_ZONE_NUM(OFFSET_ZONE_NUM), .OFFSET_ZONE_DEN(OFFSET_ZONE_DEN),
    .ODD_ZONE_NUM(ODD_ZONE_NUM), .ODD_ZONE_DEN(ODD_ZONE_DEN),
    .EVEN_ZONE_NUM(EVEN_ZONE_NUM), .EVEN_ZONE_DEN(EVEN_ZONE_DEN)
  ) dut (
    .clk, .rst_n, .sample_code, .sample_valid, .sample_request, .freeze, .override,
    .tester_p1(tester[0]), .tester_p2(tester[1]), .tester_p3(tester[2]), .tester_p4(tester[3]),
    .p1, .p2, .p3, .p4, .dac, .cal, .bypass, .done, .updated
  );

  always #5 clk = ~clk;

  // Recorded trace and the reference's codes
  integer x_code [64];
  integer sweep_codes [MAX_SWEEPS][4];
  integer sweep_y [MAX_SWEEPS][64];
  integer expected_codes [MAX_ITERATIONS][4];
  integer expected_done [MAX_ITERATIONS];
  integer sweep_count;
  integer iteration_count;
  logic full_schedule;

  task automatic load(input string path);
    integer file;
    integer found;
    integer value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open %s", path);
      $finish;
    end
    found = $fscanf(file, "%d %d", sweep_count, iteration_count);
    if (found != 2 || sweep_count > MAX_SWEEPS || iteration_count > MAX_ITERATIONS) begin
      $display("ERROR bad header in %s", path);
      $finish;
    end
    for (int i = 0; i < 64; i++) begin
      found = $fscanf(file, "%d", value);
      x_code[i] = value;
    end
    for (int s = 0; s < sweep_count; s++) begin
      for (int k = 0; k < 4; k++) begin
        found = $fscanf(file, "%d", value);
        sweep_codes[s][k] = value;
      end
      for (int i = 0; i < 64; i++) begin
        found = $fscanf(file, "%d", value);
        sweep_y[s][i] = value;
      end
    end
    for (int n = 0; n < iteration_count; n++) begin
      for (int k = 0; k < 4; k++) begin
        found = $fscanf(file, "%d", value);
        expected_codes[n][k] = value;
      end
      found = $fscanf(file, "%d", value);
      expected_done[n] = value;
    end
    if (found != 1) begin
      $display("ERROR %s ends early", path);
      $finish;
    end
    $fclose(file);
  endtask

  // Failures
  integer failures = 0;
  integer cycle = 0;

  function automatic void fail(input string message);
    failures++;
    if (failures <= REPORTED_FAILURES) $display("FAIL at cycle %0d: %s", cycle, message);
  endfunction

  // Digitizer
  // It runs freely and marks half of its cycles valid at random, so a reading can be taken on the
  // first cycle of a request. Its code is noise unless a request meets a valid cycle. It is driven
  // between clock edges, where the logic's request, DAC code and tail codes have settled.
  integer unsigned noise = 32'h1234_5678;
  integer sweep = -1;

  function automatic integer unsigned next_noise(input integer unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  always @(p1, p2, p3, p4) begin
    sweep = -1;
    for (int s = 0; s < sweep_count; s++)
      if (sweep_codes[s][0] == p1 && sweep_codes[s][1] == p2 && sweep_codes[s][2] == p3 && sweep_codes[s][3] == p4)
        sweep = s;
  end

  always @(negedge clk) begin
    noise = next_noise(noise);
    sample_valid <= noise[20];
    sample_code <= noise[13:0];
    if (noise[20] && sample_request === 1'b1) begin
      if (bypass) sample_code <= 14'(x_code[dac]);
      else if (sweep >= 0) sample_code <= 14'(sweep_y[sweep][dac]);
      else fail($sformatf("no recorded sweep at codes %0d,%0d,%0d,%0d", p1, p2, p3, p4));
    end
  end

  // Sequence checks, sampled between clock edges
  // The checks of the outputs run in the cycles after any of them has changed.
  integer last_change = 0;
  integer readings = 0;
  integer iteration = 1;
  logic [31:0] model_codes;
  logic [5:0] last_dac;
  logic last_cal;
  logic last_bypass;
  logic in_reset = 1'b1;
  logic finished = 1'b0;
  logic outputs_changed = 1'b1;

  typedef enum {OPEN, FROZEN, OVERRIDDEN, PAUSED} window_type;
  window_type window = OPEN;

  always @(posedge clk) cycle <= cycle + 1;

  always @(p1, p2, p3, p4, dac, cal, bypass, done, updated, sample_request) outputs_changed = 1'b1;

  // Readings, on the edge at which the logic takes them, against the last change before it
  always @(posedge clk)
    if (!in_reset && sample_request && sample_valid) begin
      if (!cal) fail("reading taken with cal low");
      if (cycle + 1 - last_change < SETTLE_CYCLES)
        fail($sformatf("reading taken %0d cycles after a change of dac, cal or bypass", cycle + 1 - last_change));
      if (readings >= READINGS) fail("more than 128 readings in one iteration");
      else if (bypass !== (readings < 64) || dac != readings % 64)
        fail($sformatf("reading %0d taken with dac %0d and bypass %b", readings, dac, bypass));
      readings++;
    end

  wire [31:0] codes = {p1, p2, p3, p4};
  wire [31:0] tester_codes = {tester[0], tester[1], tester[2], tester[3]};

  always @(negedge clk) begin
    if (in_reset) begin
      if (^{p1, p2, p3, p4, dac, cal, bypass, done, updated, sample_request} === 1'bx)
        fail("unknown output in reset");
      else if (!(p1 == 128 && p2 == 128 && p3 == 128 && p4 == 128 && !cal && !bypass && dac == 63 && !done && !updated
                 && !sample_request))
        fail($sformatf("reset values: codes %0d,%0d,%0d,%0d cal %b bypass %b dac %0d done %b", p1, p2, p3, p4, cal,
                       bypass, dac, done));
    end else begin
      if (outputs_changed) begin
        outputs_changed = 1'b0;
        if (^{p1, p2, p3, p4, dac, cal, bypass, done, updated, sample_request} === 1'bx) fail("unknown output");

        // changes of the analog controls
        if (dac !== last_dac || cal !== last_cal || bypass !== last_bypass) last_change = cycle;
        if (!cal && (dac != 63 || bypass)) fail($sformatf("normal mode with dac %0d and bypass %b", dac, bypass));

        // one iteration's result against the reference
        if (updated) begin
          if (readings != READINGS) fail($sformatf("codes updated after %0d readings", readings));
          if (iteration > iteration_count) fail("an iteration beyond the reference");
          else begin
            if (!(p1 == expected_codes[iteration-1][0] && p2 == expected_codes[iteration-1][1]
                  && p3 == expected_codes[iteration-1][2] && p4 == expected_codes[iteration-1][3]
                  && done == expected_done[iteration-1]))
              fail($sformatf("iteration %0d: codes %0d,%0d,%0d,%0d done %b, reference %0d,%0d,%0d,%0d done %0d",
                             iteration, p1, p2, p3, p4, done, expected_codes[iteration-1][0],
                             expected_codes[iteration-1][1], expected_codes[iteration-1][2],
                             expected_codes[iteration-1][3], expected_done[iteration-1]));
            if (iteration % 16 == 0 || iteration == iteration_count)
              $display("iteration %0d at cycle %0d: codes %0d,%0d,%0d,%0d done %b, failures so far %0d", iteration,
                       cycle, p1, p2, p3, p4, done, failures);
          end
          model_codes = codes;
          iteration++;
          readings = 0;
          if (iteration > iteration_count) finished = 1'b1;
        end
      end

      // tester modes
      case (window)
        FROZEN, OVERRIDDEN: begin
          if (cal || bypass || sample_request) fail("cal, bypass or a request while held");
          if (updated) fail("codes updated while held");
          if (window == FROZEN && codes !== model_codes)
            fail($sformatf("frozen codes %0d,%0d,%0d,%0d", p1, p2, p3, p4));
          if (window == OVERRIDDEN) begin
            if (codes !== tester_codes) fail($sformatf("overridden codes %0d,%0d,%0d,%0d", p1, p2, p3, p4));
            model_codes = tester_codes;
          end
        end
        default: ;
      endcase

      if (cycle > CYCLE_LIMIT) begin
        fail("cycle limit reached");
        finished = 1'b1;
      end
    end
    last_dac = dac;
    last_cal = cal;
    last_bypass = bypass;
  end

  // Scenario steps
  task automatic cycles(input integer count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_reading(input integer number, input integer count);
    while (!(iteration == number && readings >= count) && !finished) @(negedge clk);
  endtask

  task automatic set_tester(input integer a, input integer b, input integer c, input integer d);
    window_type kept;
    kept = window;
    if (kept != OPEN) window = PAUSED;
    tester[0] = a;
    tester[1] = b;
    tester[2] = c;
    tester[3] = d;
    cycles(HOLD_LATENCY);
    window = kept;
  endtask

  task automatic enter(input logic frozen_pin, input logic override_pin, input window_type checked);
    window = PAUSED;
    freeze = frozen_pin;
    override = override_pin;
    cycles(HOLD_LATENCY);
    window = checked;
  endtask

  // The hold must have landed in the intended phase
  task automatic expect_readings(input integer low, input integer high);
    if (readings < low || readings > high)
      fail($sformatf("hold landed after %0d readings, not %0d to %0d", readings, low, high));
  endtask

  // Release both pins; an override restarts the search from the tester's codes.
  task automatic release_all(input logic restarts);
    window = PAUSED;
    freeze = 1'b0;
    override = 1'b0;
    cycles(1);
    readings = 0;
    if (restarts) begin
      iteration = 1;
      model_codes = tester_codes;
    end
    window = OPEN;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("data=%s", path)) begin
      $display("ERROR no +data file");
      $finish;
    end
    full_schedule = $test$plusargs("full");
    load(path);
    $display("trace %s: %0d sweeps, %0d iterations", path, sweep_count, iteration_count);
    for (int k = 0; k < 4; k++) tester[k] = 8'd128;
    model_codes = {4{8'd128}};

    // reset
    cycles(6);
    rst_n = 1'b1;
    cycles(2);
    in_reset = 1'b0;

    if (full_schedule) begin
      // override in the x phase, then back to the reset codes
      wait_reading(2, 10);
      $display("override in the x phase of iteration 2");
      set_tester(5, 250, 0, 255);
      enter(1'b0, 1'b1, OVERRIDDEN);
      expect_readings(10, 63);
      cycles(200);
      set_tester(128, 128, 128, 128);
      cycles(20);
      release_all(1'b1);

      // freeze in the y phase, override under it, then freeze released first
      wait_reading(2, 84);
      $display("freeze in the y phase of iteration 2, override under it");
      enter(1'b1, 1'b0, FROZEN);
      expect_readings(84, 127);
      cycles(100);
      set_tester(5, 250, 0, 255);
      override = 1'b1;
      cycles(100);
      enter(1'b0, 1'b1, OVERRIDDEN);
      cycles(100);
      set_tester(128, 128, 128, 128);
      cycles(20);
      release_all(1'b1);

      // override during the estimates
      wait_reading(2, 128);
      cycles(50);
      $display("override during the estimates of iteration 2");
      enter(1'b0, 1'b1, OVERRIDDEN);
      expect_readings(128, 128);
      cycles(100);
      release_all(1'b1);

      // override in the first wait, freeze over it, override released first
      wait_reading(2, 0);
      cycles(30);
      $display("override in the first wait of iteration 2, freeze over it");
      enter(1'b0, 1'b1, OVERRIDDEN);
      expect_readings(0, 0);
      cycles(50);
      freeze = 1'b1;
      cycles(HOLD_LATENCY);
      set_tester(5, 250, 0, 255);
      window = FROZEN;
      cycles(100);
      window = PAUSED;
      override = 1'b0;
      cycles(HOLD_LATENCY);
      set_tester(128, 128, 128, 128);
      window = FROZEN;
      cycles(100);
      release_all(1'b1);

      // freeze in each phase, after which the iteration is taken again
      wait_reading(3, 30);
      $display("freeze in the x phase of iteration 3");
      enter(1'b1, 1'b0, FROZEN);
      expect_readings(30, 63);
      cycles(300);
      release_all(1'b0);

      wait_reading(4, 100);
      $display("freeze in the y phase of iteration 4");
      enter(1'b1, 1'b0, FROZEN);
      expect_readings(100, 127);
      cycles(300);
      release_all(1'b0);

      wait_reading(5, 128);
      cycles(200);
      $display("freeze during the estimates of iteration 5");
      enter(1'b1, 1'b0, FROZEN);
      expect_readings(128, 128);
      cycles(300);
      release_all(1'b0);

      wait_reading(6, 0);
      cycles(20);
      $display("freeze in the first wait of iteration 6");
      enter(1'b1, 1'b0, FROZEN);
      expect_readings(0, 0);
      cycles(300);
      release_all(1'b0);
    end

    while (!finished) @(negedge clk);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
