// ---------------------------------------------------------------- peglock_counter.sv  ring frequency counter over a reference window
`timescale 1ns / 1ps

module peglock_counter #(
  parameter int STAGES = 6
) (
  input  logic       cnt_clk,
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       restart,
  input  logic [7:0] window,
  output logic       done,
  output logic [9:0] count
);

  localparam int PHASES        = 2 * STAGES;
  localparam int PHASE_BITS    = $clog2(PHASES);
  localparam int POSITION_BITS = 8;

  // ---------------------------------------------------------------- Johnson prescaler on cnt_clk
  // The reset is released without a synchroniser. From all zeros only the
  // first stage can change on the first edge, so a late release merely
  // delays the start by one cycle. Six stages give twelve states, enough for
  // up to eleven cnt_clk cycles a reference cycle (1.37 GHz).
  logic [STAGES-1:0] johnson;

  always_ff @(posedge cnt_clk or negedge rst_n) begin
    if (!rst_n)
      johnson <= '0;
    else
      johnson <= {johnson[STAGES-2:0], ~johnson[STAGES-1]};
  end

  // ---------------------------------------------------------------- capture on ref
  // One bit of the Johnson state changes at a time, so each sample is either
  // the old or the new state. Every sample passes the same two flops, and the
  // window's start and stop share their latency.
  logic [STAGES-1:0] state_first, state_second;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state_first  <= '0;
      state_second <= '0;
    end else begin
      state_first  <= johnson;
      state_second <= state_first;
    end
  end

  // ---------------------------------------------------------------- phase and advance
  logic [PHASE_BITS-1:0] phase, previous, advance;

  function automatic logic [PHASE_BITS-1:0] johnson_phase(input logic [STAGES-1:0] sample);
    int ones;
    ones = 0;
    for (int i = 0; i < STAGES; i++)
      ones += int'(sample[i]);
    return sample[STAGES-1] ? PHASE_BITS'(PHASES - ones) : PHASE_BITS'(ones);
  endfunction

  assign phase = johnson_phase(state_second);

  assign advance = (phase >= previous) ? phase - previous
                                       : phase + PHASE_BITS'(PHASES) - previous;

  // ---------------------------------------------------------------- window
  // The length may shrink while a window runs, so the window ends at or past
  // its last cycle.
  logic [POSITION_BITS-1:0] position;
  logic [9:0]               total;
  logic                     finished;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      previous <= '0;
      position <= '0;
      total    <= '0;
      count    <= '0;
      finished <= 1'b0;
    end else begin
      previous <= phase;
      finished <= 1'b0;
      if (restart) begin
        position <= '0;
        total    <= '0;
      end else if (position >= window - 8'd1) begin
        position <= '0;
        total    <= '0;
        count    <= total + 10'(advance);
        finished <= 1'b1;
      end else begin
        position <= position + 1'b1;
        total    <= total + 10'(advance);
      end
    end
  end

  // A window that ends on the edge that restarts the counter is stale, so
  // its done is dropped while the restart is asserted.
  assign done = finished && !restart;

endmodule
