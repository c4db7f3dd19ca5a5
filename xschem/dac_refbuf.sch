v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 130 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 160 0 0 {name=p2 lab=IN}
C {opin.sym} 40 190 0 0 {name=p3 lab=OUT}
C {iopin.sym} 40 220 0 0 {name=p4 lab=IB}
C {ipin.sym} 40 250 0 0 {name=p5 lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP0
L=4
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 280 200 0 0 {name=l7 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 170 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {ib diode, 4 fingers, 100 na} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP1
L=4
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 1 {name=l12 sig_type=std_logic lab=nref}
C {lab_pin.sym} 580 200 0 0 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 170 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {one finger, 25 na} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN0
L=4
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 170 0 1 {name=l18 sig_type=std_logic lab=nref}
C {lab_pin.sym} 880 200 0 0 {name=l19 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 230 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {nmos reference} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN1
L=4
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 200 0 0 {name=l25 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1220 230 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {tail 50 na, 2 fingers} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN2
L=4
W=44
nf=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 200 0 0 {name=l31 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1520 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {sink 0.55 ua, covers 0.4 ua string} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MP3
L=12
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 230 0 1 {name=l48 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2380 200 0 0 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2420 170 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 200 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {lvt load keeps pair vds at 1.01 v} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=MP4
L=12
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2720 230 0 1 {name=l54 sig_type=std_logic lab=first}
C {lab_pin.sym} 2680 200 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2720 170 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 200 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {lvt load keeps pair vds at 1.01 v} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MP5
L=12
W=44
nf=22
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3020 230 0 1 {name=l60 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2980 200 0 0 {name=l61 sig_type=std_logic lab=first}
C {lab_pin.sym} 3020 170 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 200 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {same density as the mirror} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 440 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 410 0 1 {name=l66 sig_type=std_logic lab=first}
C {lab_pin.sym} 300 470 0 1 {name=l67 sig_type=std_logic lab=OUT}
T {miller cap, gbw near 100 khz} 240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=M1A
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 1 {name=l100 sig_type=std_logic lab=first}
C {lab_pin.sym} 280 700 0 0 {name=l101 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 730 0 1 {name=l102 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 700 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=M1B
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 1 {name=l104 sig_type=std_logic lab=first}
C {lab_pin.sym} 580 700 0 0 {name=l105 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 730 0 1 {name=l106 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 700 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 540 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=M1C
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 670 0 1 {name=l108 sig_type=std_logic lab=first}
C {lab_pin.sym} 880 700 0 0 {name=l109 sig_type=std_logic lab=IN}
C {lab_pin.sym} 920 730 0 1 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 700 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 840 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=M1D
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 1 {name=l112 sig_type=std_logic lab=first}
C {lab_pin.sym} 1180 700 0 0 {name=l113 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 730 0 1 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 700 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 1140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=M2A
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 670 0 1 {name=l116 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1480 700 0 0 {name=l117 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1520 730 0 1 {name=l118 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1520 700 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 1440 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=M2B
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1820 670 0 1 {name=l120 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1780 700 0 0 {name=l121 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1820 730 0 1 {name=l122 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 700 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 1740 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 700 0 0 {name=M2C
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 670 0 1 {name=l124 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2080 700 0 0 {name=l125 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2120 730 0 1 {name=l126 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 700 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 2040 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 700 0 0 {name=M2D
L=6
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 670 0 1 {name=l128 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2380 700 0 0 {name=l129 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2420 730 0 1 {name=l130 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 700 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {lvt pair quarter, 30 um2, four per side for offset} 2340 745 0 0 0.2 0.2 {}
