v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dbl.sch   voltage doubler and gate clock outputs
(written by clock_cells.py, do not edit by hand)} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -180 0 0 {name=p1 lab=CKDA}
C {devices/ipin.sym} 160 -180 0 0 {name=p2 lab=CKDB}
C {devices/ipin.sym} 280 -180 0 0 {name=p3 lab=PDA}
C {devices/ipin.sym} 400 -180 0 0 {name=p4 lab=PDB}
C {devices/opin.sym} 520 -180 0 0 {name=p5 lab=CKP}
C {devices/opin.sym} 640 -180 0 0 {name=p6 lab=CKPB}
C {devices/opin.sym} 760 -180 0 0 {name=p7 lab=GPA}
C {devices/opin.sym} 880 -180 0 0 {name=p8 lab=GPB}
C {devices/iopin.sym} 1000 -180 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1120 -180 0 0 {name=p10 lab=VSS}
T {park detect} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 140 0 0 {name=MPPKDA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 110 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 140 0 0 {name=l2 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 140 170 0 1 {name=l3 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 140 140 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PDA and PDB are high together only while parked} 80 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=MPPKDB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 110 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 140 0 0 {name=l6 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 170 0 1 {name=l7 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 420 140 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PDA and PDB are high together only while parked} 360 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 140 0 0 {name=MNPKDA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 110 0 1 {name=l9 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 660 140 0 0 {name=l10 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 700 170 0 1 {name=l11 sig_type=std_logic lab=net_pkd}
C {devices/lab_pin.sym} 700 140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {PDA and PDB are high together only while parked} 640 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=MNPKDB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 110 0 1 {name=l13 sig_type=std_logic lab=net_pkd}
C {devices/lab_pin.sym} 940 140 0 0 {name=l14 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 980 170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {PDA and PDB are high together only while parked} 920 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 140 0 0 {name=MPPKI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 110 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l18 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l19 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 1260 140 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {park detect} 1200 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 140 0 0 {name=MNPKI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 110 0 1 {name=l21 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 1500 140 0 0 {name=l22 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 1540 170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {park detect} 1480 190 0 0 0.18 0.18 {}
T {phase A doubler} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 400 0 0 {name=CDA
model=cap_cmim
w=100u
l=100u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 370 0 0 {name=l25 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 120 430 0 1 {name=l26 sig_type=std_logic lab=CKDA}
T {15 pF keeps GP droop below 0.05 VDD} 80 450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CWCKP
model=cparasitic
C=30f
spiceprefix=X
}
C {devices/lab_pin.sym} 400 370 0 0 {name=l27 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 400 430 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {n-well of MOAP plus 100 um Metal2} 360 450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 680 400 0 0 {name=CBCKP
model=cparasitic
C=70f
spiceprefix=X
}
C {devices/lab_pin.sym} 680 370 0 0 {name=l29 sig_type=std_logic lab=CKDA}
C {devices/lab_pin.sym} 680 430 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {bottom plate, 10000 um2 x 0.007 fF/um2} 640 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MPREA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 370 0 1 {name=l31 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 940 400 0 0 {name=l32 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 980 430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {restores CKP to VDD each low half-cycle} 920 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MPAXAA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l36 sig_type=std_logic lab=CKDA}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l37 sig_type=std_logic lab=net_axa}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 1200 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 400 0 0 {name=MPAXAB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l39 sig_type=std_logic lab=net_axa}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l40 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l41 sig_type=std_logic lab=ckd_a_b}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 1480 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNAXAA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l43 sig_type=std_logic lab=ckd_a_b}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l44 sig_type=std_logic lab=CKDA}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 1760 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MNAXAB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l47 sig_type=std_logic lab=ckd_a_b}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l48 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 2040 450 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 120 660 0 0 {name=CXA
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 630 0 0 {name=l51 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 120 690 0 1 {name=l52 sig_type=std_logic lab=ckd_a_b}
T {100 fF, 20x the MPREA gate} 80 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MAUXA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 380 660 0 0 {name=l54 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 420 690 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 660 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {refills the auxiliary node} 360 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 680 660 0 0 {name=CWaux_a
model=cparasitic
C=3f
spiceprefix=X
}
C {devices/lab_pin.sym} 680 630 0 0 {name=l57 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 680 690 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {30 um of Metal1} 640 710 0 0 0.18 0.18 {}
T {phase A gate clock output} 0 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 920 0 0 {name=MOAP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 890 0 1 {name=l59 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 100 920 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 950 0 1 {name=l61 sig_type=std_logic lab=GPA}
C {devices/lab_pin.sym} 140 920 0 1 {name=l62 sig_type=std_logic lab=CKP}
T {charges 0.3 pF in under 1 ns} 80 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MOAC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 890 0 1 {name=l63 sig_type=std_logic lab=GPA}
C {devices/lab_pin.sym} 380 920 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 950 0 1 {name=l65 sig_type=std_logic lab=cas_a}
C {devices/lab_pin.sym} 420 920 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD} 360 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 920 0 0 {name=MOAS
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 890 0 1 {name=l67 sig_type=std_logic lab=cas_a}
C {devices/lab_pin.sym} 660 920 0 0 {name=l68 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 700 950 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 920 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {pulls 0.3 pF to VSS in about 2 ns} 640 970 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 960 920 0 0 {name=CWGPA
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 960 890 0 0 {name=l71 sig_type=std_logic lab=GPA}
C {devices/lab_pin.sym} 960 950 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {200 um of Metal2 inside dbl} 920 970 0 0 0.18 0.18 {}
T {phase B doubler} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 1180 0 0 {name=CDB
model=cap_cmim
w=100u
l=100u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l73 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 120 1210 0 1 {name=l74 sig_type=std_logic lab=CKDB}
T {15 pF keeps GP droop below 0.05 VDD} 80 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 400 1180 0 0 {name=CWCKPB
model=cparasitic
C=30f
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l75 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 400 1210 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {n-well of MOBP plus 100 um Metal2} 360 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 680 1180 0 0 {name=CBCKPB
model=cparasitic
C=70f
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l77 sig_type=std_logic lab=CKDB}
C {devices/lab_pin.sym} 680 1210 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {bottom plate, 10000 um2 x 0.007 fF/um2} 640 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1180 0 0 {name=MPREB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l79 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l80 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 980 1210 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 1180 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {restores CKPB to VDD each low half-cycle} 920 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1180 0 0 {name=MPAXBA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1150 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l84 sig_type=std_logic lab=CKDB}
C {devices/lab_pin.sym} 1260 1210 0 1 {name=l85 sig_type=std_logic lab=net_axb}
C {devices/lab_pin.sym} 1260 1180 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 1200 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1180 0 0 {name=MPAXBB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1150 0 1 {name=l87 sig_type=std_logic lab=net_axb}
C {devices/lab_pin.sym} 1500 1180 0 0 {name=l88 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 1540 1210 0 1 {name=l89 sig_type=std_logic lab=ckd_b_b}
C {devices/lab_pin.sym} 1540 1180 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 1480 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1180 0 0 {name=MNAXBA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l91 sig_type=std_logic lab=ckd_b_b}
C {devices/lab_pin.sym} 1780 1180 0 0 {name=l92 sig_type=std_logic lab=CKDB}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 1760 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1180 0 0 {name=MNAXBB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1150 0 1 {name=l95 sig_type=std_logic lab=ckd_b_b}
C {devices/lab_pin.sym} 2060 1180 0 0 {name=l96 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 2100 1210 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 1180 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {complement of CKD clocks the auxiliary doubler, held low while parked} 2040 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 120 1440 0 0 {name=CXB
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1410 0 0 {name=l99 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l100 sig_type=std_logic lab=ckd_b_b}
T {100 fF, 20x the MPREB gate} 80 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MAUXB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l101 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l102 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {refills the auxiliary node} 360 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 680 1440 0 0 {name=CWaux_b
model=cparasitic
C=3f
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1410 0 0 {name=l105 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 680 1470 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {30 um of Metal1} 640 1490 0 0 0.18 0.18 {}
T {phase B gate clock output} 0 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1700 0 0 {name=MOBP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1670 0 1 {name=l107 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 100 1700 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 1730 0 1 {name=l109 sig_type=std_logic lab=GPB}
C {devices/lab_pin.sym} 140 1700 0 1 {name=l110 sig_type=std_logic lab=CKPB}
T {charges 0.3 pF in under 1 ns} 80 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MOBC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l111 sig_type=std_logic lab=GPB}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l113 sig_type=std_logic lab=cas_b}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD} 360 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1700 0 0 {name=MOBS
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l115 sig_type=std_logic lab=cas_b}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l116 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1700 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {pulls 0.3 pF to VSS in about 2 ns} 640 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 960 1700 0 0 {name=CWGPB
model=cparasitic
C=20f
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1670 0 0 {name=l119 sig_type=std_logic lab=GPB}
C {devices/lab_pin.sym} 960 1730 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {200 um of Metal2 inside dbl} 920 1750 0 0 0.18 0.18 {}
