// d_cosim lists the ports in declaration order, each vector MSB first:
//   inputs  [4:0]  = RST_N START BAND[1] BAND[0] CMP
//   taps    [16:0] = SEL[16] ... SEL[0]
//   control [17:0] = INT_RST BAND_EN[2] BAND_EN[1] BAND_EN[0] TRACK B[7] ... B[0]
//                    D[1] D[0] CMP_CLK DVALID DONE
// The outputs are split in two vectors because ivlng stalls at time zero on a port wider than
// 32 bits.
//
// bench instance (ngspice, $ROOT is the project root); the model's delay must be at least the
// largest time step, or d_cosim cuts a step back behind the Verilog time:
//   .model sequencer d_cosim delay=500n simulation="ivlng"
//   + sim_args=["$ROOT/build/rtl/impel_cosim.vvp" "+output_delay_ps:500000"]
//   .model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
//   .model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
//   aseq_in [rst_n start band1 band0 cmp] [d_rst_n d_start d_band1 d_band0 d_cmp] to_digital
//   aseq [d_rst_n d_start d_band1 d_band0 d_cmp]
//   + [d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5
//   +  d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_int_rst d_band_en2 d_band_en1 d_band_en0 d_track
//   +  d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_d1 d_d0 d_cmp_clk d_dvalid d_done] sequencer
//   aseq_out [d_sel16 ... d_done] [sel16_drive ... done_drive] to_analog
//   rsel16 sel16_drive sel16 1k  (one series resistor for each output)
//
// plusargs: +half_period_ps:N (default 406901, f0 = 2.4 kHz), +codes:FILE (default codes.txt),
// +output_delay_ps:N, the d_cosim model's delay, added to the logged times so that they are
// the instants at which the analog side sees the sample taken (default 0)

`timescale 1ns/1ps

module impel_cosim #(
  parameter string CODES = "codes"
) (
  input  wire [4:0]  inputs,
  output wire [16:0] taps,
  output wire [17:0] control
);
  logic        clk = 1'b0;
  longint      half_period_ps;

  wire        RST_N   = inputs[4];
  wire        START   = inputs[3];
  wire [1:0]  BAND    = inputs[2:1];
  wire        CMP     = inputs[0];

  wire [16:0] SEL;
  wire        INT_RST, TRACK, CMP_CLK, DVALID, DONE;
  wire [2:0]  BAND_EN, QIDX;
  wire [7:0]  B, DOUT;
  wire [1:0]  D;

  assign taps    = SEL;
  assign control = {INT_RST, BAND_EN, TRACK, B, D, CMP_CLK, DVALID, DONE};

  // the bench clock at DIV 0, as signed off
  impel_sequencer sequencer (
    .CLK(clk), .OSC(1'b0), .CLK_SEL(1'b0), .RST_N(RST_N), .START(START), .BAND(BAND),
    .DIV(5'd0), .REF(1'b0), .CMP(CMP),
    .SEL(SEL), .INT_RST(INT_RST), .BAND_EN(BAND_EN), .TRACK(TRACK), .B(B), .D(D),
    .CMP_CLK(CMP_CLK), .DOUT(DOUT), .DVALID(DVALID), .QIDX(QIDX), .DONE(DONE)
  );

  initial begin
    if (!$value$plusargs("half_period_ps:%d", half_period_ps)) half_period_ps = 406901;
    forever #(half_period_ps / 1000.0) clk = ~clk;
  end

  impel_code_log #(.NAME(CODES)) log (
    .clk(clk), .TRACK(TRACK), .DVALID(DVALID), .DONE(DONE),
    .window(sequencer.conversion_window), .QIDX(QIDX), .DOUT(DOUT)
  );
endmodule
