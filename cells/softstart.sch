v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {softstart.sch   soft-start rail regulator, bypass and doubler rail
(written by softstart_cell.py, do not edit by hand)} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -180 0 0 {name=p1 lab=PHA}
C {devices/ipin.sym} 160 -180 0 0 {name=p2 lab=PHB}
C {devices/ipin.sym} 280 -180 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} 400 -180 0 0 {name=p4 lab=PARK}
C {devices/opin.sym} 520 -180 0 0 {name=p5 lab=RAIL}
C {devices/opin.sym} 640 -180 0 0 {name=p6 lab=RAILD}
C {devices/opin.sym} 760 -180 0 0 {name=p7 lab=DONE}
C {devices/opin.sym} 880 -180 0 0 {name=p8 lab=ZERO}
C {devices/iopin.sym} 1000 -180 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1120 -180 0 0 {name=p10 lab=VSS}
T {input inverters} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 140 0 0 {name=MPUP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 110 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 140 0 0 {name=l2 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 140 170 0 1 {name=l3 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 140 140 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum load on the port} 80 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MNUP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 110 0 1 {name=l5 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 380 140 0 0 {name=l6 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 420 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum load on the port} 360 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 140 0 0 {name=MPPK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 110 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 140 0 0 {name=l10 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 700 170 0 1 {name=l11 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 700 140 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum load on the port} 640 190 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=MNPK
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 110 0 1 {name=l13 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 940 140 0 0 {name=l14 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 980 170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum load on the port} 920 190 0 0 0.18 0.18 {}
T {switched-capacitor target} 0 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MNRA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 370 0 1 {name=l17 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 100 400 0 0 {name=l18 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 140 430 0 1 {name=l19 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 140 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Cs to REF in PHA while UP} 80 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNRB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l21 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 420 430 0 1 {name=l23 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {small, low injection} 360 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=MNRC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 370 0 1 {name=l25 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 660 400 0 0 {name=l26 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 700 430 0 1 {name=l27 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 700 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {small, low injection} 640 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNGA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 370 0 1 {name=l29 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 940 400 0 0 {name=l30 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 980 430 0 1 {name=l31 sig_type=std_logic lab=gnd_a}
C {devices/lab_pin.sym} 980 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Cs to VSS in PHA while not UP} 920 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MNGB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l33 sig_type=std_logic lab=gnd_a}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l34 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {small, low injection} 1200 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=MNSA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 370 0 1 {name=l37 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l38 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1540 430 0 1 {name=l39 sig_type=std_logic lab=share_a}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Cs to target in PHB} 1480 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNSB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l41 sig_type=std_logic lab=share_a}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l42 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l43 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {share off while parked} 1760 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MNCS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 370 0 1 {name=l45 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l46 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 2100 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {clears Cs while parked} 2040 450 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 660 0 0 {name=MNDA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 630 0 1 {name=l49 sig_type=std_logic lab=csd}
C {devices/lab_pin.sym} 100 660 0 0 {name=l50 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 140 690 0 1 {name=l51 sig_type=std_logic lab=down_a}
C {devices/lab_pin.sym} 140 660 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Csd to VSS in PHA while not UP} 80 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MNDB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 630 0 1 {name=l53 sig_type=std_logic lab=down_a}
C {devices/lab_pin.sym} 380 660 0 0 {name=l54 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 420 690 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 660 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {small, low injection} 360 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 660 0 0 {name=MNDC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 630 0 1 {name=l57 sig_type=std_logic lab=csd}
C {devices/lab_pin.sym} 660 660 0 0 {name=l58 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 700 690 0 1 {name=l59 sig_type=std_logic lab=down_c}
C {devices/lab_pin.sym} 700 660 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Csd to target in PHB while not UP} 640 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=MNDD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 630 0 1 {name=l61 sig_type=std_logic lab=down_c}
C {devices/lab_pin.sym} 940 660 0 0 {name=l62 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 980 690 0 1 {name=l63 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 980 660 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {small, low injection} 920 710 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=MNTR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l65 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l66 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 660 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {clears Cr in 50 ns} 1200 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1520 660 0 0 {name=CS
model=cap_cmim
w=5.25u
l=5.25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l69 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {one step of the ramp, tau about 125 cycles} 1480 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=CSD
model=cap_cmim
w=14.5u
l=14.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l71 sig_type=std_logic lab=csd}
C {devices/lab_pin.sym} 1800 690 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {with Cs, tau about 16 cycles going down} 1760 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 660 0 0 {name=CR_1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 630 0 0 {name=l73 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 2080 690 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {Cr, 5.4 pF} 2040 710 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 120 920 0 0 {name=CR_2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 890 0 0 {name=l75 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 120 950 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 920 0 0 {name=CR_3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 890 0 0 {name=l77 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 400 950 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 920 0 0 {name=CR_4
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 890 0 0 {name=l79 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 680 950 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {reference divider} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 1180 0 0 {name=CREF
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l81 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 120 1210 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {holds REF while Cs charges} 80 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 1180 0 0 {name=CZREF
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l83 sig_type=std_logic lab=zref}
C {devices/lab_pin.sym} 400 1210 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {filters clock coupling} 360 1230 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 680 1180 0 0 {name=CTFULL
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l85 sig_type=std_logic lab=tfull}
C {devices/lab_pin.sym} 680 1210 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {filters clock coupling} 640 1230 0 0 0.18 0.18 {}
T {bias} 0 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1440 0 0 {name=MPB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1410 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1440 0 0 {name=l88 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 1470 0 1 {name=l89 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 1440 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {1 uA reference diode} 80 1490 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 1440 0 0 {name=CPB
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l91 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {quiets the bias} 360 1490 0 0 0.18 0.18 {}
T {error amplifier} 0 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1700 0 0 {name=MPT
l=1u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1670 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1700 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 1730 0 1 {name=l95 sig_type=std_logic lab=tail_on}
C {devices/lab_pin.sym} 140 1700 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {3 uA tail} 80 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=MPTD
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l97 sig_type=std_logic lab=tail_on}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l98 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l99 sig_type=std_logic lab=tail_run}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {tail off once done} 360 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1700 0 0 {name=MPTP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l101 sig_type=std_logic lab=tail_run}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l102 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l103 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 1700 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {tail off while parked} 640 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1700 0 0 {name=MPIN1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1670 0 1 {name=l105 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 1700 0 0 {name=l106 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l107 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 1700 0 1 {name=l108 sig_type=std_logic lab=tail}
T {weak inversion, gm/I fixed} 920 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1700 0 0 {name=MPIN2
l=1u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 1670 0 1 {name=l109 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l110 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l111 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1260 1700 0 1 {name=l112 sig_type=std_logic lab=tail}
T {weak inversion, gm/I fixed} 1200 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1700 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 1670 0 1 {name=l113 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1500 1700 0 0 {name=l114 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1540 1730 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1700 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {mirror, long L} 1480 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=MN3
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l117 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l118 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {mirror, long L} 1760 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1700 0 0 {name=MP3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 1670 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 1700 0 0 {name=l122 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2100 1730 0 1 {name=l123 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 2100 1700 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {returns target branch} 2040 1750 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1960 0 0 {name=MP4
l=1u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1930 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1960 0 0 {name=l126 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 140 1990 0 1 {name=l127 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 1960 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {3x, pushes target branch into G} 80 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1960 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l129 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 1960 0 0 {name=l130 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 420 1990 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1960 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {mirror, long L} 360 2010 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1960 0 0 {name=MN4
l=2u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1930 0 1 {name=l133 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 660 1960 0 0 {name=l134 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 700 1990 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1960 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {2.5x, cancels the drain-voltage error of MP4} 640 2010 0 0 0.18 0.18 {}
T {pass device and rail} 0 2120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2220 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2190 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2220 0 0 {name=l138 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 2250 0 1 {name=l139 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 140 2220 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {unit of the pass mirror} 80 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2220 0 0 {name=MPASS
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2190 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 2220 0 0 {name=l142 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l143 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 420 2220 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {K = 100 times MPD} 360 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2220 0 0 {name=MPGP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 2190 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 2220 0 0 {name=l146 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 700 2250 0 1 {name=l147 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 700 2220 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {pass off while parked} 640 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2220 0 0 {name=MNRP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 2190 0 1 {name=l149 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 940 2220 0 0 {name=l150 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 980 2250 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 2220 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {rail to VSS while parked} 920 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2220 0 0 {name=CRAIL_1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 2190 0 0 {name=l153 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1240 2250 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {34 pF, 10 pC edge droops 0.29 V} 1200 2270 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1520 2220 0 0 {name=CRAIL_2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 2190 0 0 {name=l155 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1520 2250 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 2220 0 0 {name=CRAIL_3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 2190 0 0 {name=l157 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1800 2250 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 2220 0 0 {name=CRAIL_4
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 2190 0 0 {name=l159 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 2080 2250 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 2480 0 0 {name=CRAIL_5
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2450 0 0 {name=l161 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 120 2510 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2480 0 0 {name=CRAIL_6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 2450 0 0 {name=l163 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 400 2510 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 2480 0 0 {name=CRAIL_7
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2450 0 0 {name=l165 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 680 2510 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2480 0 0 {name=CRAIL_8
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2450 0 0 {name=l167 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 960 2510 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 2480 0 0 {name=CRAIL_9
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 2450 0 0 {name=l169 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1240 2510 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 2480 0 0 {name=CRAIL_10
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 2450 0 0 {name=l171 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1520 2510 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 2480 0 0 {name=CRAIL_11
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 2450 0 0 {name=l173 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1800 2510 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 2480 0 0 {name=CRAIL_12
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 2450 0 0 {name=l175 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 2080 2510 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 2740 0 0 {name=CRAIL_13
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2710 0 0 {name=l177 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 120 2770 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2740 0 0 {name=CRAIL_14
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 2710 0 0 {name=l179 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 400 2770 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 2740 0 0 {name=CRAIL_15
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2710 0 0 {name=l181 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 680 2770 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2740 0 0 {name=CRAIL_16
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2710 0 0 {name=l183 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 960 2770 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 2740 0 0 {name=CRAIL_17
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 2710 0 0 {name=l185 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1240 2770 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 2740 0 0 {name=CRAIL_18
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 2710 0 0 {name=l187 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1520 2770 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 2740 0 0 {name=CRAIL_19
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 2710 0 0 {name=l189 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1800 2770 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 2740 0 0 {name=CRAIL_20
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 2710 0 0 {name=l191 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 2080 2770 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 3000 0 0 {name=CRAIL_21
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2970 0 0 {name=l193 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 120 3030 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 3000 0 0 {name=CRAIL_22
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 2970 0 0 {name=l195 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 400 3030 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 680 3000 0 0 {name=CRAIL_23
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 2970 0 0 {name=l197 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 680 3030 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 3000 0 0 {name=CRAIL_24
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2970 0 0 {name=l199 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 960 3030 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 3000 0 0 {name=CRAIL_25
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 2970 0 0 {name=l201 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1240 3030 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1520 3000 0 0 {name=CWRAIL
model=cparasitic
C=30f
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 2970 0 0 {name=l203 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {300 um of wide Metal2 rail} 1480 3050 0 0 0.18 0.18 {}
T {rail sink while ramping down} 0 3160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3260 0 0 {name=MNSKU
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 3230 0 1 {name=l205 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 100 3260 0 0 {name=l206 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 140 3290 0 1 {name=l207 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 140 3260 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {sink only while UP is low} 80 3310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3260 0 0 {name=MNSK
l=2u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l209 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 380 3260 0 0 {name=l210 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 420 3290 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 3260 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {16 times MN1, off once the tail is parked} 360 3310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 3260 0 0 {name=MNSGN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 3230 0 1 {name=l213 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 660 3260 0 0 {name=l214 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 700 3290 0 1 {name=l215 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 700 3260 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {gate on d1 only while UP is low} 640 3310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3260 0 0 {name=MPSGP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 3230 0 1 {name=l217 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 940 3260 0 0 {name=l218 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 980 3290 0 1 {name=l219 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 980 3260 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {passes d1 near its NMOS threshold} 920 3310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3260 0 0 {name=MNSGZ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 3230 0 1 {name=l221 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1220 3260 0 0 {name=l222 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1260 3290 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 3260 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {gate held off while UP is high} 1200 3310 0 0 0.18 0.18 {}
T {rail sense} 0 3420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 3520 0 0 {name=CST
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 3490 0 0 {name=l225 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 120 3550 0 1 {name=l226 sig_type=std_logic lab=sense}
T {compensates the divider} 80 3570 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 3520 0 0 {name=CSB
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 3490 0 0 {name=l227 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 400 3550 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {with MPIN2 gate, 11 to 4} 360 3570 0 0 0.18 0.18 {}
T {full detector and bypass header} 0 3680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3780 0 0 {name=MPFT
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 3750 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 3780 0 0 {name=l230 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 3810 0 1 {name=l231 sig_type=std_logic lab=tail_f}
C {devices/lab_pin.sym} 140 3780 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {0.25 uA, slow target needs no speed} 80 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3780 0 0 {name=MPF1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3750 0 1 {name=l233 sig_type=std_logic lab=tail_f}
C {devices/lab_pin.sym} 380 3780 0 0 {name=l234 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 420 3810 0 1 {name=l235 sig_type=std_logic lab=full_d}
C {devices/lab_pin.sym} 420 3780 0 1 {name=l236 sig_type=std_logic lab=tail_f}
T {long L for matching} 360 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3780 0 0 {name=MPF2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 3750 0 1 {name=l237 sig_type=std_logic lab=tail_f}
C {devices/lab_pin.sym} 660 3780 0 0 {name=l238 sig_type=std_logic lab=tfull}
C {devices/lab_pin.sym} 700 3810 0 1 {name=l239 sig_type=std_logic lab=full}
C {devices/lab_pin.sym} 700 3780 0 1 {name=l240 sig_type=std_logic lab=tail_f}
T {long L for matching} 640 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3780 0 0 {name=MNF1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 3750 0 1 {name=l241 sig_type=std_logic lab=full_d}
C {devices/lab_pin.sym} 940 3780 0 0 {name=l242 sig_type=std_logic lab=full_d}
C {devices/lab_pin.sym} 980 3810 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 3780 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {long L for matching} 920 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 3780 0 0 {name=MNF2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 3750 0 1 {name=l245 sig_type=std_logic lab=full}
C {devices/lab_pin.sym} 1220 3780 0 0 {name=l246 sig_type=std_logic lab=full_d}
C {devices/lab_pin.sym} 1260 3810 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 3780 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {long L for matching} 1200 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3780 0 0 {name=MNBD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 3750 0 1 {name=l249 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 1500 3780 0 0 {name=l250 sig_type=std_logic lab=full}
C {devices/lab_pin.sym} 1540 3810 0 1 {name=l251 sig_type=std_logic lab=bypass_sink}
C {devices/lab_pin.sym} 1540 3780 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {pull-down on while full} 1480 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3780 0 0 {name=MNBL
l=1u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 3750 0 1 {name=l253 sig_type=std_logic lab=bypass_sink}
C {devices/lab_pin.sym} 1780 3780 0 0 {name=l254 sig_type=std_logic lab=zero_d}
C {devices/lab_pin.sym} 1820 3810 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 3780 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {0.2 uA, 0.8 of the zero branch} 1760 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3780 0 0 {name=MPBU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 3750 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 3780 0 0 {name=l258 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 2100 3810 0 1 {name=l259 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 2100 3780 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {opens the bypass in 10 ns} 2040 3830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4040 0 0 {name=MPBP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 4010 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 4040 0 0 {name=l262 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 140 4070 0 1 {name=l263 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 140 4040 0 1 {name=l264 sig_type=std_logic lab=VDD}
T {opens the bypass in 10 ns} 80 4090 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 4040 0 0 {name=CBG
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 4010 0 0 {name=l265 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 400 4070 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {with the MPBY gate, 1.2 pF} 360 4090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4040 0 0 {name=MPBY
l=0.13u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 4010 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 4040 0 0 {name=l268 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 700 4070 0 1 {name=l269 sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 700 4040 0 1 {name=l270 sig_type=std_logic lab=VDD}
T {bypass, RAIL at VDD when done} 640 4090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4040 0 0 {name=MPDN
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 4010 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 4040 0 0 {name=l272 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 980 4070 0 1 {name=l273 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 980 4040 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {weak P: trips near VDD/3} 920 4090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4040 0 0 {name=MNDN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 4010 0 1 {name=l275 sig_type=std_logic lab=DONE}
C {devices/lab_pin.sym} 1220 4040 0 0 {name=l276 sig_type=std_logic lab=bypass_gate}
C {devices/lab_pin.sym} 1260 4070 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 4040 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {strong N: trips near VDD/3} 1200 4090 0 0 0.18 0.18 {}
T {zero detector} 0 4200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4300 0 0 {name=MPZT
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 4270 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 4300 0 0 {name=l280 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 140 4330 0 1 {name=l281 sig_type=std_logic lab=tail_z}
C {devices/lab_pin.sym} 140 4300 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {0.25 uA, slow target needs no speed} 80 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4300 0 0 {name=MPZ1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 4270 0 1 {name=l283 sig_type=std_logic lab=tail_z}
C {devices/lab_pin.sym} 380 4300 0 0 {name=l284 sig_type=std_logic lab=zref}
C {devices/lab_pin.sym} 420 4330 0 1 {name=l285 sig_type=std_logic lab=zero_d}
C {devices/lab_pin.sym} 420 4300 0 1 {name=l286 sig_type=std_logic lab=tail_z}
T {long L for matching} 360 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4300 0 0 {name=MPZ2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 4270 0 1 {name=l287 sig_type=std_logic lab=tail_z}
C {devices/lab_pin.sym} 660 4300 0 0 {name=l288 sig_type=std_logic lab=target}
C {devices/lab_pin.sym} 700 4330 0 1 {name=l289 sig_type=std_logic lab=zero_c}
C {devices/lab_pin.sym} 700 4300 0 1 {name=l290 sig_type=std_logic lab=tail_z}
T {long L for matching} 640 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4300 0 0 {name=MNZ1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 4270 0 1 {name=l291 sig_type=std_logic lab=zero_d}
C {devices/lab_pin.sym} 940 4300 0 0 {name=l292 sig_type=std_logic lab=zero_d}
C {devices/lab_pin.sym} 980 4330 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 4300 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {long L for matching} 920 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4300 0 0 {name=MNZ2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 4270 0 1 {name=l295 sig_type=std_logic lab=zero_c}
C {devices/lab_pin.sym} 1220 4300 0 0 {name=l296 sig_type=std_logic lab=zero_d}
C {devices/lab_pin.sym} 1260 4330 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 4300 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {long L for matching} 1200 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 4300 0 0 {name=MPZ3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 4270 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 4300 0 0 {name=l300 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1540 4330 0 1 {name=l301 sig_type=std_logic lab=above_zero}
C {devices/lab_pin.sym} 1540 4300 0 1 {name=l302 sig_type=std_logic lab=VDD}
T {0.25 uA, second stage load} 1480 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4300 0 0 {name=MNZ3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 4270 0 1 {name=l303 sig_type=std_logic lab=above_zero}
C {devices/lab_pin.sym} 1780 4300 0 0 {name=l304 sig_type=std_logic lab=zero_c}
C {devices/lab_pin.sym} 1820 4330 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 4300 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {second stage, rail-to-rail} 1760 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 4300 0 0 {name=MNZP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 4270 0 1 {name=l307 sig_type=std_logic lab=above_zero}
C {devices/lab_pin.sym} 2060 4300 0 0 {name=l308 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 2100 4330 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 4300 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {ZERO while parked} 2040 4350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4560 0 0 {name=MPZO
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 4530 0 1 {name=l311 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 4560 0 0 {name=l312 sig_type=std_logic lab=above_zero}
C {devices/lab_pin.sym} 140 4590 0 1 {name=l313 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 140 4560 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {output drive} 80 4610 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4560 0 0 {name=MNZO
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 4530 0 1 {name=l315 sig_type=std_logic lab=ZERO}
C {devices/lab_pin.sym} 380 4560 0 0 {name=l316 sig_type=std_logic lab=above_zero}
C {devices/lab_pin.sym} 420 4590 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 4560 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {output drive} 360 4610 0 0 0.18 0.18 {}
T {doubler rail header} 0 4720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4820 0 0 {name=MPHD
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 4790 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 4820 0 0 {name=l320 sig_type=std_logic lab=raild_gate}
C {devices/lab_pin.sym} 140 4850 0 1 {name=l321 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 140 4820 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {30 uA with a few mV drop} 80 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4820 0 0 {name=MPHU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 4790 0 1 {name=l323 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 4820 0 0 {name=l324 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 420 4850 0 1 {name=l325 sig_type=std_logic lab=raild_gate}
C {devices/lab_pin.sym} 420 4820 0 1 {name=l326 sig_type=std_logic lab=VDD}
T {header off while parked} 360 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 4820 0 0 {name=MNHP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 4790 0 1 {name=l327 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 660 4820 0 0 {name=l328 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 700 4850 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 4820 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {RAILD to VSS while parked} 640 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4820 0 0 {name=MNQA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 4790 0 1 {name=l331 sig_type=std_logic lab=raild_gate}
C {devices/lab_pin.sym} 940 4820 0 0 {name=l332 sig_type=std_logic lab=PHA}
C {devices/lab_pin.sym} 980 4850 0 1 {name=l333 sig_type=std_logic lab=step_a}
C {devices/lab_pin.sym} 980 4820 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {Cq onto the gate in PHA while UP} 920 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 4820 0 0 {name=MNQB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 4790 0 1 {name=l335 sig_type=std_logic lab=step_a}
C {devices/lab_pin.sym} 1220 4820 0 0 {name=l336 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 1260 4850 0 1 {name=l337 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 1260 4820 0 1 {name=l338 sig_type=std_logic lab=VSS}
T {small, low injection} 1200 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 4820 0 0 {name=MNQC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 4790 0 1 {name=l339 sig_type=std_logic lab=step_b}
C {devices/lab_pin.sym} 1500 4820 0 0 {name=l340 sig_type=std_logic lab=park_b}
C {devices/lab_pin.sym} 1540 4850 0 1 {name=l341 sig_type=std_logic lab=charge_q}
C {devices/lab_pin.sym} 1540 4820 0 1 {name=l342 sig_type=std_logic lab=VSS}
T {off while parked} 1480 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4820 0 0 {name=MNQD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 4790 0 1 {name=l343 sig_type=std_logic lab=charge_q}
C {devices/lab_pin.sym} 1780 4820 0 0 {name=l344 sig_type=std_logic lab=PHB}
C {devices/lab_pin.sym} 1820 4850 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 4820 0 1 {name=l346 sig_type=std_logic lab=VSS}
T {clears Cq in PHB} 1760 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 4820 0 0 {name=MNQE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 4790 0 1 {name=l347 sig_type=std_logic lab=charge_q}
C {devices/lab_pin.sym} 2060 4820 0 0 {name=l348 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 2100 4850 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 4820 0 1 {name=l350 sig_type=std_logic lab=VSS}
T {clears Cq while parked} 2040 4870 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 120 5080 0 0 {name=CQ
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 5050 0 0 {name=l351 sig_type=std_logic lab=charge_q}
C {devices/lab_pin.sym} 120 5110 0 1 {name=l352 sig_type=std_logic lab=VSS}
T {1/40 of the gate node} 80 5130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 400 5080 0 0 {name=CHG
model=cap_cmim
w=28.3u
l=28.3u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 5050 0 0 {name=l353 sig_type=std_logic lab=raild_gate}
C {devices/lab_pin.sym} 400 5110 0 1 {name=l354 sig_type=std_logic lab=VDD}
T {gate node, 1/40 step with Cq} 360 5130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 680 5080 0 0 {name=CRAILD_1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 680 5050 0 0 {name=l355 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 680 5110 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {9.5 pF, 2 pC edge droops 0.2 V} 640 5130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 5080 0 0 {name=CRAILD_2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 5050 0 0 {name=l357 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 960 5110 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 5080 0 0 {name=CRAILD_3
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 5050 0 0 {name=l359 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 1240 5110 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 5080 0 0 {name=CRAILD_4
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 5050 0 0 {name=l361 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 1520 5110 0 1 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 5080 0 0 {name=CRAILD_5
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 5050 0 0 {name=l363 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 1800 5110 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 5080 0 0 {name=CRAILD_6
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 5050 0 0 {name=l365 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 2080 5110 0 1 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 120 5340 0 0 {name=CRAILD_7
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 5310 0 0 {name=l367 sig_type=std_logic lab=RAILD}
C {devices/lab_pin.sym} 120 5370 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {rhigh dividers and bias} 0 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 120 -1200 0 0 {name=RREF1
w=0.8u
l=22.35u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 -1230 0 0 {name=lr0a sig_type=std_logic lab=zref}
C {devices/lab_pin.sym} 120 -1170 0 0 {name=lr0b sig_type=std_logic lab=VSS}
T {1 x 40 kOhm} 80 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 280 -1200 0 0 {name=RREF2
w=0.8u
l=156.45u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 280 -1230 0 0 {name=lr1a sig_type=std_logic lab=tfull}
C {devices/lab_pin.sym} 280 -1170 0 0 {name=lr1b sig_type=std_logic lab=zref}
T {7 x 40 kOhm} 240 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 440 -1200 0 0 {name=RREF3
w=0.8u
l=44.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 440 -1230 0 0 {name=lr2a sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 440 -1170 0 0 {name=lr2b sig_type=std_logic lab=tfull}
T {2 x 40 kOhm} 400 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 600 -1200 0 0 {name=RREF4
w=0.8u
l=447u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=lr3a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=lr3b sig_type=std_logic lab=ref}
T {20 x 40 kOhm} 560 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 760 -1200 0 0 {name=RB
w=0.8u
l=419u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 -1230 0 0 {name=lr4a sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 760 -1170 0 0 {name=lr4b sig_type=std_logic lab=VSS}
T {750 kOhm sets 1 uA} 720 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 920 -1200 0 0 {name=RS1
w=0.8u
l=447.2u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 920 -1230 0 0 {name=lr5a sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 920 -1170 0 0 {name=lr5b sig_type=std_logic lab=VSS}
T {4 x 200 kOhm} 880 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1080 -1200 0 0 {name=RS2
w=0.8u
l=614.9u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1080 -1230 0 0 {name=lr6a sig_type=std_logic lab=sense_mid}
C {devices/lab_pin.sym} 1080 -1170 0 0 {name=lr6b sig_type=std_logic lab=sense}
T {5.5 x 200 kOhm} 1040 -1150 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1240 -1200 0 0 {name=RS3
w=0.8u
l=614.9u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1240 -1230 0 0 {name=lr7a sig_type=std_logic lab=RAIL}
C {devices/lab_pin.sym} 1240 -1170 0 0 {name=lr7b sig_type=std_logic lab=sense_mid}
T {5.5 x 200 kOhm} 1200 -1150 0 0 0.18 0.18 {}
