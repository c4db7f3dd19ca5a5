`timescale 1ns/1ps

// START and REF are asynchronous. CLK_SEL may change only while RST_N is low. DIV is taken at
// START and must stay put from START until the measurement has begun.
module impel_sequencer (
  input  logic        CLK,
  input  logic        OSC,
  input  logic        CLK_SEL,
  input  logic        RST_N,
  input  logic        START,
  input  logic [1:0]  BAND,
  input  logic [4:0]  DIV,
  input  logic        REF,
  input  logic        CMP,
  output logic [16:0] SEL,
  output logic        INT_RST,
  output logic [2:0]  BAND_EN,
  output logic        TRACK,
  output logic [7:0]  B,
  output logic [1:0]  D,
  output logic        CMP_CLK,
  output logic [7:0]  DOUT,
  output logic        DVALID,
  output logic [2:0]  QIDX,
  output logic        DONE
);
  localparam int LAST_PERIOD = 8;
  localparam int CONVERSION_END = 17;
  localparam int REF_PERIODS = 64;

  // clock source
  // CLK_SEL changes only in reset, so the mux needs no glitch guard.
  logic clock;

  impel_clock_mux clock_mux (
    .clk0(CLK), .clk1(OSC), .select(CLK_SEL), .clk(clock)
  );

  // reset synchronizer
  // It runs on the divider's gated clock, which stays open while reset_n is low, so it sees no
  // clock edge once the reset has been released.
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       divider_clk;

  assign reset_n = reset_sync[1];

  // start detection
  // Two flops ahead of the edge detector, so that a metastable first stage never reaches the
  // step gate, the phase clear and the running flop at once.
  logic [1:0] start_sync;
  logic       start_prev, start_event;
  logic       running, done, converting, reporting;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 2'b00;
      start_prev <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], START};
      start_prev <= start_sync[1];
    end

  assign start_event = start_sync[1] & ~start_prev & ~running & ~reporting;

  // stimulus divider, an enable once in DIV + 1 clocks
  // At DIV 0 the divider is clocked only in reset and at START, and tick stays high.
  logic       tick;
  logic [4:0] divide, divide_limit;

  impel_clock_gate divider_gate (
    .clk(clock),
    .enable(~reset_n | start_event |
            ((running | converting | reporting | DVALID) & (divide_limit != 5'd0))),
    .gated_clk(divider_clk)
  );

  always_ff @(posedge divider_clk or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge divider_clk or negedge reset_n)
    if (!reset_n)                divide <= 5'd0;
    else if (start_event | tick) divide <= 5'd0;
    else                         divide <= divide + 5'd1;

  assign tick = divide == divide_limit;

  // step prescaler
  logic [3:0] phase;
  logic       step_end;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)            phase <= 4'd0;
    else if (start_event)    phase <= 4'd0;
    else if (running & tick) phase <= phase + 4'd1;

  assign step_end = running & tick & (phase == 4'd15);

  // johnson counter and period count, clocked once a step
  logic        step_clk;
  logic [15:0] johnson;
  logic [3:0]  period;
  logic [31:0] step_hot;

  impel_clock_gate step_gate (
    .clk(clock), .enable(step_end | start_event), .gated_clk(step_clk)
  );

  always_ff @(posedge step_clk or negedge reset_n)
    if (!reset_n) begin
      johnson      <= 16'd0;
      period       <= 4'd0;
      divide_limit <= 5'd0;
    end else if (start_event) begin
      johnson      <= 16'd0;
      period       <= 4'd0;
      divide_limit <= DIV;
    end else begin
      johnson <= {johnson[14:0], ~johnson[15]};
      if (step_hot[31]) period <= period + 4'd1;
    end

  // each step is the AND of two adjacent stages
  assign step_hot[0]  = ~johnson[15] & ~johnson[0];
  assign step_hot[16] =  johnson[15] &  johnson[0];

  for (genvar s = 1; s < 16; s++) begin : step_decode
    assign step_hot[s]      =  johnson[s-1] & ~johnson[s];
    assign step_hot[s + 16] = ~johnson[s-1] &  johnson[s];
  end

  // tap of each step, parked on the middle tap when not running
  logic [16:0] tap_hot;

  assign tap_hot[8]  = step_hot[0] | step_hot[16];
  assign tap_hot[16] = step_hot[8];
  assign tap_hot[0]  = step_hot[24];

  for (genvar k = 1; k < 8; k++) begin : tap_decode
    assign tap_hot[8 + k] = step_hot[k] | step_hot[16 - k];
    assign tap_hot[8 - k] = step_hot[16 + k] | step_hot[32 - k];
  end

  assign SEL = running ? tap_hot : 17'h00100;

  // sample instants at clock 8 of steps 8, 16, 24 (odd periods) and 0, 8 (even periods)
  logic       odd_period, even_period, sample_edge;
  logic       sample_now, release_now;
  logic [2:0] sample_index;
  logic [1:0] window;

  assign odd_period  = period[0];
  assign even_period = ~period[0] & (period != 4'd0);
  assign sample_edge = running & (phase == 4'd7);
  assign window      = 2'(((period - 4'd1) >> 1));

  logic [4:0] sample_hit;

  assign sample_hit = {even_period & step_hot[8], even_period & step_hot[0],
                       odd_period & step_hot[24], odd_period & step_hot[16],
                       odd_period & step_hot[8]};
  assign sample_now = sample_edge & (sample_hit != 5'd0);

  always_comb
    case (sample_hit)
      5'b00010: sample_index = 3'd1;
      5'b00100: sample_index = 3'd2;
      5'b01000: sample_index = 3'd3;
      5'b10000: sample_index = 3'd4;
      default:  sample_index = 3'd0;
    endcase

  assign release_now = sample_edge & odd_period & step_hot[7];

  // conversion control, clocked only around a conversion and the count words
  logic       sar_clk;
  logic [1:0] report_step;
  logic [4:0] count;
  logic [7:0] trial;
  logic [2:0] conversion_index;
  logic [1:0] conversion_window;
  logic       last_conversion;

  impel_clock_gate sar_gate (
    .clk(clock), .enable(tick & (sample_now | converting | DVALID | reporting)),
    .gated_clk(sar_clk)
  );

  assign reporting = report_step != 2'd0;

  always_ff @(posedge sar_clk or negedge reset_n)
    if (!reset_n) begin
      converting        <= 1'b0;
      count             <= 5'd0;
      TRACK             <= 1'b1;
      B                 <= 8'h80;
      trial             <= 8'h80;
      D                 <= 2'b00;
      CMP_CLK           <= 1'b0;
      DVALID            <= 1'b0;
      conversion_index  <= 3'd0;
      conversion_window <= 2'd0;
      report_step       <= 2'd0;
    end else if (!converting) begin
      DVALID <= 1'b0;
      if (sample_now) begin
        converting        <= 1'b1;
        count             <= 5'd0;
        TRACK             <= 1'b0;
        conversion_index  <= sample_index;
        conversion_window <= window;
      end

      // count words, low byte then high byte, one idle clock apart
      case (report_step)
        2'd1: begin
          DVALID      <= 1'b1;
          report_step <= 2'd2;
        end
        2'd2: report_step <= 2'd3;
        2'd3: begin
          DVALID      <= 1'b1;
          report_step <= 2'd0;
        end
        default: ;
      endcase
    end else begin
      count <= count + 5'd1;
      if (count == 5'd0)
        D <= conversion_window;
      else if (count < 5'd17 && count[0])
        CMP_CLK <= 1'b1;
      else if (count < 5'd17) begin
        // decision read one clock after the comparator clock rose, before it precharges
        CMP_CLK <= 1'b0;
        B       <= (B & ~trial) | (CMP ? 8'h00 : trial) | (trial >> 1);
        trial   <= trial >> 1;
      end else if (count == 5'(CONVERSION_END)) begin
        B      <= 8'h80;
        trial  <= 8'h80;
        D      <= 2'b00;
        DVALID <= 1'b1;
        if (CLK_SEL & last_conversion) report_step <= 2'd1;
      end else begin
        TRACK      <= 1'b1;
        DVALID     <= 1'b0;
        converting <= 1'b0;
      end
    end

  assign last_conversion = (conversion_window == 2'd3) & (conversion_index == 3'd4);

  // frequency count on the oscillator, clock cycles in REF_PERIODS periods of REF
  // Only the REF synchronizer and the low four bits of the count take every oscillator cycle. The
  // upper bits are clocked on the carry, and the period count and count state on REF edges.
  logic        count_clk, carry_clk, reference_clk;
  logic        counting, armed, count_ready;
  logic [1:0]  ref_sync;
  logic        ref_prev, ref_rise, carry;
  logic [5:0]  ref_periods;
  logic [3:0]  cycles_low;
  logic [11:0] cycles_high;
  logic [15:0] cycles, count_value;

  impel_clock_gate count_gate (
    .clk(clock), .enable(counting | (start_event & CLK_SEL)), .gated_clk(count_clk)
  );

  assign ref_rise = ref_sync[1] & ~ref_prev;
  assign cycles   = {cycles_high, cycles_low};
  assign carry    = armed & (&cycles_low) & ~(&cycles_high);

  // The synchronizer restarts high, so that a REF already high at START is not taken for a
  // rising edge.
  always_ff @(posedge count_clk or negedge reset_n)
    if (!reset_n) begin
      ref_sync   <= 2'b11;
      ref_prev   <= 1'b1;
      cycles_low <= 4'd0;
    end else if (start_event) begin
      ref_sync   <= 2'b11;
      ref_prev   <= 1'b1;
      cycles_low <= 4'd0;
    end else begin
      ref_sync <= {ref_sync[0], REF};
      ref_prev <= ref_sync[1];
      if (armed & ~&cycles) cycles_low <= cycles_low + 4'd1;
    end

  // upper count bits
  impel_clock_gate carry_gate (
    .clk(count_clk), .enable(start_event | carry), .gated_clk(carry_clk)
  );

  always_ff @(posedge carry_clk or negedge reset_n)
    if (!reset_n)         cycles_high <= 12'd0;
    else if (start_event) cycles_high <= 12'd0;
    else                  cycles_high <= cycles_high + 12'd1;

  // REF periods and count state
  // The count stops when the stimulus ends, ahead of the readout.
  impel_clock_gate reference_gate (
    .clk(count_clk), .enable(start_event | ref_rise | ~running), .gated_clk(reference_clk)
  );

  always_ff @(posedge reference_clk or negedge reset_n)
    if (!reset_n) begin
      counting    <= 1'b0;
      armed       <= 1'b0;
      count_ready <= 1'b0;
      ref_periods <= 6'd0;
    end else if (start_event) begin
      counting    <= 1'b1;
      armed       <= 1'b0;
      count_ready <= 1'b0;
      ref_periods <= 6'd0;
    end else begin
      if (ref_rise) begin
        armed <= 1'b1;
        if (armed) ref_periods <= ref_periods + 6'd1;
        if (armed & (ref_periods == 6'(REF_PERIODS - 1))) begin
          counting    <= 1'b0;
          count_ready <= 1'b1;
        end
      end

      if (!running) counting <= 1'b0;
    end

  assign count_value = count_ready ? cycles : 16'd0;

  // result registers, clocked once a conversion and once a count word
  logic result_clk, result_load;

  assign result_load = converting & (count == 5'(CONVERSION_END));

  // taken from the conversion clock, which is open whenever this gate is
  impel_clock_gate result_gate (
    .clk(sar_clk), .enable(tick & (result_load | report_step[0])), .gated_clk(result_clk)
  );

  always_ff @(posedge result_clk or negedge reset_n)
    if (!reset_n) begin
      DOUT <= 8'd0;
      QIDX <= 3'd0;
    end else if (report_step[0]) begin
      DOUT <= report_step[1] ? count_value[15:8] : count_value[7:0];
      QIDX <= report_step[1] ? 3'd6 : 3'd5;
    end else begin
      DOUT <= ~B;
      QIDX <= conversion_index;
    end

  // run state and integrator reset
  // DONE follows the count words on the oscillator
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      running <= 1'b0;
      done    <= 1'b0;
      INT_RST <= 1'b1;
    end else begin
      if (start_event) begin
        running <= 1'b1;
        done    <= 1'b0;
      end else if (tick & result_load & last_conversion) begin
        running <= 1'b0;
        done    <= ~CLK_SEL;
      end else if (tick & (report_step == 2'd3))
        done <= 1'b1;

      if (tick) begin
        if (release_now)
          INT_RST <= 1'b0;
        else if (converting & (count == 5'd0) & (conversion_index == 3'd4))
          INT_RST <= 1'b1;
        else if (!running)
          INT_RST <= 1'b1;
      end
    end

  assign DONE = done;

  always_comb
    case (BAND)
      2'd3:    BAND_EN = 3'b000;
      2'd2:    BAND_EN = 3'b001;
      2'd1:    BAND_EN = 3'b011;
      default: BAND_EN = 3'b111;
    endcase
endmodule
