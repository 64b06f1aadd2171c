v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -60 -200 -20 -200 {}
N -60 100 -20 100 {}
N -60 340 -20 340 {}
N -60 750 -20 750 {}
N -40 -280 20 -280 {}
N -20 680 -20 750 {}
N -20 750 20 750 {}
N 20 -280 20 -230 {}
N 20 -280 320 -280 {}
N 20 -230 20 -200 {}
N 20 -170 20 -100 {}
N 20 -100 320 -100 {}
N 20 40 20 70 {}
N 20 70 20 100 {}
N 20 130 20 160 {}
N 20 280 20 310 {}
N 20 310 20 340 {}
N 20 370 20 400 {}
N 20 650 110 650 {}
N 20 680 20 710 {}
N 20 710 20 750 {}
N 20 750 110 750 {}
N 110 650 110 750 {}
N 110 750 180 750 {}
N 180 680 180 750 {}
N 180 750 220 750 {}
N 220 650 310 650 {}
N 220 680 220 710 {}
N 220 710 220 750 {}
N 220 750 310 750 {}
N 240 200 280 200 {}
N 280 -200 280 -80 {}
N 280 -80 280 0 {}
N 280 -80 640 -80 {}
N 310 650 310 750 {}
N 310 750 380 750 {}
N 320 -280 320 -230 {}
N 320 -280 640 -280 {}
N 320 -230 320 -200 {}
N 320 -170 320 -100 {}
N 320 -100 320 -30 {}
N 320 -100 680 -100 {}
N 320 0 400 0 {}
N 320 30 320 100 {}
N 320 100 320 170 {}
N 320 100 360 100 {}
N 320 200 400 200 {}
N 320 230 320 300 {}
N 320 300 480 300 {}
N 380 680 380 750 {}
N 380 750 420 750 {}
N 400 400 440 400 {}
N 420 650 510 650 {}
N 420 680 420 710 {}
N 420 710 420 750 {}
N 420 750 510 750 {}
N 480 300 480 370 {}
N 480 300 640 300 {}
N 480 400 480 430 {}
N 480 430 480 460 {}
N 510 650 510 750 {}
N 510 750 580 750 {}
N 560 0 640 0 {}
N 560 200 640 200 {}
N 580 680 580 750 {}
N 580 750 620 750 {}
N 600 100 640 100 {}
N 620 650 710 650 {}
N 620 680 620 710 {}
N 620 710 620 750 {}
N 620 750 710 750 {}
N 640 -280 640 -230 {}
N 640 -280 940 -280 {}
N 640 -230 640 -200 {}
N 640 -170 640 -80 {}
N 640 -80 640 -30 {}
N 640 -80 940 -80 {}
N 640 30 640 100 {}
N 640 100 640 170 {}
N 640 230 640 300 {}
N 680 -200 680 -100 {}
N 680 -100 680 0 {}
N 680 200 720 200 {}
N 710 650 710 750 {}
N 860 340 940 340 {}
N 940 -280 940 -230 {}
N 940 -230 940 -200 {}
N 940 -170 940 -80 {}
N 940 40 940 70 {}
N 940 70 940 100 {}
N 940 130 940 160 {}
N 940 280 940 310 {}
N 940 370 940 400 {}
N 940 610 980 610 {}
N 980 -200 1020 -200 {}
N 980 100 1020 100 {}
N 980 340 1020 340 {}
N 980 610 980 680 {}
N 980 610 1020 610 {}
N 1020 610 1020 650 {}
N 1020 610 1110 610 {}
N 1020 650 1020 680 {}
N 1020 710 1110 710 {}
N 1110 610 1110 710 {}
N 1110 610 1180 610 {}
N 1180 610 1180 680 {}
N 1180 610 1220 610 {}
N 1220 -200 1260 -200 {}
N 1220 0 1260 0 {}
N 1220 200 1260 200 {}
N 1220 610 1220 650 {}
N 1220 610 1310 610 {}
N 1220 650 1220 680 {}
N 1220 710 1310 710 {}
N 1300 -260 1300 -230 {}
N 1300 -200 1380 -200 {}
N 1300 -170 1300 -30 {}
N 1300 -30 1450 -30 {}
N 1300 0 1380 0 {}
N 1300 30 1450 30 {}
N 1300 170 1390 170 {}
N 1300 200 1300 230 {}
N 1300 230 1300 260 {}
N 1300 260 1390 260 {}
N 1310 610 1310 710 {}
N 1390 170 1390 260 {}
N 1440 1400 1480 1400 {}
N 1450 -30 1450 0 {}
N 1450 0 1450 30 {}
N 1450 0 1490 0 {}
N 1480 1300 1480 1400 {}
N 1480 1400 1480 1500 {}
N 1520 1240 1520 1270 {}
N 1520 1270 1520 1300 {}
N 1520 1330 1520 1400 {}
N 1520 1400 1520 1470 {}
N 1520 1400 1580 1400 {}
N 1520 1500 1520 1530 {}
N 1520 1530 1520 1560 {}
N 1580 1400 1700 1400 {}
N 1700 -100 1740 -100 {}
N 1700 220 1740 220 {}
N 1700 420 1740 420 {}
N 1700 620 1740 620 {}
N 1700 820 1740 820 {}
N 1700 1400 1760 1400 {}
N 1740 -200 1740 -100 {}
N 1740 -100 1740 0 {}
N 1760 1400 1800 1400 {}
N 1780 -260 1780 -230 {}
N 1780 -230 1780 -200 {}
N 1780 -170 1780 -100 {}
N 1780 -100 1780 -30 {}
N 1780 -100 1840 -100 {}
N 1780 0 1780 30 {}
N 1780 30 1780 60 {}
N 1780 190 1930 190 {}
N 1780 220 1860 220 {}
N 1780 250 1930 250 {}
N 1780 390 1930 390 {}
N 1780 420 1860 420 {}
N 1780 450 1930 450 {}
N 1780 590 1930 590 {}
N 1780 620 1860 620 {}
N 1780 650 1930 650 {}
N 1780 790 1930 790 {}
N 1780 820 1860 820 {}
N 1780 850 1930 850 {}
N 1800 1300 1800 1400 {}
N 1800 1400 1800 1500 {}
N 1840 1240 1840 1270 {}
N 1840 1270 1840 1300 {}
N 1840 1330 1840 1400 {}
N 1840 1400 1840 1470 {}
N 1840 1400 1900 1400 {}
N 1840 1500 1840 1530 {}
N 1840 1530 1840 1560 {}
N 1930 160 1930 190 {}
N 1930 190 1930 250 {}
N 1930 250 1930 390 {}
N 1930 390 1930 450 {}
N 1930 560 1930 590 {}
N 1930 590 1930 650 {}
N 1930 650 1930 790 {}
N 1930 790 1930 850 {}
N 2140 -100 2180 -100 {}
N 2140 300 2180 300 {}
N 2180 -200 2180 -100 {}
N 2180 -100 2180 0 {}
N 2180 200 2180 300 {}
N 2180 300 2180 400 {}
N 2200 1300 2240 1300 {}
N 2200 1500 2240 1500 {}
N 2200 1700 2240 1700 {}
N 2200 1900 2240 1900 {}
N 2220 -260 2220 -230 {}
N 2220 -230 2220 -200 {}
N 2220 -170 2220 -100 {}
N 2220 -100 2220 -30 {}
N 2220 -100 2280 -100 {}
N 2220 0 2220 30 {}
N 2220 30 2220 60 {}
N 2220 140 2220 170 {}
N 2220 170 2220 200 {}
N 2220 230 2220 300 {}
N 2220 300 2220 370 {}
N 2220 300 2280 300 {}
N 2220 400 2220 430 {}
N 2220 430 2220 460 {}
N 2280 1240 2280 1270 {}
N 2280 1270 2280 1300 {}
N 2280 1330 2280 1400 {}
N 2280 1400 2280 1470 {}
N 2280 1400 2640 1400 {}
N 2280 1500 2360 1500 {}
N 2280 1530 2280 1600 {}
N 2280 1600 2280 1670 {}
N 2280 1600 2640 1600 {}
N 2280 1700 2360 1700 {}
N 2280 1730 2280 1800 {}
N 2280 1800 2280 1870 {}
N 2280 1900 2280 1930 {}
N 2280 1930 2280 1960 {}
N 2560 1300 2600 1300 {}
N 2560 1500 2600 1500 {}
N 2560 1700 2600 1700 {}
N 2560 1900 2600 1900 {}
N 2640 -200 2680 -200 {}
N 2640 100 2680 100 {}
N 2640 340 2680 340 {}
N 2640 750 2680 750 {}
N 2640 1240 2640 1270 {}
N 2640 1270 2640 1300 {}
N 2640 1330 2640 1400 {}
N 2640 1400 2640 1470 {}
N 2640 1500 2720 1500 {}
N 2640 1530 2640 1600 {}
N 2640 1600 2640 1670 {}
N 2640 1600 2880 1600 {}
N 2640 1700 2720 1700 {}
N 2640 1730 2640 1800 {}
N 2640 1800 2640 1870 {}
N 2640 1900 2640 1930 {}
N 2640 1930 2640 1960 {}
N 2660 -280 2720 -280 {}
N 2680 680 2680 750 {}
N 2680 750 2720 750 {}
N 2720 -280 2720 -230 {}
N 2720 -280 3020 -280 {}
N 2720 -230 2720 -200 {}
N 2720 -170 2720 -100 {}
N 2720 -100 3020 -100 {}
N 2720 40 2720 70 {}
N 2720 70 2720 100 {}
N 2720 130 2720 160 {}
N 2720 280 2720 310 {}
N 2720 310 2720 340 {}
N 2720 370 2720 400 {}
N 2720 650 2810 650 {}
N 2720 680 2720 710 {}
N 2720 710 2720 750 {}
N 2720 750 2810 750 {}
N 2810 650 2810 750 {}
N 2810 750 2880 750 {}
N 2880 680 2880 750 {}
N 2880 750 2920 750 {}
N 2880 1600 2920 1600 {}
N 2920 650 3010 650 {}
N 2920 680 2920 710 {}
N 2920 710 2920 750 {}
N 2920 750 3010 750 {}
N 2920 1500 2920 1600 {}
N 2920 1600 2920 1700 {}
N 2940 200 2980 200 {}
N 2960 1440 2960 1470 {}
N 2960 1470 2960 1500 {}
N 2960 1530 2960 1600 {}
N 2960 1600 2960 1670 {}
N 2960 1600 3020 1600 {}
N 2960 1700 2960 1730 {}
N 2960 1730 2960 1760 {}
N 2980 -200 2980 -80 {}
N 2980 -80 2980 0 {}
N 2980 -80 3340 -80 {}
N 3010 650 3010 750 {}
N 3010 750 3080 750 {}
N 3020 -280 3020 -230 {}
N 3020 -280 3340 -280 {}
N 3020 -230 3020 -200 {}
N 3020 -170 3020 -100 {}
N 3020 -100 3020 -30 {}
N 3020 -100 3380 -100 {}
N 3020 0 3100 0 {}
N 3020 30 3020 100 {}
N 3020 100 3020 170 {}
N 3020 100 3060 100 {}
N 3020 200 3100 200 {}
N 3020 230 3020 300 {}
N 3020 300 3180 300 {}
N 3080 680 3080 750 {}
N 3080 750 3120 750 {}
N 3100 400 3140 400 {}
N 3120 650 3210 650 {}
N 3120 680 3120 710 {}
N 3120 710 3120 750 {}
N 3120 750 3210 750 {}
N 3180 300 3180 370 {}
N 3180 300 3340 300 {}
N 3180 400 3180 430 {}
N 3180 430 3180 460 {}
N 3210 650 3210 750 {}
N 3210 750 3280 750 {}
N 3260 0 3340 0 {}
N 3260 200 3340 200 {}
N 3280 680 3280 750 {}
N 3280 750 3320 750 {}
N 3300 100 3340 100 {}
N 3320 650 3410 650 {}
N 3320 680 3320 710 {}
N 3320 710 3320 750 {}
N 3320 750 3410 750 {}
N 3340 -280 3340 -230 {}
N 3340 -280 3640 -280 {}
N 3340 -230 3340 -200 {}
N 3340 -170 3340 -80 {}
N 3340 -80 3340 -30 {}
N 3340 -80 3640 -80 {}
N 3340 30 3340 100 {}
N 3340 100 3340 170 {}
N 3340 230 3340 300 {}
N 3380 -200 3380 -100 {}
N 3380 -100 3380 0 {}
N 3380 200 3420 200 {}
N 3410 650 3410 750 {}
N 3560 340 3640 340 {}
N 3640 -280 3640 -230 {}
N 3640 -230 3640 -200 {}
N 3640 -170 3640 -80 {}
N 3640 40 3640 70 {}
N 3640 70 3640 100 {}
N 3640 130 3640 160 {}
N 3640 280 3640 310 {}
N 3640 370 3640 400 {}
N 3640 610 3680 610 {}
N 3680 -200 3720 -200 {}
N 3680 100 3720 100 {}
N 3680 340 3720 340 {}
N 3680 610 3680 680 {}
N 3680 610 3720 610 {}
N 3720 610 3720 650 {}
N 3720 610 3810 610 {}
N 3720 650 3720 680 {}
N 3720 710 3810 710 {}
N 3810 610 3810 710 {}
N 3810 610 3880 610 {}
N 3880 610 3880 680 {}
N 3880 610 3920 610 {}
N 3920 -200 3960 -200 {}
N 3920 0 3960 0 {}
N 3920 200 3960 200 {}
N 3920 610 3920 650 {}
N 3920 610 4010 610 {}
N 3920 650 3920 680 {}
N 3920 710 4010 710 {}
N 4000 -260 4000 -230 {}
N 4000 -200 4080 -200 {}
N 4000 -170 4000 -30 {}
N 4000 -30 4150 -30 {}
N 4000 0 4080 0 {}
N 4000 30 4150 30 {}
N 4000 170 4090 170 {}
N 4000 200 4000 230 {}
N 4000 230 4000 260 {}
N 4000 260 4090 260 {}
N 4010 610 4010 710 {}
N 4090 170 4090 260 {}
N 4150 -30 4150 0 {}
N 4150 0 4150 30 {}
N 4150 0 4190 0 {}
N 4400 -100 4440 -100 {}
N 4400 220 4440 220 {}
N 4400 420 4440 420 {}
N 4400 620 4440 620 {}
N 4400 820 4440 820 {}
N 4440 -200 4440 -100 {}
N 4440 -100 4440 0 {}
N 4480 -260 4480 -230 {}
N 4480 -230 4480 -200 {}
N 4480 -170 4480 -100 {}
N 4480 -100 4480 -30 {}
N 4480 -100 4540 -100 {}
N 4480 0 4480 30 {}
N 4480 30 4480 60 {}
N 4480 190 4630 190 {}
N 4480 220 4560 220 {}
N 4480 250 4630 250 {}
N 4480 390 4630 390 {}
N 4480 420 4560 420 {}
N 4480 450 4630 450 {}
N 4480 590 4630 590 {}
N 4480 620 4560 620 {}
N 4480 650 4630 650 {}
N 4480 790 4630 790 {}
N 4480 820 4560 820 {}
N 4480 850 4630 850 {}
N 4630 160 4630 190 {}
N 4630 190 4630 250 {}
N 4630 250 4630 390 {}
N 4630 390 4630 450 {}
N 4630 560 4630 590 {}
N 4630 590 4630 650 {}
N 4630 650 4630 790 {}
N 4630 790 4630 850 {}
N 4840 -100 4880 -100 {}
N 4840 300 4880 300 {}
N 4880 -200 4880 -100 {}
N 4880 -100 4880 0 {}
N 4880 200 4880 300 {}
N 4880 300 4880 400 {}
N 4920 -260 4920 -230 {}
N 4920 -230 4920 -200 {}
N 4920 -170 4920 -100 {}
N 4920 -100 4920 -30 {}
N 4920 -100 4980 -100 {}
N 4920 0 4920 30 {}
N 4920 30 4920 60 {}
N 4920 140 4920 170 {}
N 4920 170 4920 200 {}
N 4920 230 4920 300 {}
N 4920 300 4920 370 {}
N 4920 300 4980 300 {}
N 4920 400 4920 430 {}
N 4920 430 4920 460 {}
T {pk_fault_detector: BL and BLB comparators against a reference sampled from VPRE, ISVALID = F_BL.H_BLB + H_BL.F_BLB.} -560 -680 0 0 0.4 0.4 {}
T {Sizes are stamped by python -m picketcells.sizing from its table; sizes.toml holds the same.} -560 -640 0 0 0.3 0.3 {}
T {X_ ports are pass-through tracks: wires from the south to the north edge, no devices.} -560 -610 0 0 0.3 0.3 {}
T {BL comparator} -120 -480 0 0 0.6 0.6 {}
T {latch and input pair} -120 -390 0 0 0.4 0.4 {}
T {reference sampler} 1140 -390 0 0 0.4 0.4 {}
T {kick cancellers} 1620 -390 0 0 0.4 0.4 {}
T {F and H outputs} 2060 -390 0 0 0.4 0.4 {}
T {dummies} -120 590 0 0 0.4 0.4 {}
T {BLB comparator} 2580 -480 0 0 0.6 0.6 {}
T {latch and input pair} 2580 -390 0 0 0.4 0.4 {}
T {reference sampler} 3840 -390 0 0 0.4 0.4 {}
T {kick cancellers} 4320 -390 0 0 0.4 0.4 {}
T {F and H outputs} 4760 -390 0 0 0.4 0.4 {}
T {dummies} 2580 590 0 0 0.4 0.4 {}
T {SE buffers} 1380 1110 0 0 0.4 0.4 {}
T {AOI22} 2120 1110 0 0 0.4 0.4 {}
T {ISVALID driver} 2800 1110 0 0 0.4 0.4 {}
T {ports} -460 -380 0 0 0.4 0.4 {}
L 4 -160 -520 2420 -520 {dash=5}
L 4 2420 -520 2420 980 {dash=5}
L 4 2420 980 -160 980 {dash=5}
L 4 -160 980 -160 -520 {dash=5}
L 4 2540 -520 5120 -520 {dash=5}
L 4 5120 -520 5120 980 {dash=5}
L 4 5120 980 2540 980 {dash=5}
L 4 2540 980 2540 -520 {dash=5}
L 4 1340 1060 3180 1060 {dash=5}
L 4 3180 1060 3180 2060 {dash=5}
L 4 3180 2060 1340 2060 {dash=5}
L 4 1340 2060 1340 1060 {dash=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA_BL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MLPA_BL
l=0.15u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -200 0 1 {name=MLPB_BL
l=0.15u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 1 {name=MPB_BL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MLNA_BL
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 1 {name=MLNB_BL
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MIS_BL
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 200 0 1 {name=MIR_BL
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPP_BL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 1 {name=MPQ_BL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MPT_BL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 340 0 1 {name=MEQ_BL
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=MT_BL
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=MSR_BL
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MC_BL
l=0.4u
w=3.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MHR_BL
l=3.6u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -200 0 0 {name=MUP_BL
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MUN_BL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 220 0 0 {name=MKS_BL
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 420 0 0 {name=MKR_BL
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 620 0 0 {name=MKE_BL
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 820 0 0 {name=MKF_BL
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MOPF_BL
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MONF_BL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MOPH_BL
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MONH_BL
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MDI1_BL
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=MDI2_BL
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MDN1_BL
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MDN2_BL
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 680 0 0 {name=MDP1_BL
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 680 0 0 {name=MDP2_BL
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=MPA_BLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MLPA_BLB
l=0.15u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -200 0 1 {name=MLPB_BLB
l=0.15u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 -200 0 1 {name=MPB_BLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MLNA_BLB
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 1 {name=MLNB_BLB
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MIS_BLB
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 200 0 1 {name=MIR_BLB
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 100 0 0 {name=MPP_BLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 100 0 1 {name=MPQ_BLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 340 0 0 {name=MPT_BLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 340 0 1 {name=MEQ_BLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 400 0 0 {name=MT_BLB
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 -200 0 0 {name=MSR_BLB
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 0 0 0 {name=MC_BLB
l=0.4u
w=3.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 200 0 0 {name=MHR_BLB
l=3.6u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -200 0 0 {name=MUP_BLB
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 0 0 0 {name=MUN_BLB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 220 0 0 {name=MKS_BLB
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 420 0 0 {name=MKR_BLB
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 620 0 0 {name=MKE_BLB
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 820 0 0 {name=MKF_BLB
l=0.5u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -200 0 0 {name=MOPF_BLB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=MONF_BLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 200 0 0 {name=MOPH_BLB
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 400 0 0 {name=MONH_BLB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 680 0 0 {name=MDI1_BLB
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 680 0 0 {name=MDI2_BLB
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 680 0 0 {name=MDN1_BLB
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 680 0 0 {name=MDN2_BLB
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 680 0 0 {name=MDP1_BLB
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 680 0 0 {name=MDP2_BLB
l=0.15u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MSBP_BL
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MSBN_BL
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1300 0 0 {name=MSDP_BL
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1500 0 0 {name=MSDN_BL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1300 0 0 {name=MXP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1300 0 0 {name=MXP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1500 0 0 {name=MXP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1500 0 0 {name=MXP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1700 0 0 {name=MXN1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1700 0 0 {name=MXN3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1900 0 0 {name=MXN2
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1900 0 0 {name=MXN4
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1500 0 0 {name=MVP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1700 0 0 {name=MVN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1020 -200 0 1 {name=l2 sig_type=std_logic lab=SE}
C {lab_pin.sym} 400 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 200 0 0 {name=l5 sig_type=std_logic lab=BL}
C {lab_pin.sym} 400 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l7 sig_type=std_logic lab=vr_bl}
C {lab_pin.sym} 560 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l9 sig_type=std_logic lab=p_bl}
C {lab_pin.sym} -60 100 0 0 {name=l10 sig_type=std_logic lab=SE}
C {lab_pin.sym} 20 40 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 160 0 0 {name=l12 sig_type=std_logic lab=q_bl}
C {lab_pin.sym} 1020 100 0 1 {name=l13 sig_type=std_logic lab=SE}
C {lab_pin.sym} 940 40 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l15 sig_type=std_logic lab=t_bl}
C {lab_pin.sym} -60 340 0 0 {name=l16 sig_type=std_logic lab=SE}
C {lab_pin.sym} 20 280 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=a_bl}
C {lab_pin.sym} 1020 340 0 1 {name=l19 sig_type=std_logic lab=SE}
C {lab_pin.sym} 940 280 0 0 {name=l20 sig_type=std_logic lab=b_bl}
C {lab_pin.sym} 860 340 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 400 0 0 {name=l22 sig_type=std_logic lab=sed_bl}
C {lab_pin.sym} 480 460 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -280 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l25 sig_type=std_logic lab=a_bl}
C {lab_pin.sym} 940 -80 0 1 {name=l26 sig_type=std_logic lab=b_bl}
C {lab_pin.sym} 360 100 0 1 {name=l27 sig_type=std_logic lab=p_bl}
C {lab_pin.sym} 600 100 0 0 {name=l28 sig_type=std_logic lab=q_bl}
C {lab_pin.sym} 320 300 0 0 {name=l29 sig_type=std_logic lab=t_bl}
C {lab_pin.sym} 1220 -200 0 0 {name=l30 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1300 -260 0 1 {name=l31 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 1380 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l33 sig_type=std_logic lab=seb_bl}
C {lab_pin.sym} 1380 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l35 sig_type=std_logic lab=vr_bl}
C {lab_pin.sym} 1490 0 0 1 {name=l36 sig_type=std_logic lab=vr_bl}
C {lab_pin.sym} 1390 260 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -260 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 60 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -100 0 0 {name=l40 sig_type=std_logic lab=t_bl}
C {lab_pin.sym} 1840 -100 0 1 {name=l41 sig_type=std_logic lab=u_bl}
C {lab_pin.sym} 1700 220 0 0 {name=l42 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1860 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 420 0 0 {name=l44 sig_type=std_logic lab=vr_bl}
C {lab_pin.sym} 1860 420 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 160 0 1 {name=l46 sig_type=std_logic lab=u_bl}
C {lab_pin.sym} 1700 620 0 0 {name=l47 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1860 620 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 820 0 0 {name=l49 sig_type=std_logic lab=vr_bl}
C {lab_pin.sym} 1860 820 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1930 560 0 1 {name=l51 sig_type=std_logic lab=sed_bl}
C {lab_pin.sym} 2220 -260 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 60 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 -100 0 0 {name=l54 sig_type=std_logic lab=b_bl}
C {lab_pin.sym} 2280 -100 0 1 {name=l55 sig_type=std_logic lab=f_bl}
C {lab_pin.sym} 2220 140 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 460 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 300 0 0 {name=l58 sig_type=std_logic lab=a_bl}
C {lab_pin.sym} 2280 300 0 1 {name=l59 sig_type=std_logic lab=h_bl}
C {lab_pin.sym} -60 750 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 610 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -200 0 0 {name=l62 sig_type=std_logic lab=SE}
C {lab_pin.sym} 3720 -200 0 1 {name=l63 sig_type=std_logic lab=SE}
C {lab_pin.sym} 3100 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 0 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 200 0 0 {name=l66 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 3100 200 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 200 0 1 {name=l68 sig_type=std_logic lab=vr_blb}
C {lab_pin.sym} 3260 200 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 160 0 1 {name=l70 sig_type=std_logic lab=p_blb}
C {lab_pin.sym} 2640 100 0 0 {name=l71 sig_type=std_logic lab=SE}
C {lab_pin.sym} 2720 40 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3640 160 0 0 {name=l73 sig_type=std_logic lab=q_blb}
C {lab_pin.sym} 3720 100 0 1 {name=l74 sig_type=std_logic lab=SE}
C {lab_pin.sym} 3640 40 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 400 0 1 {name=l76 sig_type=std_logic lab=t_blb}
C {lab_pin.sym} 2640 340 0 0 {name=l77 sig_type=std_logic lab=SE}
C {lab_pin.sym} 2720 280 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3640 400 0 0 {name=l79 sig_type=std_logic lab=a_blb}
C {lab_pin.sym} 3720 340 0 1 {name=l80 sig_type=std_logic lab=SE}
C {lab_pin.sym} 3640 280 0 0 {name=l81 sig_type=std_logic lab=b_blb}
C {lab_pin.sym} 3560 340 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 400 0 0 {name=l83 sig_type=std_logic lab=sed_blb}
C {lab_pin.sym} 3180 460 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 -280 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -100 0 0 {name=l86 sig_type=std_logic lab=a_blb}
C {lab_pin.sym} 3640 -80 0 1 {name=l87 sig_type=std_logic lab=b_blb}
C {lab_pin.sym} 3060 100 0 1 {name=l88 sig_type=std_logic lab=p_blb}
C {lab_pin.sym} 3300 100 0 0 {name=l89 sig_type=std_logic lab=q_blb}
C {lab_pin.sym} 3020 300 0 0 {name=l90 sig_type=std_logic lab=t_blb}
C {lab_pin.sym} 3920 -200 0 0 {name=l91 sig_type=std_logic lab=SE}
C {lab_pin.sym} 4000 -260 0 1 {name=l92 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 4080 -200 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 0 0 0 {name=l94 sig_type=std_logic lab=seb_blb}
C {lab_pin.sym} 4080 0 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 200 0 0 {name=l96 sig_type=std_logic lab=vr_blb}
C {lab_pin.sym} 4190 0 0 1 {name=l97 sig_type=std_logic lab=vr_blb}
C {lab_pin.sym} 4090 260 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 -260 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 60 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 -100 0 0 {name=l101 sig_type=std_logic lab=t_blb}
C {lab_pin.sym} 4540 -100 0 1 {name=l102 sig_type=std_logic lab=u_blb}
C {lab_pin.sym} 4400 220 0 0 {name=l103 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 4560 220 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 420 0 0 {name=l105 sig_type=std_logic lab=vr_blb}
C {lab_pin.sym} 4560 420 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4630 160 0 1 {name=l107 sig_type=std_logic lab=u_blb}
C {lab_pin.sym} 4400 620 0 0 {name=l108 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 4560 620 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 820 0 0 {name=l110 sig_type=std_logic lab=vr_blb}
C {lab_pin.sym} 4560 820 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4630 560 0 1 {name=l112 sig_type=std_logic lab=sed_blb}
C {lab_pin.sym} 4920 -260 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 60 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4840 -100 0 0 {name=l115 sig_type=std_logic lab=b_blb}
C {lab_pin.sym} 4980 -100 0 1 {name=l116 sig_type=std_logic lab=f_blb}
C {lab_pin.sym} 4920 140 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 460 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4840 300 0 0 {name=l119 sig_type=std_logic lab=a_blb}
C {lab_pin.sym} 4980 300 0 1 {name=l120 sig_type=std_logic lab=h_blb}
C {lab_pin.sym} 2640 750 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3640 610 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1240 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1560 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1400 0 0 {name=l125 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1840 1240 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1560 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1400 0 1 {name=l128 sig_type=std_logic lab=sed_bl}
C {lab_wire.sym} 1700 1400 0 1 {name=l129 sig_type=std_logic lab=seb_bl}
C {lab_pin.sym} 2200 1300 0 0 {name=l130 sig_type=std_logic lab=f_bl}
C {lab_pin.sym} 2280 1240 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 1300 0 0 {name=l132 sig_type=std_logic lab=h_blb}
C {lab_pin.sym} 2640 1240 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1500 0 0 {name=l134 sig_type=std_logic lab=h_bl}
C {lab_pin.sym} 2360 1500 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 1500 0 0 {name=l136 sig_type=std_logic lab=f_blb}
C {lab_pin.sym} 2720 1500 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1700 0 0 {name=l138 sig_type=std_logic lab=f_bl}
C {lab_pin.sym} 2360 1700 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 1700 0 0 {name=l140 sig_type=std_logic lab=h_bl}
C {lab_pin.sym} 2720 1700 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1900 0 0 {name=l142 sig_type=std_logic lab=h_blb}
C {lab_pin.sym} 2280 1960 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 1900 0 0 {name=l144 sig_type=std_logic lab=f_blb}
C {lab_pin.sym} 2640 1960 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 1400 0 0 {name=l146 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2280 1600 0 0 {name=l147 sig_type=std_logic lab=nval}
C {lab_pin.sym} 2280 1800 0 0 {name=l148 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2640 1800 0 0 {name=l149 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2960 1440 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2960 1760 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1600 0 1 {name=l152 sig_type=std_logic lab=ISVALID}
C {ipin.sym} -420 -300 0 0 {name=p1 lab=BL}
C {ipin.sym} -420 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -420 -220 0 0 {name=p3 lab=VPRE}
C {ipin.sym} -420 -180 0 0 {name=p4 lab=SE}
C {iopin.sym} -420 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -420 -100 0 0 {name=p6 lab=VSS}
C {opin.sym} -420 -60 0 0 {name=p7 lab=ISVALID}
C {iopin.sym} -420 -20 0 0 {name=p8 lab=X_BL}
C {iopin.sym} -420 20 0 0 {name=p9 lab=X_BLB}
C {iopin.sym} -420 60 0 0 {name=p10 lab=X_DOUT}
C {iopin.sym} -420 100 0 0 {name=p11 lab=X_DOUTB}
C {iopin.sym} -420 140 0 0 {name=p12 lab=X_ISVALID}
N 1440 1800 1480 1800 {}
N 1480 1700 1480 1800 {}
N 1480 1800 1480 1900 {}
N 1520 1640 1520 1670 {}
N 1520 1670 1520 1700 {}
N 1520 1730 1520 1800 {}
N 1520 1800 1520 1870 {}
N 1520 1800 1580 1800 {}
N 1520 1900 1520 1930 {}
N 1520 1930 1520 1960 {}
N 1580 1800 1700 1800 {}
N 1700 1800 1760 1800 {}
N 1760 1800 1800 1800 {}
N 1800 1700 1800 1800 {}
N 1800 1800 1800 1900 {}
N 1840 1640 1840 1670 {}
N 1840 1670 1840 1700 {}
N 1840 1730 1840 1800 {}
N 1840 1800 1840 1870 {}
N 1840 1800 1900 1800 {}
N 1840 1900 1840 1930 {}
N 1840 1930 1840 1960 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MSBP_BLB
l=0.13u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MSBN_BLB
l=0.13u
w=1.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1700 0 0 {name=MSDP_BLB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1900 0 0 {name=MSDN_BLB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1640 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1960 0 1 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1800 0 0 {name=l402 sig_type=std_logic lab=SE}
C {lab_pin.sym} 1840 1640 0 1 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 1960 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1800 0 1 {name=l405 sig_type=std_logic lab=sed_blb}
C {lab_wire.sym} 1700 1800 0 1 {name=l406 sig_type=std_logic lab=seb_blb}
