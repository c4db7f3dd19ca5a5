v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=VCOM}
C {iopin.sym} -600 120 0 0 {name=p3 lab=SNS}
C {iopin.sym} -600 160 0 0 {name=p4 lab=IOUT}
C {iopin.sym} -600 200 0 0 {name=p5 lab=IB}
C {iopin.sym} -600 240 0 0 {name=p6 lab=G}
C {iopin.sym} -600 280 0 0 {name=p7 lab=GC}
C {iopin.sym} -600 320 0 0 {name=p8 lab=FO}
C {iopin.sym} -600 360 0 0 {name=p9 lab=VG}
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
T {ib diode, 100 na, low vsg for the bias block} 60 -60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNS
L=4
W=5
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
C {lab_pin.sym} 1580 -30 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 1580 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 1580 0 0 1 {name=l22 lab=VSS}
T {125 na into the unit diodes} 1620 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MPD0[3:0]
L=18
W=0.42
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
C {lab_pin.sym} 2100 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2100 30 0 1 {name=l26 lab=ba1[3:0]}
C {lab_pin.sym} 2060 0 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 2100 0 0 1 {name=l28 lab=VDD}
T {unit stack, strong inversion for matching} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPD1[3:0]
L=18
W=0.42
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
C {lab_pin.sym} 2620 -30 0 1 {name=l31 lab=ba1[3:0]}
C {lab_pin.sym} 2620 30 0 1 {name=l32 lab=ba2[3:0]}
C {lab_pin.sym} 2580 0 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 2620 0 0 1 {name=l34 lab=VDD}
T {unit stack, strong inversion for matching} 2660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPD2[3:0]
L=18
W=0.42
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
C {lab_pin.sym} 20 290 0 1 {name=l37 lab=ba2[3:0]}
C {lab_pin.sym} 20 350 0 1 {name=l38 lab=ba3[3:0]}
C {lab_pin.sym} -20 320 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 20 320 0 1 {name=l40 lab=VDD}
T {unit stack, strong inversion for matching} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=MPD3[3:0]
L=18
W=0.42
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
C {lab_pin.sym} 540 290 0 1 {name=l43 lab=ba3[3:0]}
C {lab_pin.sym} 540 350 0 1 {name=l44 lab=VBP}
C {lab_pin.sym} 500 320 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 540 320 0 1 {name=l46 lab=VDD}
T {unit stack, strong inversion for matching} 580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MPI0[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 1060 290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 350 0 1 {name=l50 lab=ia1[7:0]}
C {lab_pin.sym} 1020 320 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 1060 320 0 1 {name=l52 lab=VDD}
T {i0 units, match the i0/8 unit} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 320 0 0 {name=MPI1[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 1580 290 0 1 {name=l55 lab=ia1[7:0]}
C {lab_pin.sym} 1580 350 0 1 {name=l56 lab=ia2[7:0]}
C {lab_pin.sym} 1540 320 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 1580 320 0 1 {name=l58 lab=VDD}
T {i0 units, match the i0/8 unit} 1620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 320 0 0 {name=MPI2[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 2100 290 0 1 {name=l61 lab=ia2[7:0]}
C {lab_pin.sym} 2100 350 0 1 {name=l62 lab=ia3[7:0]}
C {lab_pin.sym} 2060 320 0 0 {name=l63 lab=VBP}
C {lab_pin.sym} 2100 320 0 1 {name=l64 lab=VDD}
T {i0 units, match the i0/8 unit} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 320 0 0 {name=MPI3[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 2620 290 0 1 {name=l67 lab=ia3[7:0]}
C {lab_pin.sym} 2620 350 0 1 {name=l68 lab=SC}
C {lab_pin.sym} 2580 320 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 2620 320 0 1 {name=l70 lab=VDD}
T {i0 units, match the i0/8 unit} 2660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPIC[7:0]
L=2
W=2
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
C {lab_pin.sym} 20 610 0 1 {name=l73 lab=SC}
C {lab_pin.sym} 20 670 0 1 {name=l74 lab=SNS}
C {lab_pin.sym} -20 640 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 20 640 0 1 {name=l76 lab=VDD}
T {cascodes, one per unit at the i0/8 density} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MPS0
L=18
W=0.42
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
C {lab_pin.sym} 540 610 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 540 670 0 1 {name=l80 lab=sa1}
C {lab_pin.sym} 500 640 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 540 640 0 1 {name=l82 lab=VDD}
T {i0/8 unit, strong inversion for noise} 580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MPS1
L=18
W=0.42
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
C {lab_pin.sym} 1060 610 0 1 {name=l85 lab=sa1}
C {lab_pin.sym} 1060 670 0 1 {name=l86 lab=sa2}
C {lab_pin.sym} 1020 640 0 0 {name=l87 lab=VBP}
C {lab_pin.sym} 1060 640 0 1 {name=l88 lab=VDD}
T {i0/8 unit, strong inversion for noise} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=MPS2
L=18
W=0.42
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
C {lab_pin.sym} 1580 610 0 1 {name=l91 lab=sa2}
C {lab_pin.sym} 1580 670 0 1 {name=l92 lab=sa3}
C {lab_pin.sym} 1540 640 0 0 {name=l93 lab=VBP}
C {lab_pin.sym} 1580 640 0 1 {name=l94 lab=VDD}
T {i0/8 unit, strong inversion for noise} 1620 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 640 0 0 {name=MPS3
L=18
W=0.42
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
C {lab_pin.sym} 2100 610 0 1 {name=l97 lab=sa3}
C {lab_pin.sym} 2100 670 0 1 {name=l98 lab=SS}
C {lab_pin.sym} 2060 640 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 2100 640 0 1 {name=l100 lab=VDD}
T {i0/8 unit, strong inversion for noise} 2140 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 640 0 0 {name=MPSC
L=2
W=2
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
C {lab_pin.sym} 2620 610 0 1 {name=l103 lab=SS}
C {lab_pin.sym} 2620 670 0 1 {name=l104 lab=IOUT}
C {lab_pin.sym} 2580 640 0 0 {name=l105 lab=VBP}
C {lab_pin.sym} 2620 640 0 1 {name=l106 lab=VDD}
T {cascode at the i0 density} 2660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MPT
L=4
W=6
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
C {lab_pin.sym} 20 930 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l110 lab=AT}
C {lab_pin.sym} -20 960 0 0 {name=l111 lab=IB}
C {lab_pin.sym} 20 960 0 1 {name=l112 lab=VDD}
T {tail, 300 na} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 960 0 0 {name=MPA1
L=8
W=16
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
C {lab_pin.sym} 540 930 0 1 {name=l115 lab=AT}
C {lab_pin.sym} 540 990 0 1 {name=l116 lab=AP1}
C {lab_pin.sym} 500 960 0 0 {name=l117 lab=VCOM}
C {lab_pin.sym} 540 960 0 1 {name=l118 lab=AT}
T {lvt pair, area for 1 mv offset} 580 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=MPA2
L=8
W=16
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
C {lab_pin.sym} 1060 930 0 1 {name=l121 lab=AT}
C {lab_pin.sym} 1060 990 0 1 {name=l122 lab=AP2}
C {lab_pin.sym} 1020 960 0 0 {name=l123 lab=SNS}
C {lab_pin.sym} 1060 960 0 1 {name=l124 lab=AT}
T {lvt pair, area for 1 mv offset} 1100 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MNA1
L=10
W=5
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
C {lab_pin.sym} 1580 930 0 1 {name=l127 lab=AN1}
C {lab_pin.sym} 1580 990 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1540 960 0 0 {name=l129 lab=AD}
C {lab_pin.sym} 1580 960 0 1 {name=l130 lab=VSS}
T {load, long for offset} 1620 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 960 0 0 {name=MNA2
L=10
W=5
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
C {lab_pin.sym} 2100 930 0 1 {name=l133 lab=AN2}
C {lab_pin.sym} 2100 990 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2060 960 0 0 {name=l135 lab=AD}
C {lab_pin.sym} 2100 960 0 1 {name=l136 lab=VSS}
T {load, long for offset} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 960 0 0 {name=RZ0
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 930 0 1 {name=l139 lab=G}
C {lab_pin.sym} 2600 990 0 1 {name=l140 lab=rz1}
C {lab_pin.sym} 2580 960 0 0 {name=l141 lab=VSS}
T {lead zero, flat gain above it} 2640 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=RZ1
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1250 0 1 {name=l144 lab=rz1}
C {lab_pin.sym} 0 1310 0 1 {name=l145 lab=rz2}
C {lab_pin.sym} -20 1280 0 0 {name=l146 lab=VSS}
T {lead zero, flat gain above it} 40 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1280 0 0 {name=RZ2
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 1250 0 1 {name=l149 lab=rz2}
C {lab_pin.sym} 520 1310 0 1 {name=l150 lab=rz3}
C {lab_pin.sym} 500 1280 0 0 {name=l151 lab=VSS}
T {lead zero, flat gain above it} 560 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1280 0 0 {name=RZ3
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1250 0 1 {name=l154 lab=rz3}
C {lab_pin.sym} 1040 1310 0 1 {name=l155 lab=rz4}
C {lab_pin.sym} 1020 1280 0 0 {name=l156 lab=VSS}
T {lead zero, flat gain above it} 1080 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1280 0 0 {name=RZ4
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1560 1250 0 1 {name=l159 lab=rz4}
C {lab_pin.sym} 1560 1310 0 1 {name=l160 lab=rz5}
C {lab_pin.sym} 1540 1280 0 0 {name=l161 lab=VSS}
T {lead zero, flat gain above it} 1600 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 1280 0 0 {name=RZ5
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2080 1250 0 1 {name=l164 lab=rz5}
C {lab_pin.sym} 2080 1310 0 1 {name=l165 lab=rz6}
C {lab_pin.sym} 2060 1280 0 0 {name=l166 lab=VSS}
T {lead zero, flat gain above it} 2120 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 1280 0 0 {name=RZ6
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 1250 0 1 {name=l169 lab=rz6}
C {lab_pin.sym} 2600 1310 0 1 {name=l170 lab=rz7}
C {lab_pin.sym} 2580 1280 0 0 {name=l171 lab=VSS}
T {lead zero, flat gain above it} 2640 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RZ7
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l174 lab=rz7}
C {lab_pin.sym} 0 1630 0 1 {name=l175 lab=RZ}
C {lab_pin.sym} -20 1600 0 0 {name=l176 lab=VSS}
T {lead zero, flat gain above it} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CC model=cap_mim_m3_1 W=35.4 L=35.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l179 lab=RZ}
C {lab_pin.sym} 520 1630 0 1 {name=l180 lab=VSS}
T {integrating cap of the boost loop} 560 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1600 0 0 {name=CS model=cap_mim_m3_1 W=44.7 L=44.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l183 lab=SNS}
C {lab_pin.sym} 1040 1630 0 1 {name=l184 lab=VSS}
T {sets the sns pole on a resistive source} 1080 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1600 0 0 {name=MPG
L=0.5
W=8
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
C {lab_pin.sym} 1580 1570 0 1 {name=l187 lab=SNS}
C {lab_pin.sym} 1580 1630 0 1 {name=l188 lab=XF}
C {lab_pin.sym} 1540 1600 0 0 {name=l189 lab=GC}
C {lab_pin.sym} 1580 1600 0 1 {name=l190 lab=SNS}
T {lvt, well on sns, wide to lift g at slow} 1620 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1600 0 0 {name=MNM0[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 2100 1570 0 1 {name=l193 lab=X}
C {lab_pin.sym} 2100 1630 0 1 {name=l194 lab=ma1[7:0]}
C {lab_pin.sym} 2060 1600 0 0 {name=l195 lab=VG}
C {lab_pin.sym} 2100 1600 0 1 {name=l196 lab=VSS}
T {input units, long stack for matching} 2140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1600 0 0 {name=MNM1[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 2620 1570 0 1 {name=l199 lab=ma1[7:0]}
C {lab_pin.sym} 2620 1630 0 1 {name=l200 lab=ma2[7:0]}
C {lab_pin.sym} 2580 1600 0 0 {name=l201 lab=VG}
C {lab_pin.sym} 2620 1600 0 1 {name=l202 lab=VSS}
T {input units, long stack for matching} 2660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MNM2[7:0]
L=18
W=0.42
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
C {lab_pin.sym} 20 1890 0 1 {name=l205 lab=ma2[7:0]}
C {lab_pin.sym} 20 1950 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} -20 1920 0 0 {name=l207 lab=VG}
C {lab_pin.sym} 20 1920 0 1 {name=l208 lab=VSS}
T {input units, long stack for matching} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1920 0 0 {name=MNO0
L=18
W=0.42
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
C {lab_pin.sym} 540 1890 0 1 {name=l211 lab=OC}
C {lab_pin.sym} 540 1950 0 1 {name=l212 lab=oa1}
C {lab_pin.sym} 500 1920 0 0 {name=l213 lab=VG}
C {lab_pin.sym} 540 1920 0 1 {name=l214 lab=VSS}
T {output unit, strong inversion for noise} 580 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1920 0 0 {name=MNO1
L=18
W=0.42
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
C {lab_pin.sym} 1060 1890 0 1 {name=l217 lab=oa1}
C {lab_pin.sym} 1060 1950 0 1 {name=l218 lab=oa2}
C {lab_pin.sym} 1020 1920 0 0 {name=l219 lab=VG}
C {lab_pin.sym} 1060 1920 0 1 {name=l220 lab=VSS}
T {output unit, strong inversion for noise} 1100 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1920 0 0 {name=MNO2
L=18
W=0.42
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
C {lab_pin.sym} 1580 1890 0 1 {name=l223 lab=oa2}
C {lab_pin.sym} 1580 1950 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 1540 1920 0 0 {name=l225 lab=VG}
C {lab_pin.sym} 1580 1920 0 1 {name=l226 lab=VSS}
T {output unit, strong inversion for noise} 1620 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1920 0 0 {name=MNOC
L=2
W=2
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
C {lab_pin.sym} 2100 1890 0 1 {name=l229 lab=IOUT}
C {lab_pin.sym} 2100 1950 0 1 {name=l230 lab=OC}
C {lab_pin.sym} 2060 1920 0 0 {name=l231 lab=VG}
C {lab_pin.sym} 2100 1920 0 1 {name=l232 lab=VSS}
T {cascode, vgs above the follower shift at slow} 2140 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1920 0 0 {name=MPF
L=0.35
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
C {lab_pin.sym} 2620 1890 0 1 {name=l235 lab=FO}
C {lab_pin.sym} 2620 1950 0 1 {name=l236 lab=VSS}
C {lab_pin.sym} 2580 1920 0 0 {name=l237 lab=XF}
C {lab_pin.sym} 2620 1920 0 1 {name=l238 lab=FO}
T {follower, short and wide for a small shift} 2660 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=MPFB
L=4
W=16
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
C {lab_pin.sym} 20 2210 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 20 2270 0 1 {name=l242 lab=FO}
C {lab_pin.sym} -20 2240 0 0 {name=l243 lab=IB}
C {lab_pin.sym} 20 2240 0 1 {name=l244 lab=VDD}
T {follower bias, 800 na} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2240 0 0 {name=CX model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2210 0 1 {name=l247 lab=XF}
C {lab_pin.sym} 520 2270 0 1 {name=l248 lab=VSS}
T {sets the follower loop crossover} 560 2180 0 0 0.2 0.2 {}
C {capa.sym} 1040 2240 0 0 {name=CWsns m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 2210 0 1 {name=l251 lab=SNS}
C {lab_pin.sym} 1040 2270 0 1 {name=l252 lab=VSS}
T {wire load estimate} 1080 2180 0 0 0.2 0.2 {}
C {capa.sym} 1560 2240 0 0 {name=CWx m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 2210 0 1 {name=l255 lab=XF}
C {lab_pin.sym} 1560 2270 0 1 {name=l256 lab=VSS}
T {wire load estimate} 1600 2180 0 0 0.2 0.2 {}
C {capa.sym} 2080 2240 0 0 {name=CWg m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2080 2210 0 1 {name=l259 lab=G}
C {lab_pin.sym} 2080 2270 0 1 {name=l260 lab=VSS}
T {wire load estimate} 2120 2180 0 0 0.2 0.2 {}
C {capa.sym} 2600 2240 0 0 {name=CWvg m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 2210 0 1 {name=l263 lab=VG}
C {lab_pin.sym} 2600 2270 0 1 {name=l264 lab=VSS}
T {wire load estimate} 2640 2180 0 0 0.2 0.2 {}
C {capa.sym} 0 2560 0 0 {name=CWiout m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2530 0 1 {name=l267 lab=IOUT}
C {lab_pin.sym} 0 2590 0 1 {name=l268 lab=VSS}
T {wire load estimate} 40 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2560 0 0 {name=MPC1
L=0.5
W=16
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
C {lab_pin.sym} 540 2530 0 1 {name=l300 lab=AP1}
C {lab_pin.sym} 540 2590 0 1 {name=l301 lab=AD}
C {lab_pin.sym} 500 2560 0 0 {name=l302 lab=VCOM}
C {lab_pin.sym} 540 2560 0 1 {name=l303 lab=AT}
T {gate on vcom, about 0.2 v across the pair} 560 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2560 0 0 {name=MPC2
L=0.5
W=16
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
C {lab_pin.sym} 1060 2530 0 1 {name=l304 lab=AP2}
C {lab_pin.sym} 1060 2590 0 1 {name=l305 lab=G}
C {lab_pin.sym} 1020 2560 0 0 {name=l306 lab=VCOM}
C {lab_pin.sym} 1060 2560 0 1 {name=l307 lab=AT}
T {gate on vcom, about 0.2 v across the pair} 1080 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 2560 0 0 {name=MNC1
L=0.5
W=10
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
C {lab_pin.sym} 1580 2530 0 1 {name=l308 lab=AD}
C {lab_pin.sym} 1580 2590 0 1 {name=l309 lab=AN1}
C {lab_pin.sym} 1540 2560 0 0 {name=l310 lab=AD}
C {lab_pin.sym} 1580 2560 0 1 {name=l311 lab=VSS}
T {wide lvt on the diode line, load drains near 0.15 v} 1600 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 2560 0 0 {name=MNC2
L=0.5
W=10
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
C {lab_pin.sym} 2100 2530 0 1 {name=l312 lab=G}
C {lab_pin.sym} 2100 2590 0 1 {name=l313 lab=AN2}
C {lab_pin.sym} 2060 2560 0 0 {name=l314 lab=AD}
C {lab_pin.sym} 2100 2560 0 1 {name=l315 lab=VSS}
T {wide lvt on the diode line, load drains near 0.15 v} 2120 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 2560 0 0 {name=MNIC[7:0]
L=2
W=2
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
C {lab_pin.sym} 2620 2530 0 1 {name=l316 lab=XF}
C {lab_pin.sym} 2620 2590 0 1 {name=l317 lab=X}
C {lab_pin.sym} 2580 2560 0 0 {name=l318 lab=VG}
C {lab_pin.sym} 2620 2560 0 1 {name=l319 lab=VSS}
T {copies of the output cascode, x tracks oc} 2640 2500 0 0 0.2 0.2 {}
