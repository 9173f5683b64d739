// ---------------------------------------------------------------- peglock_reference.sv  loss-of-reference detector on div
`timescale 1ns / 1ps

module peglock_reference #(
  parameter int MISSING = 16
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  input  logic clear,
  output logic lost
);

  localparam int QUIET_BITS = $clog2(MISSING + 1);

  // ---------------------------------------------------------------- reference toggle
  logic toggle;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;
  end

  // ---------------------------------------------------------------- capture on div
  // The first flop samples on the falling edge of div. In lock div rises with
  // ref, so a rising-edge sample would sit on every toggle and could miss edges
  // for many cycles in a row.
  logic sampled;
  logic toggle_first, toggle_second, toggle_previous;

  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n)
      sampled <= 1'b0;
    else
      sampled <= toggle;
  end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_first    <= 1'b0;
      toggle_second   <= 1'b0;
      toggle_previous <= 1'b0;
    end else begin
      toggle_first    <= sampled;
      toggle_second   <= toggle_first;
      toggle_previous <= toggle_second;
    end
  end

  // ---------------------------------------------------------------- clear from the sequencer
  logic clear_first, clear_second;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      clear_first  <= 1'b0;
      clear_second <= 1'b0;
    end else begin
      clear_first  <= clear;
      clear_second <= clear_first;
    end
  end

  // ---------------------------------------------------------------- missing edges
  logic                  edge_seen;
  logic                  armed;
  logic [QUIET_BITS-1:0] quiet;

  assign edge_seen = toggle_second ^ toggle_previous;

  // A missing reference wins over the clear, so the flag cannot fall while
  // the reference is still away.
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      armed <= 1'b0;
      quiet <= '0;
      lost  <= 1'b0;
    end else begin
      if (edge_seen) begin
        armed <= 1'b1;
        quiet <= '0;
      end else if (armed && quiet != QUIET_BITS'(MISSING)) begin
        quiet <= quiet + 1'b1;
      end

      if (armed && quiet == QUIET_BITS'(MISSING))
        lost <= 1'b1;
      else if (clear_second)
        lost <= 1'b0;
    end
  end

endmodule
