* sar adc: capacitive dac and comparator

.subckt sar_adc VDD VSS VIN VREFP VREFN VCOM TRACK B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] D[1] D[0]
+ CMP_CLK CMP
xcdac VDD VSS VIN VREFP VREFN VCOM TRACK B[7] B[6] B[5] B[4] B[3] B[2] B[1] B[0] D[1] D[0] top ref sar_cdac
xcmp VDD VSS top ref CMP_CLK CMP TRACK sar_comparator
.ends sar_adc
