IMPEL channel at 2.4 kHz in band 3: the bench sensor's half of the channel bench

* The channel bench is two runs side by side, one rig each (impel/channel.py): the sensor here,
* the reference resistor in channel_reference.sp. Each rig has its own supplies, references,
* bias and sequencer, so the two share nothing but the corner; in one deck every edge of either
* rig set the other's steps, and the pair took 2.75 times one rig's time.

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

* Every output leaves 500 ns after its Verilog event, no less than the largest time step,
* so d_cosim never cuts a step back behind the Verilog time; the code stream is logged
* with the same shift.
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
+  ds_track ds_b7 ds_b6 ds_b5 ds_b4 ds_b3 ds_b2 ds_b1 ds_b0 ds_d1 ds_d0 ds_cmp_clk ds_done]
+ [s_sel16 s_sel15 s_sel14 s_sel13 s_sel12 s_sel11 s_sel10 s_sel9 s_sel8 s_sel7 s_sel6 s_sel5
+  s_sel4 s_sel3 s_sel2 s_sel1 s_sel0 s_int_rst s_band_en2 s_band_en1 s_band_en0 s_track
+  s_b7 s_b6 s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_d1 s_d0 s_cmp_clk s_done] to_analog
rdone_s s_done 0 1meg

.control
save drv_s sns_s s_done
+ v.xsensor.vdd#branch v.xsensor.vcom#branch v.xsensor.vrefp#branch v.xsensor.vrefn#branch
+ v.xsensor.vbias#branch
+ v.xsensor.xchannel.vprobe_bias#branch v.xsensor.xchannel.vprobe_dac#branch
+ v.xsensor.xchannel.vprobe_conveyor#branch v.xsensor.xchannel.vprobe_integrator#branch
+ v.xsensor.xchannel.vprobe_adc#branch
tran 1u 3.52m 0 0.5u

* mean current of the sensor channel from START to DONE, every bench source counted
meas tran t_done when v(s_done)=0.9 rise=1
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
