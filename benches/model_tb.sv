// Model wake-up through the sequencer at 0.5 V differential, then one 0.5 V differential step.
`timescale 1ns / 1ps

module model_tb;

  `include "wisgm_model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real STEP = 0.01;          // ns, source update
  localparam real RECORD_STEP = 0.05;   // ns
  localparam real EN_TIME = 40.0;       // ns, as in the wake bench
  localparam real RETURN_TIME = 1000.0; // ns, source to the step's starting level
  localparam real STEP_TIME = 1500.0;   // ns, start of the 1 ns edge
  localparam real END_TIME = 1800.0;    // ns
  localparam real EDGE = 1.0;           // ns

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bias_en, cmfb_en, out_en, ready, bias_ok;
  real src_p, src_m, out_p, out_m;
  real source_diff, gm_low, gm_high;
  int record;

  wake_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok),
    .bias_en(bias_en), .cmfb_en(cmfb_en), .out_en(out_en), .ready(ready)
  );

  wisgm_model model (
    .bias_en(bias_en), .cmfb_en(cmfb_en), .out_en(out_en),
    .src_p(src_p), .src_m(src_m), .out_p(out_p), .out_m(out_m), .bias_ok(bias_ok)
  );

  // CLOCK, RESET AND WAKE REQUEST
  initial forever #10 clk = ~clk;  // rising at 10 ns and every 20 ns, as in the wake bench
  initial #5 rst_n = 1'b1;
  initial #(EN_TIME) en = 1'b1;

  // SOURCE
  function automatic real edge_share(input real now, input real start);
    if (now <= start) return 0.0;
    if (now >= start + EDGE) return 1.0;
    return (now - start) / EDGE;
  endfunction

  always begin
    source_diff = 0.5 - 0.75 * edge_share($realtime, RETURN_TIME) + 0.5 * edge_share($realtime, STEP_TIME);
    src_p = VOCM + source_diff / 2.0;
    src_m = VOCM - source_diff / 2.0;
    #(STEP);
  end

  // RECORD
  initial begin
    record = $fopen("model.dat", "w");
    $fwrite(record, "time vd srcd en out_en ready\n");
    while ($realtime < END_TIME) begin
      #(RECORD_STEP);
      $fwrite(record, "%.6e %.9e %.9e %0d %0d %0d\n", $realtime * 1e-9, out_p - out_m, src_p - src_m,
              en, out_en === 1'b1, ready === 1'b1);
    end
    $fclose(record);

    // MODEL FIGURES
    gm_low = table_gm(0);
    gm_high = gm_low;
    for (int index = 1; index < TABLE_POINTS; index++) begin
      if (table_gm(index) < gm_low) gm_low = table_gm(index);
      if (table_gm(index) > gm_high) gm_high = table_gm(index);
    end
    $display("gm_ratio = %.6g", gm_high / gm_low);
    $display("ugf_mhz = %.6g", table_gm(TABLE_POINTS / 2) / (2.0 * PI * MILLER_C) * 1e-6);
    $display("slew_v_per_us = %.6g", table_steering(TABLE_POINTS / 2) / MILLER_C * 1e-6);
    $display("second_pole_mhz = %.6g", SECOND_POLE_HZ * 1e-6);
    $display("zero_mhz = %.6g", ZERO_HZ * 1e-6);
    $display("swing_v = %.6g", SWING_HIGH - SWING_LOW);
    $finish;
  end

endmodule
