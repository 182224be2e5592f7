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

  localparam real STEP = 0.01;  // ns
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
  localparam real EDGE_STEP = RELEASE_SLEW * DT;  // V per model step
  localparam real KICK_SHRINK = $exp(-STEP / KICK_TAU);

  // ENABLES THROUGH THE LEVEL SHIFTERS
  logic bias_on, cmfb_on, out_on;

  assign #(SHIFTER_DELAY) bias_on = (bias_en === 1'b1);
  assign #(SHIFTER_DELAY) cmfb_on = (cmfb_en === 1'b1);
  // The output shifter drives every out_en switch and is slower than the bias shifter, so its
  // delay is left inside RELEASE_DELAY, which is measured from the vccd-side out_en.
  assign out_on = (out_en === 1'b1);

  // BIAS
  // bias_ok needs the bias_en high for the whole simulated delay and falls with it.
  realtime bias_rise;
  real bias_delay = BIAS_DELAY;  // ns, a testbench may set another

  initial begin
    bias_rise = 0.0;
    bias_ok = 1'b0;
  end

  always @(posedge bias_en) bias_rise = $realtime;

  // TABLES OVER INPUT COMMON MODE
  real gm_points [TABLE_POINTS];
  real steering_points [TABLE_POINTS];

  initial begin
    for (int index = 0; index < TABLE_POINTS; index++) begin
      gm_points[index] = table_gm(index);
      steering_points[index] = table_steering(index);
    end
  end

  // STATE
  real input_diff;   // across the amplifier inputs, V
  real miller;       // Miller integrator, differential, V
  real miller_rate;  // V/s
  real core, core_rate;  // after the zero and the pole pair, V and V/s
  real feed, feed_rate;  // network current through the output impedance, A and A/s
  real output_diff;
  real output_cm;
  real source_diff, source_cm, input_cm;
  real gm, steering, current, cm_slew, cm_step, position, fraction;
  int index;
  logic active;

  // RELEASE STATE
  realtime release_start;  // out_en with bias_ok
  real edge_target;        // overshoot of the first edge, V
  real kick;               // late disturbance outside the loop, V
  logic on_edge, kick_due;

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
    release_start = 0.0;
    edge_target = 0.0;
    kick = 0.0;
    on_edge = 1'b1;
    kick_due = 1'b1;
  end

  always begin
    #(STEP);
    bias_ok = bias_on && bias_en === 1'b1 && ($realtime - bias_rise >= bias_delay);
    active = bias_ok && out_on;
    source_diff = src_p - src_m;
    source_cm = (src_p + src_m) / 2.0;

    if (!active) begin
      release_start = $realtime;
      on_edge = 1'b1;
      kick_due = 1'b1;
      kick = 0.0;
    end

    if (!active || $realtime - release_start < RELEASE_DELAY) begin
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
      out_p = src_p;
      out_m = src_m;
      edge_target = -source_diff - RELEASE_OVERSHOOT * 2.0 * source_diff;
      edge_target = (edge_target > DIFFERENTIAL_SWING) ? DIFFERENTIAL_SWING
                  : (edge_target < -DIFFERENTIAL_SWING) ? -DIFFERENTIAL_SWING : edge_target;
    end else if (on_edge) begin
      // FIRST EDGE
      // The output stage drives the held outputs past the loop's value at its own large-signal
      // rate, and the loop takes over from the edge's end with its integrator at that level.
      if (output_diff - edge_target > EDGE_STEP) output_diff -= EDGE_STEP;
      else if (edge_target - output_diff > EDGE_STEP) output_diff += EDGE_STEP;
      else begin
        output_diff = edge_target;
        on_edge = 1'b0;
      end
      input_diff = -(source_diff + output_diff) / 2.0;
      feed = -input_diff / NETWORK_R;
      core = output_diff - OUTPUT_R * feed;
      miller = core;
      out_p = output_cm + output_diff / 2.0;
      out_m = output_cm - output_diff / 2.0;
    end else begin
      // NETWORK
      input_diff += (-(source_diff + output_diff) / 2.0 - input_diff) * INPUT_SHARE;
      input_cm = (source_cm + output_cm) / 2.0;

      // INPUT STAGE
      position = input_cm / TABLE_STEP;
      position = (position < 0.0) ? 0.0 : (position > TABLE_POINTS - 1) ? TABLE_POINTS - 1 : position;
      index = $rtoi(position);
      index = (index > TABLE_POINTS - 2) ? TABLE_POINTS - 2 : index;
      fraction = position - index;
      gm = gm_points[index] + fraction * (gm_points[index + 1] - gm_points[index]);
      steering = steering_points[index] + fraction * (steering_points[index + 1] - steering_points[index]);
      current = steering * $tanh(gm * input_diff / steering);

      // MILLER INTEGRATOR
      miller_rate = (current - miller / MILLER_R) / MILLER_C;
      miller += miller_rate * DT;
      miller = (miller > DIFFERENTIAL_SWING) ? DIFFERENTIAL_SWING : (miller < -DIFFERENTIAL_SWING) ? -DIFFERENTIAL_SWING : miller;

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
      cm_step = (cmfb_on ? VOCM : FREE_CM) - output_cm;
      cm_slew = steering / (2.0 * MILLER_C) * DT;
      output_cm += (cm_step > cm_slew) ? cm_slew : (cm_step < -cm_slew) ? -cm_slew : cm_step;

      // LATE KICK
      // The end of the cascode gate boost disturbs the outputs once, in proportion to the output.
      if (kick_due && $realtime - release_start >= KICK_TIME) begin
        kick = KICK_SHARE * output_diff;
        kick_due = 1'b0;
      end else begin
        kick *= KICK_SHRINK;
      end

      // SWING
      out_p = output_cm + (output_diff + kick) / 2.0;
      out_m = output_cm - (output_diff + kick) / 2.0;
      out_p = (out_p > SWING_HIGH) ? SWING_HIGH : (out_p < SWING_LOW) ? SWING_LOW : out_p;
      out_m = (out_m > SWING_HIGH) ? SWING_HIGH : (out_m < SWING_LOW) ? SWING_LOW : out_m;
    end
  end

endmodule
