// Code stream of one channel: "TIME_PS WINDOW QIDX DOUT" a conversion, then on the oscillator
// "count N" (the two count words), then "done TIME_PS". TIME_PS is the instant at which TRACK
// fell, plus +output_delay_ps:N, the delay through which the analog side sees the sequencer
// (default 0). The file is +NAME:FILE, default NAME.txt.

`timescale 1ns/1ps

module impel_code_log #(
  parameter NAME = "codes"
) (
  input  logic       clk,
  input  logic       TRACK,
  input  logic       DVALID,
  input  logic       DONE,
  input  logic [1:0] window,
  input  logic [2:0] QIDX,
  input  logic [7:0] DOUT
);
  longint output_delay_ps, sample_ps, done_ps;
  string  file_name;
  integer file;
  logic   done_logged = 1'b0, dvalid_logged = 1'b0;
  logic [7:0] count_low = 8'd0;

  initial begin
    if (!$value$plusargs("output_delay_ps:%d", output_delay_ps)) output_delay_ps = 0;
    if (!$value$plusargs({NAME, ":%s"}, file_name)) file_name = {NAME, ".txt"};
    file = $fopen(file_name, "w");
  end

  always @(negedge TRACK) sample_ps = longint'($realtime * 1000.0) + output_delay_ps;
  always @(posedge DONE)  done_ps   = longint'($realtime * 1000.0) + output_delay_ps;

  // written one clock late, so the last code comes before the done line
  // A divided clock holds DVALID for DIV + 1 clocks, so each word is taken on its first clock.
  always @(posedge clk) begin
    if (DVALID & ~dvalid_logged) begin
      case (QIDX)
        3'd5: count_low = DOUT;
        3'd6: $fdisplay(file, "count %0d", {DOUT, count_low});
        default: $fdisplay(file, "%0d %0d %0d %0d", sample_ps, window, QIDX, DOUT);
      endcase
      $fflush(file);
    end
    if (DONE & ~done_logged) begin
      $fdisplay(file, "done %0d", done_ps);
      $fflush(file);
    end
    dvalid_logged = DVALID;
    done_logged   = DONE;
  end
endmodule
