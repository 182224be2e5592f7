// Reset test of the wake-up sequencer with unknown and toggling inputs.
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD = 20.0;  // 50 MHz
  localparam int OUTPUTS = 4;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic bias_ok = 1'bx;
  logic bias_en, cmfb_en, out_en, ready;
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;   // outputs seen X or Z at least once
  int seed = 7;

  assign outputs = {ready, out_en, cmfb_en, bias_en};

  wake_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok),
    .bias_en(bias_en), .cmfb_en(cmfb_en), .out_en(out_en), .ready(ready)
  );

  task automatic sample();
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
  endtask

  // Drawn from a fixed seed: 0, 1 or x.
  function automatic logic draw();
    int value = $random(seed) & 3;
    return value == 0 ? 1'b0 : value == 1 ? 1'b1 : 1'bx;
  endfunction

  initial begin
    // EVERY INPUT UNKNOWN
    #5 rst_n = 1'b0;
    #5 sample();
    #20 sample();

    // CLOCK RUNNING, INPUTS TOGGLING OR UNKNOWN
    clk = 1'b0;
    repeat (40) begin
      #(PERIOD / 4) en = draw();
      bias_ok = draw();
      #(PERIOD / 4) clk = ~clk;
      sample();
    end

    // CLOCK UNKNOWN AGAIN, INPUTS TOGGLING
    repeat (10) begin
      #(PERIOD / 2) clk = draw();
      en = ~en;
      bias_ok = draw();
      sample();
    end

    // RELEASE WITH KNOWN INPUTS
    clk = 1'b0;
    en = 1'b0;
    bias_ok = 1'b0;
    #3 rst_n = 1'b1;
    repeat (20) begin
      #(PERIOD / 2) clk = ~clk;
      sample();
    end

    // WAKE-UP AFTER RESET
    en = 1'b1;
    bias_ok = 1'b1;
    repeat (100) begin
      #(PERIOD / 2) clk = ~clk;
      sample();
    end
    if (unknown[0]) $display("MISS bias_en unknown after reset");
    if (unknown[1]) $display("MISS cmfb_en unknown after reset");
    if (unknown[2]) $display("MISS out_en unknown after reset");
    if (unknown[3]) $display("MISS ready unknown after reset");
    $display("unknown outputs: %0d of %0d", $countones(unknown), OUTPUTS);
    $finish;
  end

endmodule
