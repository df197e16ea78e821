v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------
* divider.sch     rhigh output divider with a one-sixth tap
* --------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Units R1 to R6 are 1 MOhm each (0.8 um x 529.3 um, 735 squares).
6 MOhm in all keeps the current at 0.92 uA at 3.6 V at res bcs and 85 C.
The 0.8 um width holds the tap ratio error near 4.4 mV at 3 sigma.} -20 -260 0 0 0.25 0.25 {}
T {end dummy} -110 50 0 0 0.2 0.2 {}
T {end dummy} 730 50 0 0 0.2 0.2 {}
T {50 um of Metal2 to comp, 5 fF} 770 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=TOP}
C {opin.sym} -200 -130 0 0 {name=p2 lab=TAP}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} -80 0 0 0 {name=RD1
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -80 -30 0 0 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 30 0 0 {name=p5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 40 0 0 0 {name=R1
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 -30 0 0 {name=p6 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 40 30 0 0 {name=p7 sig_type=std_logic lab=n4}
C {sg13g2_pr/rhigh.sym} 160 0 0 0 {name=R2
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 160 -30 0 0 {name=p8 sig_type=std_logic lab=n4}
C {lab_pin.sym} 160 30 0 0 {name=p9 sig_type=std_logic lab=n3}
C {sg13g2_pr/rhigh.sym} 280 0 0 0 {name=R3
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 280 -30 0 0 {name=p10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 280 30 0 0 {name=p11 sig_type=std_logic lab=n2}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R4
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=p12 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 30 0 0 {name=p13 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 520 0 0 0 {name=R5
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 -30 0 0 {name=p14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 30 0 0 {name=p15 sig_type=std_logic lab=TAP}
C {sg13g2_pr/rhigh.sym} 640 0 0 0 {name=R6
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -30 0 0 {name=p16 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 640 30 0 0 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 760 0 0 0 {name=RD2
w=0.8u
l=529.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 760 -30 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 30 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -100 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 880 -130 0 0 {name=p20 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 880 -70 0 0 {name=p21 sig_type=std_logic lab=VSS}
