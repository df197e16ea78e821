v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* stage.sym  symbol of the two-branch pump stage
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 50 -70 50 70 {}
L 4 50 70 -50 70 {}
L 4 -50 70 -50 -70 {}
L 4 -70 -50 -50 -50 {}
L 4 50 -50 70 -50 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 -70 50 -50 50 {}
L 4 0 70 0 90 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=IN dir=in}
B 5 67.5 -52.5 72.5 -47.5 {name=OUT dir=out}
B 5 -72.5 -12.5 -67.5 -7.5 {name=CKA dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=CKB dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=GPA dir=in}
B 5 -72.5 47.5 -67.5 52.5 {name=GPB dir=in}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {IN} -45 -56 0 0 0.2 0.2 {}
T {OUT} 45 -56 0 1 0.2 0.2 {}
T {CKA} -45 -16 0 0 0.2 0.2 {}
T {CKB} -45 4 0 0 0.2 0.2 {}
T {GPA} -45 24 0 0 0.2 0.2 {}
T {GPB} -45 44 0 0 0.2 0.2 {}
T {VSS} -10 54 0 0 0.2 0.2 {}
T {@symname} -25 -90 0 0 0.25 0.25 {}
T {@name} 55 75 0 0 0.2 0.2 {}
