IMPEL channel at 2.4 kHz in band 3: the reference resistor's half of the channel bench

* the magnitude calibration, run beside channel_sensor.sp by impel/channel.py; the rig,
* sequencer and steps are those of the sensor's half

.include $ROOT/spice/dac.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/impel_channel.spice
.include $ROOT/benches/rig.spice

* keep rref in step with the channel command's --reference-ohm
.param rref=1.8meg

rref drv_r sns_r {rref}
xreference drv_r sns_r cmp_r
+ r_sel16 r_sel15 r_sel14 r_sel13 r_sel12 r_sel11 r_sel10 r_sel9 r_sel8 r_sel7 r_sel6 r_sel5
+ r_sel4 r_sel3 r_sel2 r_sel1 r_sel0 r_int_rst r_band_en2 r_band_en1 r_band_en0 r_track
+ r_b7 r_b6 r_b5 r_b4 r_b3 r_b2 r_b1 r_b0 r_d1 r_d0 r_cmp_clk rig

* outputs leave 500 ns after their Verilog event, the largest time step, as in the sensor's half
.model sequencer d_cosim delay=500n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim.vvp" "+output_delay_ps:500000"
+ "+codes:codes_reference.txt"]

ain [rst_n start band1 band0 cmp_r] [x_rst_n x_start x_band1 x_band0 x_cmp_r] to_digital
aseq [x_rst_n x_start x_band1 x_band0 x_cmp_r]
+ [dr_sel16 dr_sel15 dr_sel14 dr_sel13 dr_sel12 dr_sel11 dr_sel10 dr_sel9 dr_sel8 dr_sel7 dr_sel6
+  dr_sel5 dr_sel4 dr_sel3 dr_sel2 dr_sel1 dr_sel0 dr_int_rst dr_band_en2 dr_band_en1 dr_band_en0
+  dr_track dr_b7 dr_b6 dr_b5 dr_b4 dr_b3 dr_b2 dr_b1 dr_b0 dr_d1 dr_d0 dr_cmp_clk dr_dvalid dr_done]
+ sequencer

aout_r [dr_sel16 dr_sel15 dr_sel14 dr_sel13 dr_sel12 dr_sel11 dr_sel10 dr_sel9 dr_sel8 dr_sel7 dr_sel6
+  dr_sel5 dr_sel4 dr_sel3 dr_sel2 dr_sel1 dr_sel0 dr_int_rst dr_band_en2 dr_band_en1 dr_band_en0
+  dr_track dr_b7 dr_b6 dr_b5 dr_b4 dr_b3 dr_b2 dr_b1 dr_b0 dr_d1 dr_d0 dr_cmp_clk]
+ [r_sel16 r_sel15 r_sel14 r_sel13 r_sel12 r_sel11 r_sel10 r_sel9 r_sel8 r_sel7 r_sel6 r_sel5
+  r_sel4 r_sel3 r_sel2 r_sel1 r_sel0 r_int_rst r_band_en2 r_band_en1 r_band_en0 r_track
+  r_b7 r_b6 r_b5 r_b4 r_b3 r_b2 r_b1 r_b0 r_d1 r_d0 r_cmp_clk] to_analog

.control
save drv_r sns_r
tran 1u 3.52m 0 0.5u
let electrode_reference = v(drv_r) - v(sns_r)
wrdata electrode_reference.txt electrode_reference
.endc
.end
