v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=VIN}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=VREFP}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=VREFN}
C {iopin.sym} -600 -620 0 0 {name=p5c lab=VCOM}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=TRACK}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=B[7:0]}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=D[1:0]}
C {opin.sym} -600 -480 0 0 {name=p9 lab=TOP}
C {opin.sym} -600 -460 0 0 {name=p9r lab=REF}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MI1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=p10 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 20 -570 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=p12 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 -600 0 0 {name=p13 sig_type=std_logic lab=VSS}
T {track input inverter} 40 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -720 0 0 {name=MI2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -750 0 0 {name=p14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -690 0 0 {name=p15 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -20 -720 0 0 {name=p16 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 20 -720 0 0 {name=p17 sig_type=std_logic lab=VDD}
T {track input inverter} 40 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -600 0 0 {name=MI3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -630 0 0 {name=p18 sig_type=std_logic lab=tracki}
C {lab_pin.sym} 270 -570 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 230 -600 0 0 {name=p20 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 270 -600 0 0 {name=p21 sig_type=std_logic lab=VSS}
T {true phase for the nmos gate} 290 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -720 0 0 {name=MI4 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 270 -750 0 0 {name=p22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -690 0 0 {name=p23 sig_type=std_logic lab=tracki}
C {lab_pin.sym} 230 -720 0 0 {name=p24 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 270 -720 0 0 {name=p25 sig_type=std_logic lab=VDD}
T {true phase for the nmos gate} 290 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=MSN W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=p26 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 620 -570 0 0 {name=p27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 -600 0 0 {name=p28 sig_type=std_logic lab=tracki}
C {lab_pin.sym} 620 -600 0 0 {name=p29 sig_type=std_logic lab=VSS}
T {lvt passes vcom at 1.62 v, 2.8 pf tracks in ns} 640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -720 0 0 {name=MSP W=4 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -750 0 0 {name=p30 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 620 -690 0 0 {name=p31 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 -720 0 0 {name=p32 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 620 -720 0 0 {name=p33 sig_type=std_logic lab=VDD}
T {lvt passes vcom at 1.62 v, 2.8 pf tracks in ns} 640 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=MB0N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=p34 sig_type=std_logic lab=bp0_n}
C {lab_pin.sym} 920 -570 0 0 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -600 0 0 {name=p36 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} 920 -600 0 0 {name=p37 sig_type=std_logic lab=VSS}
T {input inverter} 940 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -720 0 0 {name=MB0P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 -750 0 0 {name=p38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -690 0 0 {name=p39 sig_type=std_logic lab=bp0_n}
C {lab_pin.sym} 880 -720 0 0 {name=p40 sig_type=std_logic lab=B[0]}
C {lab_pin.sym} 920 -720 0 0 {name=p41 sig_type=std_logic lab=VDD}
T {input inverter} 940 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -600 0 0 {name=MD0N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1170 -630 0 0 {name=p42 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1170 -570 0 0 {name=p43 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1130 -600 0 0 {name=p44 sig_type=std_logic lab=bp0_n}
C {lab_pin.sym} 1170 -600 0 0 {name=p45 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 1190 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -720 0 0 {name=MD0P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1170 -750 0 0 {name=p46 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1170 -690 0 0 {name=p47 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 1130 -720 0 0 {name=p48 sig_type=std_logic lab=bp0_n}
C {lab_pin.sym} 1170 -720 0 0 {name=p49 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 1190 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=MB1N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=p50 sig_type=std_logic lab=bp1_n}
C {lab_pin.sym} 1520 -570 0 0 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -600 0 0 {name=p52 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} 1520 -600 0 0 {name=p53 sig_type=std_logic lab=VSS}
T {input inverter} 1540 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -720 0 0 {name=MB1P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1520 -750 0 0 {name=p54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -690 0 0 {name=p55 sig_type=std_logic lab=bp1_n}
C {lab_pin.sym} 1480 -720 0 0 {name=p56 sig_type=std_logic lab=B[1]}
C {lab_pin.sym} 1520 -720 0 0 {name=p57 sig_type=std_logic lab=VDD}
T {input inverter} 1540 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -600 0 0 {name=MD1N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1770 -630 0 0 {name=p58 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1770 -570 0 0 {name=p59 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 1730 -600 0 0 {name=p60 sig_type=std_logic lab=bp1_n}
C {lab_pin.sym} 1770 -600 0 0 {name=p61 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 1790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -720 0 0 {name=MD1P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1770 -750 0 0 {name=p62 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1770 -690 0 0 {name=p63 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 1730 -720 0 0 {name=p64 sig_type=std_logic lab=bp1_n}
C {lab_pin.sym} 1770 -720 0 0 {name=p65 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 1790 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MB2N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=p66 sig_type=std_logic lab=bp2_n}
C {lab_pin.sym} 2120 -570 0 0 {name=p67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -600 0 0 {name=p68 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} 2120 -600 0 0 {name=p69 sig_type=std_logic lab=VSS}
T {input inverter} 2140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -720 0 0 {name=MB2P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2120 -750 0 0 {name=p70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -690 0 0 {name=p71 sig_type=std_logic lab=bp2_n}
C {lab_pin.sym} 2080 -720 0 0 {name=p72 sig_type=std_logic lab=B[2]}
C {lab_pin.sym} 2120 -720 0 0 {name=p73 sig_type=std_logic lab=VDD}
T {input inverter} 2140 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -600 0 0 {name=MD2N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2370 -630 0 0 {name=p74 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2370 -570 0 0 {name=p75 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2330 -600 0 0 {name=p76 sig_type=std_logic lab=bp2_n}
C {lab_pin.sym} 2370 -600 0 0 {name=p77 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 2390 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -720 0 0 {name=MD2P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2370 -750 0 0 {name=p78 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2370 -690 0 0 {name=p79 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2330 -720 0 0 {name=p80 sig_type=std_logic lab=bp2_n}
C {lab_pin.sym} 2370 -720 0 0 {name=p81 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 2390 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MB3N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=p82 sig_type=std_logic lab=bp3_n}
C {lab_pin.sym} 2720 -570 0 0 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -600 0 0 {name=p84 sig_type=std_logic lab=B[3]}
C {lab_pin.sym} 2720 -600 0 0 {name=p85 sig_type=std_logic lab=VSS}
T {input inverter} 2740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -720 0 0 {name=MB3P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2720 -750 0 0 {name=p86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -690 0 0 {name=p87 sig_type=std_logic lab=bp3_n}
C {lab_pin.sym} 2680 -720 0 0 {name=p88 sig_type=std_logic lab=B[3]}
C {lab_pin.sym} 2720 -720 0 0 {name=p89 sig_type=std_logic lab=VDD}
T {input inverter} 2740 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -600 0 0 {name=MD3N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2970 -630 0 0 {name=p90 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2970 -570 0 0 {name=p91 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2930 -600 0 0 {name=p92 sig_type=std_logic lab=bp3_n}
C {lab_pin.sym} 2970 -600 0 0 {name=p93 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 2990 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -720 0 0 {name=MD3P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2970 -750 0 0 {name=p94 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2970 -690 0 0 {name=p95 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2930 -720 0 0 {name=p96 sig_type=std_logic lab=bp3_n}
C {lab_pin.sym} 2970 -720 0 0 {name=p97 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 2990 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -600 0 0 {name=MB4N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 0 {name=p98 sig_type=std_logic lab=bp4_n}
C {lab_pin.sym} 3320 -570 0 0 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -600 0 0 {name=p100 sig_type=std_logic lab=B[4]}
C {lab_pin.sym} 3320 -600 0 0 {name=p101 sig_type=std_logic lab=VSS}
T {input inverter} 3340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -720 0 0 {name=MB4P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3320 -750 0 0 {name=p102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -690 0 0 {name=p103 sig_type=std_logic lab=bp4_n}
C {lab_pin.sym} 3280 -720 0 0 {name=p104 sig_type=std_logic lab=B[4]}
C {lab_pin.sym} 3320 -720 0 0 {name=p105 sig_type=std_logic lab=VDD}
T {input inverter} 3340 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -600 0 0 {name=MD4N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3570 -630 0 0 {name=p106 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 3570 -570 0 0 {name=p107 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 3530 -600 0 0 {name=p108 sig_type=std_logic lab=bp4_n}
C {lab_pin.sym} 3570 -600 0 0 {name=p109 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 3590 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3550 -720 0 0 {name=MD4P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3570 -750 0 0 {name=p110 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 3570 -690 0 0 {name=p111 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 3530 -720 0 0 {name=p112 sig_type=std_logic lab=bp4_n}
C {lab_pin.sym} 3570 -720 0 0 {name=p113 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 3590 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -600 0 0 {name=MB5N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3920 -630 0 0 {name=p114 sig_type=std_logic lab=bp5_n}
C {lab_pin.sym} 3920 -570 0 0 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 -600 0 0 {name=p116 sig_type=std_logic lab=B[5]}
C {lab_pin.sym} 3920 -600 0 0 {name=p117 sig_type=std_logic lab=VSS}
T {input inverter} 3940 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -720 0 0 {name=MB5P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3920 -750 0 0 {name=p118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -690 0 0 {name=p119 sig_type=std_logic lab=bp5_n}
C {lab_pin.sym} 3880 -720 0 0 {name=p120 sig_type=std_logic lab=B[5]}
C {lab_pin.sym} 3920 -720 0 0 {name=p121 sig_type=std_logic lab=VDD}
T {input inverter} 3940 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -600 0 0 {name=MD5N W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4170 -630 0 0 {name=p122 sig_type=std_logic lab=bp5}
C {lab_pin.sym} 4170 -570 0 0 {name=p123 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4130 -600 0 0 {name=p124 sig_type=std_logic lab=bp5_n}
C {lab_pin.sym} 4170 -600 0 0 {name=p125 sig_type=std_logic lab=VSS}
T {plate driver, settles the msb plates in ns} 4190 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -720 0 0 {name=MD5P W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4170 -750 0 0 {name=p126 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4170 -690 0 0 {name=p127 sig_type=std_logic lab=bp5}
C {lab_pin.sym} 4130 -720 0 0 {name=p128 sig_type=std_logic lab=bp5_n}
C {lab_pin.sym} 4170 -720 0 0 {name=p129 sig_type=std_logic lab=VDD}
T {plate driver, settles the msb plates in ns} 4190 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -600 0 0 {name=MB6N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4520 -630 0 0 {name=p130 sig_type=std_logic lab=bp6_n}
C {lab_pin.sym} 4520 -570 0 0 {name=p131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 -600 0 0 {name=p132 sig_type=std_logic lab=B[6]}
C {lab_pin.sym} 4520 -600 0 0 {name=p133 sig_type=std_logic lab=VSS}
T {input inverter} 4540 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -720 0 0 {name=MB6P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4520 -750 0 0 {name=p134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -690 0 0 {name=p135 sig_type=std_logic lab=bp6_n}
C {lab_pin.sym} 4480 -720 0 0 {name=p136 sig_type=std_logic lab=B[6]}
C {lab_pin.sym} 4520 -720 0 0 {name=p137 sig_type=std_logic lab=VDD}
T {input inverter} 4540 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4750 -600 0 0 {name=MD6N W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4770 -630 0 0 {name=p138 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 4770 -570 0 0 {name=p139 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 4730 -600 0 0 {name=p140 sig_type=std_logic lab=bp6_n}
C {lab_pin.sym} 4770 -600 0 0 {name=p141 sig_type=std_logic lab=VSS}
T {plate driver, settles the msb plates in ns} 4790 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4750 -720 0 0 {name=MD6P W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 4770 -750 0 0 {name=p142 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4770 -690 0 0 {name=p143 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 4730 -720 0 0 {name=p144 sig_type=std_logic lab=bp6_n}
C {lab_pin.sym} 4770 -720 0 0 {name=p145 sig_type=std_logic lab=VDD}
T {plate driver, settles the msb plates in ns} 4790 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -600 0 0 {name=MB7N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5120 -630 0 0 {name=p146 sig_type=std_logic lab=bp7_n}
C {lab_pin.sym} 5120 -570 0 0 {name=p147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5080 -600 0 0 {name=p148 sig_type=std_logic lab=B[7]}
C {lab_pin.sym} 5120 -600 0 0 {name=p149 sig_type=std_logic lab=VSS}
T {input inverter} 5140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -720 0 0 {name=MB7P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5120 -750 0 0 {name=p150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -690 0 0 {name=p151 sig_type=std_logic lab=bp7_n}
C {lab_pin.sym} 5080 -720 0 0 {name=p152 sig_type=std_logic lab=B[7]}
C {lab_pin.sym} 5120 -720 0 0 {name=p153 sig_type=std_logic lab=VDD}
T {input inverter} 5140 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5350 -600 0 0 {name=MD7N W=2 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5370 -630 0 0 {name=p154 sig_type=std_logic lab=bp7}
C {lab_pin.sym} 5370 -570 0 0 {name=p155 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 5330 -600 0 0 {name=p156 sig_type=std_logic lab=bp7_n}
C {lab_pin.sym} 5370 -600 0 0 {name=p157 sig_type=std_logic lab=VSS}
T {plate driver, settles the msb plates in ns} 5390 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5350 -720 0 0 {name=MD7P W=4 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5370 -750 0 0 {name=p158 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 5370 -690 0 0 {name=p159 sig_type=std_logic lab=bp7}
C {lab_pin.sym} 5330 -720 0 0 {name=p160 sig_type=std_logic lab=bp7_n}
C {lab_pin.sym} 5370 -720 0 0 {name=p161 sig_type=std_logic lab=VDD}
T {plate driver, settles the msb plates in ns} 5390 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -600 0 0 {name=MB8N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5720 -630 0 0 {name=p162 sig_type=std_logic lab=dp1_n}
C {lab_pin.sym} 5720 -570 0 0 {name=p163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 -600 0 0 {name=p164 sig_type=std_logic lab=D[1]}
C {lab_pin.sym} 5720 -600 0 0 {name=p165 sig_type=std_logic lab=VSS}
T {input inverter} 5740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -720 0 0 {name=MB8P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5720 -750 0 0 {name=p166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5720 -690 0 0 {name=p167 sig_type=std_logic lab=dp1_n}
C {lab_pin.sym} 5680 -720 0 0 {name=p168 sig_type=std_logic lab=D[1]}
C {lab_pin.sym} 5720 -720 0 0 {name=p169 sig_type=std_logic lab=VDD}
T {input inverter} 5740 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5950 -600 0 0 {name=MD8N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5970 -630 0 0 {name=p170 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 5970 -570 0 0 {name=p171 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 5930 -600 0 0 {name=p172 sig_type=std_logic lab=dp1_n}
C {lab_pin.sym} 5970 -600 0 0 {name=p173 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 5990 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5950 -720 0 0 {name=MD8P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 5970 -750 0 0 {name=p174 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 5970 -690 0 0 {name=p175 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 5930 -720 0 0 {name=p176 sig_type=std_logic lab=dp1_n}
C {lab_pin.sym} 5970 -720 0 0 {name=p177 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 5990 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -600 0 0 {name=MB9N W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 6320 -630 0 0 {name=p178 sig_type=std_logic lab=dp0_n}
C {lab_pin.sym} 6320 -570 0 0 {name=p179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6280 -600 0 0 {name=p180 sig_type=std_logic lab=D[0]}
C {lab_pin.sym} 6320 -600 0 0 {name=p181 sig_type=std_logic lab=VSS}
T {input inverter} 6340 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -720 0 0 {name=MB9P W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 6320 -750 0 0 {name=p182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 -690 0 0 {name=p183 sig_type=std_logic lab=dp0_n}
C {lab_pin.sym} 6280 -720 0 0 {name=p184 sig_type=std_logic lab=D[0]}
C {lab_pin.sym} 6320 -720 0 0 {name=p185 sig_type=std_logic lab=VDD}
T {input inverter} 6340 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6550 -600 0 0 {name=MD9N W=0.5 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 6570 -630 0 0 {name=p186 sig_type=std_logic lab=dp0}
C {lab_pin.sym} 6570 -570 0 0 {name=p187 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 6530 -600 0 0 {name=p188 sig_type=std_logic lab=dp0_n}
C {lab_pin.sym} 6570 -600 0 0 {name=p189 sig_type=std_logic lab=VSS}
T {plate driver, light plate load} 6590 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6550 -720 0 0 {name=MD9P W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 6570 -750 0 0 {name=p190 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 6570 -690 0 0 {name=p191 sig_type=std_logic lab=dp0}
C {lab_pin.sym} 6530 -720 0 0 {name=p192 sig_type=std_logic lab=dp0_n}
C {lab_pin.sym} 6570 -720 0 0 {name=p193 sig_type=std_logic lab=VDD}
T {plate driver, light plate load} 6590 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=XC0 model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=p194 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 900 30 0 0 {name=p195 sig_type=std_logic lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=XC1[1:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p196 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1200 30 0 0 {name=p197 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=XC2[3:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=p198 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1500 30 0 0 {name=p199 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=XC3[7:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=p200 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1800 30 0 0 {name=p201 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=XC4[15:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=p202 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2100 30 0 0 {name=p203 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=XC5[31:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=p204 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2400 30 0 0 {name=p205 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=XC6[63:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=p206 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2700 30 0 0 {name=p207 sig_type=std_logic lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=XC7[127:0] model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=p208 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 3000 30 0 0 {name=p209 sig_type=std_logic lab=bp7}
T {128 units of 11 fF} 3030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=XCT model=cap_mim_m3_1 W=2.17 L=2.17 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=p210 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 3300 30 0 0 {name=p211 sig_type=std_logic lab=VREFN}
T {terminating unit} 3330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=XCD1 model=cap_mim_m3_1 W=1.49 L=1.49 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=p212 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 3600 30 0 0 {name=p213 sig_type=std_logic lab=dp1}
T {half unit, area and rim scaled} 3630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 0 0 0 {name=XCD0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 0 {name=p214 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 3900 30 0 0 {name=p215 sig_type=std_logic lab=dp0}
T {quarter unit, the minimum mim size sets the unit} 3930 -10 0 0 0.2 0.2 {}
T {unit 2.17 um square (11 fF) so that the quarter dither unit is the 1 um minimum} 900 80 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 270 0 0 {name=p216 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 900 330 0 0 {name=p217 sig_type=std_logic lab=VSS}
T {wire load estimate} 930 290 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 270 0 0 {name=p218 sig_type=std_logic lab=bp7}
C {lab_pin.sym} 1100 330 0 0 {name=p219 sig_type=std_logic lab=VSS}
T {wire load estimate} 1130 290 0 0 0.2 0.2 {}
C {capa.sym} 1300 300 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 270 0 0 {name=p220 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 1300 330 0 0 {name=p221 sig_type=std_logic lab=VSS}
T {wire load estimate} 1330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MRN W=2 L=0.15 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=MRNd lab=REF}
C {lab_pin.sym} 620 -270 0 0 {name=MRNs lab=VCOM}
C {lab_pin.sym} 580 -300 0 0 {name=MRNg lab=tracki}
C {lab_pin.sym} 620 -300 0 0 {name=MRNb lab=VSS}
T {copy of the sampling switch, so both comparator inputs see the same kick} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=MRP W=4 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 0 {name=MRPd lab=VCOM}
C {lab_pin.sym} 620 -390 0 0 {name=MRPs lab=REF}
C {lab_pin.sym} 580 -420 0 0 {name=MRPg lab=trackb}
C {lab_pin.sym} 620 -420 0 0 {name=MRPb lab=VDD}
T {copy of the sampling switch, so both comparator inputs see the same kick} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=XCR[3:0] model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=pcr1 lab=REF}
C {lab_pin.sym} 900 -270 0 0 {name=pcr2 lab=VSS}
T {reference plate, 2.8 pf like the array, holds vcom through the conversion} 940 -320 0 0 0.2 0.2 {}
