IMPEL sequencer on the on-chip clock: the first DAC steps of a measurement against the oscillator's own frequency

.include $ROOT/spice/dac.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/impel_channel.spice
.include $ROOT/benches/rig.spice

.include $ROOT/benches/clock_source.spice

* bench sensor on one rig
rser drv_s sensor_mid 100
cpar sensor_mid sns_s 20p
rpar sensor_mid sns_s 4meg
xsensor drv_s sns_s cmp_s
+ s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+ s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+ s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk rig

vcmp_r cmp_r 0 0

* The oscillator's edges enter the co-simulation through a bridge with set edges, so each
* one is a breakpoint; the deck therefore runs only the first steps of a measurement.
.model sequencers d_cosim delay=500n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim_osc.vvp" "+output_delay_ps:500000"
+ "+codes_sensor:codes_sensor.txt" "+codes_reference:codes_reference.txt"]

ain [rst_n start band1 band0 cmp_s cmp_r] [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r] to_digital
aclock [osc ref] [x_osc x_ref] clock_in
aseq [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r x_osc x_ref]
+ [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0 ds_int_rst ds_band_en2 ds_band_en1 ds_band_en0
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk ds_dvalid ds_done
+  dr_sel16 dr_sel15 dr_sel14 dr_sel13 dr_sel12 dr_sel11 dr_sel10 dr_sel9 dr_sel8 dr_sel7 dr_sel6
+  dr_sel5 dr_sel4 dr_sel3 dr_sel2 dr_sel1 dr_sel0 dr_int_rst dr_band_en2 dr_band_en1 dr_band_en0
+  dr_track dr_b7 dr_b6 dr_b5 dr_b4 dr_b3 dr_b2 dr_b1 dr_b0 dr_d1 dr_d0 dr_cmp_clk dr_dvalid dr_done]
+ sequencers

aout_s [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0 ds_int_rst ds_band_en2 ds_band_en1 ds_band_en0
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk]
+ [s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+  s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+  s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk] to_analog

.control
save osc s_sel9 s_sel10 s_sel11 s_sel12 s_sel13 drv_s
tran 10n 80u 0 20n
let half = v(vosc)[0] / 2

* oscillator frequency over the same span as the steps
meas tran osc_first when v(osc)=$&half rise=20
meas tran osc_last when v(osc)=$&half rise=80
let osc_hz = 60 / (osc_last - osc_first)
let osc_frequency_mhz = osc_hz / 1e6
echo "osc_frequency_mhz = $&osc_frequency_mhz"

* taps 9 to 13 are steps 1 to 5 of the staircase
meas tran step_first when v(s_sel9)=$&half rise=1
meas tran step_last when v(s_sel13)=$&half rise=1
let step_hz = 4 / (step_last - step_first)
let step_rate_khz = step_hz / 1e3
let clocks_per_step = osc_hz / step_hz
let step_ratio_error_pct = abs(clocks_per_step / 16 - 1) * 100
let stimulus_hz = step_hz / 32
echo "step_rate_khz = $&step_rate_khz"
echo "stimulus_hz = $&stimulus_hz"
echo "clocks_per_step = $&clocks_per_step"
echo "step_ratio_error_pct = $&step_ratio_error_pct"

* the electrode follows the staircase: step 4 against the middle tap before the start
meas tran drv_idle find v(drv_s) at=10u
let step4_end = step_last - 0.2u
meas tran drv_step4 find v(drv_s) at=$&step4_end
let drv_step_mv = (drv_step4 - drv_idle) * 1e3
echo "drv_step_mv = $&drv_step_mv"
.endc
.end
