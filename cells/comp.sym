v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------
* comp.sym        symbol of the detector comparator
* --------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INP dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=INN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=TRIP dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -35 -26 0 0 0.2 0.2 {}
T {INN} -35 14 0 0 0.2 0.2 {}
T {TRIP} 35 -6 0 1 0.2 0.2 {}
T {VDD} 5 -46 0 0 0.2 0.2 {}
T {VSS} 5 36 0 0 0.2 0.2 {}
T {@symname} 45 40 0 0 0.25 0.25 {}
T {@name} 45 -66 0 0 0.25 0.25 {}
