v {xschem version=3.4.7 file_version=1.2
* --------------------------------------------------------------
* comp.sch        two-stage open-loop comparator for the detector
* --------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {2.27 MOhm, 0.42 uA bias at typical.
A resistor bias needs no start-up circuit.} -180 -130 0 0 0.2 0.2 {}
T {bias diode, weak inversion,
L as MT and M6} -330 110 0 0 0.2 0.2 {}
T {twice MB, 0.84 uA tail} 120 110 0 0 0.2 0.2 {}
T {weak-inversion pair, 20 um2 each
for 1.2 mV offset at 1 sigma} 30 60 0 0 0.2 0.2 {}
T {mirror load, 9 um2, gm well below the pair} 30 -200 0 0 0.2 0.2 {}
T {twice M4, so stage1 balances
against M6 at zero input} 440 -200 0 0 0.2 0.2 {}
T {twice MB, 0.84 uA} 440 60 0 0 0.2 0.2 {}
T {long channels limit the crowbar
current near the trip} 640 -200 0 0 0.2 0.2 {}
T {Metal1/2 routing at 0.1 fF/um: mirror 20 um, stage1 30 um, tail 40 um,
bias 40 um, stage2 20 um} -20 300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=TRIP}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rhigh.sym} -200 -100 0 0 {name=RB
w=0.5u
l=700u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 -130 0 0 {name=p6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -200 -70 0 0 {name=p7 sig_type=std_logic lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=MB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -200 30 0 0 {name=p8 sig_type=std_logic lab=bias}
C {lab_pin.sym} -240 60 0 0 {name=p9 sig_type=std_logic lab=bias}
C {lab_pin.sym} -200 90 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 60 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=MT
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 90 0 1 {name=p12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 120 0 0 {name=p13 sig_type=std_logic lab=bias}
C {lab_pin.sym} 100 150 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 120 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M1
l=1u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -10 0 1 {name=p16 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 20 0 0 {name=p17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 50 0 1 {name=p18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 20 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M2
l=1u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -10 0 1 {name=p20 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 180 20 0 0 {name=p21 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 50 0 1 {name=p22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 20 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M3
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -90 0 1 {name=p25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 -120 0 0 {name=p26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -120 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M4
l=3u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -150 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -90 0 1 {name=p29 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 180 -120 0 0 {name=p30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 -120 0 1 {name=p31 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M5
l=3u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -150 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -90 0 1 {name=p33 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 -120 0 0 {name=p34 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 -120 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 20 0 0 {name=M6
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -10 0 1 {name=p36 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 20 0 0 {name=p37 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 50 0 1 {name=p38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 20 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -120 0 0 {name=M7
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -150 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -90 0 1 {name=p41 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 580 -120 0 0 {name=p42 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -120 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=M8
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -10 0 1 {name=p44 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 580 20 0 0 {name=p45 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 50 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 20 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=C1
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 0 220 0 0 {name=p48 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 0 280 0 0 {name=p49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 250 0 0 {name=C2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 100 220 0 0 {name=p50 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 100 280 0 0 {name=p51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 250 0 0 {name=C3
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 200 220 0 0 {name=p52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 280 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 250 0 0 {name=C4
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 300 220 0 0 {name=p54 sig_type=std_logic lab=bias}
C {lab_pin.sym} 300 280 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C5
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 400 220 0 0 {name=p56 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 400 280 0 0 {name=p57 sig_type=std_logic lab=VSS}
