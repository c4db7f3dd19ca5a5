* on-chip clock driving the co-simulated sequencer through the first DAC steps
* included by impel/steps.py, which fills in the project's root and resolves every decision of
* the oscillator

.include $ROOT/benches/clock_source.spice

* oscillator at the nominal code, started from its settled threshold
vosc vosc 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
xosc vosc 0 en trim_high trim_low trim_low trim_low trim_low trim_low osc clock_osc
cosc osc 0 10f
.ic v(xosc.q)=0 v(xosc.qb)={vdd} v(xosc.ca)=0 v(xosc.cb)=0

* reset released, then START held for a few clocks; band 3, both comparators low
vrst rst_src 0 pwl(0 0 0.5u 0 0.52u {vdd})
rrst_n rst_src rst_n 1k
vstart start_src 0 pwl(0 0 1u 0 1.02u {vdd} 3u {vdd} 3.02u 0)
rstart start_src start 1k
vband band_src 0 {vdd}
rband1 band_src band1 1k
rband0 band_src band0 1k
vcmp cmp 0 0

.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* Outputs leave 500 ns after their Verilog event, so the model's delay covers the largest step.
.model sequencers d_cosim delay=500n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim_osc.vvp" "+output_delay_ps:500000"
+ "+codes_sensor:codes_sensor.txt" "+codes_reference:codes_reference.txt"]

ain [rst_n start band1 band0 cmp cmp] [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r] to_digital
aclock [osc ref] [x_osc x_ref] clock_in
aseq [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r x_osc x_ref]
+ [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0 ds_int_rst ds_band_en2 ds_band_en1 ds_band_en0
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk ds_dvalid ds_done
+  dr_sel16 dr_sel15 dr_sel14 dr_sel13 dr_sel12 dr_sel11 dr_sel10 dr_sel9 dr_sel8 dr_sel7 dr_sel6
+  dr_sel5 dr_sel4 dr_sel3 dr_sel2 dr_sel1 dr_sel0 dr_int_rst dr_band_en2 dr_band_en1 dr_band_en0
+  dr_track dr_b7 dr_b6 dr_b5 dr_b4 dr_b3 dr_b2 dr_b1 dr_b0 dr_d1 dr_d0 dr_cmp_clk dr_dvalid dr_done]
+ sequencers

* every tap of the sensor's staircase, each step raising one
aout [ds_sel16 ds_sel15 ds_sel14 ds_sel13 ds_sel12 ds_sel11 ds_sel10 ds_sel9 ds_sel8 ds_sel7 ds_sel6
+  ds_sel5 ds_sel4 ds_sel3 ds_sel2 ds_sel1 ds_sel0]
+ [s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+  s_sel4 s_sel3 s_sel2 s_sel1 s_sel0] to_analog
rsel16 s_sel16 0 1meg
rsel15 s_sel15 0 1meg
rsel14 s_sel14 0 1meg
rsel13 s_sel13 0 1meg
rsel12 s_sel12 0 1meg
rsel11 s_sel11 0 1meg
rsel10 s_sel10 0 1meg
rsel9 s_sel9 0 1meg
rsel8 s_sel8 0 1meg
rsel7 s_sel7 0 1meg
rsel6 s_sel6 0 1meg
rsel5 s_sel5 0 1meg
rsel4 s_sel4 0 1meg
rsel3 s_sel3 0 1meg
rsel2 s_sel2 0 1meg
rsel1 s_sel1 0 1meg
rsel0 s_sel0 0 1meg
