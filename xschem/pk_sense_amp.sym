v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -140 120 140 {}
T {@symname} -60 -160 0 0 0.3 0.3 {}
T {@name} 130 -160 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=BL dir=in}
L 4 -140 -120 -120 -120 {}
T {BL} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=BLB dir=in}
L 4 -140 -80 -120 -80 {}
T {BLB} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=SE dir=in}
L 4 -140 -40 -120 -40 {}
T {SE} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VSS dir=inout}
L 4 -140 40 -120 40 {}
T {VSS} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=DOUT dir=out}
L 4 120 -120 140 -120 {}
T {DOUT} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=DOUTB dir=out}
L 4 120 -80 140 -80 {}
T {DOUTB} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=X_BL dir=inout}
L 4 120 -40 140 -40 {}
T {X_BL} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=X_BLB dir=inout}
L 4 120 0 140 0 {}
T {X_BLB} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=X_DOUT dir=inout}
L 4 120 40 140 40 {}
T {X_DOUT} 115 34 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=X_DOUTB dir=inout}
L 4 120 80 140 80 {}
T {X_DOUTB} 115 74 0 1 0.2 0.2 {}
