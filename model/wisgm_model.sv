// Real-number model of wisgm closed at gain one in its 1 kOhm network with 2 pF on each output.
`timescale 1ns / 1ps

module wisgm_model (
  input  logic bias_en,   // vccd-side enables from the sequencer, active high
  input  logic cmfb_en,
  input  logic out_en,
  input  real  src_p,     // sources into the gain-one network, V
  input  real  src_m,
  output real  out_p,     // amplifier outputs, V
  output real  out_m,
  output logic bias_ok    // bias established, vccd side
);

  `include "wisgm_model_params.svh"

  localparam real STEP = 0.005;  // ns
  localparam real DT = STEP * 1e-9;  // s
  localparam real PI = 3.14159265358979;

  // DERIVED CONSTANTS
  // The input lag moves by the exact share of its step response in one model step.
  localparam real INPUT_TAU = NETWORK_R * INPUT_C / 2.0 * 1e9;  // ns, both network resistors in parallel
  localparam real INPUT_SHARE = 1.0 - $exp(-STEP / INPUT_TAU);
  localparam real ZERO_W = 2.0 * PI * ZERO_HZ;
  localparam real SECOND_W = 2.0 * PI * SECOND_POLE_HZ;
  localparam real OUTPUT_W = 2.0 * PI * OUTPUT_POLE_HZ;
  localparam real DIFFERENTIAL_SWING = SWING_HIGH - SWING_LOW;

  // ENABLES THROUGH THE LEVEL SHIFTERS
  logic bias_on, cmfb_on, out_on;

  assign #(SHIFTER_DELAY) bias_on = (bias_en === 1'b1);
  assign #(SHIFTER_DELAY) cmfb_on = (cmfb_en === 1'b1);
  assign #(SHIFTER_DELAY) out_on = (out_en === 1'b1);

  // BIAS
  // bias_ok needs the bias_en high for the whole simulated delay and falls with it.
  realtime bias_rise;

  initial begin
    bias_rise = 0.0;
    bias_ok = 1'b0;
  end

  always @(posedge bias_en) bias_rise = $realtime;

  // TABLES OVER INPUT COMMON MODE
  function automatic real table_at(input int which, input real common_mode);
    real position, fraction, low, high;
    int index;
    position = common_mode / TABLE_STEP;
    if (position < 0.0) position = 0.0;
    if (position > TABLE_POINTS - 1) position = TABLE_POINTS - 1;
    index = $rtoi(position);
    if (index > TABLE_POINTS - 2) index = TABLE_POINTS - 2;
    fraction = position - index;
    low = (which == 0) ? table_gm(index) : table_steering(index);
    high = (which == 0) ? table_gm(index + 1) : table_steering(index + 1);
    return low + fraction * (high - low);
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // STATE
  real input_diff;   // across the amplifier inputs, V
  real miller;       // Miller integrator, differential, V
  real miller_rate;  // V/s
  real core, core_rate;  // after the zero and the pole pair, V and V/s
  real feed, feed_rate;  // network current through the output impedance, A and A/s
  real output_diff;
  real output_cm;
  real source_diff, source_cm, input_cm;
  real gm, steering, current, cm_slew, cm_target;
  logic active;

  initial begin
    input_diff = 0.0;
    miller = 0.0;
    miller_rate = 0.0;
    core = 0.0;
    core_rate = 0.0;
    feed = 0.0;
    feed_rate = 0.0;
    output_diff = 0.0;
    output_cm = 0.0;
    out_p = 0.0;
    out_m = 0.0;
  end

  always begin
    #(STEP);
    bias_ok = bias_on && bias_en === 1'b1 && ($realtime - bias_rise >= BIAS_DELAY);
    active = bias_ok && out_on;
    source_diff = src_p - src_m;
    source_cm = (src_p + src_m) / 2.0;

    if (!active) begin
      // High-impedance outputs follow the source through the network.
      input_diff = -source_diff;
      miller = source_diff;
      miller_rate = 0.0;
      core = source_diff;
      core_rate = 0.0;
      feed = 0.0;
      feed_rate = 0.0;
      output_diff = source_diff;
      output_cm = source_cm;
    end else begin
      // NETWORK
      input_diff += (-(source_diff + output_diff) / 2.0 - input_diff) * INPUT_SHARE;
      input_cm = (source_cm + output_cm) / 2.0;

      // INPUT STAGE
      gm = table_at(0, input_cm);
      steering = table_at(1, input_cm);
      current = steering * $tanh(gm * input_diff / steering);

      // MILLER INTEGRATOR
      miller_rate = (current - miller / MILLER_R) / MILLER_C;
      miller = clamp(miller + miller_rate * DT, -DIFFERENTIAL_SWING, DIFFERENTIAL_SWING);

      // ZERO AND SECOND POLE PAIR
      core_rate += ((miller - miller_rate / ZERO_W - core) * SECOND_W - 2.0 * SECOND_DAMPING * core_rate)
                   * SECOND_W * DT;
      core += core_rate * DT;

      // NETWORK CURRENT THROUGH THE OUTPUT IMPEDANCE
      // Each feedback resistor returns to an input instead of vocm, which the open-loop load assumed.
      feed_rate += ((-input_diff / NETWORK_R - feed) * OUTPUT_W - 2.0 * OUTPUT_DAMPING * feed_rate)
                   * OUTPUT_W * DT;
      feed += feed_rate * DT;
      output_diff = core + OUTPUT_R * feed + OUTPUT_L * feed_rate;

      // COMMON MODE
      // The CMFB's own large-signal current is not extracted, so the common mode moves at the
      // single-ended slew rate of the input stage.
      cm_target = (bias_ok && cmfb_on) ? VOCM : FREE_CM;
      cm_slew = steering / (2.0 * MILLER_C) * STEP * 1e-9;
      output_cm += clamp(cm_target - output_cm, -cm_slew, cm_slew);
    end

    out_p = clamp(output_cm + output_diff / 2.0, SWING_LOW, SWING_HIGH);
    out_m = clamp(output_cm - output_diff / 2.0, SWING_LOW, SWING_HIGH);
    if (!active) begin
      out_p = src_p;
      out_m = src_m;
    end
  end

endmodule
