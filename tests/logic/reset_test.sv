// ---------------------------------------------------------------- reset_test.sv  unknown outputs of the logic after reset
`timescale 1ns / 1ps

module reset_test;

  logic        ref_clk = 1'b0, div_clk = 1'b0, cnt_clk = 1'b0, pclk = 1'b0;
  logic        ref_run = 1'b1;
  logic        rst_n = 1'b0, presetn = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        early = 1'b0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [2:0]  band;
  logic [6:0]  code, align;
  logic        pump_en, inj_en, lock;
  logic [1:0]  gain, width, rate;

  peglock_logic dut (.*);

  // ---------------------------------------------------------------- clocks
  // div runs 0.25% slow against ref and keeps running when ref stops.
  always #4.0   ref_clk = ref_run ? ~ref_clk : 1'b0;
  always #4.01  div_clk = ~div_clk;
  always #0.8   cnt_clk = ~cnt_clk;
  always #5.0   pclk    = ~pclk;

  // ---------------------------------------------------------------- early from a fixed-seed sequence
  logic [15:0] sequence_state = 16'hACE1;

  always @(posedge ref_clk) begin
    sequence_state <= {sequence_state[14:0],
                       sequence_state[15] ^ sequence_state[13] ^ sequence_state[12] ^ sequence_state[10]};
    early          <= sequence_state[0];
  end

  // ---------------------------------------------------------------- unknown outputs
  logic [59:0] outputs;
  int          unknowns = 0;
  int          mismatches = 0;
  int          samples = 0;

  assign outputs = {prdata, pready, pslverr, band, code, pump_en, gain, inj_en, width, align, rate,
                    lock};

  task automatic check_outputs(input string where);
    int found;
    found = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        found++;
    samples++;
    if (found != 0) begin
      if (unknowns == 0)
        $display("first unknown output at %0t ns (%s): %b", $time, where, outputs);
      unknowns += found;
    end
  endtask

  task automatic watch(input int cycles, input string where);
    repeat (cycles) begin
      @(negedge pclk);
      check_outputs(where);
    end
  endtask

  // ---------------------------------------------------------------- APB
  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    data  = prdata;
    error = pslverr;
    check_outputs("read");
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic expect_register(input logic [7:0] address, input logic [31:0] value,
                                 input logic error_expected);
    logic [31:0] data;
    logic        error;
    apb_read(address, data, error);
    if (data !== value || error !== error_expected) begin
      mismatches++;
      $display("register %h reads %h with pslverr %b, expected %h with %b",
               address, data, error, value, error_expected);
    end
  endtask

  // ---------------------------------------------------------------- register settings
  // Each row is written before a reset of the loop logic: reset values, all zeros, all ones
  // (rate code 3 and a realignment target of 31 among them), bad rate alone, both overrides,
  // injection off.
  localparam int CASES = 6;
  logic [31:0] control_value [CASES] = '{32'h0000_2112, 32'h0, 32'hFFFF_FFFF, 32'h0000_0013,
                                          32'h0000_0110, 32'h0000_0301};
  logic [31:0] band_value    [CASES] = '{32'h0, 32'h0, 32'hFFFF_FFFF, 32'h0, 32'h0000_0105, 32'h0};
  logic [31:0] gain_value    [CASES] = '{32'h0067_FAA5, 32'h0, 32'hFFFF_FFFF, 32'h0067_FAA5,
                                          32'h0070_1234, 32'h0012_FFFF};
  logic [31:0] align_value   [CASES] = '{32'h3008_0000, 32'h0, 32'hFFFF_FFFF, 32'h3008_0000,
                                          32'h0010_1155, 32'h0000_0000};

  // Expected read-back of CONTROL and ALIGN, where rate 3 reads as 2 and a target above 16 as 16
  logic [31:0] control_read  [CASES] = '{32'h0000_2112, 32'h0, 32'h0000_3312, 32'h0000_0012,
                                          32'h0000_0110, 32'h0000_0301};
  logic [31:0] align_read    [CASES] = '{32'h3008_0000, 32'h0, 32'hFF10_117F, 32'h3008_0000,
                                          32'h0010_1155, 32'h0000_0000};

  logic [31:0] data;
  logic        error;
  int          edges;

  initial begin
    // both resets, clocks running
    watch(20, "reset");
    if (band !== 3'b111) begin
      mismatches++;
      $display("band is %b in reset, expected 111", band);
    end

    // register reset values
    presetn = 1'b1;
    watch(4, "bus reset released");
    expect_register(8'h00, 32'h0000_2112, 1'b0);
    expect_register(8'h04, 32'h0000_0000, 1'b0);
    expect_register(8'h08, 32'h0067_FAA5, 1'b0);
    expect_register(8'h0C, 32'h3008_0000, 1'b0);
    expect_register(8'h10, 32'h0000_0700, 1'b0);
    expect_register(8'h14, 32'h0000_0000, 1'b0);
    expect_register(8'h18, 32'h0000_0040, 1'b0);
    expect_register(8'h1C, 32'h0000_0000, 1'b0);
    expect_register(8'h20, 32'h0000_0000, 1'b1);

    // loop reset under each setting
    for (int k = 0; k < CASES; k++) begin
      rst_n = 1'b0;
      apb_write(8'h00, control_value[k]);
      apb_write(8'h04, band_value[k]);
      apb_write(8'h08, gain_value[k]);
      apb_write(8'h0C, align_value[k]);
      watch(20, "loop reset");
      if (band !== 3'b111) begin
        mismatches++;
        $display("case %0d: band is %b in reset, expected 111", k, band);
      end
      rst_n = 1'b1;
      watch(300, "running");
      expect_register(8'h00, control_read[k], 1'b0);
      expect_register(8'h0C, align_read[k], 1'b0);
      apb_read(8'h10, data, error);
      apb_read(8'h14, data, error);
    end

    // reference stopped and back
    ref_run = 1'b0;
    watch(40, "reference stopped");
    if (pump_en !== 1'b0 || inj_en !== 1'b0 || lock !== 1'b0) begin
      mismatches++;
      $display("reference stopped: pump_en %b inj_en %b lock %b, expected 0", pump_en, inj_en, lock);
    end
    ref_run = 1'b1;
    watch(100, "reference back");

    // reference absent from reset
    ref_run = 1'b0;
    rst_n   = 1'b0;
    watch(10, "loop reset");
    rst_n   = 1'b1;
    watch(100, "no reference");

    // restore with the reference absent
    apb_write(8'h00, 32'h0000_0112);
    apb_write(8'h18, 32'h0000_8035);
    apb_write(8'h1C, 32'h0000_A523);
    watch(2, "restore without reference");
    if (band !== 3'd5 || code !== 7'h35 || align !== 7'h23 || gain !== 2'd2 || pump_en !== 1'b0 ||
        inj_en !== 1'b1 || lock !== 1'b0) begin
      mismatches++;
      $display("restore without reference: band %0d code %h align %h gain %0d pump_en %b inj_en %b lock %b",
               band, code, align, gain, pump_en, inj_en, lock);
    end
    expect_register(8'h18, 32'h0000_8035, 1'b0);
    expect_register(8'h1C, 32'h0000_2523, 1'b0);

    // reference starts after the restore, taken on its fifth edge
    ref_run = 1'b1;
    edges   = 0;
    while (dut.sequencer.state !== 3'd6 && edges < 20) begin
      @(posedge ref_clk);
      edges++;
      #1;
    end
    if (edges != 5) begin
      mismatches++;
      $display("restore taken on reference edge %0d, expected 5", edges);
    end
    watch(60, "restored");
    apb_read(8'h10, data, error);
    if (data[6:4] !== 3'd6 || data[10:8] !== 3'd5) begin
      mismatches++;
      $display("after the restore: STATUS %h, expected state 6 and band 5", data);
    end
    ref_run = 1'b0;

    // bus reset restores the reset values
    presetn = 1'b0;
    watch(4, "bus reset");
    presetn = 1'b1;
    ref_run = 1'b1;
    watch(4, "bus reset released");
    expect_register(8'h00, 32'h0000_2112, 1'b0);
    expect_register(8'h0C, 32'h3008_0000, 1'b0);
    expect_register(8'h1C, 32'h0000_0000, 1'b0);

    $display("samples = %0d", samples);
    $display("register_mismatches = %0d", mismatches);
    $display("unknowns = %0d", unknowns);
    $display("reset test finished");
    $finish;
  end

endmodule
