// ---------------------------------------------------------------- peglock_cosim.sv  d_cosim wrapper of the loop logic
`timescale 1ns / 1ps

// The d_cosim shim sets and reads port bits with int shifts, so each word
// must stay within 32 bits. The handover count is not a chip register, so
// it is a build parameter (vlnggen -- -GHANDOVER=n) rather than an input.
module peglock_cosim #(
  parameter int HANDOVER = 40
) (
  input  logic [31:0] in_word,
  output logic [27:0] out_word
);

  logic [2:0] band;
  logic [6:0] code;
  logic       pump_en;
  logic [1:0] gain;
  logic       inj_en;
  logic [1:0] width;
  logic [6:0] align;
  logic [1:0] rate;
  logic [2:0] state;

  // input word from bit 0: ref, rst_n, early, then the presets. Bit 5 starts
  // the loop in tracking, which leaves the tracking drop two bits.
  peglock_core core (
    .ref_clk        (in_word[0]),
    .rst_n          (in_word[1]),
    .early          (in_word[2]),
    .freeze         (1'b0),
    .start_tracking (in_word[5]),
    .tracking_drop  ({1'b0, in_word[4:3]}),
    .integral_shift (in_word[8:6]),
    .width_preset   (in_word[10:9]),
    .gain_preset    (in_word[12:11]),
    .rate_preset    (in_word[14:13]),
    .align_preset   (in_word[21:15]),
    .code_preset    (in_word[28:22]),
    .band_preset    (in_word[31:29]),
    .handover       (8'(HANDOVER)),
    .band           (band),
    .code           (code),
    .pump_en        (pump_en),
    .gain           (gain),
    .inj_en         (inj_en),
    .width          (width),
    .align          (align),
    .rate           (rate),
    .state          (state)
  );

  // output word
  assign out_word[27:25] = band;
  assign out_word[24:18] = code;
  assign out_word[17]    = pump_en;
  assign out_word[16:15] = gain;
  assign out_word[14]    = inj_en;
  assign out_word[13:12] = width;
  assign out_word[11:5]  = align;
  assign out_word[4:3]   = rate;
  assign out_word[2:0]   = state;

endmodule
