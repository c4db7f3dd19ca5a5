v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
L 7 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 7 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 7 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INP dir=in pinnumber=3}
T {INP} -95 34 0 0 0.2 0.2 {}
L 7 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN dir=in pinnumber=4}
T {INN} -95 54 0 0 0.2 0.2 {}
L 7 -100 80 -120 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=CLK dir=in pinnumber=5}
T {CLK} -95 74 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out pinnumber=6}
T {OUT} 95 -6 0 1 0.2 0.2 {}
L 7 -100 100 -120 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=RST dir=in pinnumber=7}
T {RST} -95 94 0 0 0.2 0.2 {}
