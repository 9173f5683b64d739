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

  // ---------------------------------------------------------------- reference count
  // A three-bit Gray count of reference edges. A single toggle sampled by a
  // div near half the reference aliases and can read the same value for many
  // cycles in a row. The count repeats only every eight reference cycles, so
  // it aliases only for a div below 16 MHz, far under any band of the ring.
  logic [2:0] binary, gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // ---------------------------------------------------------------- capture on div
  // The first flop samples on the falling edge of div. In lock div rises with
  // ref, so a rising-edge sample would sit on every change of the count. Only
  // one bit of the Gray count changes at a time, so each sample is the old or
  // the new value.
  logic [2:0] sampled;
  logic [2:0] count_first, count_second, count_previous;

  always_ff @(negedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n)
      sampled <= '0;
    else
      sampled <= gray;
  end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      count_first    <= '0;
      count_second   <= '0;
      count_previous <= '0;
    end else begin
      count_first    <= sampled;
      count_second   <= count_first;
      count_previous <= count_second;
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

  assign edge_seen = count_second != count_previous;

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
