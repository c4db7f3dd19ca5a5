`timescale 1ns/1ps

module impel_sequencer_tb;
  localparam real PERIOD = 813.8;
  localparam real REF_PERIOD = 1e9 / 32768.0;
  localparam int CLOCK_LIMIT = 6000;

  // +clk_sel=1 runs the sequencer from OSC with CLK stopped
  logic        CLK = 1'b0;
  logic        OSC = 1'b0;
  logic        CLK_SEL = 1'b0;
  logic        RST_N = 1'b0;
  logic        START = 1'b0;
  logic [1:0]  BAND = 2'd3;
  logic [4:0]  DIV = 5'd0;
  logic        REF = 1'b0;
  logic        CMP = 1'b0;
  logic [16:0] SEL;
  logic        INT_RST;
  logic [2:0]  BAND_EN;
  logic        TRACK;
  logic [7:0]  B;
  logic [1:0]  D;
  logic        CMP_CLK;
  logic [7:0]  DOUT;
  logic        DVALID;
  logic [2:0]  QIDX;
  logic        DONE;

  impel_sequencer dut (.*);

  wire clock = CLK_SEL ? OSC : CLK;

  initial begin
    if (!$value$plusargs("clk_sel=%b", CLK_SEL)) CLK_SEL = 1'b0;
    fork
      forever #(PERIOD / 2) if (CLK_SEL) OSC = ~OSC; else CLK = ~CLK;
      forever #(REF_PERIOD / 2) REF = ~REF;
    join
  end

  // comparator stand-in, a new decision at each comparator clock
  logic [15:0] lfsr = 16'hace1;

  always @(posedge CMP_CLK) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    CMP  <= lfsr[15];
  end

  int clocks = 0;
  int conversions = 0;
  int count_low = 0, count = -1;
  string vcd;

  always @(posedge clock)
    if (DVALID) begin
      if (QIDX == 3'd5)
        count_low = DOUT;
      else if (QIDX == 3'd6)
        count = 256 * DOUT + count_low;
      else
        conversions++;
      $display("word: QIDX %0d DOUT %02x", QIDX, DOUT);
    end

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "impel_sequencer.vcd";

    repeat (4) @(negedge clock);
    RST_N = 1'b1;
    repeat (8) @(negedge clock);

    // the dump covers one measurement, from START to DONE
    $dumpfile(vcd);
    $dumpvars(2, dut);
    START = 1'b1;
    repeat (4) @(negedge clock);
    START = 1'b0;

    while (!DONE && clocks < CLOCK_LIMIT) begin
      @(negedge clock);
      clocks++;
    end
    $dumpflush;

    // the last word rises with DONE and is read on the next clock
    repeat (2) @(negedge clock);

    if (!DONE) begin
      $display("error: no DONE within %0d clocks", CLOCK_LIMIT);
      $fatal(1);
    end
    $display("measurement_clocks = %0d", clocks + 4);
    $display("conversions = %0d", conversions);
    if (CLK_SEL) $display("count = %0d", count);
    $finish;
  end
endmodule
