// Python search in place of the calibration logic

`timescale 1ps/1fs

module search_bridge #(
  parameter int SETTLE_CYCLES = 147
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic signed [13:0] sample_code,
  input  logic              sample_valid,
  output logic              sample_request,
  input  logic              freeze,
  input  logic              override,
  input  logic [7:0]        tester_p1,
  input  logic [7:0]        tester_p2,
  input  logic [7:0]        tester_p3,
  input  logic [7:0]        tester_p4,
  output logic [7:0]        p1,
  output logic [7:0]        p2,
  output logic [7:0]        p3,
  output logic [7:0]        p4,
  output logic [5:0]        dac,
  output logic              cal,
  output logic              bypass,
  output logic              done,
  output logic              updated
);

  localparam int LEVELS = 64;

  integer commands, found;
  string word;
  int codes[4];
  int x[LEVELS];
  int y[LEVELS];
  string line;

  // Convert SETTLE_CYCLES edges after the change, as kenthal_cal does, and take the code once it is valid
  task automatic read_level(input int level, output int reading);
    dac <= 6'(level);
    repeat (SETTLE_CYCLES - 1) @(posedge clk);
    sample_request <= 1;
    do @(posedge clk); while (!sample_valid);
    reading = sample_code;
    sample_request <= 0;
  endtask

  // Each command line holds the four codes of one iteration, or the word end
  initial begin
    {p1, p2, p3, p4} = {4{8'd128}};
    dac = 6'd63;
    {cal, bypass, done, updated, sample_request} = '0;
    commands = $fopen("/dev/stdin", "r");
    @(posedge rst_n);
    forever begin
      found = $fscanf(commands, "%s", word);
      if (found != 1 || word == "end") begin
        {cal, bypass} = '0;
        dac = 6'd63;
        $finish;
      end
      found = $fscanf(commands, "%d %d %d %d", codes[0], codes[1], codes[2], codes[3]);
      if (found != 4) $fatal(1, "search_bridge: a code line holds %0d codes", found);
      @(posedge clk);
      {p1, p2, p3, p4} <= {8'(codes[0]), 8'(codes[1]), 8'(codes[2]), 8'(codes[3])};
      cal <= 1;
      bypass <= 1;
      for (int level = 0; level < LEVELS; level++) read_level(level, x[level]);
      bypass <= 0;
      for (int level = 0; level < LEVELS; level++) read_level(level, y[level]);
      line = "readings";
      for (int level = 0; level < LEVELS; level++) line = {line, $sformatf(" %0d", x[level])};
      for (int level = 0; level < LEVELS; level++) line = {line, $sformatf(" %0d", y[level])};
      $display("%s", line);
      $fflush();
      updated <= 1;
      @(posedge clk);
      updated <= 0;
    end
  end

endmodule
