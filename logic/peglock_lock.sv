// ---------------------------------------------------------------- peglock_lock.sv  lock flag and loss of lock
`timescale 1ns / 1ps

module peglock_lock #(
  parameter int COUNT_TOLERANCE   = 2,
  parameter int BALANCE_TOLERANCE = 4,
  parameter int LOSS_WINDOWS      = 2
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       balance_restart,
  input  logic       count_restart,
  input  logic       count_done,
  input  logic [9:0] count,
  input  logic [9:0] target,
  input  logic       enable,
  input  logic       quiet,
  input  logic       reference_lost,
  output logic       balance_done,
  output logic [4:0] early_count,
  output logic       balanced,
  output logic       window_good,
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

  logic saturated;

  assign balanced  = early_count >= 5'(HALF - BALANCE_TOLERANCE) &&
                     early_count <= 5'(HALF + BALANCE_TOLERANCE);
  assign saturated = early_count == 5'd0 || early_count == 5'(BALANCE);

  // ---------------------------------------------------------------- saturated windows
  // clean records that no balance window saturated since the count window
  // began. Windows in which the sequencer omits pulses on purpose are not
  // judged, because an omitted pulse can hold early or late for a whole window.
  logic [1:0] saturated_run;
  logic       clean;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      saturated_run <= '0;
      clean         <= 1'b0;
    end else begin
      if (balance_done && !quiet)
        saturated_run <= !saturated ? 2'd0
                       : (saturated_run == 2'd3) ? saturated_run : saturated_run + 1'b1;

      if (count_done || count_restart)
        clean <= 1'b1;
      else if (balance_done && saturated && !quiet)
        clean <= 1'b0;
    end
  end

  // ---------------------------------------------------------------- count against target
  logic [9:0] count_error;
  logic       count_good;

  assign count_error = (count >= target) ? count - target : target - count;
  assign count_good  = count_error <= 10'(COUNT_TOLERANCE);

  assign window_good = count_done && count_good && clean && balanced;

  assign loss = enable && ((count_done && !count_good) ||
                           (balance_done && saturated && !quiet &&
                            saturated_run == 2'(LOSS_WINDOWS - 1)));

  // ---------------------------------------------------------------- lock flag
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock        <= 1'b0;
      fall_toggle <= 1'b0;
    end else begin
      if (!enable || reference_lost || loss)
        lock <= 1'b0;
      else if (window_good)
        lock <= 1'b1;

      if (lock && (!enable || reference_lost || loss))
        fall_toggle <= ~fall_toggle;
    end
  end

endmodule
