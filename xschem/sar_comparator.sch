v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -400 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MCI1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=p7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -370 0 0 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=p9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -400 0 0 {name=p10 sig_type=std_logic lab=VSS}
T {clock input inverter, small load on the clock line} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MCI2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -550 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -490 0 0 {name=p12 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -520 0 0 {name=p13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -520 0 0 {name=p14 sig_type=std_logic lab=VDD}
T {clock input inverter} 40 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MCI3 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=p15 sig_type=std_logic lab=clki}
C {lab_pin.sym} 320 -370 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=p17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -400 0 0 {name=p18 sig_type=std_logic lab=VSS}
T {drives tail and four reset gates} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MCI4 W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -550 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -490 0 0 {name=p20 sig_type=std_logic lab=clki}
C {lab_pin.sym} 280 -520 0 0 {name=p21 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 -520 0 0 {name=p22 sig_type=std_logic lab=VDD}
T {drives tail and four reset gates} 340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MT W=0.42 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=p23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 430 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=p25 sig_type=std_logic lab=clki}
C {lab_pin.sym} 620 400 0 0 {name=p26 sig_type=std_logic lab=VSS}
T {weak tail, so a decision takes tens of ns and kicks the inputs gently} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M1 W=32 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=p27 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 280 0 0 {name=p28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 250 0 0 {name=p29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 250 0 0 {name=p30 sig_type=std_logic lab=VSS}
T {input pair 64 um2, about 0.5 mV sigma offset} 540 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M2 W=32 L=2 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=p31 sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 280 0 0 {name=p32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 250 0 0 {name=p33 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 250 0 0 {name=p34 sig_type=std_logic lab=VSS}
T {input pair 64 um2, about 0.5 mV sigma offset} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M3 W=2 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=p35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 130 0 0 {name=p36 sig_type=std_logic lab=xp}
C {lab_pin.sym} 480 100 0 0 {name=p37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 100 0 0 {name=p38 sig_type=std_logic lab=VSS}
T {latch nmos, longer than minimum: at W 1 L 0.15 its mismatch set most of the offset} 540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M4 W=2 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=p39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 130 0 0 {name=p40 sig_type=std_logic lab=xn}
C {lab_pin.sym} 780 100 0 0 {name=p41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 100 0 0 {name=p42 sig_type=std_logic lab=VSS}
T {latch nmos, longer than minimum: at W 1 L 0.15 its mismatch set most of the offset} 840 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=M5 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -20 0 0 {name=p44 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 -50 0 0 {name=p45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 -50 0 0 {name=p46 sig_type=std_logic lab=VDD}
T {latch pmos, regeneration} 540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M6 W=1 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -20 0 0 {name=p48 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -50 0 0 {name=p49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 -50 0 0 {name=p50 sig_type=std_logic lab=VDD}
T {latch pmos, regeneration} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -50 0 0 {name=M7 W=0.5 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -20 0 0 {name=p52 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -50 0 0 {name=p53 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1120 -50 0 0 {name=p54 sig_type=std_logic lab=VDD}
T {output precharge} 1140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M8 W=0.5 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 0 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -20 0 0 {name=p56 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -50 0 0 {name=p57 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1320 -50 0 0 {name=p58 sig_type=std_logic lab=VDD}
T {output precharge} 1340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=M9 W=0.5 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=p59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 180 0 0 {name=p60 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1080 150 0 0 {name=p61 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1120 150 0 0 {name=p62 sig_type=std_logic lab=VDD}
T {inner node precharge, clears memory} 1140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=M10 W=0.5 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=p63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 180 0 0 {name=p64 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1280 150 0 0 {name=p65 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1320 150 0 0 {name=p66 sig_type=std_logic lab=VDD}
T {inner node precharge, clears memory} 1340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MBP1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=p67 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1620 -370 0 0 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -400 0 0 {name=p69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -400 0 0 {name=p70 sig_type=std_logic lab=VSS}
T {isolating buffer, equal load on both sides} 1640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -520 0 0 {name=MBP2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -550 0 0 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -490 0 0 {name=p72 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1580 -520 0 0 {name=p73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -520 0 0 {name=p74 sig_type=std_logic lab=VDD}
T {isolating buffer, equal load on both sides} 1640 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=MBN1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=p75 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 1920 -370 0 0 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -400 0 0 {name=p77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1920 -400 0 0 {name=p78 sig_type=std_logic lab=VSS}
T {isolating buffer, equal load on both sides} 1940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -520 0 0 {name=MBN2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1920 -550 0 0 {name=p79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -490 0 0 {name=p80 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 1880 -520 0 0 {name=p81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1920 -520 0 0 {name=p82 sig_type=std_logic lab=VDD}
T {isolating buffer, equal load on both sides} 1940 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=MSPA W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=p83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -20 0 0 {name=p84 sig_type=std_logic lab=ms_mid}
C {lab_pin.sym} 1580 -50 0 0 {name=p85 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1620 -50 0 0 {name=p86 sig_type=std_logic lab=VDD}
T {sr latch nor, minimum} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MSPB W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=p87 sig_type=std_logic lab=ms_mid}
C {lab_pin.sym} 1620 130 0 0 {name=p88 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 100 0 0 {name=p89 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 100 0 0 {name=p90 sig_type=std_logic lab=VDD}
T {sr latch nor, minimum} 1640 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MSNA W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=p91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 280 0 0 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 250 0 0 {name=p93 sig_type=std_logic lab=setp}
C {lab_pin.sym} 1620 250 0 0 {name=p94 sig_type=std_logic lab=VSS}
T {sr latch nor, minimum} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 250 0 0 {name=MSNB W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1870 220 0 0 {name=p95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1870 280 0 0 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1830 250 0 0 {name=p97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1870 250 0 0 {name=p98 sig_type=std_logic lab=VSS}
T {sr latch nor, minimum} 1890 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -50 0 0 {name=MRPA W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2120 -80 0 0 {name=p99 sig_type=std_logic lab=mr_top}
C {lab_pin.sym} 2120 -20 0 0 {name=p100 sig_type=std_logic lab=mr_mid}
C {lab_pin.sym} 2080 -50 0 0 {name=p101 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2120 -50 0 0 {name=p102 sig_type=std_logic lab=VDD}
T {sr latch nor, minimum} 2140 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MRPB W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=p103 sig_type=std_logic lab=mr_mid}
C {lab_pin.sym} 2120 130 0 0 {name=p104 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 100 0 0 {name=p105 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 100 0 0 {name=p106 sig_type=std_logic lab=VDD}
T {sr latch nor, minimum} 2140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MRNA W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=p107 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 280 0 0 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 250 0 0 {name=p109 sig_type=std_logic lab=resetn}
C {lab_pin.sym} 2120 250 0 0 {name=p110 sig_type=std_logic lab=VSS}
T {sr latch nor, minimum} 2140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 250 0 0 {name=MRNB W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2370 220 0 0 {name=p111 sig_type=std_logic lab=q}
C {lab_pin.sym} 2370 280 0 0 {name=p112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2330 250 0 0 {name=p113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2370 250 0 0 {name=p114 sig_type=std_logic lab=VSS}
T {sr latch nor, minimum} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MO1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=p115 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 530 0 0 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=p117 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 500 0 0 {name=p118 sig_type=std_logic lab=VSS}
T {output buffer} 1640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 380 0 0 {name=MO2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 350 0 0 {name=p119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 410 0 0 {name=p120 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1580 380 0 0 {name=p121 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 380 0 0 {name=p122 sig_type=std_logic lab=VDD}
T {output buffer} 1640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MO3 W=1 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=p123 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1920 530 0 0 {name=p124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 500 0 0 {name=p125 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1920 500 0 0 {name=p126 sig_type=std_logic lab=VSS}
T {drives the output line} 1940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 380 0 0 {name=MO4 W=2 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1920 350 0 0 {name=p127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 410 0 0 {name=p128 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1880 380 0 0 {name=p129 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1920 380 0 0 {name=p130 sig_type=std_logic lab=VDD}
T {drives the output line} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=MD1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 470 0 0 {name=p131 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 2220 530 0 0 {name=p132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 500 0 0 {name=p133 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 500 0 0 {name=p134 sig_type=std_logic lab=VSS}
T {dummy load, keeps the latch symmetric} 2240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 380 0 0 {name=MD2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 350 0 0 {name=p135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 410 0 0 {name=p136 sig_type=std_logic lab=qbd}
C {lab_pin.sym} 2180 380 0 0 {name=p137 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 380 0 0 {name=p138 sig_type=std_logic lab=VDD}
T {dummy load, keeps the latch symmetric} 2240 360 0 0 0.2 0.2 {}
T {inverters keep the sr latch's state-dependent input load off the core, which gave 2.5 mV of hysteresis} 1600 -650 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 0 {name=p139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 630 0 0 {name=p140 sig_type=std_logic lab=VSS}
T {wire load estimate} 530 590 0 0 0.2 0.2 {}
C {capa.sym} 700 600 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 570 0 0 {name=p141 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 630 0 0 {name=p142 sig_type=std_logic lab=VSS}
T {wire load estimate} 730 590 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 570 0 0 {name=p143 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 630 0 0 {name=p144 sig_type=std_logic lab=VSS}
T {wire load estimate} 930 590 0 0 0.2 0.2 {}
C {capa.sym} 1100 600 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 570 0 0 {name=p145 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1100 630 0 0 {name=p146 sig_type=std_logic lab=VSS}
T {wire load estimate} 1130 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 3000 0 0 {name=XCOP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2970 0 0 {name=pcop1 lab=outp}
C {lab_pin.sym} 3000 3030 0 0 {name=pcop2 lab=VSS}
T {slows regeneration to tens of ns, well inside the half clock it has} 3040 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 3000 0 0 {name=XCON model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 2970 0 0 {name=pcon1 lab=outn}
C {lab_pin.sym} 3400 3030 0 0 {name=pcon2 lab=VSS}
T {matches outp} 3440 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MRPC W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=p201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -170 0 0 {name=p202 sig_type=std_logic lab=mr_top}
C {lab_pin.sym} 2080 -200 0 0 {name=p203 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 2120 -200 0 0 {name=p204 sig_type=std_logic lab=VDD}
T {third input of the q gate: latch cleared while tracking and in reset} 2140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 0 {name=MRNC W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 220 0 0 {name=p205 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 280 0 0 {name=p206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 250 0 0 {name=p207 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 2620 250 0 0 {name=p208 sig_type=std_logic lab=VSS}
T {sr latch nor, minimum} 2640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=MRI1 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 0 {name=p210 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2920 -170 0 0 {name=p211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -200 0 0 {name=p212 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2920 -200 0 0 {name=p213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MRI2 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=p214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -170 0 0 {name=p215 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3180 -200 0 0 {name=p216 sig_type=std_logic lab=RST}
C {lab_pin.sym} 3220 -200 0 0 {name=p217 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=MRI3 W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 0 {name=p218 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 3520 -170 0 0 {name=p219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 -200 0 0 {name=p220 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3520 -200 0 0 {name=p221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=MRI4 W=0.84 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 0 {name=p222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -170 0 0 {name=p223 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 3780 -200 0 0 {name=p224 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3820 -200 0 0 {name=p225 sig_type=std_logic lab=VDD}
T {reset input buffer, minimum} 2900 -280 0 0 0.2 0.2 {}
