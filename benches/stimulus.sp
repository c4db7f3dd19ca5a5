IMPEL stimulus at the electrodes: DAC, sensor and conveyor under the sequencer, 2.4 kHz

.include $ROOT/spice/dac.spice

* KLU solves the extracted core's matrix about 20 % faster than Sparse (it breaks only .noise)
.option klu

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 10
vcom vcom_src 0 {vdd/2}
rcom vcom_src vcom 100
vrefp vrefp_src 0 {vdd/2+0.6}
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 {vdd/2-0.6}
rrefn vrefn_src vrefn 100
ibias 0 ibias 100n
rbias 0 ibias 1g

xbias vdd 0 ibias ib_refa ib_refb ib_out ib_cnv ib_int impel_bias
xdac vdd 0 vrefp vrefn s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ ib_refa ib_refb ib_out drv dac

* bench sensor: 100 ohm in series with 20 pF parallel to 4 Mohm
rser drv sensor_mid 100
cpar sensor_mid sns 20p
rpar sensor_mid sns 4meg

* receive path as the conveyor's load, band 3
xconveyor vdd 0 vcom sns sum ib_cnv cnv_gate cnv_gate cnv_mirror cnv_mirror conveyor
xintegrator vdd 0 vcom sum vint rst be2 be1 be0 ib_int sum integrator
cw_sum sum 0 30f
cw_drv drv 0 60f
cw_sns sns 0 60f

* sequencer outputs through a real source impedance
rs16 d_sel16 s16 1k
rs15 d_sel15 s15 1k
rs14 d_sel14 s14 1k
rs13 d_sel13 s13 1k
rs12 d_sel12 s12 1k
rs11 d_sel11 s11 1k
rs10 d_sel10 s10 1k
rs9 d_sel9 s9 1k
rs8 d_sel8 s8 1k
rs7 d_sel7 s7 1k
rs6 d_sel6 s6 1k
rs5 d_sel5 s5 1k
rs4 d_sel4 s4 1k
rs3 d_sel3 s3 1k
rs2 d_sel2 s2 1k
rs1 d_sel1 s1 1k
rs0 d_sel0 s0 1k
rrst d_int_rst rst 1k
rbe2 d_band_en2 be2 1k
rbe1 d_band_en1 be1 1k
rbe0 d_band_en0 be0 1k

* bench control: reset, start, band 3; no ADC here, so the comparator input stays low.
* The co-simulation starts with every output low, no tap selected, so the reset lasts long
* enough for the output buffer to settle on the middle tap before its DC is read.
vrst rst_src 0 pwl(0 0 100u 0 100.02u {vdd})
rrst_n rst_src rst_n 1k
vstart start_src 0 pwl(0 0 110u 0 110.02u {vdd} 112u {vdd} 112.02u 0)
rstart start_src start 1k
vband band_src 0 {vdd}
rband1 band_src band1 1k
rband0 band_src band0 1k
vcmp cmp_src 0 0
rcmp cmp_src cmp 1k

.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
* outputs leave 1 us after their Verilog event, the largest time step, so d_cosim never
* cuts a step back behind the Verilog time; the staircase's steps are breakpoints, and 1 us
* between them still gives 60 points a period of the 7th harmonic
.model sequencer d_cosim delay=1u simulation="ivlng" sim_args=["$ROOT/build/rtl/impel_cosim.vvp" "+output_delay_ps:1000000"]

ain [rst_n start band1 band0 cmp] [x_rst_n x_start x_band1 x_band0 x_cmp] to_digital
aseq [x_rst_n x_start x_band1 x_band0 x_cmp]
+ [x_sel16 x_sel15 x_sel14 x_sel13 x_sel12 x_sel11 x_sel10 x_sel9 x_sel8 x_sel7 x_sel6
+  x_sel5 x_sel4 x_sel3 x_sel2 x_sel1 x_sel0 x_int_rst x_band_en2 x_band_en1 x_band_en0
+  x_track x_b7 x_b6 x_b5 x_b4 x_b3 x_b2 x_b1 x_b0 x_d1 x_d0 x_cmp_clk x_dvalid x_done]
+ sequencer
aout [x_sel16 x_sel15 x_sel14 x_sel13 x_sel12 x_sel11 x_sel10 x_sel9 x_sel8 x_sel7 x_sel6
+  x_sel5 x_sel4 x_sel3 x_sel2 x_sel1 x_sel0 x_int_rst x_band_en2 x_band_en1 x_band_en0]
+ [d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6
+  d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_int_rst d_band_en2 d_band_en1 d_band_en0] to_analog

.control
save drv sns
tran 1u 3.7m 0 1u
let electrode = v(drv) - v(sns)
wrdata electrode.txt electrode
.endc
.end
