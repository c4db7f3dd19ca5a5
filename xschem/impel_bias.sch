v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 100 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 130 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 160 0 0 {name=p2 lab=IBIAS}
C {opin.sym} 40 190 0 0 {name=p3 lab=IB_REFA}
C {opin.sym} 40 220 0 0 {name=p4 lab=IB_REFB}
C {opin.sym} 40 250 0 0 {name=p5 lab=IB_OUT}
C {opin.sym} 40 280 0 0 {name=p6 lab=IB_CNV}
C {opin.sym} 40 310 0 0 {name=p7 lab=IB_INT}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M0
L=1
W=8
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
C {lab_pin.sym} 320 170 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 230 0 1 {name=l11 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {self-cascode top, wide} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M0B
L=20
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
C {lab_pin.sym} 620 170 0 1 {name=l15 sig_type=std_logic lab=d0}
C {lab_pin.sym} 580 200 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {long l sets 100 na} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M1
L=1
W=8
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
C {lab_pin.sym} 920 170 0 1 {name=l21 sig_type=std_logic lab=IB_REFA}
C {lab_pin.sym} 880 200 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 230 0 1 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {self-cascode, flat from 0.4 v} 840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M1B
L=20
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
C {lab_pin.sym} 1220 170 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1180 200 0 0 {name=l28 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {1:1 copy of the diode} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M2
L=1
W=8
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
C {lab_pin.sym} 1520 170 0 1 {name=l33 sig_type=std_logic lab=IB_REFB}
C {lab_pin.sym} 1480 200 0 0 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 230 0 1 {name=l35 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1520 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {self-cascode, flat from 0.4 v} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M2B
L=20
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
C {lab_pin.sym} 1820 170 0 1 {name=l39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1780 200 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1820 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {1:1 copy of the diode} 1740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M3
L=1
W=8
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
C {lab_pin.sym} 2120 170 0 1 {name=l45 sig_type=std_logic lab=IB_OUT}
C {lab_pin.sym} 2080 200 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {self-cascode, flat from 0.4 v} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M3B
L=20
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
C {lab_pin.sym} 2420 170 0 1 {name=l51 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2380 200 0 0 {name=l52 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2420 230 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {1:1 copy of the diode} 2340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M4
L=1
W=8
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
C {lab_pin.sym} 2720 170 0 1 {name=l57 sig_type=std_logic lab=IB_CNV}
C {lab_pin.sym} 2680 200 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2720 230 0 1 {name=l59 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2720 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {self-cascode, flat from 0.4 v} 2640 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M4B
L=20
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
C {lab_pin.sym} 3020 170 0 1 {name=l63 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2980 200 0 0 {name=l64 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3020 230 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 200 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {1:1 copy of the diode} 2940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M5
L=1
W=8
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
C {lab_pin.sym} 320 410 0 1 {name=l69 sig_type=std_logic lab=IB_INT}
C {lab_pin.sym} 280 440 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 470 0 1 {name=l71 sig_type=std_logic lab=d5}
C {lab_pin.sym} 320 440 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {self-cascode, flat from 0.4 v} 240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M5B
L=20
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
C {lab_pin.sym} 620 410 0 1 {name=l75 sig_type=std_logic lab=d5}
C {lab_pin.sym} 580 440 0 0 {name=l76 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 470 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {1:1 copy of the diode} 540 485 0 0 0.2 0.2 {}
C {capa.sym} 900 440 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 410 0 1 {name=l81 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 900 470 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {wire load estimate} 860 485 0 0 0.2 0.2 {}
