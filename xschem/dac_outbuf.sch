v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 130 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 160 0 0 {name=p2 lab=IN}
C {ipin.sym} 40 190 0 0 {name=p3 lab=FB}
C {opin.sym} 40 220 0 0 {name=p4 lab=OUT}
C {iopin.sym} 40 250 0 0 {name=p5 lab=IB}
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
C {lab_pin.sym} 620 230 0 1 {name=l10 sig_type=std_logic lab=nref}
C {lab_pin.sym} 580 200 0 0 {name=l11 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 170 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {4 fingers, 100 na, low sink noise} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN0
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 200 0 0 {name=l15 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 170 0 1 {name=l16 sig_type=std_logic lab=nref}
C {lab_pin.sym} 920 200 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {nmos reference, 4 fingers} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l19 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1220 170 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {tail 100 na, 4 fingers} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN2
L=4
W=64
nf=32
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
C {lab_pin.sym} 1520 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l23 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1520 170 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {sink 0.8 ua, margin on the sensor} 1440 245 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1820 230 0 1 {name=l26 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 200 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1820 170 0 1 {name=l28 sig_type=std_logic lab=first}
C {lab_pin.sym} 1820 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} 2120 230 0 1 {name=l30 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2080 200 0 0 {name=l31 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2120 170 0 1 {name=l32 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2120 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {lvt pair, 240 um2 for offset} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RA0
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l34 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2400 230 0 1 {name=l35 sig_type=std_logic lab=da}
C {lab_pin.sym} 2380 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {gm r near 0.7 linearizes the pair} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 200 0 0 {name=RA1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2700 170 0 1 {name=l37 sig_type=std_logic lab=da}
C {lab_pin.sym} 2700 230 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2680 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {gm r near 0.7 linearizes the pair} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RB0
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l40 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3000 230 0 1 {name=l41 sig_type=std_logic lab=db}
C {lab_pin.sym} 2980 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {gm r near 0.7 linearizes the pair} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 200 0 0 {name=RB1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3300 170 0 1 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 3300 230 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3280 200 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {gm r near 0.7 linearizes the pair} 3240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 440 0 0 {name=MP3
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
C {lab_pin.sym} 320 470 0 1 {name=l46 sig_type=std_logic lab=m3}
C {lab_pin.sym} 280 440 0 0 {name=l47 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 410 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 440 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {stacked, low gm for offset} 240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 440 0 0 {name=MP3B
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
C {lab_pin.sym} 620 470 0 1 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 440 0 0 {name=l51 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 410 0 1 {name=l52 sig_type=std_logic lab=m3}
C {lab_pin.sym} 620 440 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {stacked, low gm for offset} 540 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 440 0 0 {name=MP4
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
C {lab_pin.sym} 920 470 0 1 {name=l54 sig_type=std_logic lab=m4}
C {lab_pin.sym} 880 440 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 410 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 440 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {stacked, low gm for offset} 840 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 440 0 0 {name=MP4B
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
C {lab_pin.sym} 1220 470 0 1 {name=l58 sig_type=std_logic lab=first}
C {lab_pin.sym} 1180 440 0 0 {name=l59 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 410 0 1 {name=l60 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1220 440 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {stacked, low gm for offset} 1140 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 440 0 0 {name=MP5
L=20
W=12
nf=8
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
C {lab_pin.sym} 1520 470 0 1 {name=l62 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 440 0 0 {name=l63 sig_type=std_logic lab=first}
C {lab_pin.sym} 1520 410 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 440 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {8 fingers match the stacked load} 1440 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 440 0 0 {name=CC model=cap_mim_m3_1 W=63 L=63 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 410 0 1 {name=l66 sig_type=std_logic lab=first}
C {lab_pin.sym} 1800 470 0 1 {name=l67 sig_type=std_logic lab=OUT}
T {miller cap, bandwidth 15 to 30 khz} 1740 485 0 0 0.2 0.2 {}
C {capa.sym} 2100 440 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2100 410 0 1 {name=l68 sig_type=std_logic lab=first}
C {lab_pin.sym} 2100 470 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {wire load estimate} 2040 485 0 0 0.2 0.2 {}
C {capa.sym} 2400 440 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 410 0 1 {name=l70 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2400 470 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {wire load estimate} 2340 485 0 0 0.2 0.2 {}
