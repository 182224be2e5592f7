// Self-checking testbench of the wake-up sequencer driving the amplifier model.
`timescale 1ns / 1ps

module seq_tb;

  // TIMING
  localparam real PERIOD = 20.0;            // 50 MHz
  localparam int BIAS_CYCLES = 9;           // bias_en to cmfb_en, at least
  localparam int CMFB_CYCLES = 4;
  localparam int READY_CYCLES = 8;
  localparam int LATE_CYCLES = 16;
  localparam int RAMP_READY_CYCLES = 20;
  localparam int SYNC_CYCLES = 3;           // input set at a falling edge to output
  localparam int WAKE_LIMIT = 40;           // cycles to cmfb_en with the model's own bias_ok
  localparam int DROP_WINDOW = 14;
  localparam int RESTART_CYCLES = 5;        // en's last rise to bias_en, en low one cycle
  localparam real FAST_BIAS_DELAY = 35.0;   // ns, bias_en to bias_ok at ff on transistors

  // AMPLIFIER
  localparam real SOURCE_DIFFERENCE = 0.5;  // V
  localparam real SETTLE_SHARE = 0.005;
  localparam real GAIN_SHARE = 0.01;
  localparam real SAMPLE_STEP = 0.5;        // ns
  localparam int SETTLE_SAMPLES = 4000;     // 2 us from bias_en

  // OUTPUT INDICES
  localparam int BIAS = 0;
  localparam int CMFB = 1;
  localparam int OUTPUT = 2;
  localparam int READY = 3;
  localparam int OUTPUTS = 4;

  // SIGNALS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bias_en, cmfb_en, out_en, ready;
  logic model_ok;
  logic forced = 1'b0;                      // bias_ok from the bench, not the model
  logic forced_ok = 1'b0;
  logic dropout = 1'b0;                     // bias_ok pulled low by the bench
  logic bias_ok;
  logic [OUTPUTS-1:0] outputs;
  real vdd, src_p, src_m, out_p, out_m;

  assign bias_ok = forced ? forced_ok : model_ok && !dropout;
  assign outputs = {ready, out_en, cmfb_en, bias_en};

  always #(PERIOD / 2) clk = ~clk;

  wake_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok),
    .bias_en(bias_en), .cmfb_en(cmfb_en), .out_en(out_en), .ready(ready)
  );

  wisgm_model amplifier (
    .bias_en(bias_en), .cmfb_en(cmfb_en), .out_en(out_en),
    .src_p(src_p), .src_m(src_m), .out_p(out_p), .out_m(out_m),
    .bias_ok(model_ok)
  );

  // EDGE RECORDS
  // The cycle count moves in the active region of a rising clock edge, before the sequencer's
  // registers update, so an output edge is stamped with the number of the clock edge that made it.
  int cycle = 0;
  int rise_cycle[OUTPUTS];
  realtime rise_time[OUTPUTS];
  int ok_rise_cycle;
  realtime ok_rise_time, ok_fall_time;

  always @(posedge clk) cycle = cycle + 1;

  genvar index;
  generate
    for (index = 0; index < OUTPUTS; index++) begin : edges
      always @(posedge outputs[index]) begin
        rise_cycle[index] = cycle;
        rise_time[index] = $realtime;
      end
    end
  endgenerate

  always @(posedge bias_ok) begin
    ok_rise_cycle = cycle;
    ok_rise_time = $realtime;
  end

  always @(negedge bias_ok) ok_fall_time = $realtime;

  int bias_rises = 0;

  always @(posedge bias_en) bias_rises++;

  // WATCHES
  int order_breaks = 0;
  int unknown_samples = 0;
  int unsettled_samples = 0;
  bit final_known = 1'b0;
  real final_difference;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && $isunknown(outputs)) unknown_samples++;
    if (ready && !out_en || out_en && !cmfb_en || cmfb_en && !bias_en) order_breaks++;
  end

  // ready must never be high with the output outside 0.5% of its settled value
  always #(SAMPLE_STEP) begin
    if (final_known && !forced && ready === 1'b1 && !settled(out_p - out_m)) unsettled_samples++;
  end

  function automatic bit settled(input real difference);
    return (difference - final_difference) <= SETTLE_SHARE * magnitude(final_difference)
        && (final_difference - difference) <= SETTLE_SHARE * magnitude(final_difference);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // CHECKS
  string case_name;
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    assert (condition) else begin
      failures++;
      $display("MISS %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string title);
    case_name = title;
    order_breaks = 0;
    unknown_samples = 0;
    unsettled_samples = 0;
  endtask

  task automatic end_case();
    check(order_breaks == 0, $sformatf("enables out of order at %0d clock edges", order_breaks));
    check(unknown_samples == 0, $sformatf("unknown outputs at %0d clock edges", unknown_samples));
    check(unsettled_samples == 0,
          $sformatf("ready high for %0.1f ns with the output outside 0.5%% of final",
                    unsettled_samples * SAMPLE_STEP));
  endtask

  // WAITS
  // Waits at falling clock edges, at most limit of them, for an output to reach value.
  task automatic await(input int which, input logic value, input int limit, output bit reached);
    reached = 1'b0;
    for (int step = 0; step < limit && !reached; step++) begin
      @(negedge clk);
      reached = outputs[which] === value;
    end
  endtask

  task automatic power_down();
    bit reached;
    en = 1'b0;
    forced_ok = 1'b0;
    await(BIAS, 1'b0, 2 * SYNC_CYCLES + 4, reached);
    check(reached, "bias_en still high after en fell");
    for (int step = 0; step < 20 && model_ok !== 1'b0; step++) @(negedge clk);
    check(model_ok === 1'b0, "model's bias_ok still high after bias_en fell");
    forced = 1'b0;
    repeat (4) @(negedge clk);
    check(outputs === '0, $sformatf("outputs %b after power-down", outputs));
  endtask

  // WAKE-UP
  task automatic raise_en();
    bit reached;
    @(negedge clk);
    en = 1'b1;
    await(BIAS, 1'b1, SYNC_CYCLES, reached);
    check(reached, "bias_en not raised within 3 cycles of en");
  endtask

  // From bias_en high, follows the wake-up to ready and checks its counts. ready_cycles of zero
  // means the count that bias_ok's delay after bias_en asks for.
  task automatic follow_wake(input int ready_cycles);
    bit reached;
    int expected;
    real bias_ok_cycles;

    await(CMFB, 1'b1, WAKE_LIMIT, reached);
    if (!reached && forced && forced_ok !== 1'b1) begin
      check(1'b0, "forced bias_ok was never raised");
      return;
    end
    check(reached, "cmfb_en never rose");
    if (!reached) return;
    check(rise_cycle[CMFB] - rise_cycle[BIAS] >= BIAS_CYCLES,
          $sformatf("cmfb_en %0d cycles after bias_en", rise_cycle[CMFB] - rise_cycle[BIAS]));
    check(ok_rise_time < rise_time[CMFB] && ok_fall_time < ok_rise_time && bias_ok === 1'b1,
          "cmfb_en rose without bias_ok");
    expected = rise_cycle[BIAS] + BIAS_CYCLES;
    if (ok_rise_cycle + SYNC_CYCLES > expected) expected = ok_rise_cycle + SYNC_CYCLES;
    check(rise_cycle[CMFB] <= expected,
          $sformatf("cmfb_en %0d cycles after bias_en and %0d after bias_ok, later than needed",
                    rise_cycle[CMFB] - rise_cycle[BIAS], rise_cycle[CMFB] - ok_rise_cycle));

    await(OUTPUT, 1'b1, CMFB_CYCLES + 1, reached);
    check(reached, "out_en never rose");
    if (!reached) return;
    check(rise_cycle[OUTPUT] - rise_cycle[CMFB] == CMFB_CYCLES,
          $sformatf("out_en %0d cycles after cmfb_en", rise_cycle[OUTPUT] - rise_cycle[CMFB]));

    bias_ok_cycles = (ok_rise_time - rise_time[BIAS]) / PERIOD;
    if (ready_cycles == 0)
      ready_cycles = bias_ok_cycles > LATE_CYCLES ? RAMP_READY_CYCLES : READY_CYCLES;
    await(READY, 1'b1, RAMP_READY_CYCLES + 2, reached);
    check(reached, "ready never rose");
    if (!reached) return;
    check(rise_cycle[READY] - rise_cycle[OUTPUT] == ready_cycles,
          $sformatf("ready %0d cycles after out_en, bias_ok %0.1f cycles after bias_en",
                    rise_cycle[READY] - rise_cycle[OUTPUT], bias_ok_cycles));
  endtask

  // DROPS
  // After en or bias_ok falls at a falling clock edge, the enables drop from the top on successive
  // cycles with ready cleared beside out_en. The trace holds the outputs at each falling edge, the
  // first taken at the drop.
  logic [OUTPUTS-1:0] trace [0:DROP_WINDOW];

  function automatic logic [OUTPUTS-1:0] drop_step(input logic [OUTPUTS-1:0] present);
    logic [OUTPUTS-1:0] next = present;
    if (present[OUTPUT]) begin
      next[OUTPUT] = 1'b0;
      next[READY] = 1'b0;
    end else if (present[CMFB]) begin
      next[CMFB] = 1'b0;
    end else begin
      next[BIAS] = 1'b0;
    end
    return next;
  endfunction

  task automatic record_drop();
    trace[0] = outputs;
    for (int step = 1; step <= DROP_WINDOW; step++) begin
      @(negedge clk);
      trace[step] = outputs;
    end
  endtask

  // restart allows bias_en to rise again once it has been low, as it does with en still high.
  task automatic check_drop(input bit restart);
    int first = 0;
    int off = 0;
    bit active = 1'b0;
    logic [OUTPUTS-1:0] expected;

    for (int step = 0; step <= DROP_WINDOW; step++) if (trace[step] != '0) active = 1'b1;
    if (!active) return;

    for (int step = 1; step <= DROP_WINDOW && first == 0; step++)
      if ((trace[step - 1] & ~trace[step]) != '0) first = step;
    check(first != 0, $sformatf("no output fell within %0d cycles", DROP_WINDOW));
    if (first == 0) return;
    check(first <= SYNC_CYCLES, $sformatf("first output fell %0d cycles after the drop", first));

    expected = trace[first - 1];
    for (int step = first; step <= DROP_WINDOW && off == 0; step++) begin
      expected = drop_step(expected);
      check(trace[step] === expected,
            $sformatf("outputs %b, %0d cycles after the drop, expected %b", trace[step], step, expected));
      if (expected == '0) off = step;
    end

    for (int step = off + 1; off != 0 && step <= DROP_WINDOW; step++) begin
      if (restart)
        check(trace[step][READY:CMFB] == '0,
              $sformatf("outputs %b after power-down with bias_ok low", trace[step]));
      else
        check(trace[step] == '0, $sformatf("outputs %b after power-down with en low", trace[step]));
    end
  endtask

  // CASES
  task automatic order_case();
    begin_case("order");
    raise_en();
    follow_wake(READY_CYCLES);
    power_down();
    end_case();

    begin_case("order, bias_ok early");
    forced = 1'b1;
    raise_en();
    @(negedge clk);
    forced_ok = 1'b1;
    follow_wake(READY_CYCLES);
    check(rise_cycle[CMFB] - rise_cycle[BIAS] == BIAS_CYCLES,
          $sformatf("cmfb_en %0d cycles after bias_en with bias_ok at once",
                    rise_cycle[CMFB] - rise_cycle[BIAS]));
    power_down();
    end_case();
  endtask

  // The model's differential output is recorded from bias_en until it has long settled, and ready
  // must come after its last excursion outside 0.5% of that final value.
  real difference [0:SETTLE_SAMPLES-1];

  task automatic settling_case();
    realtime start, settle_time;
    int last_out = -1;

    begin_case("settling");
    raise_en();
    start = $realtime;
    for (int step = 0; step < SETTLE_SAMPLES; step++) begin
      difference[step] = out_p - out_m;
      #(SAMPLE_STEP);
    end
    check(out_en === 1'b1 && ready === 1'b1, $sformatf("outputs %b after 2 us", outputs));

    if (ready === 1'b1) begin
      final_difference = difference[SETTLE_SAMPLES - 1];
      for (int step = 0; step < SETTLE_SAMPLES; step++)
        if (!settled(difference[step])) last_out = step;
      settle_time = start + (last_out + 1) * SAMPLE_STEP;
      check(magnitude(final_difference + SOURCE_DIFFERENCE) <= GAIN_SHARE * SOURCE_DIFFERENCE,
            $sformatf("model settles at %0.4f V, not the gain-one value", final_difference));
      check(rise_time[READY] >= settle_time,
            $sformatf("ready %0.1f ns after out_en, output within 0.5%% only %0.1f ns after out_en",
                      rise_time[READY] - rise_time[OUTPUT], settle_time - rise_time[OUTPUT]));
      $display("note: model output within 0.5%% %0.1f ns after out_en, ready %0.1f ns after out_en",
               settle_time - rise_time[OUTPUT], rise_time[READY] - rise_time[OUTPUT]);
      final_known = 1'b1;
    end
    power_down();
    end_case();
  endtask

  task automatic late_case(input int delay);
    begin_case($sformatf("bias_ok %0d.5 cycles after bias_en", delay));
    forced = 1'b1;
    raise_en();
    repeat (delay) @(negedge clk);
    forced_ok = 1'b1;
    follow_wake(delay >= LATE_CYCLES ? RAMP_READY_CYCLES : READY_CYCLES);
    power_down();
    end_case();
  endtask

  task automatic en_fall_case(input int delay);
    begin_case($sformatf("en falling %0d cycles after it rose", delay));
    @(negedge clk);
    en = 1'b1;
    repeat (delay) @(negedge clk);
    en = 1'b0;
    record_drop();
    check_drop(1'b0);
    power_down();
    end_case();
  endtask

  task automatic bias_ok_fall_case(input int delay);
    bit reached;
    begin_case($sformatf("bias_ok falling %0d cycles after it rose", delay));
    forced = 1'b1;
    raise_en();
    forced_ok = 1'b1;
    repeat (delay) @(negedge clk);
    forced_ok = 1'b0;
    record_drop();
    check_drop(1'b1);

    // en is still high, so the sequence must start again once bias_ok returns
    await(BIAS, 1'b1, 2, reached);
    check(reached, "bias_en not raised again with en high");
    forced_ok = 1'b1;
    if (reached) follow_wake(0);
    power_down();
    end_case();
  endtask

  task automatic en_pulse_case();
    begin_case("en pulse of one cycle");
    @(negedge clk);
    en = 1'b1;
    @(negedge clk);
    en = 1'b0;
    record_drop();
    check_drop(1'b0);
    power_down();
    raise_en();
    follow_wake(READY_CYCLES);
    power_down();
    end_case();
  endtask

  // RESTARTS
  // en low for a few cycles after ready, or bias_ok lost for one cycle, brings the sequencer back
  // through power-down with en high. bias_en is then low for a single cycle, so the bias falls and
  // restarts while the synchroniser still holds bias_ok from before the drop. Each edge comes
  // 0.3 ns after a rising clock edge, so the synchroniser takes it only at the next one.
  task automatic follow_restart();
    int start = cycle;
    int rises = bias_rises;
    bit reached;
    await(BIAS, 1'b0, 2 * RESTART_CYCLES, reached);
    check(reached, "bias_en never fell");
    await(BIAS, 1'b1, 2 * RESTART_CYCLES, reached);
    check(reached, "bias_en not raised again with en high");
    if (!reached) return;
    check(rise_cycle[BIAS] - start <= RESTART_CYCLES,
          $sformatf("bias_en raised again %0d cycles after the restart", rise_cycle[BIAS] - start));
    follow_wake(READY_CYCLES);
    check(bias_rises - rises == 1, $sformatf("bias_en rose %0d times in the restart", bias_rises - rises));
  endtask

  // en goes low for low_cycles, or with lose_ok bias_ok goes low for one cycle, after ready.
  task automatic restart_case(input bit lose_ok, input int low_cycles, input real delay);
    real extracted = amplifier.bias_delay;
    if (lose_ok)
      begin_case($sformatf("bias_ok lost for one cycle after ready, bias_ok %0.1f ns after bias_en", delay));
    else
      begin_case($sformatf("en low for %0d cycle%s after ready, bias_ok %0.1f ns after bias_en", low_cycles,
                           low_cycles == 1 ? "" : "s", delay));
    amplifier.bias_delay = delay;
    raise_en();
    follow_wake(READY_CYCLES);
    repeat (3) @(negedge clk);

    @(posedge clk) #0.3;
    if (lose_ok) dropout = 1'b1;
    else en = 1'b0;
    repeat (low_cycles) @(posedge clk);
    #0.3;
    dropout = 1'b0;
    en = 1'b1;
    follow_restart();
    power_down();
    amplifier.bias_delay = extracted;
    end_case();
  endtask

  // rst_n falls off the clock edge, 3 ns after a falling one, and must clear every output at once.
  task automatic reset_case(input int delay);
    bit reached;
    begin_case($sformatf("rst_n %0d cycles after en", delay));
    @(negedge clk);
    en = 1'b1;
    repeat (delay) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 check(outputs === '0, $sformatf("outputs %b 1 ns after rst_n fell", outputs));
    repeat (3) begin
      @(negedge clk);
      check(outputs === '0, $sformatf("outputs %b in reset", outputs));
    end
    #3 rst_n = 1'b1;
    @(negedge clk);
    check(outputs === '0, $sformatf("outputs %b one cycle after reset", outputs));
    await(BIAS, 1'b1, SYNC_CYCLES, reached);
    check(reached, "bias_en not raised within 3 cycles of reset with en high");
    if (reached) follow_wake(READY_CYCLES);
    power_down();
    end_case();
  endtask

  task automatic reenable_case();
    begin_case("three power-down and re-enable cycles");
    for (int round = 1; round <= 3; round++) begin
      raise_en();
      follow_wake(READY_CYCLES);
      repeat (5) @(negedge clk);
      en = 1'b0;
      record_drop();
      check_drop(1'b0);
      check(trace[DROP_WINDOW] === '0,
            $sformatf("round %0d: outputs %b after en fell", round, trace[DROP_WINDOW]));
    end
    power_down();
    end_case();
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "seq_tb needs +vdd=VOLTS");
    src_p = vdd / 2.0 + SOURCE_DIFFERENCE / 2.0;
    src_m = vdd / 2.0 - SOURCE_DIFFERENCE / 2.0;

    begin_case("reset release");
    repeat (3) @(negedge clk);
    #3 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(outputs === '0, $sformatf("outputs %b after reset with en low", outputs));
    end_case();

    order_case();
    settling_case();
    check(final_known, "settled output unknown, ready not watched in later cases");

    late_case(12);
    late_case(LATE_CYCLES);
    late_case(100);

    for (int delay = 1; delay <= 32; delay++) en_fall_case(delay);
    for (int delay = 2; delay <= 26; delay++) bias_ok_fall_case(delay);

    begin_case("bias_ok falling in power-down");
    forced = 1'b1;
    forced_ok = 1'b1;
    repeat (6) @(negedge clk);
    forced_ok = 1'b0;
    repeat (6) @(negedge clk);
    check(outputs === '0, $sformatf("outputs %b with en low", outputs));
    forced = 1'b0;
    end_case();

    en_pulse_case();
    for (int delay = 2; delay <= 29; delay += 3) reset_case(delay);
    reenable_case();

    for (int low_cycles = 1; low_cycles <= 3; low_cycles++) begin
      restart_case(1'b0, low_cycles, FAST_BIAS_DELAY);
      restart_case(1'b0, low_cycles, amplifier.bias_delay);
    end
    restart_case(1'b1, 1, FAST_BIAS_DELAY);
    restart_case(1'b1, 1, amplifier.bias_delay);

    $display("failed checks: %0d of %0d", failures, checks);
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "seq_tb ran past 2 ms in %s", case_name);
  end

endmodule
