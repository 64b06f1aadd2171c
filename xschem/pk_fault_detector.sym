v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -140 -140 140 140 {}
T {@symname} -140 -185 0 0 0.3 0.3 {}
T {@name} 40 -180 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=BL dir=in}
L 4 -60 140 -60 160 {}
T {BL} -60 123 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 157.5 62.5 162.5 {name=BLB dir=in}
L 4 60 140 60 160 {}
T {BLB} 60 123 0 0 0.2 0.2 {hcenter=true}
B 5 -162.5 -102.5 -157.5 -97.5 {name=VPRE dir=in}
L 4 -160 -100 -140 -100 {}
T {VPRE} -135 -106 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=SE dir=in}
L 4 -160 -60 -140 -60 {}
T {SE} -135 -66 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=VDD dir=inout}
L 4 -160 100 -140 100 {}
T {VDD} -135 94 0 0 0.2 0.2 {}
B 5 157.5 97.5 162.5 102.5 {name=VSS dir=inout}
L 4 140 100 160 100 {}
T {VSS} 135 94 0 1 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=ISVALID dir=out}
L 4 0 -160 0 -140 {}
T {ISVALID} 0 -135 0 0 0.2 0.2 {hcenter=true}
B 5 157.5 17.5 162.5 22.5 {name=X_BL dir=inout}
L 4 140 20 160 20 {}
T {X_BL} 135 14 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=X_BLB dir=inout}
L 4 140 60 160 60 {}
T {X_BLB} 135 54 0 1 0.2 0.2 {}
B 5 157.5 -62.5 162.5 -57.5 {name=X_DOUT dir=inout}
L 4 140 -60 160 -60 {}
T {X_DOUT} 135 -66 0 1 0.2 0.2 {}
B 5 157.5 -22.5 162.5 -17.5 {name=X_DOUTB dir=inout}
L 4 140 -20 160 -20 {}
T {X_DOUTB} 135 -26 0 1 0.2 0.2 {}
B 5 157.5 -102.5 162.5 -97.5 {name=X_ISVALID dir=inout}
L 4 140 -100 160 -100 {}
T {X_ISVALID} 135 -106 0 1 0.2 0.2 {}
