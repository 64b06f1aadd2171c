v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pk_bitcell_6t: 6T SRAM cell, access devices to BL and BLB under WL, cross-coupled inverters on Q and QB.} -400 -520 0 0 0.4 0.4 {}
T {Sizes are stamped by python -m picketcells.sizing from its table; sizes.toml holds the same.} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPG_L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MPD_L
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 0 2 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPU_L
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 0 2 0 {name=l10 sig_type=std_logic lab=QB}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPU_R
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 760 0 2 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MPD_R
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 0 2 0 {name=l18 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MPG_R
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1280 0 2 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
