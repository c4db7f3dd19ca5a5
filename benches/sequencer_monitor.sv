`timescale 1ns/1ps

`define CHECK(condition, message) begin checks++; if (!(condition)) fail(message); end

module sequencer_monitor
  import impel_model_pkg::*;
#(
  parameter NAME = "sequencer"
) (
  input logic        CLK,
  input logic        CLK_SEL,
  input logic        RST_N,
  input logic        START,
  input logic [1:0]  BAND,
  input logic [4:0]  DIV,
  input real         vin,
  input logic [16:0] SEL,
  input logic        INT_RST,
  input logic [2:0]  BAND_EN,
  input logic        TRACK,
  input logic [7:0]  B,
  input logic [1:0]  D,
  input logic        CMP_CLK,
  input logic [7:0]  DOUT,
  input logic        DVALID,
  input logic [2:0]  QIDX,
  input logic        DONE
);
  localparam int STEP = 16;
  localparam int PERIOD = 32 * STEP;
  localparam int MIDDLE = STEP / 2;
  localparam int WINDOWS = 4;
  localparam int SAMPLES = 5;
  localparam int COMPARATOR_CLOCKS = 8;
  localparam int RUN_LIMIT = (2 * WINDOWS + 1) * PERIOD + 2 * STEP;
  localparam int CONVERSION_LIMIT = 2 * STEP;
  localparam logic [16:0] PARKED = 17'h00100;
  localparam logic [7:0] B_TRACK = 8'h80;
  localparam int PRINT_LIMIT = 20;

  integer checks = 0, failures = 0;
  integer measurements = 0, codes = 0;
  integer lowest_code = 256, highest_code = -1;
  logic [3:0] bands_seen = 4'b0000;

  // count reports and step lengths, read by the bench
  integer counts = 0, count = -1, steps_timed = 0;
  logic [31:0] divisions_seen = '0;

  real vcom, lsb, offset;
  real dither_step [2];
  int  tap [32];

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("%s: %0.3f us: %s", NAME, $realtime / 1000.0, message);
    else if (failures == PRINT_LIMIT + 1)
      $display("%s: further failures not printed", NAME);
  endtask

  // ideal transfer of the SAR model, rounded as its search rounds
  function automatic int expected_code(real voltage, int window);
    real level;
    int  code;
    level = (voltage - vcom + offset
             + dither_step[0] * (window & 1) + dither_step[1] * ((window >> 1) & 1)) / lsb;
    code = 127 + int'($ceil(level));
    return code < 0 ? 0 : code > 255 ? 255 : code;
  endfunction

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic logic [2:0] band_enables(logic [1:0] band);
    case (band)
      2'd3:    return 3'b000;
      2'd2:    return 3'b001;
      2'd1:    return 3'b011;
      default: return 3'b111;
    endcase
  endfunction

  // sample index at a clock of a measurement, -1 between samples
  function automatic int sample_index(int cycle);
    int period, step;
    period = cycle / PERIOD;
    step   = cycle % PERIOD / STEP;
    if (cycle % STEP != MIDDLE || period == 0 || period > 2 * WINDOWS)
      return -1;
    if (period % 2 == 1)
      return step == 8 ? 0 : step == 16 ? 1 : step == 24 ? 2 : -1;
    return step == 0 ? 3 : step == 8 ? 4 : -1;
  endfunction

  function automatic int release_cycle(int window);
    return (2 * window + 1) * PERIOD + 7 * STEP + MIDDLE;
  endfunction

  function automatic int last_sample_cycle(int window);
    return (2 * window + 2) * PERIOD + 8 * STEP + MIDDLE;
  endfunction

  // The string's levels follow the sine, so the tap of each step is the one whose level in the
  // parameter set is nearest the ideal sine, not a rounded index.
  initial begin : parameters
    real level [17];
    real amplitude, ideal;

    vcom   = lookup("vcom_v");
    lsb    = lookup("sar_step_v_b0");
    offset = lookup("sar_pedestal_v") - lookup("sar_threshold_v");
    foreach (dither_step[i]) dither_step[i] = lookup($sformatf("sar_step_v_d%0d", i));

    // the ideal transfer holds only for binary-weighted bit steps
    for (int i = 1; i < 8; i++)
      `CHECK(distance(lookup($sformatf("sar_step_v_b%0d", i)), lsb * (1 << i)) < 1e-9 * lsb,
             $sformatf("parameter sar_step_v_b%0d is not %0d LSB", i, 1 << i))

    foreach (level[j]) level[j] = lookup($sformatf("dac_level_%0d", j));
    amplitude = (level[16] - level[0]) / 2.0;
    for (int k = 0; k < 32; k++) begin
      ideal  = level[8] + amplitude * $sin(2.0 * 3.14159265358979 * k / 32.0);
      tap[k] = 0;
      foreach (level[j])
        if (distance(level[j], ideal) < distance(level[tap[k]], ideal)) tap[k] = j;
    end
  end

  // Step 0 starts two clocks after the rising edge that first sees START high. Each later state
  // lasts DIV + 1 clocks (a division), and the checks below count divisions in cycle.
  logic measuring = 1'b0, start_seen = 1'b0, start_pending = 1'b0, start_last = 1'b0;
  logic done_expected = 1'b0, oscillator = 1'b0;
  int   cycle = 0, released = 0, dvalid_count = 0, dvalid_cycle = 0;
  int   int_rst_fall = -1;
  int   clocks = 0, division = 1, count_words = 0, count_low = 0;

  always @(posedge CLK) begin : start_sampling
    clocks++;
    if (clocks % division == 0 && measuring) cycle++;
    if (start_pending) begin
      start_pending = 1'b0;
      measuring     = 1'b1;
      cycle         = 0;
      clocks        = 0;
      division      = DIV + 1;
      oscillator    = CLK_SEL;
      dvalid_count  = 0;
      count_words   = 0;
      int_rst_fall  = -1;
      done_expected = 1'b0;
      if (!$isunknown(DIV)) divisions_seen[DIV] = 1'b1;
    end
    start_pending = start_seen;
    start_seen    = 1'b0;
    if (RST_N === 1'b1 && released >= 2 && START === 1'b1 && !start_last && !measuring
        && !start_pending)
      start_seen = 1'b1;
    start_last = RST_N === 1'b1 && released >= 2 && START === 1'b1;
    released   = RST_N === 1'b1 ? released + 1 : 0;
  end

  // conversion in progress
  logic converting = 1'b0;
  int   conversion_clock, conversion_window, conversion_index;
  int   comparator_rises, dvalid_pulses;
  real  sampled;

  always @(negedge TRACK) sampled = vin;

  // asynchronous reset parks the channel at once
  always @(negedge RST_N) if ($time > 0) begin : reset_assert
    measuring     = 1'b0;
    start_seen    = 1'b0;
    start_pending = 1'b0;
    division      = 1;
    converting    = 1'b0;
    done_expected = 1'b0;
    #1;
    `CHECK(SEL === PARKED && INT_RST === 1'b1 && TRACK === 1'b1 && B === B_TRACK
           && D === 2'b00 && CMP_CLK === 1'b0 && DVALID === 1'b0 && DONE === 1'b0,
           $sformatf("1 ns after RST_N fell: SEL %h INT_RST %b TRACK %b B %h D %b CMP_CLK %b DVALID %b DONE %b",
                     SEL, INT_RST, TRACK, B, D, CMP_CLK, DVALID, DONE))
  end

  logic last_track = 1'b1, last_int_rst = 1'b1, last_cmp_clk = 1'b0;
  logic last_dvalid = 1'b0, last_done = 1'b0;

  // outputs hold through a division, and every step lasts 16 divisions
  logic [45:0] held;
  logic [16:0] last_sel = PARKED;
  int          sel_change = 0;

  always @(negedge CLK) begin : division_checks
    logic [45:0] outputs;
    outputs = {SEL, INT_RST, BAND_EN, TRACK, B, D, CMP_CLK, DOUT, DVALID, QIDX, DONE};
    if (clocks % division == 0)
      held = outputs;
    else if (outputs !== held) begin
      checks++;
      fail($sformatf("outputs changed at clock %0d of a division of %0d clocks",
                     clocks % division, division));
      held = outputs;
    end

    // the channel parks on the edge that raises the last DVALID, never on a step edge
    if (measuring && SEL !== last_sel && clocks > 0 && DVALID !== 1'b1) begin
      `CHECK(clocks - sel_change == STEP * division,
             $sformatf("step of %0d clocks at DIV %0d, expected %0d",
                       clocks - sel_change, division - 1, STEP * division))
      steps_timed++;
    end
    if (measuring && (SEL !== last_sel || clocks == 0)) sel_change = clocks;
    last_sel = SEL;
  end

  // read on the falling clock of the first clock of each division, so that each reading is the
  // state after the last rising edge
  always @(negedge CLK) if (clocks % division == 0) begin : output_checks
    int period, step, clock, window, index, code;
    logic track_fell, track_rose, int_rst_fell, int_rst_rose, done_rose, running, count_word;

    period = cycle / PERIOD;
    step   = cycle % PERIOD / STEP;
    clock  = cycle % STEP;

    // the channel parks on the edge that raises the last sample's DVALID, which on CLK also
    // raises DONE
    done_rose = DONE === 1'b1 && last_done !== 1'b1;
    running   = measuring && !done_rose
                && !(oscillator && dvalid_count + (converting && DVALID === 1'b1 && last_dvalid !== 1'b1)
                     >= WINDOWS * SAMPLES);

    // band enables
    if (!$isunknown(BAND)) bands_seen[BAND] = 1'b1;
    `CHECK(BAND_EN === band_enables(BAND),
           $sformatf("BAND %0d gives BAND_EN %b, expected %b", BAND, BAND_EN, band_enables(BAND)))

    // tap sequence, parked on the middle tap when not running
    if (running)
      `CHECK(SEL === 17'(1) << tap[step],
             $sformatf("period %0d step %0d clock %0d: SEL %h, expected tap %0d alone",
                       period, step, clock, SEL, tap[step]))
    else
      `CHECK(SEL === PARKED, $sformatf("SEL %h while not running, expected the middle tap", SEL))

    // integrator reset, released one step before V0 and set again during V4
    int_rst_fell = last_int_rst === 1'b1 && INT_RST === 1'b0;
    int_rst_rose = last_int_rst === 1'b0 && INT_RST === 1'b1;
    window = period >= 1 ? (period - 1) / 2 : -1;

    if (running && window >= 0 && window < WINDOWS) begin
      if (cycle == release_cycle(window))
        `CHECK(int_rst_fell,
               $sformatf("window %0d: INT_RST not released at period %0d step 7 clock 8", window, period))
      else if (int_rst_fell) begin
        checks++;
        fail($sformatf("INT_RST released at period %0d step %0d clock %0d", period, step, clock));
      end

      if (cycle > release_cycle(window) && cycle <= last_sample_cycle(window))
        `CHECK(INT_RST === 1'b0,
               $sformatf("window %0d: INT_RST %b at period %0d step %0d clock %0d, before V4",
                         window, INT_RST, period, step, clock))
      else if (cycle < release_cycle(window) || cycle > last_sample_cycle(window) + CONVERSION_LIMIT)
        `CHECK(INT_RST === 1'b1,
               $sformatf("INT_RST %b at period %0d step %0d clock %0d, outside window %0d",
                         INT_RST, period, step, clock, window))
    end else
      `CHECK(INT_RST === 1'b1,
             $sformatf("INT_RST %b outside the windows (period %0d)", INT_RST, running ? period : -1))

    if (int_rst_fell) int_rst_fall = cycle;
    if (int_rst_rose && running)
      `CHECK(converting && conversion_index == SAMPLES - 1 && dvalid_pulses == 0,
             $sformatf("INT_RST set again at period %0d step %0d clock %0d, outside the V4 conversion",
                       period, step, clock))

    // sample instants
    track_fell = last_track === 1'b1 && TRACK === 1'b0;
    track_rose = last_track === 1'b0 && TRACK === 1'b1;
    index = running ? sample_index(cycle) : -1;

    if (index >= 0)
      `CHECK(track_fell,
             $sformatf("window %0d V%0d: TRACK did not fall at period %0d step %0d clock 8",
                       window, index, period, step))

    if (track_fell) begin
      if (index < 0) begin
        checks++;
        fail($sformatf("TRACK fell at period %0d step %0d clock %0d, not a sample instant",
                       period, step, clock));
      end
      if (index == 0)
        `CHECK(cycle - int_rst_fall == STEP,
               $sformatf("window %0d: V0 taken %0d clocks after INT_RST was released, expected %0d",
                         window, cycle - int_rst_fall, STEP))
      converting        = 1'b1;
      conversion_clock  = 0;
      conversion_window = window >= 0 ? window : 0;
      conversion_index  = index;
      comparator_rises  = 0;
      dvalid_pulses     = 0;
    end

    // conversion: dither, comparator clocks, one DVALID and the code
    if (converting) begin
      if (conversion_clock == 0)
        `CHECK(D === 2'b00, $sformatf("D %b on the clock that TRACK fell, expected 00", D))
      else if (conversion_clock == 1)
        `CHECK(D === 2'(conversion_window),
               $sformatf("D %b one clock after TRACK fell, expected %0d", D, conversion_window))
      else
        `CHECK(D === 2'b00 || D === 2'(conversion_window),
               $sformatf("D %b during a window %0d conversion", D, conversion_window))

      if (CMP_CLK === 1'b1 && last_cmp_clk !== 1'b1) begin
        comparator_rises++;
        `CHECK(D === 2'(conversion_window),
               $sformatf("D %b at comparator clock %0d, expected %0d", D, comparator_rises, conversion_window))
      end

      if (DVALID === 1'b1) begin
        `CHECK(last_dvalid !== 1'b1, "DVALID high for more than one clock")
        if (last_dvalid !== 1'b1) begin
          dvalid_pulses++;
          dvalid_count++;
          dvalid_cycle = cycle;
          `CHECK(dvalid_pulses == 1, "second DVALID in one conversion")
          `CHECK(comparator_rises == COMPARATOR_CLOCKS,
                 $sformatf("DVALID after %0d comparator clocks", comparator_rises))
          if (conversion_index >= 0)
            `CHECK(QIDX === 3'(conversion_index),
                   $sformatf("window %0d: QIDX %0d, expected %0d", conversion_window, QIDX, conversion_index))
          else
            `CHECK(1'b0, $sformatf("QIDX %0d for a sample outside the sample instants", QIDX))
          code = expected_code(sampled, conversion_window);
          `CHECK(DOUT === 8'(code),
                 $sformatf("window %0d V%0d: DOUT %0d for %.6f V, expected %0d",
                           conversion_window, conversion_index, DOUT, sampled, code))
          codes++;
          if (code < lowest_code) lowest_code = code;
          if (code > highest_code) highest_code = code;
        end
      end

      if (track_rose) begin
        `CHECK(dvalid_pulses == 1,
               $sformatf("conversion ended with %0d DVALID pulses", dvalid_pulses))
        `CHECK(comparator_rises == COMPARATOR_CLOCKS,
               $sformatf("conversion ended after %0d comparator clocks", comparator_rises))
        converting = 1'b0;
      end else if (conversion_clock > CONVERSION_LIMIT) begin
        checks++;
        fail($sformatf("TRACK still low %0d clocks after it fell", conversion_clock));
        converting = 1'b0;
      end
      conversion_clock++;
    end

    // count words on the oscillator, after the last conversion
    count_word = !converting && DVALID === 1'b1 && last_dvalid !== 1'b1 && oscillator
                 && dvalid_count == WINDOWS * SAMPLES + count_words;
    if (count_word) begin
      `CHECK(TRACK === 1'b1, "count word before the last conversion ended")
      `CHECK(QIDX === 3'(5 + count_words),
             $sformatf("count word %0d with QIDX %0d, expected %0d", count_words, QIDX, 5 + count_words))
      `CHECK(!$isunknown(DOUT), $sformatf("count word %0d is %b", count_words, DOUT))
      if (count_words == 0)
        count_low = DOUT;
      else begin
        count = 256 * DOUT + count_low;
        counts++;
      end
      count_words++;
      dvalid_count++;
      dvalid_cycle = cycle;
    end else if (!converting && DVALID === 1'b1 && last_dvalid !== 1'b1 && oscillator) begin
      checks++;
      fail($sformatf("DVALID outside a conversion with QIDX %0d, after %0d words", QIDX, dvalid_count));
    end else if (!converting && DVALID === 1'b1 && oscillator)
      `CHECK(1'b0, "DVALID of a count word high for more than one division")

    // tracking
    if (!converting && TRACK === 1'b1)
      `CHECK(D === 2'b00 && CMP_CLK === 1'b0 && (DVALID === 1'b0 || oscillator) && B === B_TRACK,
             $sformatf("while tracking: D %b CMP_CLK %b DVALID %b B %h", D, CMP_CLK, DVALID, B))
    else if (!converting)
      `CHECK(1'b0, $sformatf("TRACK %b outside a conversion", TRACK))

    // done, once a measurement after the last DVALID, held until the next START
    if (done_rose) begin
      `CHECK(measuring, "DONE rose outside a measurement")
      `CHECK(dvalid_count == WINDOWS * SAMPLES + (oscillator ? 2 : 0),
             $sformatf("DONE rose after %0d DVALID pulses, expected %0d",
                       dvalid_count, WINDOWS * SAMPLES + (oscillator ? 2 : 0)))
      if (oscillator)
        `CHECK(count_words == 2, $sformatf("DONE rose after %0d count words, expected 2", count_words))
      `CHECK(cycle - dvalid_cycle <= 1, "DONE rose more than a clock after the last DVALID")
      if (measuring) measurements++;
      measuring     = 1'b0;
      done_expected = 1'b1;
    end else
      `CHECK(DONE === done_expected, $sformatf("DONE %b, expected %b", DONE, done_expected))

    if (measuring && cycle > RUN_LIMIT) begin
      checks++;
      fail($sformatf("no DONE %0d clocks after START", cycle));
      measuring = 1'b0;
    end

    last_track   = TRACK;
    last_int_rst = INT_RST;
    last_cmp_clk = CMP_CLK;
    last_dvalid  = DVALID;
    last_done    = DONE;
  end
endmodule

`undef CHECK
