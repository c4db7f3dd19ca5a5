.subckt dac VDD VSS VREFP VREFN SEL[16] SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] IBA IBB IBO DRV
xstring VREFP VREFN vh vl VSS dac_string1
xcore VDD VSS vh vl IBA IBB SEL[16] SEL[15] SEL[14] SEL[13] SEL[12] SEL[11] SEL[10] SEL[9] SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] tap dac_core
xout VDD VSS tap DRV DRV IBO dac_outbuf
.ends
