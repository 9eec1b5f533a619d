// Kenthal channel, real-number model

`timescale 1ps/1fs

module kenthal_channel #(
  parameter real VCM = 0.85
) (
  input  logic       clk,
  input  logic       cal,
  input  logic       bypass,
  input  logic [5:0] dac,
  input  logic [7:0] p1,
  input  logic [7:0] p2,
  input  logic [7:0] p3,
  input  logic [7:0] p4,
  input  real        vin,
  output real        outp,
  output real        outn
);

  localparam int LEVELS = 64;
  localparam int LEVERS = 4;
  localparam int BITS = 8;
  localparam int MOST_NODES = 16;
  localparam int TAUS = 3;
  localparam real SECOND = 1.0e12;
  localparam real SETTLED = 1.0e-9;
  localparam real STEPS_PER_TAU = 4;
  localparam real SHORTEST_STEP = 1.0e-12;

  // Parameters of one corner and mismatch sample, in volts, amperes and seconds
  real axis[LEVELS];
  real hold_level[2][LEVELS];
  real bypass_level[2][LEVELS];
  real base[LEVELS];
  real common[LEVELS];
  real common_slope[LEVELS];
  real table_common;
  int  base_code[LEVERS];
  real fixed_current[LEVERS];
  real unit_current[LEVERS][BITS];
  int  node_count[LEVERS];
  int  node_code[LEVERS][MOST_NODES];
  real node_table[LEVERS][MOST_NODES][LEVELS];
  real corner[2][4][LEVELS];
  real offset[LEVELS];
  real gradient[LEVERS][LEVELS];
  real anchor[LEVERS];
  real output_level[TAUS];
  real output_tau[TAUS];
  real hold_tau_end, hold_tau_peak, bypass_tau_end, bypass_tau_peak, recharge_tau, entry_tau;
  bit  sampler_known;
  real track_tau;
  real instant[3];
  real instant_slope;
  real pedestal[4];
  real feedthrough;
  real memory;

  // State
  real transfer_table[LEVELS];
  real hold[2];
  real out[2];
  real last_time;
  real source[2];
  real source_rate[2];
  real source_time;
  bit  tracking[2];
  bit  recharging, entering;
  real mode_time;
  logic in_cal = 0, in_bypass = 0;
  logic [5:0] in_dac = LEVELS - 1;
  real opened_hold[2];
  real opened_source[2];
  real held_last[2];
  event changed;

  // Tail currents and the lever map
  function automatic real tail_current(input int lever, input int code);
    real current = fixed_current[lever];
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if ((code >> bit_index) & 1) current += unit_current[lever][bit_index];
    return current;
  endfunction

  function automatic int lever_code(input int lever);
    case (lever)
      0: return p1;
      1: return p2;
      2: return p3;
      default: return p4;
    endcase
  endfunction

  // Quadratic through the three tabulated codes around the lever's current, nodes sorted by current
  task automatic add_lever(input int lever, input real current);
    int nearest = 0, first;
    real a, b, c, weight[3];
    for (int node = 1; node < node_count[lever]; node++)
      if (magnitude(tail_current(lever, node_code[lever][node]) - current) <
          magnitude(tail_current(lever, node_code[lever][nearest]) - current))
        nearest = node;
    first = nearest - 1;
    if (first < 0) first = 0;
    if (first > node_count[lever] - 3) first = node_count[lever] - 3;
    a = tail_current(lever, node_code[lever][first]);
    b = tail_current(lever, node_code[lever][first + 1]);
    c = tail_current(lever, node_code[lever][first + 2]);
    weight[0] = (current - b) * (current - c) / ((a - b) * (a - c));
    weight[1] = (current - a) * (current - c) / ((b - a) * (b - c));
    weight[2] = (current - a) * (current - b) / ((c - a) * (c - b));
    for (int level = 0; level < LEVELS; level++)
      for (int k = 0; k < 3; k++)
        transfer_table[level] += weight[k] * node_table[lever][first + k][level];
  endtask

  // Cross term of a pair: d_m d_n times a bilinear interpolation of its corner values
  task automatic add_cross(input int pair, input real delta_first, input real delta_second);
    int first = 2 * pair, second = 2 * pair + 1;
    real low_first = tail_current(first, 0) - tail_current(first, base_code[first]);
    real high_first = tail_current(first, 255) - tail_current(first, base_code[first]);
    real low_second = tail_current(second, 0) - tail_current(second, base_code[second]);
    real high_second = tail_current(second, 255) - tail_current(second, base_code[second]);
    real across = (delta_first - low_first) / (high_first - low_first);
    real along = (delta_second - low_second) / (high_second - low_second);
    for (int level = 0; level < LEVELS; level++)
      transfer_table[level] += delta_first * delta_second *
        (corner[pair][0][level] * (1 - across) * (1 - along) + corner[pair][1][level] * across * (1 - along) +
         corner[pair][2][level] * (1 - across) * along + corner[pair][3][level] * across * along);
  endtask

  task automatic update_table();
    real current[LEVERS], delta[LEVERS];
    for (int lever = 0; lever < LEVERS; lever++) begin
      current[lever] = tail_current(lever, lever_code(lever));
      delta[lever] = current[lever] - tail_current(lever, base_code[lever]);
    end
    for (int level = 0; level < LEVELS; level++) begin
      transfer_table[level] = base[level] + offset[level];
      for (int lever = 0; lever < LEVERS; lever++)
        transfer_table[level] += gradient[lever][level] * (current[lever] - anchor[lever]);
    end
    for (int lever = 0; lever < LEVERS; lever++) add_lever(lever, current[lever]);
    add_cross(0, delta[0], delta[1]);
    add_cross(1, delta[2], delta[3]);
  endtask

  // Cubic through the four table levels around a differential hold level
  int  window_first;
  real window_weight[4];

  function automatic void locate(input real level);
    int low = 0, high = LEVELS - 1, middle, first;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (axis[middle] <= level) low = middle;
      else high = middle;
    end
    first = low - 1;
    if (first < 0) first = 0;
    if (first > LEVELS - 4) first = LEVELS - 4;
    for (int k = 0; k < 4; k++) begin
      window_weight[k] = 1;
      for (int m = 0; m < 4; m++)
        if (m != k) window_weight[k] *= (level - axis[first + m]) / (axis[first + k] - axis[first + m]);
    end
    window_first = first;
  endfunction

  // Differential output and common mode of the buffer for two hold levels
  real buffer_level, buffer_common;

  function automatic void buffer_output(input real held_p, input real held_n);
    real slope = 0;
    locate(held_p - held_n);
    buffer_level = 0;
    buffer_common = 0;
    for (int k = 0; k < 4; k++) begin
      buffer_level += window_weight[k] * transfer_table[window_first + k];
      buffer_common += window_weight[k] * common[window_first + k];
      slope += window_weight[k] * common_slope[window_first + k];
    end
    buffer_level += ((held_p + held_n) / 2 - table_common) * slope;
  endfunction

  // Output time constant, linear between its tabulated levels
  function automatic real time_constant(input real level);
    if (level <= output_level[0]) return output_tau[0];
    for (int k = 1; k < TAUS; k++)
      if (level <= output_level[k])
        return output_tau[k - 1] + (output_tau[k] - output_tau[k - 1]) * (level - output_level[k - 1]) /
          (output_level[k] - output_level[k - 1]);
    return output_tau[TAUS - 1];
  endfunction

  // One-code step at a tap of the string, against the mirror tap: u (1 - u) less the shared u^2
  function automatic real tap_tau(input real at_end, input real at_peak, input int tap);
    real share = tap / real'(LEVELS - 1);
    if (share > 0.5) share = 1 - share;
    return at_end + (at_peak - at_end) * 8 * share * (1 - 2 * share);
  endfunction

  function automatic int tap(input int side);
    return side == 0 ? in_dac : LEVELS - 1 - in_dac;
  endfunction

  // Sampling instant after Shi and Redfern, section 2.1, equation (9), and the pedestal
  function automatic real sampling_instant(input real level, input real slope);
    real u = level - VCM;
    return (instant[0] + instant[1] * u + instant[2] * u * u) * (1 - instant_slope * slope);
  endfunction

  function automatic real pedestal_at(input real level);
    real u = level - VCM;
    return pedestal[0] + u * (pedestal[1] + u * (pedestal[2] + u * pedestal[3]));
  endfunction

  function automatic real input_at(input int side, input real at);
    return source[side] + source_rate[side] * (at - source_time);
  endfunction

  // Targets of the hold nodes and the pins at this instant
  function automatic real hold_target(input int side, input real now);
    if (in_cal) return in_bypass ? 0 : hold_level[side][in_dac];
    if (tracking[side]) return input_at(side, now);
    return opened_hold[side] + feedthrough * (input_at(side, now) - opened_source[side]);
  endfunction

  real pin_goal[2];
  real pin_lag[2] = '{0.0, 0.0};

  function automatic void pin_targets();
    if (in_bypass) begin
      for (int side = 0; side < 2; side++) pin_goal[side] = bypass_level[side][in_dac];
      return;
    end
    buffer_output(hold[0], hold[1]);
    pin_goal[0] = buffer_common + buffer_level / 2;
    pin_goal[1] = buffer_common - buffer_level / 2;
  endfunction

  function automatic real magnitude(input real a);
    return a < 0 ? -a : a;
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // Controls as the nodes have seen them
  // A change of dac ends a recharge or an entry, unless it comes at the instant of the change of bypass
  // that began it.
  task automatic take_controls(input real now);
    if (in_bypass === 1'b1 && bypass !== 1'b1) begin
      {recharging, entering} = 2'b10;
      mode_time = now;
    end else if (in_bypass !== 1'b1 && bypass === 1'b1) begin
      {recharging, entering} = 2'b01;
      mode_time = now;
    end else if (dac !== in_dac && now > mode_time) {recharging, entering} = '0;
    in_cal = cal;
    in_bypass = bypass;
    in_dac = dac;
  endtask

  // Move every node from the last instant to now, then note how far each still has to go
  real pending;
  real next_step;

  task automatic advance(input real now);
    real step = now - last_time, decay, target, tau, remaining;
    real pin_tau[2], hold_tau[2], previous[2];
    for (int side = 0; side < 2; side++) begin
      hold_tau[side] = !in_cal ? track_tau : recharging ? recharge_tau : tap_tau(hold_tau_end, hold_tau_peak, tap(side));
      pin_tau[side] = !in_bypass ? time_constant(out[0] - out[1]) :
        entering ? entry_tau : tap_tau(bypass_tau_end, bypass_tau_peak, tap(side));
    end
    if (step > 0) begin
      for (int side = 0; side < 2; side++) begin
        if (in_cal && in_bypass) hold[side] = 0;
        else if (in_cal) begin
          target = hold_target(side, now);
          hold[side] = target + (hold[side] - target) * $exp(-step / hold_tau[side]);
        end else if (tracking[side]) begin
          // first-order tracking of an input that is linear over the step
          decay = $exp(-step / track_tau);
          hold[side] = input_at(side, now) - track_tau * source_rate[side] +
            (hold[side] - input_at(side, last_time) + track_tau * source_rate[side]) * decay;
        end else hold[side] = hold_target(side, now);
      end
      for (int side = 0; side < 2; side++) previous[side] = pin_goal[side];
      pin_targets();
      for (int side = 0; side < 2; side++) begin
        out[side] = pin_goal[side] + (out[side] - pin_goal[side]) * $exp(-step / pin_tau[side]);
        pin_lag[side] = magnitude(pin_goal[side] - previous[side]) / step * pin_tau[side];
      end
      last_time = now;
    end else pin_targets();
    outp = out[0];
    outn = out[1];

    pending = 0;
    next_step = 1.0e-6;
    for (int side = 0; side < 2; side++) begin
      // In calibration a pin that trails a goal moving with the hold nodes by about its lag follows them at
      // their pace, because stepping at its own picoseconds would cost a hundred thousand steps a recharge.
      remaining = magnitude(pin_goal[side] - out[side]);
      pending = larger(pending, remaining);
      if (remaining > SETTLED && !(in_cal && remaining <= 2 * pin_lag[side] + SETTLED))
        next_step = smaller(next_step, pin_tau[side]);
      if (in_cal || tracking[side]) begin
        remaining = magnitude(hold_target(side, now) - hold[side]);
        pending = larger(pending, remaining);
        if (remaining > SETTLED) next_step = smaller(next_step, hold_tau[side]);
      end
    end
    next_step = larger(next_step / STEPS_PER_TAU, SHORTEST_STEP);
  endtask

  // Load the parameters, then keep the pins up to date while anything settles.
  // Every change of an input moves the nodes itself, and a moving input wakes this loop only from idle.
  bit idle = 0;

  initial begin
    `include "kenthal_parameters.svh"
    last_time = 0;
    mode_time = -1;
    {recharging, entering} = '0;
    source_time = 0;
    for (int side = 0; side < 2; side++) begin
      source[side] = VCM;
      source_rate[side] = 0;
      hold[side] = VCM;
      tracking[side] = 0;
      opened_hold[side] = VCM;
      opened_source[side] = VCM;
      held_last[side] = VCM;
    end
    take_controls(0);
    update_table();
    pin_targets();
    for (int side = 0; side < 2; side++) out[side] = pin_goal[side];
    advance(0);
    forever begin
      if (pending < SETTLED) begin
        idle = 1;
        @(changed);
        idle = 0;
      end else begin
        fork
          @(changed);
          #(next_step * SECOND);
        join_any
        disable fork;
      end
      if ($realtime / SECOND - last_time >= 0.999 * next_step) advance($realtime / SECOND);
    end
  end

  // Codes and modes
  always @(p1, p2, p3, p4) begin
    advance($realtime / SECOND);
    update_table();
    -> changed;
  end

  // Controls, taken once the nodes have moved up to now under the ones before
  always @(dac, cal, bypass) begin
    advance($realtime / SECOND);
    take_controls($realtime / SECOND);
    advance($realtime / SECOND);
    -> changed;
  end

  // Input, linear between its updates
  always @(vin) begin : input_change
    real now;
    now = $realtime / SECOND;
    for (int side = 0; side < 2; side++)
      if (now > source_time)
        source_rate[side] = (VCM + (side == 0 ? vin : -vin) / 2 - source[side]) / (now - source_time);
    advance(now);
    for (int side = 0; side < 2; side++) source[side] = VCM + (side == 0 ? vin : -vin) / 2;
    source_time = now;
    if (idle) -> changed;
  end

  // Switches: track while clk is high, open after the sampling instant once it falls
  always @(posedge clk) if (!cal) begin
    advance($realtime / SECOND);
    for (int side = 0; side < 2; side++) begin
      held_last[side] = hold[side];
      tracking[side] = 1;
    end
    -> changed;
  end

  always @(negedge clk) if (!cal) begin
    if (!sampler_known) $fatal(1, "kenthal_channel: the sampler was not characterised in this run");
    advance($realtime / SECOND);
    fork
      open_switch(0, sampling_instant(input_at(0, $realtime / SECOND), source_rate[0]));
      open_switch(1, sampling_instant(input_at(1, $realtime / SECOND), source_rate[1]));
    join_none
  end

  task automatic open_switch(input int side, input real delay);
    if (delay > 0) #(delay * SECOND);
    advance($realtime / SECOND);
    opened_source[side] = input_at(side, $realtime / SECOND);
    opened_hold[side] = hold[side] + pedestal_at(hold[side]) + memory * (hold[side] - held_last[side]);
    hold[side] = opened_hold[side];
    tracking[side] = 0;
    -> changed;
  endtask

endmodule
