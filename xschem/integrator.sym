v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 200 120 200 {}
L 4 -120 -20 -120 200 {}
L 4 120 -20 120 200 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 130 -40 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSS dir=inout}
L 4 -140 20 -120 20 {}
T {VSS} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCOM dir=in}
L 4 -140 40 -120 40 {}
T {VCOM} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=INN dir=inout}
L 4 -140 60 -120 60 {}
T {INN} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=OUT dir=out}
L 4 -140 80 -120 80 {}
T {OUT} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=INT_RST dir=in}
L 4 -140 100 -120 100 {}
T {INT_RST} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=BAND_EN[2:0] dir=in}
L 4 -140 120 -120 120 {}
T {BAND_EN[2:0]} -115 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=IB dir=inout}
L 4 -140 140 -120 140 {}
T {IB} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=INA dir=in}
L 4 -140 160 -120 160 {}
T {INA} -115 154 0 0 0.2 0.2 {}
