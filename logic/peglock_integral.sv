// ---------------------------------------------------------------- peglock_integral.sv  integral accumulator and delta-sigma
`timescale 1ns / 1ps

module peglock_integral (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        freeze,
  input  logic        track,
  input  logic [2:0]  gain_shift,
  input  logic [2:0]  track_drop,
  input  logic [6:0]  preset,
  input  logic        load = 1'b0,
  input  logic        offset_apply = 1'b0,
  input  logic [7:0]  offset = '0,
  input  logic        restore = 1'b0,
  input  logic [14:0] restore_level = '0,
  output logic [6:0]  code
);

  localparam int WHOLE    = 7;
  localparam int FRACTION = 8;
  localparam int WIDTH    = WHOLE + FRACTION;

  // Full scale is the top code with a zero fraction, so the modulator never needs code 128.
  localparam logic [WIDTH-1:0] FULL = {{WHOLE{1'b1}}, {FRACTION{1'b0}}};

  logic                loaded;
  logic [WIDTH-1:0]    level;
  logic [FRACTION-1:0] residue;
  logic [6:0]          code_q;

  // ---------------------------------------------------------------- step size
  logic [2:0]       shift;
  logic [WIDTH-1:0] step;

  always_comb begin
    if (!track)
      shift = gain_shift;
    else if (gain_shift > track_drop)
      shift = gain_shift - track_drop;
    else
      shift = 3'd0;
    step = WIDTH'(1) << shift;
  end

  // ---------------------------------------------------------------- saturating accumulate
  logic [WIDTH:0]   raised;
  logic [WIDTH-1:0] next_level;

  assign raised = {1'b0, level} + {1'b0, step};

  assign next_level = early ? ((raised > {1'b0, FULL}) ? FULL : raised[WIDTH-1:0])
                            : ((level < step) ? '0 : level - step);

  // ---------------------------------------------------------------- operating offset
  // The offset is in 1/64 of a code and moves the level the way an early
  // decision does, which slows the ring.
  logic [WIDTH:0]   offset_sum;
  logic [WIDTH-1:0] offset_level;

  assign offset_sum   = {1'b0, level} + (WIDTH+1)'({offset, 2'b00});
  assign offset_level = (offset_sum > {1'b0, FULL}) ? FULL : offset_sum[WIDTH-1:0];

  // ---------------------------------------------------------------- first-order delta-sigma
  logic [FRACTION:0] sum;
  logic [6:0]        code_next;

  assign sum       = {1'b0, level[FRACTION-1:0]} + {1'b0, residue};
  assign code_next = level[WIDTH-1:FRACTION] + {6'd0, sum[FRACTION]};

  // ---------------------------------------------------------------- registers
  // The preset is loaded on the first edge after reset, which keeps every
  // asynchronous reset value a constant. load defaults to low so that an
  // instance without it keeps the original behaviour, and so do offset_apply,
  // offset and restore.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      loaded  <= 1'b0;
      level   <= '0;
      residue <= '0;
      code_q  <= '0;
    end else if (restore) begin
      loaded  <= 1'b1;
      level   <= restore_level;
      residue <= '0;
      code_q  <= restore_level[WIDTH-1:FRACTION];
    end else if (!loaded || load) begin
      loaded  <= 1'b1;
      level   <= {preset, {FRACTION{1'b0}}};
      residue <= '0;
      code_q  <= preset;
    end else begin
      if (offset_apply)
        level <= offset_level;
      else if (!freeze)
        level <= next_level;
      residue <= sum[FRACTION-1:0];
      code_q  <= code_next;
    end
  end

  assign code = loaded ? code_q : preset;

endmodule
