// ---------------------------------------------------------------- peglock_regs.sv  APB registers and their clock crossings
`timescale 1ns / 1ps

module peglock_regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  // The bits between the fields of pwdata are never read.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        ref_clk,
  input  logic        ref_rst_n,

  output logic [1:0]  rate,
  output logic        injection_enable,
  output logic [1:0]  width,
  output logic        band_override_enable,
  output logic [2:0]  band_override,
  output logic [15:0] pump_gains,
  output logic [2:0]  integral_shift,
  output logic [2:0]  tracking_drop,
  output logic        align_override_enable,
  output logic [6:0]  align_override,
  output logic        realign_enable,
  output logic [4:0]  realign_target,
  output logic [7:0]  operating_offset,
  output logic [1:0]  lock_window,
  output logic        restore_request,
  output logic [2:0]  restore_band,
  output logic [14:0] restore_level,
  output logic [6:0]  restore_align,
  output logic [1:0]  restore_gain,

  output logic        direct_restore,
  output logic        direct_injection,
  output logic [2:0]  direct_band,
  output logic [6:0]  direct_code,
  output logic [6:0]  direct_align,
  output logic [1:0]  direct_gain,
  output logic [1:0]  direct_rate,
  output logic [1:0]  direct_width,

  input  logic        lock,
  input  logic        failure,
  input  logic [2:0]  state,
  input  logic [2:0]  band,
  input  logic [6:0]  code,
  input  logic [6:0]  align,
  input  logic [9:0]  count,
  input  logic [9:0]  target,
  input  logic        lock_fall_toggle,
  input  logic        reference_lost,
  input  logic        restore_taken
);

  // ---------------------------------------------------------------- addresses
  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] BAND         = 8'h04;
  localparam logic [7:0] GAIN         = 8'h08;
  localparam logic [7:0] ALIGN        = 8'h0C;
  localparam logic [7:0] STATUS       = 8'h10;
  localparam logic [7:0] COUNT        = 8'h14;
  localparam logic [7:0] RESTORE_CODE = 8'h18;
  localparam logic [7:0] RESTORE      = 8'h1C;

  // ---------------------------------------------------------------- words crossing the domains
  typedef struct packed {
    logic [1:0]  rate;
    logic        injection_enable;
    logic [1:0]  width;
    logic        band_override_enable;
    logic [2:0]  band_override;
    logic [15:0] pump_gains;
    logic [2:0]  integral_shift;
    logic [2:0]  tracking_drop;
    logic        align_override_enable;
    logic [6:0]  align_override;
    logic        realign_enable;
    logic [4:0]  realign_target;
    logic [7:0]  operating_offset;
    logic [1:0]  lock_window;
    logic        restore;
    logic [2:0]  restore_band;
    logic [6:0]  restore_code;
    logic [7:0]  restore_fraction;
    logic [6:0]  restore_align;
    logic [1:0]  restore_gain;
  } settings_t;

  typedef struct packed {
    logic        lock;
    logic        failure;
    logic [2:0]  state;
    logic [2:0]  band;
    logic [6:0]  code;
    logic [6:0]  align;
    logic [9:0]  count;
    logic [9:0]  target;
  } status_t;

  // The pump gain of band b sits in bits 2b+1 and 2b, rising with the band
  // because the ring's gain falls from band 0 to band 7.
  localparam settings_t SETTINGS_RESET = {
    2'b10,       // rate
    1'b1,        // injection enable
    2'b01,       // width
    1'b0,        // band override enable
    3'd0,        // band override
    16'hFAA5,    // pump gain of each band
    3'd7,        // integral shift
    3'd6,        // tracking drop
    1'b0,        // align override enable
    7'd0,        // align override
    1'b0,        // realignment enable
    5'd8,        // realignment target
    8'd48,       // operating offset
    2'd2,        // lock window of 64 cycles
    1'b0,        // restore pending
    3'd0,        // restore band
    7'd64,       // restore code
    8'd0,        // restore fraction
    7'd0,        // restore align
    2'd0         // restore pump gain
  };

  localparam status_t STATUS_RESET = {2'b00, 3'd0, 3'b111, 7'd0, 7'd0, 10'd0, 10'd0};

  // ---------------------------------------------------------------- APB access
  settings_t settings;
  status_t   status;
  logic      lock_loss_sticky;
  logic      reference_loss_sticky;

  logic write, read, mapped, writable;

  assign write    = psel && penable && pwrite;
  assign read     = psel && !pwrite;
  assign mapped   = paddr == CONTROL || paddr == BAND || paddr == GAIN ||
                    paddr == ALIGN || paddr == STATUS || paddr == COUNT ||
                    paddr == RESTORE_CODE || paddr == RESTORE;
  assign writable = mapped && paddr != COUNT;

  assign pready  = 1'b1;
  assign pslverr = psel && penable && (pwrite ? !writable : !mapped);

  logic [31:0] control_word, band_word, gain_word, align_word, status_word, count_word;
  logic [31:0] restore_code_word, restore_word;

  assign control_word = {18'd0, settings.lock_window, 2'd0, settings.width, 3'd0,
                         settings.injection_enable, 2'd0, settings.rate};
  assign band_word    = {23'd0, settings.band_override_enable, 5'd0, settings.band_override};
  assign gain_word    = {9'd0, settings.tracking_drop, 1'b0, settings.integral_shift,
                         settings.pump_gains};
  assign align_word   = {settings.operating_offset, 3'd0, settings.realign_target, 3'd0,
                         settings.realign_enable, 3'd0, settings.align_override_enable, 1'b0,
                         settings.align_override};
  assign status_word  = {1'b0, status.align, 1'b0, status.code, 5'd0, status.band, 1'b0,
                         status.state, status.failure, reference_loss_sticky, lock_loss_sticky,
                         status.lock};
  assign count_word   = {6'd0, status.target, 6'd0, status.count};

  assign restore_code_word = {16'd0, settings.restore_fraction, 1'b0, settings.restore_code};
  assign restore_word      = {18'd0, settings.restore_gain, 1'b0, settings.restore_band, 1'b0,
                              settings.restore_align};

  always_comb begin
    prdata = '0;
    if (read) begin
      case (paddr)
        CONTROL:      prdata = control_word;
        BAND:         prdata = band_word;
        GAIN:         prdata = gain_word;
        ALIGN:        prdata = align_word;
        STATUS:       prdata = status_word;
        COUNT:        prdata = count_word;
        RESTORE_CODE: prdata = restore_code_word;
        RESTORE:      prdata = restore_word;
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- restore handshake
  // The reference domain answers a pending restore with restore_taken once
  // the sequencer has loaded it, and the pending flag falls at its rising
  // edge. A restore written while the last one is still being answered is
  // ignored, since a second request could otherwise merge with the first and
  // never be answered.
  logic taken_first, taken_second, taken_previous;
  logic restore_busy, restore_answered;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      taken_first    <= 1'b0;
      taken_second   <= 1'b0;
      taken_previous <= 1'b0;
    end else begin
      taken_first    <= restore_taken;
      taken_second   <= taken_first;
      taken_previous <= taken_second;
    end
  end

  assign restore_answered = taken_second && !taken_previous;
  assign restore_busy     = settings.restore || taken_second;

  // ---------------------------------------------------------------- registers
  // Rate code 3 is stored as 2 and a realignment target above 16 as 16, so a
  // read shows the value in use.
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      settings <= SETTINGS_RESET;
    end else begin
      if (restore_answered)
        settings.restore <= 1'b0;

      if (write) begin
        case (paddr)
          CONTROL: begin
            settings.rate             <= (pwdata[1:0] == 2'b11) ? 2'b10 : pwdata[1:0];
            settings.injection_enable <= pwdata[4];
            settings.width            <= pwdata[9:8];
            settings.lock_window      <= pwdata[13:12];
          end
          BAND: begin
            settings.band_override        <= pwdata[2:0];
            settings.band_override_enable <= pwdata[8];
          end
          GAIN: begin
            settings.pump_gains     <= pwdata[15:0];
            settings.integral_shift <= pwdata[18:16];
            settings.tracking_drop  <= pwdata[22:20];
          end
          ALIGN: begin
            settings.align_override        <= pwdata[6:0];
            settings.align_override_enable <= pwdata[8];
            settings.realign_enable        <= pwdata[12];
            settings.realign_target        <= (pwdata[20:16] > 5'd16) ? 5'd16 : pwdata[20:16];
            settings.operating_offset      <= pwdata[31:24];
          end
          RESTORE_CODE: begin
            settings.restore_code     <= pwdata[6:0];
            settings.restore_fraction <= pwdata[15:8];
          end
          RESTORE: begin
            settings.restore_align <= pwdata[6:0];
            settings.restore_band  <= pwdata[10:8];
            settings.restore_gain  <= pwdata[13:12];
            if (pwdata[15] && !restore_busy)
              settings.restore <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- sticky flags
  logic fall_first, fall_second, fall_previous;
  logic lost_first, lost_second;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      fall_first            <= 1'b0;
      fall_second           <= 1'b0;
      fall_previous         <= 1'b0;
      lost_first            <= 1'b0;
      lost_second           <= 1'b0;
      lock_loss_sticky      <= 1'b0;
      reference_loss_sticky <= 1'b0;
    end else begin
      fall_first    <= lock_fall_toggle;
      fall_second   <= fall_first;
      fall_previous <= fall_second;
      lost_first    <= reference_lost;
      lost_second   <= lost_first;

      if (fall_second != fall_previous)
        lock_loss_sticky <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1])
        lock_loss_sticky <= 1'b0;

      if (lost_second)
        reference_loss_sticky <= 1'b1;
      else if (write && paddr == STATUS && pwdata[2])
        reference_loss_sticky <= 1'b0;
    end
  end

  // ---------------------------------------------------------------- settings into the ref domain
  // Four-phase handshake asked for by the receiving side. The hold register
  // changes only while no request is being answered, so the receiver never
  // captures a word in motion.
  settings_t settings_hold, settings_ref;
  logic      settings_request, settings_acknowledge;
  logic      settings_request_first, settings_request_second;
  logic      settings_acknowledge_first, settings_acknowledge_second;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      settings_request_first  <= 1'b0;
      settings_request_second <= 1'b0;
      settings_acknowledge    <= 1'b0;
      settings_hold           <= SETTINGS_RESET;
    end else begin
      settings_request_first  <= settings_request;
      settings_request_second <= settings_request_first;
      if (settings_request_second && !settings_acknowledge) begin
        settings_hold        <= settings;
        settings_acknowledge <= 1'b1;
      end else if (!settings_request_second && settings_acknowledge) begin
        settings_acknowledge <= 1'b0;
      end
    end
  end

  // A restore takes the whole settings word straight from the bus domain,
  // qualified by the synchronised restore flag (below). A handshake round
  // already under way may carry a word from before the restore, so its
  // capture is dropped.
  logic      restore_first, restore_second, taking, stale;

  // The word's own restore flag is read through restore_first instead.
  /* verilator lint_off UNUSEDSIGNAL */
  settings_t settings_used;
  /* verilator lint_on UNUSEDSIGNAL */

  assign taking = restore_second && !restore_taken;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      settings_acknowledge_first  <= 1'b0;
      settings_acknowledge_second <= 1'b0;
      settings_request            <= 1'b0;
      settings_ref                <= SETTINGS_RESET;
      stale                       <= 1'b0;
    end else begin
      settings_acknowledge_first  <= settings_acknowledge;
      settings_acknowledge_second <= settings_acknowledge_first;

      if (taking)
        settings_ref <= settings;
      else if (settings_request && settings_acknowledge_second && !stale)
        settings_ref <= settings_hold;

      if (settings_request && settings_acknowledge_second)
        stale <= 1'b0;
      else if (taking)
        stale <= settings_request;

      if (!settings_request && !settings_acknowledge_second)
        settings_request <= 1'b1;
      else if (settings_request && settings_acknowledge_second)
        settings_request <= 1'b0;
    end
  end

  assign settings_used = taking ? settings : settings_ref;

  assign rate                  = settings_used.rate;
  assign injection_enable      = settings_used.injection_enable;
  assign width                 = settings_used.width;
  assign band_override_enable  = settings_used.band_override_enable;
  assign band_override         = settings_used.band_override;
  assign pump_gains            = settings_used.pump_gains;
  assign integral_shift        = settings_used.integral_shift;
  assign tracking_drop         = settings_used.tracking_drop;
  assign align_override_enable = settings_used.align_override_enable;
  assign align_override        = settings_used.align_override;
  assign realign_enable        = settings_used.realign_enable;
  assign realign_target        = settings_used.realign_target;
  assign operating_offset      = settings_used.operating_offset;
  assign lock_window           = settings_used.lock_window;
  assign restore_band          = settings_used.restore_band;
  assign restore_level         = {settings_used.restore_code, settings_used.restore_fraction};
  assign restore_align         = settings_used.restore_align;
  assign restore_gain          = settings_used.restore_gain;

  // ---------------------------------------------------------------- restore into the ref domain
  // The pending flag crosses through two flops. The fields it qualifies are
  // static from the write on, as long as the bus writes nothing until the
  // sequencer has taken the restore.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      restore_first  <= 1'b0;
      restore_second <= 1'b0;
    end else begin
      restore_first  <= settings.restore;
      restore_second <= restore_first;
    end
  end

  assign restore_request = restore_second;

  // ---------------------------------------------------------------- restore seen from the bus side
  // Timing exception: these bus-domain registers drive the outputs directly
  // while a restore waits for the reference domain, without a synchroniser.
  // They are static from the write on, and the sequencer takes over with the
  // same values.
  assign direct_restore   = settings.restore;
  assign direct_injection = settings.injection_enable;
  assign direct_band      = settings.restore_band;
  assign direct_code      = settings.restore_code;
  assign direct_align     = settings.restore_align;
  assign direct_gain      = settings.restore_gain;
  assign direct_rate      = settings.rate;
  assign direct_width     = settings.width;

  // ---------------------------------------------------------------- status into the pclk domain
  status_t status_now, status_hold;
  logic    status_request, status_acknowledge;
  logic    status_request_first, status_request_second;
  logic    status_acknowledge_first, status_acknowledge_second;

  assign status_now = {lock, failure, state, band, code, align, count, target};

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      status_request_first  <= 1'b0;
      status_request_second <= 1'b0;
      status_acknowledge    <= 1'b0;
      status_hold           <= STATUS_RESET;
    end else begin
      status_request_first  <= status_request;
      status_request_second <= status_request_first;
      if (status_request_second && !status_acknowledge) begin
        status_hold        <= status_now;
        status_acknowledge <= 1'b1;
      end else if (!status_request_second && status_acknowledge) begin
        status_acknowledge <= 1'b0;
      end
    end
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      status_acknowledge_first  <= 1'b0;
      status_acknowledge_second <= 1'b0;
      status_request            <= 1'b0;
      status                    <= STATUS_RESET;
    end else begin
      status_acknowledge_first  <= status_acknowledge;
      status_acknowledge_second <= status_acknowledge_first;
      if (!status_request && !status_acknowledge_second) begin
        status_request <= 1'b1;
      end else if (status_request && status_acknowledge_second) begin
        status         <= status_hold;
        status_request <= 1'b0;
      end
    end
  end

endmodule
