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
C {devices/iopin.sym} 1000 -180 0 0 {name=p9 lab=RAIL}
C {devices/iopin.sym} 1120 -180 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 1240 -180 0 0 {name=p11 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 140 0 0 {name=MPHOLDA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l26 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l27 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {holds the keeper pull-ups off until RAIL passes about 0.6 VDD} 1760 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 140 0 0 {name=MPHOLDB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 110 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 140 0 0 {name=l30 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l31 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {keeper pull-ups off while parked} 2040 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MNHOLDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 370 0 1 {name=l33 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 100 400 0 0 {name=l34 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 140 430 0 1 {name=l35 sig_type=std_logic lab=net_hold}
C {devices/lab_pin.sym} 140 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {weak, for a high threshold on RAIL} 80 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNHOLDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=net_hold}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {weak, for a high threshold on RAIL} 360 450 0 0 0.18 0.18 {}
T {phase A doubler} 0 560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 660 0 0 {name=CDA_1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 630 0 0 {name=l41 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 120 690 0 1 {name=l42 sig_type=std_logic lab=CKDA}
T {11 units of 30 um, 15 pF keeps GP droop below 0.05 VDD} 80 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 660 0 0 {name=CDA_2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 630 0 0 {name=l43 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 400 690 0 1 {name=l44 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 680 660 0 0 {name=CDA_3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 630 0 0 {name=l45 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 680 690 0 1 {name=l46 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 960 660 0 0 {name=CDA_4
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 630 0 0 {name=l47 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 960 690 0 1 {name=l48 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 1240 660 0 0 {name=CDA_5
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l49 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1240 690 0 1 {name=l50 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 1520 660 0 0 {name=CDA_6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l51 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l52 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=CDA_7
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l53 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1800 690 0 1 {name=l54 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 2080 660 0 0 {name=CDA_8
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 630 0 0 {name=l55 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l56 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 120 920 0 0 {name=CDA_9
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 890 0 0 {name=l57 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 120 950 0 1 {name=l58 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 400 920 0 0 {name=CDA_10
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 890 0 0 {name=l59 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 400 950 0 1 {name=l60 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/cap_cmim.sym} 680 920 0 0 {name=CDA_11
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 890 0 0 {name=l61 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 680 950 0 1 {name=l62 sig_type=std_logic lab=CKDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 920 0 0 {name=MPREA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 890 0 1 {name=l63 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 940 920 0 0 {name=l64 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 980 950 0 1 {name=l65 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 980 920 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {restores CKP to RAIL each low half-cycle} 920 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 920 0 0 {name=MPAXAA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 890 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l68 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 1260 950 0 1 {name=l69 sig_type=std_logic lab=aux_clock_a_b}
C {devices/lab_pin.sym} 1260 920 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 1200 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 920 0 0 {name=MPAXAB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 890 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 920 0 0 {name=l72 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 1540 950 0 1 {name=l73 sig_type=std_logic lab=aux_clock_a_b}
C {devices/lab_pin.sym} 1540 920 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 1480 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 920 0 0 {name=MNAXAA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l75 sig_type=std_logic lab=aux_clock_a_b}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l76 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l77 sig_type=std_logic lab=net_axa}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 1760 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 920 0 0 {name=MNAXAB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 890 0 1 {name=l79 sig_type=std_logic lab=net_axa}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l80 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 2100 950 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 920 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 2040 970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1180 0 0 {name=MPAXAI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1150 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l84 sig_type=std_logic lab=aux_clock_a_b}
C {devices/lab_pin.sym} 140 1210 0 1 {name=l85 sig_type=std_logic lab=ckd_a_b}
C {devices/lab_pin.sym} 140 1180 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {drives the 100 fF auxiliary capacitor} 80 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1180 0 0 {name=MNAXAI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l87 sig_type=std_logic lab=ckd_a_b}
C {devices/lab_pin.sym} 380 1180 0 0 {name=l88 sig_type=std_logic lab=aux_clock_a_b}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {drives the 100 fF auxiliary capacitor} 360 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 680 1180 0 0 {name=CXA
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l91 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 680 1210 0 1 {name=l92 sig_type=std_logic lab=ckd_a_b}
T {100 fF, 20x the MPREA gate} 640 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1180 0 0 {name=MAUXA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l93 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 940 1180 0 0 {name=l94 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 980 1210 0 1 {name=l95 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 980 1180 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {refills the auxiliary node} 920 1230 0 0 0.18 0.18 {}
T {phase A parked keepers} 0 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1440 0 0 {name=MKCKPC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1410 0 1 {name=l97 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l99 sig_type=std_logic lab=keep_ckp}
C {devices/lab_pin.sym} 140 1440 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD while CKP runs} 80 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MKCKPS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l101 sig_type=std_logic lab=keep_ckp}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l102 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {holds CKP at VSS while parked} 360 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1440 0 0 {name=MKCKPP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l106 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l107 sig_type=std_logic lab=keep_ckp}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {holds the keeper node within 0.06 V of VDD at each edge of CKP} 640 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MKAUXAC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1410 0 1 {name=l109 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 940 1440 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 1470 0 1 {name=l111 sig_type=std_logic lab=keep_aux_a}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD while aux_a runs} 920 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1440 0 0 {name=MKAUXAS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1410 0 1 {name=l113 sig_type=std_logic lab=keep_aux_a}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l114 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1440 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {holds aux_a at VSS while parked} 1200 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1440 0 0 {name=MKAUXAP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1410 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l118 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1540 1470 0 1 {name=l119 sig_type=std_logic lab=keep_aux_a}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {holds the keeper node within 0.06 V of VDD at each edge of aux_a} 1480 1490 0 0 0.18 0.18 {}
T {phase A gate clock output} 0 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1700 0 0 {name=MOAP
l=0.13u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1670 0 1 {name=l121 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 100 1700 0 0 {name=l122 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 140 1730 0 1 {name=l123 sig_type=std_logic lab=GPA}
C {devices/lab_pin.sym} 140 1700 0 1 {name=l124 sig_type=std_logic lab=CKP}
T {holds GP within 0.1 V of the doubler node when the stages kick it} 80 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MOAC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l125 sig_type=std_logic lab=GPA}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l127 sig_type=std_logic lab=cas_a}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD} 360 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1700 0 0 {name=MOAS
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l129 sig_type=std_logic lab=cas_a}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l130 sig_type=std_logic lab=PDA}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1700 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {pulls 0.3 pF to VSS in about 2 ns} 640 1750 0 0 0.18 0.18 {}
T {phase B doubler} 0 1860 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 1960 0 0 {name=CDB_1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l133 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 120 1990 0 1 {name=l134 sig_type=std_logic lab=CKDB}
T {11 units of 30 um, 15 pF keeps GP droop below 0.05 VDD} 80 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 1960 0 0 {name=CDB_2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1930 0 0 {name=l135 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 400 1990 0 1 {name=l136 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 680 1960 0 0 {name=CDB_3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1930 0 0 {name=l137 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 680 1990 0 1 {name=l138 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 960 1960 0 0 {name=CDB_4
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1930 0 0 {name=l139 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 960 1990 0 1 {name=l140 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 1240 1960 0 0 {name=CDB_5
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 1930 0 0 {name=l141 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 1240 1990 0 1 {name=l142 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 1520 1960 0 0 {name=CDB_6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l143 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 1520 1990 0 1 {name=l144 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 1800 1960 0 0 {name=CDB_7
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 1930 0 0 {name=l145 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 1800 1990 0 1 {name=l146 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 2080 1960 0 0 {name=CDB_8
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 1930 0 0 {name=l147 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 2080 1990 0 1 {name=l148 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 120 2220 0 0 {name=CDB_9
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2190 0 0 {name=l149 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 120 2250 0 1 {name=l150 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 400 2220 0 0 {name=CDB_10
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 2190 0 0 {name=l151 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 400 2250 0 1 {name=l152 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/cap_cmim.sym} 680 2220 0 0 {name=CDB_11
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2190 0 0 {name=l153 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 680 2250 0 1 {name=l154 sig_type=std_logic lab=CKDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2220 0 0 {name=MPREB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 2190 0 1 {name=l155 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 940 2220 0 0 {name=l156 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 980 2250 0 1 {name=l157 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 980 2220 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {restores CKPB to RAIL each low half-cycle} 920 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2220 0 0 {name=MPAXBA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2190 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l160 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1260 2250 0 1 {name=l161 sig_type=std_logic lab=aux_clock_b_b}
C {devices/lab_pin.sym} 1260 2220 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 1200 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2220 0 0 {name=MPAXBB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2190 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 2220 0 0 {name=l164 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 1540 2250 0 1 {name=l165 sig_type=std_logic lab=aux_clock_b_b}
C {devices/lab_pin.sym} 1540 2220 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 1480 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2220 0 0 {name=MNAXBA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2190 0 1 {name=l167 sig_type=std_logic lab=aux_clock_b_b}
C {devices/lab_pin.sym} 1780 2220 0 0 {name=l168 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1820 2250 0 1 {name=l169 sig_type=std_logic lab=net_axb}
C {devices/lab_pin.sym} 1820 2220 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 1760 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2220 0 0 {name=MNAXBB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 2190 0 1 {name=l171 sig_type=std_logic lab=net_axb}
C {devices/lab_pin.sym} 2060 2220 0 0 {name=l172 sig_type=std_logic lab=parked_b}
C {devices/lab_pin.sym} 2100 2250 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 2220 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {PD clocks the auxiliary doubler at full VDD, held low while parked} 2040 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2480 0 0 {name=MPAXBI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2450 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2480 0 0 {name=l176 sig_type=std_logic lab=aux_clock_b_b}
C {devices/lab_pin.sym} 140 2510 0 1 {name=l177 sig_type=std_logic lab=ckd_b_b}
C {devices/lab_pin.sym} 140 2480 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {drives the 100 fF auxiliary capacitor} 80 2530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2480 0 0 {name=MNAXBI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2450 0 1 {name=l179 sig_type=std_logic lab=ckd_b_b}
C {devices/lab_pin.sym} 380 2480 0 0 {name=l180 sig_type=std_logic lab=aux_clock_b_b}
C {devices/lab_pin.sym} 420 2510 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2480 0 1 {name=l182 sig_type=std_logic lab=VSS}
T {drives the 100 fF auxiliary capacitor} 360 2530 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 680 2480 0 0 {name=CXB
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2450 0 0 {name=l183 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 680 2510 0 1 {name=l184 sig_type=std_logic lab=ckd_b_b}
T {100 fF, 20x the MPREB gate} 640 2530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2480 0 0 {name=MAUXB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 2450 0 1 {name=l185 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 940 2480 0 0 {name=l186 sig_type=std_logic lab=aux_a}
C {devices/lab_pin.sym} 980 2510 0 1 {name=l187 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 980 2480 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {refills the auxiliary node} 920 2530 0 0 0.18 0.18 {}
T {phase B parked keepers} 0 2640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2740 0 0 {name=MKCKPBC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2710 0 1 {name=l189 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 100 2740 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 2770 0 1 {name=l191 sig_type=std_logic lab=keep_ckpb}
C {devices/lab_pin.sym} 140 2740 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD while CKPB runs} 80 2790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2740 0 0 {name=MKCKPBS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2710 0 1 {name=l193 sig_type=std_logic lab=keep_ckpb}
C {devices/lab_pin.sym} 380 2740 0 0 {name=l194 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2740 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {holds CKPB at VSS while parked} 360 2790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2740 0 0 {name=MKCKPBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2710 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 2740 0 0 {name=l198 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 700 2770 0 1 {name=l199 sig_type=std_logic lab=keep_ckpb}
C {devices/lab_pin.sym} 700 2740 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {holds the keeper node within 0.06 V of VDD at each edge of CKPB} 640 2790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2740 0 0 {name=MKAUXBC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 2710 0 1 {name=l201 sig_type=std_logic lab=aux_b}
C {devices/lab_pin.sym} 940 2740 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 2770 0 1 {name=l203 sig_type=std_logic lab=keep_aux_b}
C {devices/lab_pin.sym} 980 2740 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD while aux_b runs} 920 2790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2740 0 0 {name=MKAUXBS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 2710 0 1 {name=l205 sig_type=std_logic lab=keep_aux_b}
C {devices/lab_pin.sym} 1220 2740 0 0 {name=l206 sig_type=std_logic lab=parked}
C {devices/lab_pin.sym} 1260 2770 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 2740 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {holds aux_b at VSS while parked} 1200 2790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2740 0 0 {name=MKAUXBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 2710 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 2740 0 0 {name=l210 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1540 2770 0 1 {name=l211 sig_type=std_logic lab=keep_aux_b}
C {devices/lab_pin.sym} 1540 2740 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {holds the keeper node within 0.06 V of VDD at each edge of aux_b} 1480 2790 0 0 0.18 0.18 {}
T {phase B gate clock output} 0 2900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3000 0 0 {name=MOBP
l=0.13u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2970 0 1 {name=l213 sig_type=std_logic lab=CKPB}
C {devices/lab_pin.sym} 100 3000 0 0 {name=l214 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 140 3030 0 1 {name=l215 sig_type=std_logic lab=GPB}
C {devices/lab_pin.sym} 140 3000 0 1 {name=l216 sig_type=std_logic lab=CKPB}
T {holds GP within 0.1 V of the doubler node when the stages kick it} 80 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MOBC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l217 sig_type=std_logic lab=GPB}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l219 sig_type=std_logic lab=cas_b}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {cascode keeps VGD within VDD} 360 3050 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3000 0 0 {name=MOBS
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2970 0 1 {name=l221 sig_type=std_logic lab=cas_b}
C {devices/lab_pin.sym} 660 3000 0 0 {name=l222 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 700 3030 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 3000 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {pulls 0.3 pF to VSS in about 2 ns} 640 3050 0 0 0.18 0.18 {}
