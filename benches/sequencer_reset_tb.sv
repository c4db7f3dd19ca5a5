`timescale 1ns/1ps

module sequencer_reset_tb;
  localparam real HALF_PERIOD_NS = 406.901;
  localparam int  WIDTH = 46;
  localparam real OSC_HALF_PERIOD_NS = 371.3;
  localparam real REF_HALF_PERIOD_NS = 1e9 / 32768.0 / 2.0;
  localparam int  CLOCK_LIMIT = 30000;

  logic       clk = 1'b0, osc = 1'b0, REF = 1'b0, RST_N = 1'b1, START = 1'b0, CMP = 1'b0;
  logic       CLK_SEL = 1'b0, clk_running = 1'b1;
  logic [1:0] BAND = 2'd1;
  logic [4:0] DIV = 5'd0;

  logic [16:0] SEL;
  logic        INT_RST, TRACK, CMP_CLK, DVALID, DONE;
  logic [2:0]  BAND_EN, QIDX;
  logic [7:0]  B, DOUT;
  logic [1:0]  D;

  logic [WIDTH-1:0] unknown = '0;
  int samples = 0;

  wire bench_clk = clk & clk_running;
  wire clock = CLK_SEL ? osc : bench_clk;

  impel_sequencer sequencer (
    .CLK(bench_clk), .OSC(osc), .CLK_SEL(CLK_SEL), .RST_N(RST_N), .START(START), .BAND(BAND),
    .DIV(DIV), .REF(REF), .CMP(CMP),
    .SEL(SEL), .INT_RST(INT_RST), .BAND_EN(BAND_EN), .TRACK(TRACK), .B(B), .D(D),
    .CMP_CLK(CMP_CLK), .DOUT(DOUT), .DVALID(DVALID), .QIDX(QIDX), .DONE(DONE)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;
  always #(OSC_HALF_PERIOD_NS) osc = ~osc;
  always #(REF_HALF_PERIOD_NS) REF = ~REF;

  // known comparator decisions, alternating once a clock
  always @(posedge clock) CMP <= ~CMP;

  function automatic string output_name(int bit_index);
    if (bit_index >= 29) return $sformatf("SEL[%0d]", bit_index - 29);
    if (bit_index == 28) return "INT_RST";
    if (bit_index >= 25) return $sformatf("BAND_EN[%0d]", bit_index - 25);
    if (bit_index == 24) return "TRACK";
    if (bit_index >= 16) return $sformatf("B[%0d]", bit_index - 16);
    if (bit_index >= 14) return $sformatf("D[%0d]", bit_index - 14);
    if (bit_index == 13) return "CMP_CLK";
    if (bit_index >= 5)  return $sformatf("DOUT[%0d]", bit_index - 5);
    if (bit_index == 4)  return "DVALID";
    if (bit_index >= 1)  return $sformatf("QIDX[%0d]", bit_index - 1);
    return "DONE";
  endfunction

  task automatic sample;
    logic [WIDTH-1:0] outputs;
    outputs = {SEL, INT_RST, BAND_EN, TRACK, B, D, CMP_CLK, DOUT, DVALID, QIDX, DONE};
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i]) $display("sequencer_reset_tb: %0.3f us: %s is %b", $realtime / 1000.0,
                                  output_name(i), outputs[i]);
        unknown[i] = 1'b1;
      end
    samples++;
  endtask

  // asserted between clock edges, read 1 ns later, on every clock of the reset and after it
  task automatic reset_and_sample;
    #(HALF_PERIOD_NS / 3) RST_N = 1'b0;
    #1 sample;
    repeat (8) begin
      @(negedge clock);
      sample;
    end
    #(HALF_PERIOD_NS / 2) RST_N = 1'b1;
    repeat (8) begin
      @(negedge clock);
      sample;
    end
  endtask

  task automatic pulse_start;
    START = 1'b1;
    repeat (4) @(negedge clock);
    START = 1'b0;
  endtask

  initial begin
    // power-up with the clock running and RST_N high
    repeat (4) @(negedge clk);
    reset_and_sample;

    // again in the middle of the first conversion
    pulse_start;
    @(negedge TRACK);
    repeat (5) @(negedge clock);
    reset_and_sample;

    // on the oscillator with CLK stopped, CLK_SEL moved in reset
    #(HALF_PERIOD_NS / 3) RST_N = 1'b0;
    #(HALF_PERIOD_NS) CLK_SEL = 1'b1;
    clk_running = 1'b0;
    DIV = 5'd2;
    reset_and_sample;

    // in the middle of a divided conversion
    pulse_start;
    @(negedge TRACK);
    repeat (7) @(negedge clock);
    reset_and_sample;

    // between the two count words, then power-up with CLK_SEL already high
    DIV = 5'd0;
    pulse_start;
    wait (DVALID === 1'b1 && QIDX === 3'd5);
    @(negedge DVALID);
    reset_and_sample;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    repeat (CLOCK_LIMIT) @(posedge clock);
    $fatal(1, "sequencer_reset_tb: time-out after %0d clocks", CLOCK_LIMIT);
  end
endmodule
