v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------
* divider.sym     symbol of the output divider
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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=TOP dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=TAP dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {TOP} -35 -26 0 0 0.2 0.2 {}
T {TAP} 35 -26 0 1 0.2 0.2 {}
T {VSS} -35 14 0 0 0.2 0.2 {}
T {@symname} -35 46 0 0 0.25 0.25 {}
T {@name} -35 -62 0 0 0.25 0.25 {}
