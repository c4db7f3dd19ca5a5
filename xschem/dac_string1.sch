v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 100 0 0 {name=p0 lab=VREFP}
C {ipin.sym} 40 130 0 0 {name=p1 lab=VREFN}
C {opin.sym} 40 160 0 0 {name=p2 lab=VH}
C {opin.sym} 40 190 0 0 {name=p3 lab=VL}
C {iopin.sym} 40 220 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R0
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 170 0 1 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 300 230 0 1 {name=l7 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 280 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 1 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 230 0 1 {name=l12 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 200 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=R2
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 170 0 1 {name=l16 sig_type=std_logic lab=n3}
C {lab_pin.sym} 900 230 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 860 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l21 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1200 230 0 1 {name=l22 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1180 200 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 1160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=R4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 170 0 1 {name=l26 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1500 230 0 1 {name=l27 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1480 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 1460 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 170 0 1 {name=l31 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1800 230 0 1 {name=l32 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1780 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 1760 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 200 0 0 {name=R6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 170 0 1 {name=l36 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2100 230 0 1 {name=l37 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2080 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 2060 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R7
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 170 0 1 {name=l41 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2400 230 0 1 {name=l42 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2380 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 2360 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 200 0 0 {name=R8
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2700 170 0 1 {name=l46 sig_type=std_logic lab=n9}
C {lab_pin.sym} 2700 230 0 1 {name=l47 sig_type=std_logic lab=VH}
C {lab_pin.sym} 2680 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 2660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=R9
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3000 170 0 1 {name=l51 sig_type=std_logic lab=n10}
C {lab_pin.sym} 3000 230 0 1 {name=l52 sig_type=std_logic lab=n9}
C {lab_pin.sym} 2980 200 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 2960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 440 0 0 {name=R10
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 410 0 1 {name=l56 sig_type=std_logic lab=n11}
C {lab_pin.sym} 300 470 0 1 {name=l57 sig_type=std_logic lab=n10}
C {lab_pin.sym} 280 440 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 260 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 440 0 0 {name=R11
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 410 0 1 {name=l61 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 600 470 0 1 {name=l62 sig_type=std_logic lab=n11}
C {lab_pin.sym} 580 440 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {equal 250 kohm unit} 560 485 0 0 0.2 0.2 {}
C {capa.sym} 900 440 0 0 {name=Cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 900 410 0 1 {name=l66 sig_type=std_logic lab=VH}
C {lab_pin.sym} 900 470 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {wire load estimate} 860 485 0 0 0.2 0.2 {}
C {capa.sym} 1200 440 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1200 410 0 1 {name=l70 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1200 470 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {wire load estimate} 1160 485 0 0 0.2 0.2 {}
