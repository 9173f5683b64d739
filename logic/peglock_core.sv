// ---------------------------------------------------------------- peglock_core.sv  loop logic for the whole-loop run
`timescale 1ns / 1ps

module peglock_core (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       freeze,
  input  logic       start_tracking,
  input  logic [2:0] band_preset,
  input  logic [6:0] code_preset,
  input  logic [6:0] align_preset,
  input  logic [1:0] rate_preset,
  input  logic [1:0] gain_preset,
  input  logic [1:0] width_preset,
  input  logic [2:0] integral_shift,
  input  logic [2:0] tracking_drop,
  input  logic [7:0] handover,
  output logic [2:0] band,
  output logic [6:0] code,
  output logic       pump_en,
  output logic [1:0] gain,
  output logic       inj_en,
  output logic [1:0] width,
  output logic [6:0] align,
  output logic [1:0] rate,
  output logic [2:0] state
);

  // state word
  localparam logic [2:0] RESET     = 3'd0;
  localparam logic [2:0] PUMP_LOCK = 3'd1;
  localparam logic [2:0] TRACKING  = 3'd2;

  logic [7:0] cycles;
  logic       inj_q;

  // ---------------------------------------------------------------- mode control
  // A handover count of zero keeps the loop on the pump. A start in tracking
  // skips pump lock, for a run that begins from preset codes already in lock.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= RESET;
      cycles  <= '0;
      pump_en <= 1'b0;
      inj_q   <= 1'b0;
    end else begin
      case (state)
        RESET: begin
          if (start_tracking) begin
            state <= TRACKING;
            inj_q <= 1'b1;
          end else begin
            state   <= PUMP_LOCK;
            pump_en <= 1'b1;
          end
        end
        PUMP_LOCK: begin
          if (handover != 8'd0 && cycles == handover - 8'd1) begin
            state   <= TRACKING;
            pump_en <= 1'b0;
            inj_q   <= 1'b1;
          end else begin
            cycles <= cycles + 8'd1;
          end
        end
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- integral path
  peglock_integral integral (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .early      (early),
    .freeze     (freeze),
    .track      (state == TRACKING),
    .gain_shift (integral_shift),
    .track_drop (tracking_drop),
    .preset     (code_preset),
    .code       (code)
  );

  // The pulse generator latches inj_en while ref is low, so a start in tracking
  // enables it from reset release and the first reference edge makes a pulse.
  assign inj_en = inj_q | (start_tracking & rst_n & (state == RESET));

  // ---------------------------------------------------------------- register values
  // Band follows its register as soon as reset is released, so the ring sits
  // in its band before the first reference edge. In reset every bank switch is on.
  assign band  = rst_n ? band_preset : 3'b111;
  assign gain  = gain_preset;
  assign width = width_preset;
  assign align = align_preset;
  assign rate  = rate_preset;

endmodule
