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
L 4 -100 220 100 220 {}
L 4 -100 -20 -100 220 {}
L 4 100 -20 100 220 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 225 0 0 0.2 0.2 {}
L 7 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -95 -6 0 0 0.2 0.2 {}
L 7 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -95 14 0 0 0.2 0.2 {}
L 7 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in pinnumber=3}
T {EN} -95 34 0 0 0.2 0.2 {}
L 7 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM[5] dir=in pinnumber=4}
T {TRIM[5]} -95 54 0 0 0.2 0.2 {}
L 7 -100 80 -120 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM[4] dir=in pinnumber=5}
T {TRIM[4]} -95 74 0 0 0.2 0.2 {}
L 7 -100 100 -120 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM[3] dir=in pinnumber=6}
T {TRIM[3]} -95 94 0 0 0.2 0.2 {}
L 7 -100 120 -120 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM[2] dir=in pinnumber=7}
T {TRIM[2]} -95 114 0 0 0.2 0.2 {}
L 7 -100 140 -120 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM[1] dir=in pinnumber=8}
T {TRIM[1]} -95 134 0 0 0.2 0.2 {}
L 7 -100 160 -120 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM[0] dir=in pinnumber=9}
T {TRIM[0]} -95 154 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=OSC dir=out pinnumber=10}
T {OSC} 95 -6 0 1 0.2 0.2 {}
