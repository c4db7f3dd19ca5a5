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
W=48
nf=24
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
T {sink 0.6 ua for the 20 pf sensor} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M1
L=8
W=30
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
C {lab_pin.sym} 1820 170 0 1 {name=l36 sig_type=std_logic lab=first}
C {lab_pin.sym} 1780 200 0 0 {name=l37 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1820 230 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {lvt pair, 240 um2 for offset} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M2
L=8
W=30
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
C {lab_pin.sym} 2120 170 0 1 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2080 200 0 0 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 230 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 200 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {lvt pair, 240 um2 for offset} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 200 0 0 {name=MP3
L=20
W=1.5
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
T {lvt, long l, low gm for offset} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=MP4
L=20
W=1.5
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
T {lvt, long l, low gm for offset} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MP5
L=20
W=36
nf=24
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 440 0 0 {name=CC model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 410 0 1 {name=l66 sig_type=std_logic lab=first}
C {lab_pin.sym} 300 470 0 1 {name=l67 sig_type=std_logic lab=OUT}
T {miller cap, bandwidth 15 to 30 khz} 240 485 0 0 0.2 0.2 {}
C {capa.sym} 600 440 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 410 0 1 {name=l70 sig_type=std_logic lab=first}
C {lab_pin.sym} 600 470 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {wire load estimate} 560 485 0 0 0.2 0.2 {}
C {capa.sym} 900 440 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 410 0 1 {name=l74 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 470 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {wire load estimate} 860 485 0 0 0.2 0.2 {}
