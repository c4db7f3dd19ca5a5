// d_cosim lists the ports in declaration order, each vector MSB first:
//   inputs  [7:0]  = RST_N START BAND[1] BAND[0] CMP_S CMP_R OSC REF
//   then taps [16:0] and control [17:0] of the sensor channel, then of the reference channel,
//   each as in impel_cosim
// Both channels run from OSC with CLK_SEL high. OSC arrives through a bridge, so every one of
// its edges is a breakpoint of the analog side.
//
// bench instance (ngspice, $ROOT is the project root); the model's delay must be at least the
// largest time step, or d_cosim cuts a step back behind the Verilog time:
//   .model sequencer d_cosim delay=500n simulation="ivlng"
//   + sim_args=["$ROOT/build/rtl/impel_cosim_osc.vvp" "+output_delay_ps:500000" "+div:0"]
//   .model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
//   .model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
//   aseq_in [rst_n start band1 band0 cmp_s cmp_r osc ref]
//   + [d_rst_n d_start d_band1 d_band0 d_cmp_s d_cmp_r d_osc d_ref] to_digital
//   aseq [d_rst_n d_start d_band1 d_band0 d_cmp_s d_cmp_r d_osc d_ref]
//   + [s_sel16 ... s_sel0] [s_int_rst s_band_en2 ... s_dvalid s_done]
//   + [r_sel16 ... r_sel0] [r_int_rst r_band_en2 ... r_dvalid r_done] sequencer
//   aseq_out [s_sel16 ... r_done] [s_sel16_drive ... r_done_drive] to_analog
//   rssel16 s_sel16_drive s_sel16 1k  (one series resistor for each output)
//
// plusargs: +div:N (DIV, default 0), +codes_sensor:FILE and +codes_reference:FILE (default
// codes_sensor.txt and codes_reference.txt), +output_delay_ps:N as in impel_cosim

`timescale 1ns/1ps

module impel_cosim_osc (
  input  wire [7:0]  inputs,
  output wire [16:0] sensor_taps,
  output wire [17:0] sensor_control,
  output wire [16:0] reference_taps,
  output wire [17:0] reference_control
);
  wire       RST_N = inputs[7];
  wire       START = inputs[6];
  wire [1:0] BAND  = inputs[5:4];
  wire       CMP_S = inputs[3];
  wire       CMP_R = inputs[2];
  wire       OSC   = inputs[1];
  wire       REF   = inputs[0];

  logic [4:0] divide = 5'd0;

  initial begin
    int value;
    if ($value$plusargs("div:%d", value)) begin
      if (value < 0 || value > 31) $fatal(1, "impel_cosim_osc: +div:%0d outside 0 to 31", value);
      divide = 5'(value);
    end
  end

  wire [16:0] SEL_S, SEL_R;
  wire        INT_RST_S, TRACK_S, CMP_CLK_S, DVALID_S, DONE_S;
  wire        INT_RST_R, TRACK_R, CMP_CLK_R, DVALID_R, DONE_R;
  wire [2:0]  BAND_EN_S, QIDX_S, BAND_EN_R, QIDX_R;
  wire [7:0]  B_S, DOUT_S, B_R, DOUT_R;
  wire [1:0]  D_S, D_R;

  assign sensor_taps       = SEL_S;
  assign sensor_control    = {INT_RST_S, BAND_EN_S, TRACK_S, B_S, D_S, CMP_CLK_S, DVALID_S, DONE_S};
  assign reference_taps    = SEL_R;
  assign reference_control = {INT_RST_R, BAND_EN_R, TRACK_R, B_R, D_R, CMP_CLK_R, DVALID_R, DONE_R};

  impel_sequencer sensor (
    .CLK(1'b0), .OSC(OSC), .CLK_SEL(1'b1), .RST_N(RST_N), .START(START), .BAND(BAND),
    .DIV(divide), .REF(REF), .CMP(CMP_S),
    .SEL(SEL_S), .INT_RST(INT_RST_S), .BAND_EN(BAND_EN_S), .TRACK(TRACK_S), .B(B_S), .D(D_S),
    .CMP_CLK(CMP_CLK_S), .DOUT(DOUT_S), .DVALID(DVALID_S), .QIDX(QIDX_S), .DONE(DONE_S)
  );

  impel_sequencer reference (
    .CLK(1'b0), .OSC(OSC), .CLK_SEL(1'b1), .RST_N(RST_N), .START(START), .BAND(BAND),
    .DIV(divide), .REF(REF), .CMP(CMP_R),
    .SEL(SEL_R), .INT_RST(INT_RST_R), .BAND_EN(BAND_EN_R), .TRACK(TRACK_R), .B(B_R), .D(D_R),
    .CMP_CLK(CMP_CLK_R), .DOUT(DOUT_R), .DVALID(DVALID_R), .QIDX(QIDX_R), .DONE(DONE_R)
  );

  impel_code_log #(.NAME("codes_sensor")) sensor_log (
    .clk(OSC), .TRACK(TRACK_S), .DVALID(DVALID_S), .DONE(DONE_S),
    .window(sensor.conversion_window), .QIDX(QIDX_S), .DOUT(DOUT_S)
  );

  impel_code_log #(.NAME("codes_reference")) reference_log (
    .clk(OSC), .TRACK(TRACK_R), .DVALID(DVALID_R), .DONE(DONE_R),
    .window(reference.conversion_window), .QIDX(QIDX_R), .DOUT(DOUT_R)
  );
endmodule
