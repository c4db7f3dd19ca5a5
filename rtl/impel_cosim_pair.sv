// Two channels in one co-simulation, for benches that measure a sensor and a reference
// resistor side by side. ngspice mishandles two d_cosim instances in one deck.
//   inputs [5:0] = RST_N START BAND[1] BAND[0] CMP of the sensor channel, CMP of the reference
//   then taps and control of the sensor channel, then of the reference channel, as in impel_cosim
// plusargs as impel_cosim, with +codes_sensor:FILE and +codes_reference:FILE

`timescale 1ns/1ps

module impel_cosim_pair (
  input  wire [5:0]  inputs,
  output wire [16:0] sensor_taps,
  output wire [17:0] sensor_control,
  output wire [16:0] reference_taps,
  output wire [17:0] reference_control
);
  impel_cosim #(.CODES("codes_sensor")) sensor (
    .inputs({inputs[5:2], inputs[1]}), .taps(sensor_taps), .control(sensor_control)
  );

  impel_cosim #(.CODES("codes_reference")) reference (
    .inputs({inputs[5:2], inputs[0]}), .taps(reference_taps), .control(reference_control)
  );
endmodule
