v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 120 130 120 {}
L 4 -130 -20 -130 120 {}
L 4 130 -20 130 120 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=IN dir=in}
L 4 -150 40 -130 40 {}
T {IN} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=OUT dir=out}
L 4 -150 60 -130 60 {}
T {OUT} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=IB dir=inout}
L 4 -150 80 -130 80 {}
T {IB} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=FB dir=in}
L 4 -150 100 -130 100 {}
T {FB} -125 96 0 0 0.2 0.2 {}
