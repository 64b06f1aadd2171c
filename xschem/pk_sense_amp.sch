v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pk_sense_amp: latch-type voltage sense amplifier, inputs in parallel with the latch NMOS.} -400 -520 0 0 0.4 0.4 {}
T {Sizes are stamped by python -m picketcells.sizing from its table; sizes.toml holds the same.} -400 -480 0 0 0.3 0.3 {}
T {X_ ports are pass-through tracks: wires from the south to the north edge, no devices.} -400 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLP_1
l=0.15u
w=10u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=snb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MLP_2
l=0.15u
w=10u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=snb}
C {lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPRE_1
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 0 2 0 {name=l10 sig_type=std_logic lab=SE}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPRE_2
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=snb}
C {lab_pin.sym} 760 0 2 0 {name=l14 sig_type=std_logic lab=SE}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MEQ
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 0 2 0 {name=l18 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=snb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MLN_1
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 200 2 0 {name=l22 sig_type=std_logic lab=snb}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MLN_2
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 170 0 0 {name=l25 sig_type=std_logic lab=snb}
C {lab_pin.sym} 240 200 2 0 {name=l26 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 230 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MI_BL
l=0.25u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 170 0 0 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 200 2 0 {name=l30 sig_type=std_logic lab=BL}
C {lab_pin.sym} 540 230 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MI_BLB
l=0.25u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=snb}
C {lab_pin.sym} 760 200 2 0 {name=l34 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 800 230 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MD_1
l=0.25u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MD_2
l=0.25u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MTAIL
l=0.13u
w=4.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 370 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 400 2 0 {name=l46 sig_type=std_logic lab=SE}
C {lab_pin.sym} 540 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MK_BL
l=0.4u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 370 0 0 {name=l49 sig_type=std_logic lab=sek}
C {lab_pin.sym} 760 400 2 0 {name=l50 sig_type=std_logic lab=BL}
C {lab_pin.sym} 800 430 0 0 {name=l51 sig_type=std_logic lab=sek}
C {lab_pin.sym} 800 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MK_BLB
l=0.4u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 370 0 0 {name=l53 sig_type=std_logic lab=sek}
C {lab_pin.sym} 1020 400 2 0 {name=l54 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1060 430 0 0 {name=l55 sig_type=std_logic lab=sek}
C {lab_pin.sym} 1060 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOP_1
l=0.13u
w=2.4u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l57 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -20 600 2 0 {name=l58 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MON_1
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l61 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -20 800 2 0 {name=l62 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MOP_2
l=0.13u
w=2.4u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 630 0 0 {name=l65 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 240 600 2 0 {name=l66 sig_type=std_logic lab=snb}
C {lab_pin.sym} 280 570 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MON_2
l=0.13u
w=1.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 770 0 0 {name=l69 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 240 800 2 0 {name=l70 sig_type=std_logic lab=snb}
C {lab_pin.sym} 280 830 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MKPASS
l=0.4u
w=1.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 0 {name=l73 sig_type=std_logic lab=sek}
C {lab_pin.sym} 1280 400 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 430 0 0 {name=l75 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1320 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=SE}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {opin.sym} -300 200 0 0 {name=p6 lab=DOUT}
C {opin.sym} -300 240 0 0 {name=p7 lab=DOUTB}
C {iopin.sym} -300 280 0 0 {name=p8 lab=X_BL}
C {iopin.sym} -300 320 0 0 {name=p9 lab=X_BLB}
C {iopin.sym} -300 360 0 0 {name=p10 lab=X_DOUT}
C {iopin.sym} -300 400 0 0 {name=p11 lab=X_DOUTB}
