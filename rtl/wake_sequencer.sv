// Wake-up sequencer that releases the bias, then the CMFB, then the outputs, and raises ready.
`timescale 1ns / 1ps

module wake_sequencer #(
  parameter int unsigned BIAS_CYCLES  = 9,  // bias_en to cmfb_en, at least
  parameter int unsigned CMFB_CYCLES  = 4,  // cmfb_en to out_en
  parameter int unsigned READY_CYCLES = 8,  // out_en to ready
  parameter int unsigned LATE_CYCLES  = 16, // bias_ok later than this marks a rising supply
  parameter int unsigned RAMP_READY_CYCLES = 20  // out_en to ready after a late bias_ok
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic bias_ok,
  output logic bias_en,
  output logic cmfb_en,
  output logic out_en,
  output logic ready
);

  localparam int unsigned FRESH_CYCLES = 3;  // bias step cycles until ok_sync[2] was taken with bias_en high

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    CMFB,
    OUTPUT,
    READY,
    DROP_OUTPUT,
    DROP_CMFB
  } state_t;

  state_t state, state_next;
  logic [4:0] count, count_next;
  logic [1:0] en_sync;
  logic [2:0] ok_sync;
  logic en_seen, ok_seen, ok_fell;
  logic late, late_next;

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= '0;
      ok_sync <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      ok_sync <= {ok_sync[1:0], bias_ok};
    end
  end

  assign en_seen = en_sync[1];
  assign ok_seen = ok_sync[1];
  assign ok_fell = ok_sync[2] && !ok_sync[1];

  // NEXT STATE
  always_comb begin
    state_next = state;
    late_next  = late;
    count_next = (count == 5'h1f) ? count : count + 5'd1;

    case (state)
      OFF: begin
        count_next = '0;
        if (en_seen) state_next = BIAS;
        else late_next = 1'b0;
      end

      // From a steady supply bias_ok arrives within the bias count. Later than LATE_CYCLES it
      // means vdd is still coming up and sits near the trip, below 3.0 V, where the outputs
      // settle slower than READY_CYCLES, so ready then waits RAMP_READY_CYCLES. A bias_ok that
      // falls before the count is out returns to power-down as in the later states, so that the
      // bias restarts and the full count runs again.
      // With en high, power-down lasts a single cycle and the synchroniser still holds bias_ok
      // from before it, so the bias switching off reads as a fall. A fall counts only once both
      // of its samples were taken with bias_en high.
      BIAS: begin
        if (!ok_seen && count >= 5'(LATE_CYCLES - 1)) late_next = 1'b1;
        if (!en_seen || ok_fell && count >= 5'(FRESH_CYCLES)) begin
          state_next = OFF;
        end else if (ok_seen && count >= 5'(BIAS_CYCLES - 1)) begin
          state_next = CMFB;
          count_next = '0;
        end
      end

      CMFB: begin
        if (!en_seen || !ok_seen) begin
          state_next = DROP_CMFB;
        end else if (count >= 5'(CMFB_CYCLES - 1)) begin
          state_next = OUTPUT;
          count_next = '0;
        end
      end

      OUTPUT: begin
        if (!en_seen || !ok_seen) begin
          state_next = DROP_OUTPUT;
        end else if (count >= 5'((late ? RAMP_READY_CYCLES : READY_CYCLES) - 1)) begin
          state_next = READY;
        end
      end

      READY: begin
        if (!en_seen || !ok_seen) state_next = DROP_OUTPUT;
      end

      DROP_OUTPUT: state_next = DROP_CMFB;

      DROP_CMFB: state_next = OFF;

      default: state_next = OFF;
    endcase
  end

  // STATE AND OUTPUTS
  // Outputs are registered from the next state so that no decode glitch reaches the shifters.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      count   <= '0;
      late    <= 1'b0;
      bias_en <= 1'b0;
      cmfb_en <= 1'b0;
      out_en  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      late    <= late_next;
      bias_en <= state_next != OFF;
      cmfb_en <= state_next == CMFB || state_next == OUTPUT || state_next == READY
                 || state_next == DROP_OUTPUT;
      out_en  <= state_next == OUTPUT || state_next == READY;
      ready   <= state_next == READY;
    end
  end

endmodule
