IMPEL channel at 2.4 kHz in band 3, on the bench sensor alone

.include $ROOT/spice/dac.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/impel_channel.spice
.include $ROOT/benches/rig.spice

* bench sensor: 100 ohm in series with 20 pF parallel to 4 Mohm
rser drv_s sensor_mid 100
cpar sensor_mid sns_s 20p
rpar sensor_mid sns_s 4meg
xsensor drv_s sns_s cmp_s
+ s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+ s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+ s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk rig

* outputs leave 500 ns after their Verilog event, the largest time step, as in the channel bench
.model sequencer d_cosim delay=500n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim.vvp" "+output_delay_ps:500000"
+ "+codes:codes_sensor.txt"]

ain [rst_n start band1 band0 cmp_s] [x_rst_n x_start x_band1 x_band0 x_cmp_s] to_digital
aseq [x_rst_n x_start x_band1 x_band0 x_cmp_s]
+ [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0 ds_int_rst ds_band_en2 ds_band_en1 ds_band_en0
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk ds_dvalid ds_done]
+ sequencer

aout_s [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0 ds_int_rst ds_band_en2 ds_band_en1 ds_band_en0
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk]
+ [s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+  s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+  s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk] to_analog

.control
save drv_s sns_s
tran 1u 3.52m 0 0.5u
let electrode_sensor = v(drv_s) - v(sns_s)
wrdata electrode_sensor.txt electrode_sensor
.endc
.end
