v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 7 -80 -60 -60 -60 {}
T {CLK} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CLK dir=in}
L 7 -80 -40 -60 -40 {}
T {EN} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=EN dir=in}
L 7 60 -60 80 -60 {}
T {CKA} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=CKA dir=out}
L 7 60 -40 80 -40 {}
T {CKB} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CKB dir=out}
L 7 60 -20 80 -20 {}
T {CKDA} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CKDA dir=out}
L 7 60 0 80 0 {}
T {CKDB} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CKDB dir=out}
L 7 60 20 80 20 {}
T {PDA} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=PDA dir=out}
L 7 60 40 80 40 {}
T {PDB} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=PDB dir=out}
L 7 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 7 0 80 0 100 {}
T {VSS} 5 66 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -30 105 0 0 0.25 0.25 {}
T {@name} -30 -110 0 0 0.2 0.2 {}
