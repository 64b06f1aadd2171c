v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -100 120 100 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 130 -120 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=BL dir=inout}
L 4 -140 -80 -120 -80 {}
T {BL} -115 -86 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=BLB dir=inout}
L 4 120 -80 140 -80 {}
T {BLB} 115 -86 0 1 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=WL dir=in}
L 4 -140 -40 -120 -40 {}
T {WL} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD dir=inout}
L 4 -140 0 -120 0 {}
T {VDD} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VSS dir=inout}
L 4 120 -40 140 -40 {}
T {VSS} 115 -46 0 1 0.2 0.2 {}
