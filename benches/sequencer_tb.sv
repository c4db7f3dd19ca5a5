`timescale 1ns/1ps

module sequencer_tb;
  import impel_model_pkg::*;

  localparam real FREQUENCY_HZ = 2400.0;
  localparam int  CLOCKS_PER_PERIOD = 512;
  localparam int  TICKS_PER_CLOCK = 16;
  localparam int  CLOCK_LIMIT = 40000;
  localparam int  CHANNEL_MEASUREMENTS = 4;
  localparam int  CONVERTER_MEASUREMENTS = 5;
  localparam real HALF_PERIOD_NS = 406.901;
  localparam real REF_HALF_PERIOD_NS = 1e9 / 32768.0 / 2.0;
  localparam int  REF_PERIODS = 64;
  localparam int  BENCH_CLOCK_LIMIT = 3000000;
  localparam int  START_TRIALS = 16;
  localparam int  DIVISIONS = 10;

  real  tick_ns, dt;
  logic tick = 1'b0, clk = 1'b0;

  integer checks = 0, failures = 0;
  logic   channel_finished = 1'b0, converter_finished = 1'b0;
  logic   divided_finished = 1'b0, clocked_finished = 1'b0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("sequencer_tb: %s", message);
    end
  endtask

  // model time step; CLK moves on the falling tick, clear of the model's updates
  // The model stops with its two sequencers, so that it does not slow the longer cases below.
  initial begin
    tick_ns = $rtoi(1e12 / (FREQUENCY_HZ * CLOCKS_PER_PERIOD * TICKS_PER_CLOCK * 2.0)) / 1000.0;
    dt      = 2.0 * tick_ns * 1e-9;
    while (!(channel_finished && converter_finished)) #(tick_ns) tick = ~tick;
  end

  always @(negedge tick) begin : clock_divider
    static int count = 0;
    count = (count + 1) % (TICKS_PER_CLOCK / 2);
    if (count == 0) clk = ~clk;
  end

  // sequencer around the channel model, bench sensor on the electrodes
  logic        channel_rst_n = 1'b0, channel_start = 1'b0;
  logic [1:0]  channel_band = 2'd3;
  logic [16:0] channel_sel;
  logic        channel_int_rst, channel_track, channel_cmp_clk, channel_cmp;
  logic        channel_dvalid, channel_done;
  logic [2:0]  channel_band_en, channel_qidx;
  logic [7:0]  channel_b, channel_dout;
  logic [1:0]  channel_d;
  real         drv, sns, vint;

  impel_sequencer sequencer (
    .CLK(clk), .OSC(1'b0), .CLK_SEL(1'b0), .RST_N(channel_rst_n), .START(channel_start),
    .BAND(channel_band), .DIV(5'd0), .REF(1'b0), .CMP(channel_cmp), .SEL(channel_sel), .INT_RST(channel_int_rst), .BAND_EN(channel_band_en),
    .TRACK(channel_track), .B(channel_b), .D(channel_d), .CMP_CLK(channel_cmp_clk),
    .DOUT(channel_dout), .DVALID(channel_dvalid), .QIDX(channel_qidx), .DONE(channel_done)
  );

  impel_model_channel channel (
    .tick(tick), .dt(dt), .series_ohm(100.0), .parallel_ohm(4e6), .parallel_f(20e-12),
    .SEL(channel_sel), .INT_RST(channel_int_rst), .BAND_EN(channel_band_en),
    .TRACK(channel_track), .B(channel_b), .D(channel_d), .CMP_CLK(channel_cmp_clk),
    .CMP(channel_cmp), .drv(drv), .sns(sns), .vint(vint)
  );

  sequencer_monitor #(.NAME("channel")) channel_monitor (
    .CLK(clk), .CLK_SEL(1'b0), .RST_N(channel_rst_n), .START(channel_start),
    .BAND(channel_band), .DIV(5'd0), .vin(vint),
    .SEL(channel_sel), .INT_RST(channel_int_rst), .BAND_EN(channel_band_en),
    .TRACK(channel_track), .B(channel_b), .D(channel_d), .CMP_CLK(channel_cmp_clk),
    .DOUT(channel_dout), .DVALID(channel_dvalid), .QIDX(channel_qidx), .DONE(channel_done)
  );

  // second sequencer converting known voltages through the SAR model alone
  logic        converter_rst_n = 1'b0, converter_start = 1'b0;
  logic [1:0]  converter_band = 2'd0;
  logic [16:0] converter_sel;
  logic        converter_int_rst, converter_track, converter_cmp_clk, converter_cmp;
  logic        converter_dvalid, converter_done;
  logic [2:0]  converter_band_en, converter_qidx;
  logic [7:0]  converter_b, converter_dout;
  logic [1:0]  converter_d;
  real         converter_vin;

  impel_sequencer converter (
    .CLK(clk), .OSC(1'b0), .CLK_SEL(1'b0), .RST_N(converter_rst_n), .START(converter_start),
    .BAND(converter_band), .DIV(5'd0), .REF(1'b0), .CMP(converter_cmp), .SEL(converter_sel), .INT_RST(converter_int_rst),
    .BAND_EN(converter_band_en), .TRACK(converter_track), .B(converter_b), .D(converter_d),
    .CMP_CLK(converter_cmp_clk), .DOUT(converter_dout), .DVALID(converter_dvalid),
    .QIDX(converter_qidx), .DONE(converter_done)
  );

  impel_model_sar sar (
    .vin(converter_vin), .TRACK(converter_track), .B(converter_b), .D(converter_d),
    .CMP_CLK(converter_cmp_clk), .CMP(converter_cmp)
  );

  sequencer_monitor #(.NAME("converter")) converter_monitor (
    .CLK(clk), .CLK_SEL(1'b0), .RST_N(converter_rst_n), .START(converter_start),
    .BAND(converter_band), .DIV(5'd0), .vin(converter_vin), .SEL(converter_sel), .INT_RST(converter_int_rst),
    .BAND_EN(converter_band_en), .TRACK(converter_track), .B(converter_b), .D(converter_d),
    .CMP_CLK(converter_cmp_clk), .DOUT(converter_dout), .DVALID(converter_dvalid),
    .QIDX(converter_qidx), .DONE(converter_done)
  );

  // test voltages: 64 across VCOM +-0.55 V, then 16 at and beyond the ends of the span.
  // Each lies 1/8, 3/8, 5/8 or 7/8 LSB above a code edge, so that no dither step lands on a
  // decision threshold and the expected code is free of rounding ties.
  real vcom, lsb;
  int  beyond [16];
  int  voltage_index = 0;

  function automatic real test_voltage(int n);
    int index, grid;
    index = n % 80;
    grid  = index < 64 ? -118 + index * 235 / 63 : beyond[index - 64];
    return vcom + lsb * (grid + (2 * (n % 4) + 1) / 8.0);
  endfunction

  initial begin
    vcom          = lookup("vcom_v");
    lsb           = lookup("sar_step_v_b0");
    beyond        = '{-192, -160, -130, -128, -127, -126, -125, -124,
                      123, 124, 125, 126, 127, 128, 160, 192};
    converter_vin = test_voltage(0);
  end

  always @(posedge converter_track) begin
    voltage_index++;
    converter_vin = test_voltage(voltage_index);
  end

  // stimulus, driven on the falling clock
  task automatic measure_channel;
    channel_start <= 1'b1;
    repeat (4) @(negedge clk);
    channel_start <= 1'b0;
    @(posedge channel_done);
    repeat (24) @(negedge clk);
  endtask

  task automatic pulse_converter_start;
    converter_start <= 1'b1;
    repeat (4) @(negedge clk);
    converter_start <= 1'b0;
  endtask

  task automatic measure_converter;
    pulse_converter_start;
    @(posedge converter_done);
    repeat (24) @(negedge clk);
  endtask

  initial begin : channel_stimulus
    repeat (8) @(negedge clk);
    channel_rst_n <= 1'b1;
    for (int band = 3; band >= 0; band--) begin
      repeat (8) @(negedge clk);
      channel_band <= 2'(band);
      repeat (8) @(negedge clk);
      measure_channel;
    end
    channel_finished = 1'b1;
  end

  initial begin : converter_stimulus
    repeat (11) @(negedge clk);
    converter_rst_n <= 1'b1;
    repeat (8) @(negedge clk);
    measure_converter;

    // START again while running is ignored
    pulse_converter_start;
    repeat (1500) @(negedge clk);
    pulse_converter_start;
    @(posedge converter_done);
    repeat (24) @(negedge clk);

    measure_converter;
    measure_converter;

    // reset between clock edges in the middle of a window 1 conversion, then a full measurement
    pulse_converter_start;
    repeat (7) @(posedge converter_dvalid);
    @(negedge converter_track);
    repeat (5) @(negedge clk);
    #100 converter_rst_n = 1'b0;
    repeat (6) @(negedge clk);
    converter_rst_n <= 1'b1;
    repeat (8) @(negedge clk);
    measure_converter;
    converter_finished = 1'b1;
  end

  // BAND of the converter moves through all four values while it runs
  always begin
    repeat (701) @(negedge clk);
    converter_band <= converter_band + 2'd1;
  end

  // bench clock of the divider and oscillator cases
  logic bench_clk = 1'b0;

  always #(HALF_PERIOD_NS) bench_clk = ~bench_clk;

  // third sequencer through every DIV code on the bench clock, SAR model alone
  logic        divided_rst_n = 1'b0, divided_start = 1'b0;
  logic [4:0]  divided_div = 5'd0;
  logic [16:0] divided_sel;
  logic        divided_int_rst, divided_track, divided_cmp_clk, divided_cmp;
  logic        divided_dvalid, divided_done;
  logic [2:0]  divided_band_en, divided_qidx;
  logic [7:0]  divided_b, divided_dout;
  logic [1:0]  divided_d;
  real         divided_vin;
  int          divided_index = 0;

  impel_sequencer divided (
    .CLK(bench_clk), .OSC(1'b0), .CLK_SEL(1'b0), .RST_N(divided_rst_n), .START(divided_start),
    .BAND(2'd2), .DIV(divided_div), .REF(1'b0), .CMP(divided_cmp), .SEL(divided_sel),
    .INT_RST(divided_int_rst), .BAND_EN(divided_band_en), .TRACK(divided_track), .B(divided_b),
    .D(divided_d), .CMP_CLK(divided_cmp_clk), .DOUT(divided_dout), .DVALID(divided_dvalid),
    .QIDX(divided_qidx), .DONE(divided_done)
  );

  impel_model_sar divided_sar (
    .vin(divided_vin), .TRACK(divided_track), .B(divided_b), .D(divided_d),
    .CMP_CLK(divided_cmp_clk), .CMP(divided_cmp)
  );

  sequencer_monitor #(.NAME("divided")) divided_monitor (
    .CLK(bench_clk), .CLK_SEL(1'b0), .RST_N(divided_rst_n), .START(divided_start), .BAND(2'd2),
    .DIV(divided_div), .vin(divided_vin), .SEL(divided_sel), .INT_RST(divided_int_rst),
    .BAND_EN(divided_band_en), .TRACK(divided_track), .B(divided_b), .D(divided_d),
    .CMP_CLK(divided_cmp_clk), .DOUT(divided_dout), .DVALID(divided_dvalid),
    .QIDX(divided_qidx), .DONE(divided_done)
  );

  int division_codes [DIVISIONS] = '{0, 1, 2, 3, 5, 7, 11, 15, 23, 31};

  initial divided_vin = test_voltage(7);

  always @(posedge divided_track) begin
    divided_index += 3;
    divided_vin = test_voltage(divided_index);
  end

  initial begin : divided_stimulus
    repeat (8) @(negedge bench_clk);
    divided_rst_n <= 1'b1;
    foreach (division_codes[i]) begin
      int code;
      code = division_codes[i];
      repeat (8) @(negedge bench_clk);
      divided_div <= 5'(code);
      repeat (8) @(negedge bench_clk);
      divided_start <= 1'b1;
      repeat (4) @(negedge bench_clk);
      divided_start <= 1'b0;
      @(posedge divided_done);
      repeat (24 * (code + 1)) @(negedge bench_clk);
    end
    divided_finished = 1'b1;
  end

  // fourth sequencer on a behavioural oscillator, counting it against REF
  real  oscillator_half_ns = HALF_PERIOD_NS;
  logic oscillator = 1'b0, ref_clock = 1'b0, ref_running = 1'b1;
  logic bench_clock_running = 1'b1;

  always #(oscillator_half_ns) oscillator = ~oscillator;
  always #(REF_HALF_PERIOD_NS) ref_clock = ref_running & ~ref_clock;

  logic        clocked_rst_n = 1'b0, clocked_start = 1'b0, clocked_select = 1'b0;
  logic [4:0]  clocked_div = 5'd0;
  logic [16:0] clocked_sel;
  logic        clocked_int_rst, clocked_track, clocked_cmp_clk, clocked_cmp;
  logic        clocked_dvalid, clocked_done;
  logic [2:0]  clocked_band_en, clocked_qidx;
  logic [7:0]  clocked_b, clocked_dout;
  logic [1:0]  clocked_d;
  real         clocked_vin;
  int          clocked_index = 0;
  wire         clocked_bench_clk = bench_clk & bench_clock_running;
  wire         clocked_clock = clocked_select ? oscillator : clocked_bench_clk;

  impel_sequencer clocked (
    .CLK(clocked_bench_clk), .OSC(oscillator), .CLK_SEL(clocked_select), .RST_N(clocked_rst_n),
    .START(clocked_start), .BAND(2'd1), .DIV(clocked_div), .REF(ref_clock), .CMP(clocked_cmp),
    .SEL(clocked_sel), .INT_RST(clocked_int_rst), .BAND_EN(clocked_band_en),
    .TRACK(clocked_track), .B(clocked_b), .D(clocked_d), .CMP_CLK(clocked_cmp_clk),
    .DOUT(clocked_dout), .DVALID(clocked_dvalid), .QIDX(clocked_qidx), .DONE(clocked_done)
  );

  impel_model_sar clocked_sar (
    .vin(clocked_vin), .TRACK(clocked_track), .B(clocked_b), .D(clocked_d),
    .CMP_CLK(clocked_cmp_clk), .CMP(clocked_cmp)
  );

  sequencer_monitor #(.NAME("clocked")) clocked_monitor (
    .CLK(clocked_clock), .CLK_SEL(clocked_select), .RST_N(clocked_rst_n), .START(clocked_start),
    .BAND(2'd1), .DIV(clocked_div), .vin(clocked_vin), .SEL(clocked_sel),
    .INT_RST(clocked_int_rst), .BAND_EN(clocked_band_en), .TRACK(clocked_track),
    .B(clocked_b), .D(clocked_d), .CMP_CLK(clocked_cmp_clk), .DOUT(clocked_dout),
    .DVALID(clocked_dvalid), .QIDX(clocked_qidx), .DONE(clocked_done)
  );

  initial clocked_vin = test_voltage(11);

  always @(posedge clocked_track) begin
    clocked_index += 5;
    clocked_vin = test_voltage(clocked_index);
  end

  // every measurement starts from a cleared Johnson counter, period count and phase
  int clocked_starts = 0;

  always @(negedge clocked_clock)
    if (clocked_monitor.measuring && clocked_monitor.clocks == 0) begin
      clocked_starts++;
      check(clocked.johnson === 16'd0 && clocked.period === 4'd0 && clocked.phase === 4'd0,
            $sformatf("clocked: measurement %0d started with johnson %h period %0d phase %0d",
                      clocked_starts, clocked.johnson, clocked.period, clocked.phase));
    end

  // count of the last measurement against the oscillator cycles in 64 REF periods
  int counts_checked = 0;

  task automatic check_count(input string name);
    real expected;
    expected = ref_running ? REF_PERIODS * REF_HALF_PERIOD_NS / oscillator_half_ns : 0.0;
    counts_checked++;
    check(clocked_monitor.count >= expected - 1.0 && clocked_monitor.count <= expected + 1.0,
          $sformatf("clocked, %s: count %0d, expected %.2f", name, clocked_monitor.count, expected));
    $display("sequencer_tb: %s: count %0d, expected %.2f", name, clocked_monitor.count, expected);
  endtask

  task automatic measure_clocked(input string name);
    int counts;
    counts = clocked_monitor.counts;
    repeat (8) @(negedge clocked_clock);
    clocked_start <= 1'b1;
    repeat (4) @(negedge clocked_clock);
    clocked_start <= 1'b0;
    @(posedge clocked_done);
    repeat (24) @(negedge clocked_clock);
    if (clocked_select) begin
      check(clocked_monitor.counts == counts + 1,
            $sformatf("clocked, %s: %0d count reports, expected 1", name, clocked_monitor.counts - counts));
      check_count(name);
    end else
      check(clocked_monitor.counts == counts, $sformatf("clocked, %s: count words on CLK", name));
  endtask

  // reset between clock edges, CLK_SEL and the oscillator changed while it is held
  task automatic reset_clocked(input logic select, input real scale, input logic bench_running);
    #(HALF_PERIOD_NS / 3) clocked_rst_n = 1'b0;
    #(3 * HALF_PERIOD_NS) clocked_select = select;
    bench_clock_running = bench_running;
    oscillator_half_ns  = HALF_PERIOD_NS / scale;
    #(7 * HALF_PERIOD_NS) clocked_rst_n = 1'b1;
  endtask

  int seed = 12345;

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  initial begin : clocked_stimulus
    int accepted;

    repeat (8) @(negedge clocked_clock);
    clocked_rst_n <= 1'b1;
    measure_clocked("bench clock");

    reset_clocked(1'b1, 1.0, 1'b0);
    measure_clocked("oscillator, CLK stopped");
    reset_clocked(1'b1, 0.7, 1'b1);
    measure_clocked("oscillator 30 % slow, CLK running");
    reset_clocked(1'b1, 1.3, 1'b0);
    measure_clocked("oscillator 30 % fast, CLK stopped");
    ref_running = 1'b0;
    measure_clocked("REF stopped");
    ref_running = 1'b1;
    clocked_div = 5'd2;
    measure_clocked("DIV 2 on the oscillator");
    clocked_div = 5'd0;

    // START raised and dropped between oscillator edges at drawn phases, with a second pulse
    // now and then while the measurement runs
    reset_clocked(1'b1, 1.0 / 1.0137, 1'b1);
    accepted = clocked_monitor.measurements;
    for (int trial = 0; trial < START_TRIALS; trial++) begin
      #(uniform(0.1, 3.0) * 2.0 * oscillator_half_ns) clocked_start = 1'b1;
      #(uniform(1.1, 5.0) * 2.0 * oscillator_half_ns) clocked_start = 1'b0;
      if (trial % 3 == 1) begin
        #(uniform(100.0, 2000.0) * 2.0 * oscillator_half_ns) clocked_start = 1'b1;
        #(uniform(1.1, 5.0) * 2.0 * oscillator_half_ns) clocked_start = 1'b0;
      end
      @(posedge clocked_done);
      #(uniform(0.0, 30.0) * 2.0 * oscillator_half_ns);
      check_count($sformatf("START trial %0d", trial));
    end
    check(clocked_monitor.measurements - accepted == START_TRIALS,
          $sformatf("clocked: %0d measurements from %0d START pulses",
                    clocked_monitor.measurements - accepted, START_TRIALS));
    clocked_finished = 1'b1;
  end

  task automatic report;
    check(channel_monitor.measurements == CHANNEL_MEASUREMENTS,
          $sformatf("channel completed %0d measurements, expected %0d",
                    channel_monitor.measurements, CHANNEL_MEASUREMENTS));
    check(converter_monitor.measurements == CONVERTER_MEASUREMENTS,
          $sformatf("converter completed %0d measurements, expected %0d",
                    converter_monitor.measurements, CONVERTER_MEASUREMENTS));
    check(channel_monitor.codes == 20 * CHANNEL_MEASUREMENTS,
          $sformatf("channel checked %0d codes, expected %0d",
                    channel_monitor.codes, 20 * CHANNEL_MEASUREMENTS));
    check(converter_monitor.codes >= 20 * CONVERTER_MEASUREMENTS,
          $sformatf("converter checked %0d codes, expected at least %0d",
                    converter_monitor.codes, 20 * CONVERTER_MEASUREMENTS));
    check(converter_monitor.lowest_code == 0 && converter_monitor.highest_code == 255,
          $sformatf("converter codes reached only %0d to %0d",
                    converter_monitor.lowest_code, converter_monitor.highest_code));
    check(channel_monitor.bands_seen == 4'b1111 && converter_monitor.bands_seen == 4'b1111,
          $sformatf("BAND values covered: channel %b, converter %b",
                    channel_monitor.bands_seen, converter_monitor.bands_seen));
    check(divided_monitor.measurements == DIVISIONS && $countones(divided_monitor.divisions_seen) == DIVISIONS,
          $sformatf("divided completed %0d measurements over DIV codes %b, expected %0d",
                    divided_monitor.measurements, divided_monitor.divisions_seen, DIVISIONS));
    check(divided_monitor.steps_timed >= DIVISIONS * 8 * 32,
          $sformatf("divided timed %0d steps, expected at least %0d",
                    divided_monitor.steps_timed, DIVISIONS * 8 * 32));
    check(clocked_monitor.measurements == 6 + START_TRIALS && counts_checked == 5 + START_TRIALS,
          $sformatf("clocked completed %0d measurements and %0d counts, expected %0d and %0d",
                    clocked_monitor.measurements, counts_checked, 6 + START_TRIALS, 5 + START_TRIALS));
    check(clocked_starts == clocked_monitor.measurements,
          $sformatf("clocked: %0d starts checked for %0d measurements",
                    clocked_starts, clocked_monitor.measurements));

    $display("checks = %0d", checks + channel_monitor.checks + converter_monitor.checks
                             + divided_monitor.checks + clocked_monitor.checks);
    $display("codes = %0d", channel_monitor.codes + converter_monitor.codes
                            + divided_monitor.codes + clocked_monitor.codes);
    $display("failures = %0d", failures + channel_monitor.failures + converter_monitor.failures
                               + divided_monitor.failures + clocked_monitor.failures);
    $finish;
  endtask

  initial begin : summary
    wait (channel_finished && converter_finished && divided_finished && clocked_finished);
    report;
  end

  initial begin : watchdog
    repeat (CLOCK_LIMIT) @(posedge clk);
    check(1'b0, $sformatf("time-out after %0d clocks", CLOCK_LIMIT));
    report;
  end

  initial begin : bench_clock_watchdog
    repeat (BENCH_CLOCK_LIMIT) @(posedge bench_clk);
    check(1'b0, $sformatf("time-out after %0d bench clocks", BENCH_CLOCK_LIMIT));
    report;
  end
endmodule
