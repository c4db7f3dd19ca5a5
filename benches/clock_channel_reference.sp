IMPEL channel at 2.4 kHz in band 3 on a clean clock at the on-chip clock's frequency: the reference resistor's half

* the magnitude calibration, run beside clock_channel_sensor.sp by impel/channel.py

.include $ROOT/spice/dac.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/impel_channel.spice
.include $ROOT/benches/rig.spice

* osc_hz, the oscillator bench's frequency at the corner, comes in the corner's header from
* make measure-clock's --at osc_hz; a default here would override it

* keep rref in step with the channel command's --reference-ohm
.param rref=1.8meg

rref drv_r sns_r {rref}
xreference drv_r sns_r cmp_r
+ r_sel16 r_sel15 r_sel14 r_sel13 r_sel12 r_sel11 r_sel10 r_sel9 r_sel8 r_sel7 r_sel6 r_sel5
+ r_sel4 r_sel3 r_sel2 r_sel1 r_sel0 r_int_rst r_band_en2 r_band_en1 r_band_en0 r_track
+ r_b7 r_b6 r_b5 r_b4 r_b3 r_b2 r_b1 r_b0 r_d1 r_d0 r_cmp_clk rig

.include $ROOT/benches/clock_source.spice

* OSC from a pulse source, so that no solver artefact of the oscillator reaches the sequencer
vosc_clock osc_src 0 pulse(0 {vdd} 1u 1n 1n {0.5/osc_hz - 1n} {1/osc_hz})
rosc_clock osc_src osc 100

* The co-simulation runs the pair of sequencers from OSC, as the product's two channels
* would; this half connects the reference one, and the sensor one runs with its comparator
* input low and its outputs unconnected, its stream in codes_idle.txt. Every output leaves
* 500 ns after its Verilog event, and each clock edge enters through a bridge with set edges.
.model sequencers d_cosim delay=500n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim_osc.vvp" "+output_delay_ps:500000"
+ "+codes_sensor:codes_idle.txt" "+codes_reference:codes_reference.txt"]

ain [rst_n start band1 band0 cmp_s cmp_r] [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r] to_digital
vcmp_idle cmp_s 0 0
aclock [osc ref] [x_osc x_ref] clock_in
aseq [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r x_osc x_ref]
+ [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0 ds_int_rst ds_band_en2 ds_band_en1 ds_band_en0
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk ds_dvalid ds_done
+  dr_sel16 dr_sel15 dr_sel14 dr_sel13 dr_sel12 dr_sel11 dr_sel10 dr_sel9 dr_sel8 dr_sel7 dr_sel6
+  dr_sel5 dr_sel4 dr_sel3 dr_sel2 dr_sel1 dr_sel0 dr_int_rst dr_band_en2 dr_band_en1 dr_band_en0
+  dr_track dr_b7 dr_b6 dr_b5 dr_b4 dr_b3 dr_b2 dr_b1 dr_b0 dr_d1 dr_d0 dr_cmp_clk dr_dvalid dr_done]
+ sequencers

aout_r [dr_sel16 dr_sel15 dr_sel14 dr_sel13 dr_sel12 dr_sel11 dr_sel10 dr_sel9 dr_sel8 dr_sel7 dr_sel6
+  dr_sel5 dr_sel4 dr_sel3 dr_sel2 dr_sel1 dr_sel0 dr_int_rst dr_band_en2 dr_band_en1 dr_band_en0
+  dr_track dr_b7 dr_b6 dr_b5 dr_b4 dr_b3 dr_b2 dr_b1 dr_b0 dr_d1 dr_d0 dr_cmp_clk]
+ [r_sel16 r_sel15 r_sel14 r_sel13 r_sel12 r_sel11 r_sel10 r_sel9 r_sel8 r_sel7 r_sel6 r_sel5
+  r_sel4 r_sel3 r_sel2 r_sel1 r_sel0 r_int_rst r_band_en2 r_band_en1 r_band_en0 r_track
+  r_b7 r_b6 r_b5 r_b4 r_b3 r_b2 r_b1 r_b0 r_d1 r_d0 r_cmp_clk] to_analog

.control
save drv_r sns_r
tran 1u 3.9m 0 0.5u
let electrode_reference = v(drv_r) - v(sns_r)
wrdata electrode_reference.txt electrode_reference
.endc
.end
