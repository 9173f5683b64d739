// ---------------------------------------------------------------- peglock_logic_cosim.sv  d_cosim wrapper of the whole logic
`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, and its shim sets and reads
// their bits with int shifts, so each stays within 32 bits. The bus carries
// the word address in paddr[4:2] and the low half of pwdata. A write of GAIN
// or ALIGN from here therefore clears their upper fields.
// The bias wait keeps the product's 64 cycles. The settling run starts from
// 0 V, and the DAC's gate line then needs about 300 ns at tt to come down to
// its level, so a shorter wait starts the pump lock on a moving ring.
module peglock_logic_cosim #(
  parameter int BIAS_CYCLES = 64
) (
  input  logic [28:0] in_word,
  output logic [28:0] out_word
);

  logic [2:0]  band;
  logic [6:0]  code;
  logic        pump_en;
  logic [1:0]  gain;
  logic        inj_en;
  logic [1:0]  width;
  logic [6:0]  align;
  logic [1:0]  rate;
  logic        lock;
  logic [31:0] prdata;
  logic        pready, pslverr;

  // input word from bit 0: ref, div, cnt, rst_n, early, then the bus
  peglock_logic #(
    .BIAS_CYCLES (BIAS_CYCLES)
  ) logic_block (
    .ref_clk  (in_word[0]),
    .div_clk  (in_word[1]),
    .cnt_clk  (in_word[2]),
    .rst_n    (in_word[3]),
    .early    (in_word[4]),
    .pclk     (in_word[5]),
    .presetn  (in_word[6]),
    .psel     (in_word[7]),
    .penable  (in_word[8]),
    .pwrite   (in_word[9]),
    .paddr    ({3'b000, in_word[12:10], 2'b00}),
    .pwdata   ({16'h0000, in_word[28:13]}),
    .prdata   (prdata),
    .pready   (pready),
    .pslverr  (pslverr),
    .band     (band),
    .code     (code),
    .pump_en  (pump_en),
    .gain     (gain),
    .inj_en   (inj_en),
    .width    (width),
    .align    (align),
    .rate     (rate),
    .lock     (lock)
  );

  // ---------------------------------------------------------------- output word
  // d_cosim passes an output bit only when it changes, so a bit that is high
  // from the start would never reach its bridge. The word is held at zero
  // until the first reference edge or the first bus clock edge that carries a
  // write, so a restore written before the reference reaches the outputs at
  // once. Idle bus clock edges do not wake it, which keeps the word of a run
  // whose first write follows its reference as it was. The sequencer state is
  // read through the hierarchy.
  logic [28:0] word;
  logic        awake = 1'b0;

  always @(posedge in_word[0] or posedge in_word[5]) begin
    if (in_word[0] || (in_word[7] && in_word[9]))
      awake <= 1'b1;
  end

  assign word[28:26] = band;
  assign word[25:19] = code;
  assign word[18]    = pump_en;
  assign word[17:16] = gain;
  assign word[15]    = inj_en;
  assign word[14:13] = width;
  assign word[12:6]  = align;
  assign word[5:4]   = rate;
  assign word[3]     = lock;
  assign word[2:0]   = logic_block.sequencer.state;
  assign out_word    = awake ? word : '0;

endmodule
