// ---------------------------------------------------------------- peglock_lock.sv  lock flag and loss of lock
`timescale 1ns / 1ps

module peglock_lock #(
  parameter int COUNT_TOLERANCE   = 2,
  parameter int BALANCE_TOLERANCE = 4,
  parameter int LOSS_WINDOWS      = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       balance_restart,
  input  logic       count_restart,
  input  logic       count_done,
  input  logic [7:0] window,
  input  logic [9:0] count,
  input  logic [9:0] target,
  input  logic       enable,
  input  logic       quiet,
  input  logic       reference_lost,
  input  logic       restore,
  output logic       balance_done,
  output logic [4:0] early_count,
  output logic       balanced,
  output logic       window_settled,
  output logic       loss,
  output logic       lock,
  output logic       fall_toggle
);

  localparam int BALANCE = 16;
  localparam int HALF    = BALANCE / 2;

  // ---------------------------------------------------------------- early/late balance
  logic [3:0] position;
  logic [4:0] tally;
  logic       finished;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      position     <= '0;
      tally        <= '0;
      early_count  <= 5'(HALF);
      finished     <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (balance_restart) begin
        position <= '0;
        tally    <= '0;
      end else if (position == 4'(BALANCE - 1)) begin
        position     <= '0;
        tally        <= '0;
        early_count  <= tally + 5'(early);
        finished     <= 1'b1;
      end else begin
        position <= position + 1'b1;
        tally    <= tally + 5'(early);
      end
    end
  end

  assign balance_done = finished && !balance_restart;

  logic saturated, all_early;

  assign balanced  = early_count >= 5'(HALF - BALANCE_TOLERANCE) &&
                     early_count <= 5'(HALF + BALANCE_TOLERANCE);
  assign all_early = early_count == 5'(BALANCE);
  assign saturated = early_count == 5'd0 || all_early;

  // ---------------------------------------------------------------- saturated windows
  // Loss of lock needs LOSS_WINDOWS windows in a row saturated the same way.
  // In lock the integral's bang-bang hunt holds early or late for up to about
  // 30 cycles, and a step of the ring within the hold-in range holds it while
  // the integral ramps. Eight windows at the default tracking step move the
  // code by a whole step, more than the hold-in of the pulses. Windows in
  // which the sequencer omits pulses on purpose are not judged, because an
  // omitted pulse can hold early or late for a whole window, and a count
  // window that held one cannot set the lock flag.
  localparam int RUN_BITS = $clog2(LOSS_WINDOWS + 1);

  logic [RUN_BITS-1:0] saturated_run, run_next;
  logic                run_early;
  logic                disturbed;

  always_comb begin
    if (!saturated)
      run_next = '0;
    else if (saturated_run == '0 || run_early != all_early)
      run_next = RUN_BITS'(1);
    else if (saturated_run != RUN_BITS'(LOSS_WINDOWS))
      run_next = saturated_run + 1'b1;
    else
      run_next = saturated_run;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      saturated_run <= '0;
      run_early     <= 1'b0;
      disturbed     <= 1'b0;
    end else begin
      if (balance_done && !quiet) begin
        saturated_run <= run_next;
        run_early     <= all_early;
      end

      if (count_done || count_restart)
        disturbed <= quiet;
      else if (quiet)
        disturbed <= 1'b1;
    end
  end

  // ---------------------------------------------------------------- count against target
  logic [9:0] count_error;
  logic       count_good;

  assign count_error = (count >= target) ? count - target : target - count;
  assign count_good  = count_error <= 10'(COUNT_TOLERANCE);

  // ---------------------------------------------------------------- balance over the count window
  // The hunt lasts about 50 cycles, so 16-cycle windows may saturate in turn
  // while the phase error stays within a few ps. Lock is judged on the early
  // share of the whole count window, which spans a full period.
  // The window's length comes from the sequencer, the lock window of CONTROL
  // in tracking. Leaving the pump lock needs a quarter to three quarters of
  // the window early. The lock flag takes an eighth to seven eighths, because
  // a locked ring that settles a ps or two off the early flop's balance gives
  // early in as few as 3 cycles of 16 while the tracking step pulls it over.
  logic [7:0]  window_tally;
  logic [9:0]  quarter_tally;
  logic [10:0] eighth_tally;
  logic        window_balanced, window_near, window_good;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      window_tally <= '0;
    else if (count_done || count_restart)
      window_tally <= '0;
    else if (early && window_tally != 8'hFF)
      window_tally <= window_tally + 1'b1;
  end

  assign quarter_tally   = {window_tally, 2'b00};
  assign window_balanced = quarter_tally >= {2'b00, window} &&
                           quarter_tally <= 10'(3 * int'(window));
  assign eighth_tally    = {window_tally, 3'b000};
  assign window_near     = eighth_tally >= {3'b000, window} &&
                           eighth_tally <= 11'(7 * int'(window));
  assign window_settled  = count_done && count_good && window_balanced;
  assign window_good     = count_done && count_good && window_near && !disturbed;

  assign loss = enable && ((count_done && !count_good) ||
                           (balance_done && !quiet && run_next == RUN_BITS'(LOSS_WINDOWS)));

  // ---------------------------------------------------------------- lock flag
  // The flag is gated by enable as well, because the sequencer drops enable
  // at the edge that changes band or turns the pulses off on leaving
  // tracking, and the flop alone held the flag over that edge: the drift run
  // at ss counted the ring's jump to the new band as five slips in lock.
  logic lock_held;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_held   <= 1'b0;
      fall_toggle <= 1'b0;
    end else begin
      if (!enable || reference_lost || loss || restore)
        lock_held <= 1'b0;
      else if (window_good)
        lock_held <= 1'b1;

      if (lock_held && (!enable || reference_lost || loss || restore))
        fall_toggle <= ~fall_toggle;
    end
  end

  assign lock = lock_held && enable;

endmodule
