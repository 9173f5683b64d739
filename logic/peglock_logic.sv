// ---------------------------------------------------------------- peglock_logic.sv  control logic of the clock
`timescale 1ns / 1ps

module peglock_logic #(
  parameter int WINDOW           = 64,
  parameter int COUNT_DIVIDE     = 4,
  parameter int BIAS_CYCLES      = 64,
  parameter int SETTLE_CYCLES    = 8,
  parameter int PUMP_TIMEOUT     = 512,
  parameter int ALIGN_SETTLE     = 20,
  parameter int HANDOVER_TIMEOUT = 256,
  parameter int REALIGN_INTERVAL = 1024,
  parameter int OMIT_LATENCY     = 4,
  parameter int MISSING          = 16
) (
  input  logic        ref_clk, div_clk, cnt_clk, rst_n,
  input  logic        pclk, presetn, psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  input  logic        early,
  output logic [2:0]  band,
  output logic [6:0]  code,
  output logic        pump_en,
  output logic [1:0]  gain,
  output logic        inj_en,
  output logic [1:0]  width,
  output logic [6:0]  align,
  output logic [1:0]  rate,
  output logic        lock
);

  // ---------------------------------------------------------------- reset release
  logic [1:0] ref_release, div_release;
  logic       ref_rst_n, div_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      ref_release <= '0;
    else
      ref_release <= {ref_release[0], 1'b1};
  end

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      div_release <= '0;
    else
      div_release <= {div_release[0], 1'b1};
  end

  assign ref_rst_n = ref_release[1];
  assign div_rst_n = div_release[1];

  // ---------------------------------------------------------------- registers
  logic        injection_enable, band_override_enable, align_override_enable, realign_enable;
  logic [1:0]  rate_setting, width_setting;
  logic [2:0]  band_override, integral_shift, tracking_drop;
  logic [6:0]  align_override;
  logic [4:0]  realign_target;
  logic [7:0]  operating_offset;
  logic [15:0] pump_gains;
  logic [1:0]  lock_window;

  logic        restore_request, restore_load, restore_taken;
  logic [2:0]  restore_band;
  logic [14:0] restore_level;
  logic [6:0]  restore_align;
  logic [1:0]  restore_gain;

  logic        direct_restore, direct_injection;
  logic [2:0]  direct_band;
  logic [6:0]  direct_code, direct_align;
  logic [1:0]  direct_gain, direct_rate, direct_width;

  logic [2:0]  state, band_used;
  logic [6:0]  code_used, align_used;
  logic [9:0]  count, target;
  logic        failure, lock_flag, lock_fall_toggle, lost;

  peglock_regs registers (
    .pclk                  (pclk),
    .presetn               (presetn),
    .psel                  (psel),
    .penable               (penable),
    .pwrite                (pwrite),
    .paddr                 (paddr),
    .pwdata                (pwdata),
    .prdata                (prdata),
    .pready                (pready),
    .pslverr               (pslverr),
    .ref_clk               (ref_clk),
    .ref_rst_n             (ref_rst_n),
    .rate                  (rate_setting),
    .injection_enable      (injection_enable),
    .width                 (width_setting),
    .band_override_enable  (band_override_enable),
    .band_override         (band_override),
    .pump_gains            (pump_gains),
    .integral_shift        (integral_shift),
    .tracking_drop         (tracking_drop),
    .align_override_enable (align_override_enable),
    .align_override        (align_override),
    .realign_enable        (realign_enable),
    .realign_target        (realign_target),
    .operating_offset      (operating_offset),
    .lock_window           (lock_window),
    .restore_request       (restore_request),
    .restore_band          (restore_band),
    .restore_level         (restore_level),
    .restore_align         (restore_align),
    .restore_gain          (restore_gain),
    .direct_restore        (direct_restore),
    .direct_injection      (direct_injection),
    .direct_band           (direct_band),
    .direct_code           (direct_code),
    .direct_align          (direct_align),
    .direct_gain           (direct_gain),
    .direct_rate           (direct_rate),
    .direct_width          (direct_width),
    .lock                  (lock),
    .failure               (failure),
    .state                 (state),
    .band                  (band_used),
    .code                  (code_used),
    .align                 (align_used),
    .count                 (count),
    .target                (target),
    .lock_fall_toggle      (lock_fall_toggle),
    .reference_lost        (lost),
    .restore_taken         (restore_taken)
  );

  // ---------------------------------------------------------------- loss of reference
  logic reference_clear, lost_first, lost_second;

  peglock_reference #(
    .MISSING (MISSING)
  ) reference (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .div_clk   (div_clk),
    .div_rst_n (div_rst_n),
    .clear     (reference_clear),
    .lost      (lost)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      lost_first  <= 1'b0;
      lost_second <= 1'b0;
    end else begin
      lost_first  <= lost;
      lost_second <= lost_first;
    end
  end

  // ---------------------------------------------------------------- frequency counter
  logic       count_restart, count_done;
  logic [7:0] window;

  peglock_counter counter (
    .cnt_clk   (cnt_clk),
    .rst_n     (rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .restart   (count_restart),
    .window    (window),
    .done      (count_done),
    .count     (count)
  );

  // ---------------------------------------------------------------- lock detection
  logic       balance_restart, balance_done, balanced, window_settled;
  logic       lock_loss, lock_enable;
  logic       realigning;
  logic [4:0] early_count;

  peglock_lock lock_detector (
    .ref_clk         (ref_clk),
    .rst_n           (ref_rst_n),
    .early           (early),
    .balance_restart (balance_restart),
    .count_restart   (count_restart),
    .count_done      (count_done),
    .window          (window),
    .count           (count),
    .target          (target),
    .enable          (lock_enable),
    .quiet           (realigning),
    .reference_lost  (lost_second),
    .restore         (restore_load),
    .balance_done    (balance_done),
    .early_count     (early_count),
    .balanced        (balanced),
    .window_settled  (window_settled),
    .loss            (lock_loss),
    .lock            (lock_flag),
    .fall_toggle     (lock_fall_toggle)
  );

  // ---------------------------------------------------------------- sequencer
  logic       pump_used, injection_used, freeze, track, load, offset_apply;
  logic       gain_restored;
  logic [1:0] restored_gain;
  logic [2:0] gear, shift_used;

  peglock_sequencer #(
    .WINDOW           (WINDOW),
    .COUNT_DIVIDE     (COUNT_DIVIDE),
    .BIAS_CYCLES      (BIAS_CYCLES),
    .SETTLE_CYCLES    (SETTLE_CYCLES),
    .PUMP_TIMEOUT     (PUMP_TIMEOUT),
    .ALIGN_SETTLE     (ALIGN_SETTLE),
    .HANDOVER_TIMEOUT (HANDOVER_TIMEOUT),
    .REALIGN_INTERVAL (REALIGN_INTERVAL),
    .OMIT_LATENCY     (OMIT_LATENCY)
  ) sequencer (
    .ref_clk               (ref_clk),
    .rst_n                 (ref_rst_n),
    .rate                  (rate_setting),
    .injection_enable      (injection_enable),
    .band_override_enable  (band_override_enable),
    .band_override         (band_override),
    .align_override_enable (align_override_enable),
    .align_override        (align_override),
    .realign_enable        (realign_enable),
    .realign_target        (realign_target),
    .tracking_drop         (tracking_drop),
    .lock_window           (lock_window),
    .restore_request       (restore_request),
    .restore_band          (restore_band),
    .restore_align         (restore_align),
    .restore_gain          (restore_gain),
    .early                 (early),
    .count_done            (count_done),
    .count                 (count),
    .balance_done          (balance_done),
    .early_count           (early_count),
    .balanced              (balanced),
    .window_settled        (window_settled),
    .lock_loss             (lock_loss),
    .reference_lost        (lost_second),
    .code                  (code_used),
    .band                  (band_used),
    .align                 (align_used),
    .pump_en               (pump_used),
    .inj_en                (injection_used),
    .freeze                (freeze),
    .track                 (track),
    .load                  (load),
    .offset_apply          (offset_apply),
    .gear                  (gear),
    .count_restart         (count_restart),
    .balance_restart       (balance_restart),
    .lock_enable           (lock_enable),
    .realigning            (realigning),
    .reference_clear       (reference_clear),
    .failure               (failure),
    .target                (target),
    .window                (window),
    .restore_load          (restore_load),
    .restore_taken         (restore_taken),
    .gain_restored         (gain_restored),
    .restored_gain         (restored_gain),
    .state                 (state)
  );

  // ---------------------------------------------------------------- integral path
  // The code may take up to two integral steps after the reference returns,
  // until the synchronised loss flag reaches the sequencer. At the tracking
  // gain that is a few 1/256 of a code.
  assign shift_used = (integral_shift > gear) ? integral_shift - gear : 3'd0;

  peglock_integral integral (
    .ref_clk       (ref_clk),
    .rst_n         (ref_rst_n),
    .early         (early),
    .freeze        (freeze),
    .track         (track),
    .gain_shift    (shift_used),
    .track_drop    (tracking_drop),
    .preset        (7'd64),
    .load          (load),
    .offset_apply  (offset_apply),
    .offset        (operating_offset),
    .restore       (restore_load),
    .restore_level (restore_level),
    .code          (code_used)
  );

  // ---------------------------------------------------------------- outputs
  // Every bank switch is on while reset is asserted, so band follows rst_n
  // itself. The div-clocked loss flag gates the pump, the pulses and the lock
  // flag at once, because the ref-clocked logic stops with the reference.
  //
  // Timing exception: from the bus edge that writes a restore until the
  // sequencer takes it, the outputs come from the bus-domain restore fields
  // and CONTROL.
  // Those are static from the write on, and the sequencer loads the same
  // values on the edge that ends the bypass, so the outputs do not move.
  logic       bypass;
  logic [1:0] gain_used;

  assign bypass    = direct_restore && !restore_taken;
  assign gain_used = gain_restored ? restored_gain : pump_gains[2*band_used +: 2];

  assign band    = !rst_n ? 3'b111 : bypass ? direct_band : band_used;
  assign code    = bypass ? direct_code : code_used;
  assign align   = bypass ? direct_align : align_used;
  assign gain    = bypass ? direct_gain : gain_used;
  assign pump_en = !bypass && pump_used && !lost;
  assign inj_en  = (bypass ? direct_injection : injection_used) && !lost;
  assign rate    = bypass ? direct_rate : rate_setting;
  assign width   = bypass ? direct_width : width_setting;
  assign lock    = lock_flag && !lost;

endmodule
