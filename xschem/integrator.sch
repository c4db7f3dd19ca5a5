v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=VCOM}
C {iopin.sym} -600 120 0 0 {name=p3 lab=INN}
C {opin.sym} -600 160 0 0 {name=p4 lab=OUT}
C {ipin.sym} -600 200 0 0 {name=p5 lab=INT_RST}
C {ipin.sym} -600 240 0 0 {name=p6 lab=BAND_EN[2:0]}
C {iopin.sym} -600 280 0 0 {name=p7 lab=IB}
C {ipin.sym} -600 320 0 0 {name=p8 lab=INA}
T {amplifier input, wired to INN one level up so that a testbench can open the loop there} -560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB
L=4
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {ib diode, 100 na} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPN
L=4
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l8 lab=NB}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=VDD}
T {100 na to the nmos diode} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNB
L=4
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 1060 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=VSS}
T {nmos diode, 100 na} 1100 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNT
L=4
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1580 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 1580 0 0 1 {name=l22 lab=VSS}
T {tail, 1.2 ua for 60 nv/rthz} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MN7
L=4
W=34
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 2100 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 2100 0 0 1 {name=l28 lab=VSS}
T {second stage sink, 1.0 ua} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MN1
L=2
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 1 {name=l31 lab=D1}
C {lab_pin.sym} 2620 30 0 1 {name=l32 lab=TAIL}
C {lab_pin.sym} 2580 0 0 0 {name=l33 lab=INA}
C {lab_pin.sym} 2620 0 0 1 {name=l34 lab=VSS}
T {lvt pair, weak inversion, area for flicker} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MN2
L=2
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 20 350 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} -20 320 0 0 {name=l39 lab=VCOM}
C {lab_pin.sym} 20 320 0 1 {name=l40 lab=VSS}
T {lvt pair, weak inversion, area for flicker} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 320 0 0 {name=MP3
L=4
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 290 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 540 350 0 1 {name=l44 lab=D1}
C {lab_pin.sym} 500 320 0 0 {name=l45 lab=D1}
C {lab_pin.sym} 540 320 0 1 {name=l46 lab=VDD}
T {lvt load, low gm for noise} 580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 320 0 0 {name=MP4
L=4
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 350 0 1 {name=l50 lab=D2}
C {lab_pin.sym} 1020 320 0 0 {name=l51 lab=D1}
C {lab_pin.sym} 1060 320 0 1 {name=l52 lab=VDD}
T {lvt load, low gm for noise} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 320 0 0 {name=MP6
L=1
W=40
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 290 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1580 350 0 1 {name=l56 lab=OUT}
C {lab_pin.sym} 1540 320 0 0 {name=l57 lab=D2}
C {lab_pin.sym} 1580 320 0 1 {name=l58 lab=VDD}
T {weak inversion for gm, second pole} 1620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 320 0 0 {name=RC
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 290 0 1 {name=l61 lab=D2}
C {lab_pin.sym} 2080 350 0 1 {name=l62 lab=CZ}
C {lab_pin.sym} 2060 320 0 0 {name=l63 lab=VSS}
T {nulling resistor, zero to the left; L 53 left 43 deg with slow transistors and low-corner poly and MIM} 2120 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 320 0 0 {name=CC model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 290 0 1 {name=l66 lab=CZ}
C {lab_pin.sym} 2600 350 0 1 {name=l67 lab=OUT}
T {miller cap, about 1 mhz gbw} 2640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPIR0
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l71 lab=RSTB}
C {lab_pin.sym} -20 640 0 0 {name=l72 lab=INT_RST}
C {lab_pin.sym} 20 640 0 1 {name=l73 lab=VDD}
T {logic inverter} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MNIR0
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 610 0 1 {name=l76 lab=RSTB}
C {lab_pin.sym} 540 670 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 500 640 0 0 {name=l78 lab=INT_RST}
C {lab_pin.sym} 540 640 0 1 {name=l79 lab=VSS}
T {logic inverter} 580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MPIR1
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 610 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1060 670 0 1 {name=l83 lab=RST}
C {lab_pin.sym} 1020 640 0 0 {name=l84 lab=RSTB}
C {lab_pin.sym} 1060 640 0 1 {name=l85 lab=VDD}
T {logic inverter} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MNIR1
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 610 0 1 {name=l88 lab=RST}
C {lab_pin.sym} 1580 670 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1540 640 0 0 {name=l90 lab=RSTB}
C {lab_pin.sym} 1580 640 0 1 {name=l91 lab=VSS}
T {logic inverter} 1620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 640 0 0 {name=MPIE00
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 610 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2100 670 0 1 {name=l95 lab=ENB0}
C {lab_pin.sym} 2060 640 0 0 {name=l96 lab=BAND_EN[0]}
C {lab_pin.sym} 2100 640 0 1 {name=l97 lab=VDD}
T {logic inverter} 2140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=MNIE00
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 610 0 1 {name=l100 lab=ENB0}
C {lab_pin.sym} 2620 670 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2580 640 0 0 {name=l102 lab=BAND_EN[0]}
C {lab_pin.sym} 2620 640 0 1 {name=l103 lab=VSS}
T {logic inverter} 2660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPIE01
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l107 lab=EN0}
C {lab_pin.sym} -20 960 0 0 {name=l108 lab=ENB0}
C {lab_pin.sym} 20 960 0 1 {name=l109 lab=VDD}
T {logic inverter} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MNIE01
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 930 0 1 {name=l112 lab=EN0}
C {lab_pin.sym} 540 990 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 500 960 0 0 {name=l114 lab=ENB0}
C {lab_pin.sym} 540 960 0 1 {name=l115 lab=VSS}
T {logic inverter} 580 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=MPIE10
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 930 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1060 990 0 1 {name=l119 lab=ENB1}
C {lab_pin.sym} 1020 960 0 0 {name=l120 lab=BAND_EN[1]}
C {lab_pin.sym} 1060 960 0 1 {name=l121 lab=VDD}
T {logic inverter} 1100 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MNIE10
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 930 0 1 {name=l124 lab=ENB1}
C {lab_pin.sym} 1580 990 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1540 960 0 0 {name=l126 lab=BAND_EN[1]}
C {lab_pin.sym} 1580 960 0 1 {name=l127 lab=VSS}
T {logic inverter} 1620 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 960 0 0 {name=MPIE11
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2100 930 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 2100 990 0 1 {name=l131 lab=EN1}
C {lab_pin.sym} 2060 960 0 0 {name=l132 lab=ENB1}
C {lab_pin.sym} 2100 960 0 1 {name=l133 lab=VDD}
T {logic inverter} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 960 0 0 {name=MNIE11
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 930 0 1 {name=l136 lab=EN1}
C {lab_pin.sym} 2620 990 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2580 960 0 0 {name=l138 lab=ENB1}
C {lab_pin.sym} 2620 960 0 1 {name=l139 lab=VSS}
T {logic inverter} 2660 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPIE20
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1250 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 20 1310 0 1 {name=l143 lab=ENB2}
C {lab_pin.sym} -20 1280 0 0 {name=l144 lab=BAND_EN[2]}
C {lab_pin.sym} 20 1280 0 1 {name=l145 lab=VDD}
T {logic inverter} 60 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MNIE20
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 1250 0 1 {name=l148 lab=ENB2}
C {lab_pin.sym} 540 1310 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 500 1280 0 0 {name=l150 lab=BAND_EN[2]}
C {lab_pin.sym} 540 1280 0 1 {name=l151 lab=VSS}
T {logic inverter} 580 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1280 0 0 {name=MPIE21
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 1250 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1060 1310 0 1 {name=l155 lab=EN2}
C {lab_pin.sym} 1020 1280 0 0 {name=l156 lab=ENB2}
C {lab_pin.sym} 1060 1280 0 1 {name=l157 lab=VDD}
T {logic inverter} 1100 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1280 0 0 {name=MNIE21
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 1250 0 1 {name=l160 lab=EN2}
C {lab_pin.sym} 1580 1310 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1540 1280 0 0 {name=l162 lab=ENB2}
C {lab_pin.sym} 1580 1280 0 1 {name=l163 lab=VSS}
T {logic inverter} 1620 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1280 0 0 {name=MNRA
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 1250 0 1 {name=l166 lab=INN}
C {lab_pin.sym} 2100 1310 0 1 {name=l167 lab=RM}
C {lab_pin.sym} 2060 1280 0 0 {name=l168 lab=RST}
C {lab_pin.sym} 2100 1280 0 1 {name=l169 lab=VSS}
T {lvt gate, reset} 2140 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1280 0 0 {name=MPRA
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 1250 0 1 {name=l172 lab=RM}
C {lab_pin.sym} 2620 1310 0 1 {name=l173 lab=INN}
C {lab_pin.sym} 2580 1280 0 0 {name=l174 lab=RSTB}
C {lab_pin.sym} 2620 1280 0 1 {name=l175 lab=VDD}
T {lvt gate, reset} 2660 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MNRB
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l178 lab=RM}
C {lab_pin.sym} 20 1630 0 1 {name=l179 lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=l180 lab=RST}
C {lab_pin.sym} 20 1600 0 1 {name=l181 lab=VSS}
T {lvt gate, reset} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1600 0 0 {name=MPRB
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1570 0 1 {name=l184 lab=OUT}
C {lab_pin.sym} 540 1630 0 1 {name=l185 lab=RM}
C {lab_pin.sym} 500 1600 0 0 {name=l186 lab=RSTB}
C {lab_pin.sym} 540 1600 0 1 {name=l187 lab=VDD}
T {lvt gate, reset} 580 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1600 0 0 {name=MNRC
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1570 0 1 {name=l190 lab=RM}
C {lab_pin.sym} 1060 1630 0 1 {name=l191 lab=VCOM}
C {lab_pin.sym} 1020 1600 0 0 {name=l192 lab=RSTB}
C {lab_pin.sym} 1060 1600 0 1 {name=l193 lab=VSS}
T {lvt gate, holds the middle at vcom} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1600 0 0 {name=MPRC
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 1570 0 1 {name=l196 lab=VCOM}
C {lab_pin.sym} 1580 1630 0 1 {name=l197 lab=RM}
C {lab_pin.sym} 1540 1600 0 0 {name=l198 lab=RST}
C {lab_pin.sym} 1580 1600 0 1 {name=l199 lab=VDD}
T {lvt gate, holds the middle at vcom} 1620 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1600 0 0 {name=C0 model=cap_mim_m3_1 W=52.44 L=52.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1570 0 1 {name=l202 lab=INN}
C {lab_pin.sym} 2080 1630 0 1 {name=l203 lab=OUT}
T {5.5 pf unit, always in} 2120 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1600 0 0 {name=C1 model=cap_mim_m3_1 W=52.44 L=52.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 1 {name=l206 lab=T0}
C {lab_pin.sym} 2600 1630 0 1 {name=l207 lab=B0}
T {5.5 pf units, ratio by count} 2640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MNT0I
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1890 0 1 {name=l210 lab=T0}
C {lab_pin.sym} 20 1950 0 1 {name=l211 lab=INN}
C {lab_pin.sym} -20 1920 0 0 {name=l212 lab=EN0}
C {lab_pin.sym} 20 1920 0 1 {name=l213 lab=VSS}
T {lvt gate, top plate to inn} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1920 0 0 {name=MPT0I
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 1890 0 1 {name=l216 lab=INN}
C {lab_pin.sym} 540 1950 0 1 {name=l217 lab=T0}
C {lab_pin.sym} 500 1920 0 0 {name=l218 lab=ENB0}
C {lab_pin.sym} 540 1920 0 1 {name=l219 lab=VDD}
T {lvt gate, top plate to inn} 580 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1920 0 0 {name=MNT0C
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 1890 0 1 {name=l222 lab=T0}
C {lab_pin.sym} 1060 1950 0 1 {name=l223 lab=VCOM}
C {lab_pin.sym} 1020 1920 0 0 {name=l224 lab=ENB0}
C {lab_pin.sym} 1060 1920 0 1 {name=l225 lab=VSS}
T {lvt gate, idle top plate at vcom} 1100 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1920 0 0 {name=MPT0C
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 1890 0 1 {name=l228 lab=VCOM}
C {lab_pin.sym} 1580 1950 0 1 {name=l229 lab=T0}
C {lab_pin.sym} 1540 1920 0 0 {name=l230 lab=EN0}
C {lab_pin.sym} 1580 1920 0 1 {name=l231 lab=VDD}
T {lvt gate, idle top plate at vcom} 1620 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1920 0 0 {name=MNB0O
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 1890 0 1 {name=l234 lab=B0}
C {lab_pin.sym} 2100 1950 0 1 {name=l235 lab=OUT}
C {lab_pin.sym} 2060 1920 0 0 {name=l236 lab=EN0}
C {lab_pin.sym} 2100 1920 0 1 {name=l237 lab=VSS}
T {lvt gate, bottom plate to out} 2140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1920 0 0 {name=MPB0O
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 1890 0 1 {name=l240 lab=OUT}
C {lab_pin.sym} 2620 1950 0 1 {name=l241 lab=B0}
C {lab_pin.sym} 2580 1920 0 0 {name=l242 lab=ENB0}
C {lab_pin.sym} 2620 1920 0 1 {name=l243 lab=VDD}
T {lvt gate, bottom plate to out} 2660 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=MNB0C
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2210 0 1 {name=l246 lab=B0}
C {lab_pin.sym} 20 2270 0 1 {name=l247 lab=VCOM}
C {lab_pin.sym} -20 2240 0 0 {name=l248 lab=ENB0}
C {lab_pin.sym} 20 2240 0 1 {name=l249 lab=VSS}
T {lvt gate, idle bottom plate at vcom} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2240 0 0 {name=MPB0C
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 2210 0 1 {name=l252 lab=VCOM}
C {lab_pin.sym} 540 2270 0 1 {name=l253 lab=B0}
C {lab_pin.sym} 500 2240 0 0 {name=l254 lab=EN0}
C {lab_pin.sym} 540 2240 0 1 {name=l255 lab=VDD}
T {lvt gate, idle bottom plate at vcom} 580 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2240 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=52.44 L=52.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2210 0 1 {name=l258 lab=T1}
C {lab_pin.sym} 1040 2270 0 1 {name=l259 lab=B1}
T {5.5 pf units, ratio by count} 1080 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2240 0 0 {name=MNT1I
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 2210 0 1 {name=l262 lab=T1}
C {lab_pin.sym} 1580 2270 0 1 {name=l263 lab=INN}
C {lab_pin.sym} 1540 2240 0 0 {name=l264 lab=EN1}
C {lab_pin.sym} 1580 2240 0 1 {name=l265 lab=VSS}
T {lvt gate, top plate to inn} 1620 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2240 0 0 {name=MPT1I
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 2210 0 1 {name=l268 lab=INN}
C {lab_pin.sym} 2100 2270 0 1 {name=l269 lab=T1}
C {lab_pin.sym} 2060 2240 0 0 {name=l270 lab=ENB1}
C {lab_pin.sym} 2100 2240 0 1 {name=l271 lab=VDD}
T {lvt gate, top plate to inn} 2140 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2240 0 0 {name=MNT1C
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 2210 0 1 {name=l274 lab=T1}
C {lab_pin.sym} 2620 2270 0 1 {name=l275 lab=VCOM}
C {lab_pin.sym} 2580 2240 0 0 {name=l276 lab=ENB1}
C {lab_pin.sym} 2620 2240 0 1 {name=l277 lab=VSS}
T {lvt gate, idle top plate at vcom} 2660 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2560 0 0 {name=MPT1C
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2530 0 1 {name=l280 lab=VCOM}
C {lab_pin.sym} 20 2590 0 1 {name=l281 lab=T1}
C {lab_pin.sym} -20 2560 0 0 {name=l282 lab=EN1}
C {lab_pin.sym} 20 2560 0 1 {name=l283 lab=VDD}
T {lvt gate, idle top plate at vcom} 60 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2560 0 0 {name=MNB1O
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 2530 0 1 {name=l286 lab=B1}
C {lab_pin.sym} 540 2590 0 1 {name=l287 lab=OUT}
C {lab_pin.sym} 500 2560 0 0 {name=l288 lab=EN1}
C {lab_pin.sym} 540 2560 0 1 {name=l289 lab=VSS}
T {lvt gate, bottom plate to out} 580 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2560 0 0 {name=MPB1O
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 2530 0 1 {name=l292 lab=OUT}
C {lab_pin.sym} 1060 2590 0 1 {name=l293 lab=B1}
C {lab_pin.sym} 1020 2560 0 0 {name=l294 lab=ENB1}
C {lab_pin.sym} 1060 2560 0 1 {name=l295 lab=VDD}
T {lvt gate, bottom plate to out} 1100 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2560 0 0 {name=MNB1C
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 2530 0 1 {name=l298 lab=B1}
C {lab_pin.sym} 1580 2590 0 1 {name=l299 lab=VCOM}
C {lab_pin.sym} 1540 2560 0 0 {name=l300 lab=ENB1}
C {lab_pin.sym} 1580 2560 0 1 {name=l301 lab=VSS}
T {lvt gate, idle bottom plate at vcom} 1620 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2560 0 0 {name=MPB1C
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 2530 0 1 {name=l304 lab=VCOM}
C {lab_pin.sym} 2100 2590 0 1 {name=l305 lab=B1}
C {lab_pin.sym} 2060 2560 0 0 {name=l306 lab=EN1}
C {lab_pin.sym} 2100 2560 0 1 {name=l307 lab=VDD}
T {lvt gate, idle bottom plate at vcom} 2140 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2560 0 0 {name=C3[3:0] model=cap_mim_m3_1 W=52.44 L=52.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 2530 0 1 {name=l310 lab=T2}
C {lab_pin.sym} 2600 2590 0 1 {name=l311 lab=B2}
T {5.5 pf units, ratio by count} 2640 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2880 0 0 {name=MNT2I
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 2850 0 1 {name=l314 lab=T2}
C {lab_pin.sym} 20 2910 0 1 {name=l315 lab=INN}
C {lab_pin.sym} -20 2880 0 0 {name=l316 lab=EN2}
C {lab_pin.sym} 20 2880 0 1 {name=l317 lab=VSS}
T {lvt gate, top plate to inn} 60 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2880 0 0 {name=MPT2I
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 2850 0 1 {name=l320 lab=INN}
C {lab_pin.sym} 540 2910 0 1 {name=l321 lab=T2}
C {lab_pin.sym} 500 2880 0 0 {name=l322 lab=ENB2}
C {lab_pin.sym} 540 2880 0 1 {name=l323 lab=VDD}
T {lvt gate, top plate to inn} 580 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2880 0 0 {name=MNT2C
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1060 2850 0 1 {name=l326 lab=T2}
C {lab_pin.sym} 1060 2910 0 1 {name=l327 lab=VCOM}
C {lab_pin.sym} 1020 2880 0 0 {name=l328 lab=ENB2}
C {lab_pin.sym} 1060 2880 0 1 {name=l329 lab=VSS}
T {lvt gate, idle top plate at vcom} 1100 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2880 0 0 {name=MPT2C
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 2850 0 1 {name=l332 lab=VCOM}
C {lab_pin.sym} 1580 2910 0 1 {name=l333 lab=T2}
C {lab_pin.sym} 1540 2880 0 0 {name=l334 lab=EN2}
C {lab_pin.sym} 1580 2880 0 1 {name=l335 lab=VDD}
T {lvt gate, idle top plate at vcom} 1620 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2880 0 0 {name=MNB2O
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2100 2850 0 1 {name=l338 lab=B2}
C {lab_pin.sym} 2100 2910 0 1 {name=l339 lab=OUT}
C {lab_pin.sym} 2060 2880 0 0 {name=l340 lab=EN2}
C {lab_pin.sym} 2100 2880 0 1 {name=l341 lab=VSS}
T {lvt gate, bottom plate to out} 2140 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 2880 0 0 {name=MPB2O
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2620 2850 0 1 {name=l344 lab=OUT}
C {lab_pin.sym} 2620 2910 0 1 {name=l345 lab=B2}
C {lab_pin.sym} 2580 2880 0 0 {name=l346 lab=ENB2}
C {lab_pin.sym} 2620 2880 0 1 {name=l347 lab=VDD}
T {lvt gate, bottom plate to out} 2660 2820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3200 0 0 {name=MNB2C
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 3170 0 1 {name=l350 lab=B2}
C {lab_pin.sym} 20 3230 0 1 {name=l351 lab=VCOM}
C {lab_pin.sym} -20 3200 0 0 {name=l352 lab=ENB2}
C {lab_pin.sym} 20 3200 0 1 {name=l353 lab=VSS}
T {lvt gate, idle bottom plate at vcom} 60 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3200 0 0 {name=MPB2C
L=0.35
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 3170 0 1 {name=l356 lab=VCOM}
C {lab_pin.sym} 540 3230 0 1 {name=l357 lab=B2}
C {lab_pin.sym} 500 3200 0 0 {name=l358 lab=EN2}
C {lab_pin.sym} 540 3200 0 1 {name=l359 lab=VDD}
T {lvt gate, idle bottom plate at vcom} 580 3140 0 0 0.2 0.2 {}
C {capa.sym} 1040 3200 0 0 {name=CWinn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 3170 0 1 {name=l362 lab=INN}
C {lab_pin.sym} 1040 3230 0 1 {name=l363 lab=VSS}
T {wire load estimate} 1080 3140 0 0 0.2 0.2 {}
C {capa.sym} 1560 3200 0 0 {name=CWout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 3170 0 1 {name=l366 lab=OUT}
C {lab_pin.sym} 1560 3230 0 1 {name=l367 lab=VSS}
T {wire load estimate} 1600 3140 0 0 0.2 0.2 {}
C {capa.sym} 2080 3200 0 0 {name=CWd2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 3170 0 1 {name=l370 lab=D2}
C {lab_pin.sym} 2080 3230 0 1 {name=l371 lab=VSS}
T {wire load estimate} 2120 3140 0 0 0.2 0.2 {}
C {capa.sym} 2600 3200 0 0 {name=CWd1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 3170 0 1 {name=l374 lab=D1}
C {lab_pin.sym} 2600 3230 0 1 {name=l375 lab=VSS}
T {wire load estimate} 2640 3140 0 0 0.2 0.2 {}
