IMPEL channel at 2.4 kHz in band 3 on a clean clock at the on-chip clock's frequency: the bench sensor's half

* run beside clock_channel_reference.sp by impel/channel.py, as the channel bench's two halves

.include $ROOT/spice/dac.spice
.include $ROOT/spice/sar_adc.spice
.include $ROOT/spice/impel_channel.spice
.include $ROOT/benches/rig.spice

* osc_hz, the oscillator bench's frequency at the corner, comes in the corner's header from
* make measure-clock's --at osc_hz; a default here would override it

* bench sensor: 100 ohm in series with 20 pF parallel to 4 Mohm
rser drv_s sensor_mid 100
cpar sensor_mid sns_s 20p
rpar sensor_mid sns_s 4meg
xsensor drv_s sns_s cmp_s
+ s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+ s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+ s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk rig

.include $ROOT/benches/clock_source.spice

* OSC from a pulse source, so that no solver artefact of the oscillator reaches the sequencer
vosc_clock osc_src 0 pulse(0 {vdd} 1u 1n 1n {0.5/osc_hz - 1n} {1/osc_hz})
rosc_clock osc_src osc 100

* The co-simulation runs the pair of sequencers from OSC, as the product's two channels
* would; this half connects the sensor one, and the reference one runs with its comparator
* input low and its outputs unconnected, its stream in codes_idle.txt. Every output leaves
* 500 ns after its Verilog event, and each clock edge enters through a bridge with set edges.
.model sequencers d_cosim delay=500n simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/impel_cosim_osc.vvp" "+output_delay_ps:500000"
+ "+codes_sensor:codes_sensor.txt" "+codes_reference:codes_idle.txt"]

ain [rst_n start band1 band0 cmp_s cmp_r] [x_rst_n x_start x_band1 x_band0 x_cmp_s x_cmp_r] to_digital
vcmp_idle cmp_r 0 0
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
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk ds_done]
+ [s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+  s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+  s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk s_done] to_analog
rdone_s s_done 0 1meg

.control
save drv_s sns_s s_done osc
+ v.xsensor.vdd#branch v.xsensor.vcom#branch v.xsensor.vrefp#branch v.xsensor.vrefn#branch
+ v.xsensor.vbias#branch
+ v.xsensor.xchannel.vprobe_bias#branch v.xsensor.xchannel.vprobe_dac#branch
+ v.xsensor.xchannel.vprobe_conveyor#branch v.xsensor.xchannel.vprobe_integrator#branch
+ v.xsensor.xchannel.vprobe_adc#branch
tran 1u 3.9m 0 0.5u

* mean current of the sensor channel from START to DONE, every bench source counted
meas tran t_done when v(s_done)=0.9 rise=1
let half = vecmax(v(osc)) / 2
meas tran osc_first when v(osc)=$&half rise=100
meas tran osc_last when v(osc)=$&half rise=1100
let osc_frequency_mhz = 1000 / (osc_last - osc_first) / 1e6
echo "osc_frequency_mhz = $&osc_frequency_mhz"
meas tran i_vdd avg v.xsensor.vdd#branch from=12u to=t_done
meas tran i_vcom avg v.xsensor.vcom#branch from=12u to=t_done
meas tran i_vrefp avg v.xsensor.vrefp#branch from=12u to=t_done
meas tran i_vrefn avg v.xsensor.vrefn#branch from=12u to=t_done
meas tran i_bias avg v.xsensor.vbias#branch from=12u to=t_done
let idd_ua = 1e6 * (abs(i_vdd) + abs(i_vcom) + abs(i_vrefp) + abs(i_vrefn) + abs(i_bias))
echo "idd_ua = $&idd_ua"

* each block's share of the VDD current, and the bench references
foreach block bias dac conveyor integrator adc
  meas tran block_{$block} avg v.xsensor.xchannel.vprobe_{$block}#branch from=12u to=t_done
  let share_ua = 1e6 * block_{$block}
  echo "idd_{$block}_ua = $&share_ua"
end
let references_ua = 1e6 * (abs(i_vcom) + abs(i_vrefp) + abs(i_vrefn) + abs(i_bias))
echo "idd_references_ua = $&references_ua"
let adc_current = v.xsensor.xchannel.vprobe_adc#branch
wrdata adc_current.txt adc_current

let electrode_sensor = v(drv_s) - v(sns_s)
wrdata electrode_sensor.txt electrode_sensor
.endc
.end
