// The RTL sequencer around the channel model, for one measurement.
// plusargs: +params=FILE, +frequency_hz=F (2400), +band=N (3), +reference_ohm=R (bench sensor
// when absent), +codes:FILE (codes.txt), +record=FILE (record.txt: time, electrode and
// integrator voltage at every clock)

`timescale 1ns/1ps

module impel_model_bench;
  localparam int CLOCKS_PER_PERIOD = 512;
  localparam int TICKS_PER_CLOCK = 8;
  localparam int LAST_CLOCK = 12 * CLOCKS_PER_PERIOD;

  real    frequency_hz, reference_ohm, dt, tick_ns;
  integer band;
  string  record_name;
  integer record;

  real series_ohm, parallel_ohm, parallel_f;

  logic tick = 1'b0, clk = 1'b0;
  logic RST_N = 1'b0, START = 1'b0;

  logic [16:0] SEL;
  logic        INT_RST, TRACK, CMP_CLK, CMP, DVALID, DONE;
  logic [2:0]  BAND_EN, QIDX;
  logic [7:0]  B, DOUT;
  logic [1:0]  D;
  real         drv, sns, vint;

  initial begin
    if (!$value$plusargs("frequency_hz=%f", frequency_hz)) frequency_hz = 2400.0;
    if (!$value$plusargs("band=%d", band)) band = 3;
    if (!$value$plusargs("record=%s", record_name)) record_name = "record.txt";

    // bench sensor, or the reference resistor
    if ($value$plusargs("reference_ohm=%f", reference_ohm)) begin
      series_ohm   = 0.0;
      parallel_ohm = reference_ohm;
      parallel_f   = 0.0;
    end else begin
      series_ohm   = 100.0;
      parallel_ohm = 4e6;
      parallel_f   = 20e-12;
    end

    tick_ns = $rtoi(1e12 / (frequency_hz * CLOCKS_PER_PERIOD * TICKS_PER_CLOCK * 2.0)) / 1000.0;
    dt      = 2.0 * tick_ns * 1e-9;
    record  = $fopen(record_name, "w");

    // model time step; CLK moves on the falling tick, clear of the model's updates
    forever #(tick_ns) tick = ~tick;
  end

  always @(negedge tick) begin : clock_divider
    static int count = 0;
    count = (count + 1) % (TICKS_PER_CLOCK / 2);
    if (count == 0) clk = ~clk;
  end

  impel_sequencer sequencer (
    .CLK(clk), .OSC(1'b0), .CLK_SEL(1'b0), .RST_N(RST_N), .START(START), .BAND(2'(band)),
    .DIV(5'd0), .REF(1'b0), .CMP(CMP),
    .SEL(SEL), .INT_RST(INT_RST), .BAND_EN(BAND_EN), .TRACK(TRACK), .B(B), .D(D),
    .CMP_CLK(CMP_CLK), .DOUT(DOUT), .DVALID(DVALID), .QIDX(QIDX), .DONE(DONE)
  );

  impel_model_channel channel (
    .tick(tick), .dt(dt), .series_ohm(series_ohm), .parallel_ohm(parallel_ohm),
    .parallel_f(parallel_f), .SEL(SEL), .INT_RST(INT_RST), .BAND_EN(BAND_EN), .TRACK(TRACK),
    .B(B), .D(D), .CMP_CLK(CMP_CLK), .CMP(CMP), .drv(drv), .sns(sns), .vint(vint)
  );

  impel_code_log #(.NAME("codes")) log (
    .clk(clk), .TRACK(TRACK), .DVALID(DVALID), .DONE(DONE),
    .window(sequencer.conversion_window), .QIDX(QIDX), .DOUT(DOUT)
  );

  always @(posedge clk)
    $fdisplay(record, "%.9e %.9e %.9e", $realtime * 1e-9, drv - sns, vint);

  // reset, start, and a few clocks past DONE
  initial begin
    repeat (4) @(posedge clk);
    RST_N = 1'b1;
    repeat (4) @(posedge clk);
    START = 1'b1;
    repeat (4) @(posedge clk);
    START = 1'b0;
    fork : measurement
      @(posedge DONE) disable measurement;
      begin
        repeat (LAST_CLOCK) @(posedge clk);
        $fatal(1, "model: no DONE within %0d clocks", LAST_CLOCK);
      end
    join
    repeat (4) @(posedge clk);
    $fclose(record);
    $finish;
  end
endmodule
