.subckt impel_channel VDD VSS VCOM VREFP VREFN IBIAS DRV SNS
+ SEL[16] SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0]
+ INT_RST BAND_EN[2] BAND_EN[1] BAND_EN[0]
+ TRACK B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] D[1] D[0] CMP_CLK CMP

* supply current probes (0 V), one a block, read by the channel bench
vprobe_bias VDD vdd_bias 0
vprobe_dac VDD vdd_dac 0
vprobe_conveyor VDD vdd_conveyor 0
vprobe_integrator VDD vdd_integrator 0
vprobe_adc VDD vdd_adc 0

xbias vdd_bias VSS IBIAS ib_refa ib_refb ib_out ib_cnv ib_int impel_bias

xdac vdd_dac VSS VREFP VREFN
+ SEL[16] SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0]
+ ib_refa ib_refb ib_out DRV dac

xconveyor vdd_conveyor VSS VCOM SNS sum ib_cnv cnv_gate cnv_gate cnv_mirror cnv_mirror conveyor

xintegrator vdd_integrator VSS VCOM sum vint INT_RST BAND_EN[2] BAND_EN[1] BAND_EN[0] ib_int sum integrator

xadc vdd_adc VSS vint VREFP VREFN VCOM TRACK
+ B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] D[1] D[0] CMP_CLK CMP sar_adc

* wire load estimates between blocks
cw_sum sum VSS 30f
cw_vint vint VSS 40f
cw_drv DRV VSS 60f
cw_sns SNS VSS 60f

.ends impel_channel
