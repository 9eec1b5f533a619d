// Kenthal calibration logic

module kenthal_cal #(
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

  // Widths
  function automatic integer bit_length(input logic [63:0] value);
    bit_length = 0;
    for (int k = 0; k < 64; k++)
      if (value[k]) bit_length = k + 1;
  endfunction

  function automatic integer maximum(input integer a, input integer b);
    maximum = a > b ? a : b;
  endfunction

  localparam integer CODE_BITS = 14;
  localparam integer LAST_LEVEL = 63;
  localparam integer PARK_CODE = 63;

  // Signed widths that hold every sum of 64 readings of full-scale codes, and the terms built from them
  localparam integer W_SUM1 = 21;
  localparam integer W_D = 40;
  localparam integer W_SLOPE = 41;
  localparam integer W_INTERCEPT = 54;
  localparam integer W_S2 = 34;
  localparam integer W_S3 = 47;
  localparam integer W_S4 = 60;
  localparam integer W_ODD = 100;
  localparam integer W_EVEN = 87;
  localparam integer W_GAIN = 41;
  localparam integer W_ZODD = 125;
  localparam integer W_ZEVEN = 105;

  localparam logic [63:0] EVEN_ZONE_DEN_COUNT = EVEN_ZONE_DEN << 6;
  localparam integer W_GAIN_NUM = bit_length(GAIN_ZONE_NUM) + 1;
  localparam integer W_GAIN_DEN = bit_length(GAIN_ZONE_DEN) + 1;
  localparam integer W_OFFSET_NUM = bit_length(OFFSET_ZONE_NUM) + 1;
  localparam integer W_OFFSET_DEN = bit_length(OFFSET_ZONE_DEN) + 1;
  localparam integer W_ODD_NUM = bit_length(ODD_ZONE_NUM) + 1;
  localparam integer W_ODD_DEN = bit_length(ODD_ZONE_DEN) + 1;
  localparam integer W_EVEN_NUM = bit_length(EVEN_ZONE_NUM) + 1;
  localparam integer W_EVEN_DEN = bit_length(EVEN_ZONE_DEN_COUNT) + 1;

  // The accumulator holds every dead-zone product in two words, so its width follows the zone constants.
  localparam integer L = 1 + maximum(
    maximum(maximum(W_D + W_GAIN_NUM, W_GAIN + W_GAIN_DEN), maximum(W_D + W_OFFSET_NUM, W_INTERCEPT + W_OFFSET_DEN)),
    maximum(maximum(W_ZODD + W_ODD_NUM, W_ODD + W_ODD_DEN), maximum(W_ZEVEN + W_EVEN_NUM, W_EVEN + W_EVEN_DEN)));

  localparam integer WORD = (L + 1) / 2;
  localparam integer SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);

  // Engine operations
  localparam logic [3:0] OP_LDQ = 4'd0;   // Q = source
  localparam logic [3:0] OP_LDP = 4'd1;   // P = source
  localparam logic [3:0] OP_MUL = 4'd2;   // P = source * Q
  localparam logic [3:0] OP_MULN = 4'd3;  // P = -source * Q
  localparam logic [3:0] OP_MULA = 4'd4;  // P = -|source| * Q, for the result of the operation before
  localparam logic [3:0] OP_ADD = 4'd5;   // P = P + source
  localparam logic [3:0] OP_SUB = 4'd6;   // P = P - source
  localparam logic [3:0] OP_ACC = 4'd7;   // P = P + source, or P alone on the first reading
  localparam logic [3:0] OP_SGN = 4'd8;   // estimate = 0 if P >= 0, else the sign that OP_MULA took
  localparam logic [3:0] OP_SHL = 4'd9;   // P = P * 2^width, for an even width

  // Registers and other sources
  localparam logic [4:0] R_SX = 5'd0;     // sum x, then D
  localparam logic [4:0] R_SY = 5'd1;     // sum y, then slope
  localparam logic [4:0] R_SXY = 5'd2;    // sum xy, then intercept
  localparam logic [4:0] R_S2 = 5'd3;
  localparam logic [4:0] R_S3 = 5'd4;
  localparam logic [4:0] R_S4 = 5'd5;
  localparam logic [4:0] R_S6 = 5'd6;     // sum x^6, then the zone scales
  localparam logic [4:0] R_SX2Y = 5'd7;
  localparam logic [4:0] R_SX3Y = 5'd8;
  localparam logic [4:0] R_T = 5'd9;
  localparam logic [4:0] S_XH = 5'd12;
  localparam logic [4:0] S_YH = 5'd13;
  localparam logic [4:0] S_COUNT = 5'd14;
  localparam logic [4:0] S_GAIN_NUM = 5'd15;
  localparam logic [4:0] S_GAIN_DEN = 5'd16;
  localparam logic [4:0] S_OFFSET_NUM = 5'd17;
  localparam logic [4:0] S_OFFSET_DEN = 5'd18;
  localparam logic [4:0] S_ODD_NUM = 5'd19;
  localparam logic [4:0] S_ODD_DEN = 5'd20;
  localparam logic [4:0] S_EVEN_NUM = 5'd21;
  localparam logic [4:0] S_EVEN_DEN = 5'd22;
  localparam logic [4:0] NONE = 5'd31;

  localparam logic [6:0] X_ENTRY = 7'd0;
  localparam logic [6:0] Y_ENTRY = 7'd12;
  localparam logic [6:0] F_ENTRY = 7'd21;

  // Program
  // Fields: last, operation, source, destination (the estimate's index for OP_SGN), and the index of
  // the top two-bit digit of a multiplier of the given width.
  function automatic logic [19:0] encode(input logic [3:0] op, input logic [4:0] source, input logic [4:0] target,
                                         input integer width, input logic last);
    encode = {last, op, source, target, 5'(width > 0 ? (width - 1) / 2 : 0)};
  endfunction

  function automatic logic [19:0] program_word(input logic [6:0] address);
    case (address)
      // x reading: x, x^2, x^3, x^4 and x^6 into their sums
      7'd0:   program_word = encode(OP_LDQ, S_XH, NONE, 0, 0);
      7'd1:   program_word = encode(OP_LDP, S_XH, R_T, 0, 0);
      7'd2:   program_word = encode(OP_ACC, R_SX, R_SX, 0, 0);
      7'd3:   program_word = encode(OP_MUL, R_T, R_T, CODE_BITS, 0);
      7'd4:   program_word = encode(OP_ACC, R_S2, R_S2, 0, 0);
      7'd5:   program_word = encode(OP_MUL, R_T, R_T, CODE_BITS, 0);
      7'd6:   program_word = encode(OP_ACC, R_S3, R_S3, 0, 0);
      7'd7:   program_word = encode(OP_MUL, R_T, R_T, CODE_BITS, 0);
      7'd8:   program_word = encode(OP_ACC, R_S4, R_S4, 0, 0);
      7'd9:   program_word = encode(OP_MUL, R_T, R_T, CODE_BITS, 0);
      7'd10:  program_word = encode(OP_MUL, R_T, NONE, CODE_BITS, 0);
      7'd11:  program_word = encode(OP_ACC, R_S6, R_S6, 0, 1);

      // y reading: y, xy, x^2 y and x^3 y into their sums
      7'd12:  program_word = encode(OP_LDQ, S_XH, NONE, 0, 0);
      7'd13:  program_word = encode(OP_LDP, S_YH, R_T, 0, 0);
      7'd14:  program_word = encode(OP_ACC, R_SY, R_SY, 0, 0);
      7'd15:  program_word = encode(OP_MUL, R_T, R_T, CODE_BITS, 0);
      7'd16:  program_word = encode(OP_ACC, R_SXY, R_SXY, 0, 0);
      7'd17:  program_word = encode(OP_MUL, R_T, R_T, CODE_BITS, 0);
      7'd18:  program_word = encode(OP_ACC, R_SX2Y, R_SX2Y, 0, 0);
      7'd19:  program_word = encode(OP_MUL, R_T, NONE, CODE_BITS, 0);
      7'd20:  program_word = encode(OP_ACC, R_SX3Y, R_SX3Y, 0, 1);

      // slope = 64 sum xy - sum x sum y
      7'd21:  program_word = encode(OP_LDQ, R_SY, NONE, 0, 0);
      7'd22:  program_word = encode(OP_MULN, R_SX, R_T, W_SUM1, 0);
      7'd23:  program_word = encode(OP_LDQ, S_COUNT, NONE, 0, 0);
      7'd24:  program_word = encode(OP_MUL, R_SXY, NONE, 8, 0);
      7'd25:  program_word = encode(OP_ADD, R_T, R_T, 0, 0);

      // intercept = sum y sum x^2 - sum x sum xy, then the slope into the freed sum of y
      7'd26:  program_word = encode(OP_LDQ, R_SX, NONE, 0, 0);
      7'd27:  program_word = encode(OP_MULN, R_SXY, R_SXY, W_SUM1, 0);
      7'd28:  program_word = encode(OP_LDQ, R_SY, NONE, 0, 0);
      7'd29:  program_word = encode(OP_MUL, R_S2, NONE, W_SUM1, 0);
      7'd30:  program_word = encode(OP_ADD, R_SXY, R_SXY, 0, 0);
      7'd31:  program_word = encode(OP_LDP, R_T, R_SY, 0, 0);

      // D = 64 sum x^2 - (sum x)^2
      7'd32:  program_word = encode(OP_LDQ, R_SX, NONE, 0, 0);
      7'd33:  program_word = encode(OP_MULN, R_SX, R_T, W_SUM1, 0);
      7'd34:  program_word = encode(OP_LDQ, S_COUNT, NONE, 0, 0);
      7'd35:  program_word = encode(OP_MUL, R_S2, NONE, 8, 0);
      7'd36:  program_word = encode(OP_ADD, R_T, R_SX, 0, 0);

      // gain = slope - D, against its zone
      7'd37:  program_word = encode(OP_LDP, R_SY, NONE, 0, 0);
      7'd38:  program_word = encode(OP_SUB, R_SX, R_T, 0, 0);
      7'd39:  program_word = encode(OP_LDQ, S_GAIN_DEN, NONE, 0, 0);
      7'd40:  program_word = encode(OP_MULA, R_T, R_T, W_GAIN_DEN, 0);
      7'd41:  program_word = encode(OP_LDQ, S_GAIN_NUM, NONE, 0, 0);
      7'd42:  program_word = encode(OP_MUL, R_SX, NONE, W_GAIN_NUM, 0);
      7'd43:  program_word = encode(OP_ADD, R_T, NONE, 0, 0);
      7'd44:  program_word = encode(OP_SGN, NONE, 5'd0, 0, 0);

      // offset, against its zone, its sign noted first
      7'd45:  program_word = encode(OP_LDP, R_SXY, NONE, 0, 0);
      7'd46:  program_word = encode(OP_LDQ, S_OFFSET_DEN, NONE, 0, 0);
      7'd47:  program_word = encode(OP_MULA, R_SXY, R_T, W_OFFSET_DEN, 0);
      7'd48:  program_word = encode(OP_LDQ, S_OFFSET_NUM, NONE, 0, 0);
      7'd49:  program_word = encode(OP_MUL, R_SX, NONE, W_OFFSET_NUM, 0);
      7'd50:  program_word = encode(OP_ADD, R_T, NONE, 0, 0);
      7'd51:  program_word = encode(OP_SGN, NONE, 5'd1, 0, 0);

      // odd = D sum x^3 y - intercept sum x^3 - slope sum x^4
      7'd52:  program_word = encode(OP_LDQ, R_SX, NONE, 0, 0);
      7'd53:  program_word = encode(OP_MUL, R_SX3Y, R_T, W_D, 0);
      7'd54:  program_word = encode(OP_LDQ, R_SY, NONE, 0, 0);
      7'd55:  program_word = encode(OP_MULN, R_S4, NONE, W_SLOPE, 0);
      7'd56:  program_word = encode(OP_ADD, R_T, R_T, 0, 0);
      7'd57:  program_word = encode(OP_LDQ, R_SXY, NONE, 0, 0);
      7'd58:  program_word = encode(OP_MULN, R_S3, NONE, W_INTERCEPT, 0);
      7'd59:  program_word = encode(OP_ADD, R_T, R_T, 0, 0);

      // odd zone scale = D sum x^6 - 64 (sum x^4)^2, kept in the sum of x^6, then odd again for its sign
      7'd60:  program_word = encode(OP_LDQ, R_SX, NONE, 0, 0);
      7'd61:  program_word = encode(OP_MUL, R_S6, R_S6, W_D, 0);
      7'd62:  program_word = encode(OP_LDQ, R_S4, NONE, 0, 0);
      7'd63:  program_word = encode(OP_MULN, R_S4, NONE, W_S4, 0);
      7'd64:  program_word = encode(OP_SHL, NONE, NONE, 6, 0);
      7'd65:  program_word = encode(OP_ADD, R_S6, R_S6, 0, 0);
      7'd66:  program_word = encode(OP_LDP, R_T, NONE, 0, 0);
      7'd67:  program_word = encode(OP_LDQ, S_ODD_DEN, NONE, 0, 0);
      7'd68:  program_word = encode(OP_MULA, R_T, R_T, W_ODD_DEN, 0);
      7'd69:  program_word = encode(OP_LDQ, S_ODD_NUM, NONE, 0, 0);
      7'd70:  program_word = encode(OP_MUL, R_S6, NONE, W_ODD_NUM, 0);
      7'd71:  program_word = encode(OP_ADD, R_T, NONE, 0, 0);
      7'd72:  program_word = encode(OP_SGN, NONE, 5'd2, 0, 0);

      // even = D sum x^2 y - intercept sum x^2 - slope sum x^3
      7'd73:  program_word = encode(OP_LDQ, R_SX, NONE, 0, 0);
      7'd74:  program_word = encode(OP_MUL, R_SX2Y, R_T, W_D, 0);
      7'd75:  program_word = encode(OP_LDQ, R_SY, NONE, 0, 0);
      7'd76:  program_word = encode(OP_MULN, R_S3, NONE, W_SLOPE, 0);
      7'd77:  program_word = encode(OP_ADD, R_T, R_T, 0, 0);
      7'd78:  program_word = encode(OP_LDQ, R_SXY, NONE, 0, 0);
      7'd79:  program_word = encode(OP_MULN, R_S2, NONE, W_INTERCEPT, 0);
      7'd80:  program_word = encode(OP_ADD, R_T, R_T, 0, 0);

      // even zone scale = D (64 sum x^4 - (sum x^2)^2), against 64 times the zone's denominator,
      // then even again for its sign
      7'd81:  program_word = encode(OP_LDQ, R_S2, NONE, 0, 0);
      7'd82:  program_word = encode(OP_MULN, R_S2, R_S6, W_S2, 0);
      7'd83:  program_word = encode(OP_LDQ, S_COUNT, NONE, 0, 0);
      7'd84:  program_word = encode(OP_MUL, R_S4, NONE, 8, 0);
      7'd85:  program_word = encode(OP_ADD, R_S6, R_S6, 0, 0);
      7'd86:  program_word = encode(OP_LDQ, R_SX, NONE, 0, 0);
      7'd87:  program_word = encode(OP_MUL, R_S6, R_S6, W_D, 0);
      7'd88:  program_word = encode(OP_LDP, R_T, NONE, 0, 0);
      7'd89:  program_word = encode(OP_LDQ, S_EVEN_DEN, NONE, 0, 0);
      7'd90:  program_word = encode(OP_MULA, R_T, R_T, W_EVEN_DEN, 0);
      7'd91:  program_word = encode(OP_LDQ, S_EVEN_NUM, NONE, 0, 0);
      7'd92:  program_word = encode(OP_MUL, R_S6, NONE, W_EVEN_NUM, 0);
      7'd93:  program_word = encode(OP_ADD, R_T, NONE, 0, 0);
      7'd94:  program_word = encode(OP_SGN, NONE, 5'd3, 0, 1);
      default: program_word = encode(OP_SGN, NONE, NONE, 0, 1);
    endcase
  endfunction

  // Reset and tester synchronisers
  // freeze comes out of reset asserted, so no calibration step starts before the pin has been sampled.
  logic [1:0] reset_sync;
  logic [1:0] freeze_sync;
  logic [1:0] override_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      freeze_sync <= 2'b11;
      override_sync <= 2'b00;
    end else begin
      freeze_sync <= {freeze_sync[0], freeze};
      override_sync <= {override_sync[0], override};
    end

  wire frozen = freeze_sync[1];
  wire overridden = override_sync[1] & ~frozen;
  wire hold = frozen | override_sync[1];

  // Sequencer and engine state
  typedef enum logic [1:0] {NORMAL, READ, FINAL, UPDATE} state_type;
  state_type state;
  logic y_phase;
  logic [5:0] index;
  logic first_reading;
  logic final_started;
  logic [SETTLE_BITS-1:0] settle_count;
  logic signed [CODE_BITS-1:0] x_hold;
  logic signed [CODE_BITS-1:0] y_hold;
  logic x_ready;

  logic busy;
  logic [6:0] pc;
  logic phase;
  logic primed;
  logic in_multiply;
  logic [4:0] digit_index;
  logic [2:0] booth;
  logic [63:0] q;
  logic carry_saved;
  logic [1:0] shift_saved;
  logic source_saved;
  logic noted_negative;
  logic magnitude_negative;
  logic [3:0] estimate_zero;
  logic [3:0] estimate_negative;

  // Registers of one word, read as their value and then its sign
  logic signed [W_D-1:0] r_sx;
  logic signed [W_SLOPE-1:0] r_sy;
  logic signed [W_INTERCEPT-1:0] r_sxy;
  logic signed [W_S2-1:0] r_s2;
  logic signed [W_S3-1:0] r_s3;
  logic signed [W_S4-1:0] r_s4;
  logic signed [W_S3-1:0] r_sx2y;
  logic signed [W_S4-1:0] r_sx3y;

  // Registers of two words, which rotate by one word on every cycle, as P does
  logic [WORD-1:0] p_head, p_back;
  logic [WORD-1:0] s6_head, s6_back;
  logic [WORD-1:0] t_head, t_back;

  // Decode of the instruction register, which is loaded with pc
  logic [19:0] word;
  logic [19:0] next_word;
  logic last;
  logic [3:0] op;
  logic [4:0] source_select;
  logic [4:0] target;
  logic [4:0] top_digit;

  assign {last, op, source_select, target, top_digit} = word;

  // Source word
  // Every operation takes the low word on phase 0 and the high word on phase 1. A one-word
  // source gives its value and then its sign.
  logic [WORD-1:0] low_word;
  logic [WORD-1:0] source;
  wire from_ring = (source_select == R_S6) | (source_select == R_T);
  wire [WORD-1:0] ring_word = (source_select == R_S6) ? s6_head : t_head;
  wire [WORD-1:0] sign_word = {WORD{low_word[WORD-1]}};

  always_comb
    case (source_select)
      R_SX:         low_word = WORD'(r_sx);
      R_SY:         low_word = WORD'(r_sy);
      R_SXY:        low_word = WORD'(r_sxy);
      R_S2:         low_word = WORD'(r_s2);
      R_S3:         low_word = WORD'(r_s3);
      R_S4:         low_word = WORD'(r_s4);
      R_SX2Y:       low_word = WORD'(r_sx2y);
      R_SX3Y:       low_word = WORD'(r_sx3y);
      S_XH:         low_word = WORD'(x_hold);
      S_YH:         low_word = WORD'(y_hold);
      S_COUNT:      low_word = WORD'(64);
      S_GAIN_NUM:   low_word = WORD'(GAIN_ZONE_NUM);
      S_GAIN_DEN:   low_word = WORD'(GAIN_ZONE_DEN);
      S_OFFSET_NUM: low_word = WORD'(OFFSET_ZONE_NUM);
      S_OFFSET_DEN: low_word = WORD'(OFFSET_ZONE_DEN);
      S_ODD_NUM:    low_word = WORD'(ODD_ZONE_NUM);
      S_ODD_DEN:    low_word = WORD'(ODD_ZONE_DEN);
      S_EVEN_NUM:   low_word = WORD'(EVEN_ZONE_NUM);
      S_EVEN_DEN:   low_word = WORD'(EVEN_ZONE_DEN_COUNT);
      default:      low_word = '0;
    endcase

  assign source = from_ring ? ring_word : (phase ? sign_word : low_word);

  // Multiply steps, two multiplier bits at a time, most significant first
  // A step takes both words and adds 0, 1 or 2 times the source, with its sign, to 4 P
  // (Booth's radix-4 digits of the sign-extended multiplier). OP_MULA takes the sign of
  // its source from the operation before it.
  wire active = busy & (~phase | primed);
  wire is_multiply = (op == OP_MUL) | (op == OP_MULN) | (op == OP_MULA);
  wire is_stepped = is_multiply | (op == OP_SHL);
  wire first_step = is_multiply & ~in_multiply;
  wire [4:0] digit = in_multiply ? digit_index : top_digit;
  wire digit_one = booth[1] ^ booth[0];
  wire digit_two = (booth == 3'b011) | (booth == 3'b100);
  wire digit_negative = booth[2] & ~(booth[1] & booth[0]);
  wire source_negative = first_step ? noted_negative : magnitude_negative;
  wire negative_product = (op == OP_MULN) | ((op == OP_MULA) & ~source_negative);
  wire step_done = ~is_stepped | (digit == 5'd0);

  // The Booth bits of each step are taken from Q at the end of the step before, so that the
  // selection of the multiplier's bits stays off the path through the adder.
  function automatic logic [2:0] booth_bits(input logic [63:0] multiplier, input logic [4:0] index);
    logic [5:0] low;
    low = {index, 1'b0};
    booth_bits = {multiplier[low + 6'd1], multiplier[low], index == 5'd0 ? 1'b0 : multiplier[low - 6'd1]};
  endfunction

  assign next_word = program_word(pc + 7'd1);
  wire [2:0] next_booth = step_done ? booth_bits(q, next_word[4:0]) : booth_bits(q, digit - 5'd1);
  wire writes_p = (op != OP_LDQ) & (op != OP_SGN);

  logic [WORD-1:0] base;
  logic [WORD-1:0] addend;
  logic negate;
  wire [WORD-1:0] shifted = {p_head[WORD-3:0], phase ? shift_saved : 2'b00};
  wire [WORD-1:0] source_doubled = {source[WORD-2:0], phase & source_saved};

  always_comb begin
    base = p_head;
    addend = '0;
    negate = 1'b0;
    if (active)
      case (op)
        OP_LDP: begin
          base = '0;
          addend = source;
        end
        OP_MUL, OP_MULN, OP_MULA: begin
          base = first_step ? '0 : shifted;
          addend = digit_two ? source_doubled : (digit_one ? source : '0);
          negate = digit_negative ^ negative_product;
        end
        OP_SHL: base = shifted;
        OP_ADD: addend = source;
        OP_SUB: begin
          addend = source;
          negate = 1'b1;
        end
        OP_ACC: addend = first_reading ? '0 : source;
        default: ;
      endcase
  end

  // The carry enters below the least significant bit: that of a negation on the low word,
  // the low word's carry on the high word.
  wire carry_in = phase ? carry_saved : negate;
  wire [WORD+1:0] sum = {1'b0, base, carry_in} + {1'b0, addend ^ {WORD{negate}}, carry_in};
  wire [WORD-1:0] p_word = sum[WORD:1];
  wire writes_register = active & writes_p & step_done & (target != NONE) & ~hold;

  // Sequencer events
  wire settled = settle_count >= SETTLE_BITS'(SETTLE_CYCLES - 1);
  wire ring_busy;
  assign sample_request = ~hold & (state == READ) & settled & ~busy & ~ring_busy & (~y_phase | x_ready);
  wire accept = sample_request & sample_valid;
  wire start_final = (state == FINAL) & ~busy & ~final_started;
  wire start = accept | start_final;
  wire [6:0] entry = start_final ? F_ENTRY : (y_phase ? Y_ENTRY : X_ENTRY);
  wire [19:0] entry_word = program_word(entry);

  // Engine
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      pc <= '0;
      word <= '0;
      phase <= 1'b0;
      primed <= 1'b0;
      in_multiply <= 1'b0;
      digit_index <= '0;
      booth <= '0;
      carry_saved <= 1'b0;
      shift_saved <= '0;
      source_saved <= 1'b0;
      noted_negative <= 1'b0;
      magnitude_negative <= 1'b0;
      estimate_zero <= '1;
      estimate_negative <= '0;
    end else begin
      phase <= ~phase;
      if (!phase) begin
        carry_saved <= sum[WORD+1];
        shift_saved <= p_head[WORD-1:WORD-2];
        source_saved <= source[WORD-1];
      end

      if (hold) begin
        busy <= 1'b0;
        primed <= 1'b0;
        in_multiply <= 1'b0;
      end else if (start) begin
        busy <= 1'b1;
        primed <= 1'b0;
        in_multiply <= 1'b0;
        pc <= entry;
        word <= entry_word;
        booth <= booth_bits(q, entry_word[4:0]);
      end else if (active && !phase) begin
        primed <= 1'b1;
        if (op == OP_SGN) begin
          estimate_zero[target[1:0]] <= ~noted_negative;
          estimate_negative[target[1:0]] <= magnitude_negative;
        end
      end else if (active) begin
        primed <= 1'b0;
        booth <= next_booth;
        if (writes_p) noted_negative <= p_word[WORD-1];
        if (op == OP_MULA && first_step) magnitude_negative <= noted_negative;
        if (step_done) begin
          in_multiply <= 1'b0;
          if (last) busy <= 1'b0;
          else begin
            pc <= pc + 7'd1;
            word <= next_word;
          end
        end else begin
          in_multiply <= 1'b1;
          digit_index <= digit - 5'd1;
        end
      end
    end

  // Data registers
  // They take the raw reset because each is written before it is read. Only the control
  // registers then hang on the synchronised reset, which reaches them well within a cycle.
  // P and the two-word registers rotate on every cycle, and an idle engine adds zero to P.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p_head <= '0;
      p_back <= '0;
      s6_head <= '0;
      s6_back <= '0;
      t_head <= '0;
      t_back <= '0;
    end else begin
      p_head <= p_back;
      p_back <= p_word;
      s6_head <= s6_back;
      s6_back <= (writes_register && target == R_S6) ? p_word : s6_head;
      t_head <= t_back;
      t_back <= (writes_register && target == R_T) ? p_word : t_head;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= '0;
    else if (active && !phase && op == OP_LDQ) q <= source[63:0];

  // One-word registers take the low word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      r_sx <= '0;
      r_sy <= '0;
      r_sxy <= '0;
      r_s2 <= '0;
      r_s3 <= '0;
      r_s4 <= '0;
      r_sx2y <= '0;
      r_sx3y <= '0;
    end else if (writes_register && !phase)
      case (target)
        R_SX:   r_sx <= p_word[W_D-1:0];
        R_SY:   r_sy <= p_word[W_SLOPE-1:0];
        R_SXY:  r_sxy <= p_word[W_INTERCEPT-1:0];
        R_S2:   r_s2 <= p_word[W_S2-1:0];
        R_S3:   r_s3 <= p_word[W_S3-1:0];
        R_S4:   r_s4 <= p_word[W_S4-1:0];
        R_SX2Y: r_sx2y <= p_word[W_S3-1:0];
        R_SX3Y: r_sx3y <= p_word[W_S4-1:0];
        default: ;
      endcase

  // Store of the 64 x readings
  // The store rotates by one word every cycle with no enable, and a word is written or read
  // as its slot passes the head, which costs no multiplexer per bit.
  logic [64*CODE_BITS-1:0] ring;
  logic [5:0] ring_slot_at_head;
  logic ring_pending;
  logic ring_write;
  logic [5:0] ring_slot;
  wire ring_hit = ring_pending & (ring_slot_at_head == ring_slot);
  wire [CODE_BITS-1:0] ring_head = ring[CODE_BITS-1:0];
  assign ring_busy = ring_pending;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ring <= '0;
      ring_slot_at_head <= '0;
    end else begin
      ring <= {(ring_hit & ring_write) ? x_hold : ring_head, ring[64*CODE_BITS-1:CODE_BITS]};
      ring_slot_at_head <= ring_slot_at_head + 6'd1;
    end

  // Readings held for the engine and the store
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      x_hold <= '0;
      y_hold <= '0;
    end else if (!hold && accept) begin
      if (y_phase) y_hold <= sample_code;
      else x_hold <= sample_code;
    end else if (ring_hit && !ring_write)
      x_hold <= ring_head;

  // Search state
  logic [7:0] code [4];
  logic [2:0] step_exponent [4];
  logic [3:0] last_nonzero;
  logic [3:0] last_negative;

  assign p1 = code[0];
  assign p2 = code[1];
  assign p3 = code[2];
  assign p4 = code[3];

  // Step halving and moves of one iteration
  localparam logic [3:0] POLARITY_NEGATIVE = {EVEN_POLARITY < 0, ODD_POLARITY < 0, OFFSET_POLARITY < 0, GAIN_POLARITY < 0};

  logic [2:0] exponent_next [4];
  logic signed [7:0] term [4];
  logic signed [7:0] move [4];
  logic [7:0] code_next [4];

  always_comb begin
    for (int k = 0; k < 4; k++) begin
      exponent_next[k] = step_exponent[k];
      if (~estimate_zero[k] & last_nonzero[k] & (estimate_negative[k] != last_negative[k]) & (step_exponent[k] != 3'd0))
        exponent_next[k] = step_exponent[k] - 3'd1;
      if (estimate_zero[k]) term[k] = 8'sd0;
      else if (estimate_negative[k] ^ POLARITY_NEGATIVE[k]) term[k] = -(8'sd1 <<< exponent_next[k]);
      else term[k] = 8'sd1 <<< exponent_next[k];
    end

    move[0] = -term[0] - term[1];
    move[1] = -term[0] + term[1];
    move[2] = -term[2] + term[3];
    move[3] = -term[2] - term[3];

    // Floor steps of odd and even together would move p3 or p4 by 2 LSB and can toggle forever,
    // so the pair's moves are limited to 1 LSB there.
    if (exponent_next[2] == 3'd0 && exponent_next[3] == 3'd0)
      for (int k = 2; k < 4; k++) begin
        if (move[k] > 8'sd1) move[k] = 8'sd1;
        if (move[k] < -8'sd1) move[k] = -8'sd1;
      end

    for (int k = 0; k < 4; k++) begin
      logic signed [9:0] sum;
      sum = $signed({2'b00, code[k]}) + 10'(move[k]);
      if (sum < 0) code_next[k] = 8'd0;
      else if (sum > 10'sd255) code_next[k] = 8'd255;
      else code_next[k] = 8'(sum);
    end
  end

  // Done after four quiet iterations with every step at its floor or idle
  // Each of the last three codes of a lever is kept as its place against the newest one
  // (same, one above, one below, or farther), which is all that the 1 LSB window needs.
  localparam logic [1:0] SAME = 2'b00;
  localparam logic [1:0] ABOVE = 2'b01;
  localparam logic [1:0] BELOW = 2'b11;
  localparam logic [1:0] FAR = 2'b10;

  function automatic logic [1:0] place(input logic signed [9:0] difference);
    case (difference)
      10'sd0: place = SAME;
      10'sd1: place = ABOVE;
      -10'sd1: place = BELOW;
      default: place = FAR;
    endcase
  endfunction

  function automatic logic [1:0] replace(input logic [1:0] old, input logic signed [9:0] moved);
    logic signed [9:0] offset;
    offset = (old == ABOVE) ? 10'sd1 : (old == BELOW) ? -10'sd1 : 10'sd0;
    replace = (old == FAR) ? FAR : place(offset - moved);
  endfunction

  logic [1:0] relation [4][3];
  logic [1:0] relation_next [4][3];
  logic history_started;
  logic quiet;
  logic floors;

  always_comb begin
    quiet = 1'b1;
    floors = 1'b1;
    for (int k = 0; k < 4; k++) begin
      logic signed [9:0] moved;
      logic above;
      logic below;
      moved = $signed({2'b00, code_next[k]}) - $signed({2'b00, code[k]});
      relation_next[k][0] = history_started ? place(-moved) : FAR;
      relation_next[k][1] = replace(relation[k][0], moved);
      relation_next[k][2] = replace(relation[k][1], moved);
      above = 1'b0;
      below = 1'b0;
      for (int m = 0; m < 3; m++) begin
        quiet &= relation_next[k][m] != FAR;
        above |= relation_next[k][m] == ABOVE;
        below |= relation_next[k][m] == BELOW;
      end
      quiet &= ~(above & below);
      floors &= (exponent_next[k] == 3'd0) | estimate_zero[k];
    end
  end

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= NORMAL;
      cal <= 1'b0;
      bypass <= 1'b0;
      dac <= 6'(PARK_CODE);
      y_phase <= 1'b0;
      index <= '0;
      first_reading <= 1'b0;
      final_started <= 1'b0;
      settle_count <= '0;
      x_ready <= 1'b0;
      ring_pending <= 1'b0;
      ring_write <= 1'b0;
      ring_slot <= '0;
      done <= 1'b0;
      updated <= 1'b0;
      history_started <= 1'b0;
      last_nonzero <= '0;
      last_negative <= '0;
      for (int k = 0; k < 4; k++) begin
        code[k] <= 8'd128;
        step_exponent[k] <= 3'd5;
        for (int m = 0; m < 3; m++) relation[k][m] <= FAR;
      end
    end else begin
      updated <= 1'b0;
      if (settle_count < SETTLE_BITS'(SETTLE_CYCLES - 1)) settle_count <= settle_count + 1'b1;

      // ring transfers
      if (ring_hit) begin
        ring_pending <= 1'b0;
        if (!ring_write) x_ready <= 1'b1;
      end

      if (hold) begin
        state <= NORMAL;
        cal <= 1'b0;
        bypass <= 1'b0;
        dac <= 6'(PARK_CODE);
        ring_pending <= 1'b0;
        settle_count <= '0;

        // tester codes, and a fresh search from them
        if (overridden) begin
          code[0] <= tester_p1;
          code[1] <= tester_p2;
          code[2] <= tester_p3;
          code[3] <= tester_p4;
          for (int k = 0; k < 4; k++) step_exponent[k] <= 3'd5;
          last_nonzero <= '0;
          history_started <= 1'b0;
          for (int k = 0; k < 4; k++)
            for (int m = 0; m < 3; m++) relation[k][m] <= FAR;
          done <= 1'b0;
        end
      end else
        case (state)
          NORMAL: begin
            state <= READ;
            cal <= 1'b1;
            bypass <= 1'b1;
            dac <= 6'd0;
            y_phase <= 1'b0;
            index <= '0;
            x_ready <= 1'b0;
            settle_count <= '0;
          end

          READ: begin
            // fetch the next x for its y reading once the engine has taken the last one
            if (y_phase && !x_ready && !ring_pending && !busy && !accept) begin
              ring_pending <= 1'b1;
              ring_write <= 1'b0;
              ring_slot <= index;
            end

            if (accept) begin
              first_reading <= index == 6'd0;
              settle_count <= '0;
              if (!y_phase) begin
                ring_pending <= 1'b1;
                ring_write <= 1'b1;
                ring_slot <= index;
                if (index == 6'(LAST_LEVEL)) begin
                  y_phase <= 1'b1;
                  bypass <= 1'b0;
                  dac <= 6'd0;
                  index <= '0;
                  x_ready <= 1'b0;
                end else begin
                  dac <= index + 6'd1;
                  index <= index + 6'd1;
                end
              end else begin
                x_ready <= 1'b0;
                if (index == 6'(LAST_LEVEL)) begin
                  state <= FINAL;
                  final_started <= 1'b0;
                end else begin
                  dac <= index + 6'd1;
                  index <= index + 6'd1;
                end
              end
            end
          end

          FINAL: begin
            if (start_final) final_started <= 1'b1;
            if (final_started && !busy) state <= UPDATE;
          end

          UPDATE: begin
            for (int k = 0; k < 4; k++) begin
              code[k] <= code_next[k];
              step_exponent[k] <= exponent_next[k];
              for (int m = 0; m < 3; m++) relation[k][m] <= relation_next[k][m];
              if (!estimate_zero[k]) begin
                last_nonzero[k] <= 1'b1;
                last_negative[k] <= estimate_negative[k];
              end
            end
            history_started <= 1'b1;
            done <= quiet & floors;
            updated <= 1'b1;

            // next iteration
            state <= READ;
            bypass <= 1'b1;
            dac <= 6'd0;
            y_phase <= 1'b0;
            index <= '0;
            x_ready <= 1'b0;
            settle_count <= '0;
          end

          default: state <= NORMAL;
        endcase
    end

endmodule
