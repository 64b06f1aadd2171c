* hand_constants: the few device figures that the hand sizing in picketcells/sizing.py uses
* sg13_lv_nmos at tt, 27 C: on-current per um at VGS = VDS = 1.2 V (4.0/0.13 um, 4 fingers),
* gate capacitance per um2 in inversion (10/1 um, VGS = 1.2 V, S = D = 0 V), and drain
* capacitance per um of width of an off device (4.0/0.13 um, VGS = 0 V, VDS = 1.15 V).
* Run: cd build/study && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*      PDK=ihp-sg13g2 ngspice -b ../../benches/study/hand_constants.sp
.lib cornerMOSlv.lib mos_tt
.temp 27
Vd1 d1 0 1.2
X1 d1 g1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
Vg1 g1 0 1.2
* Gate capacitance: a 1 mV AC source on the gate, the gate current's imaginary part.
Vg2 g2 0 dc 1.2 ac 1m
X2 0 g2 0 0 sg13_lv_nmos w=10u l=1u ng=1
* Drain capacitance of an off device: AC on the drain.
Vd3 d3 0 dc 1.15 ac 1m
X3 d3 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
.control
op
let ion_ma_per_um = -i(Vd1)*1e3/4
print ion_ma_per_um
ac lin 1 1e6 1e6
let cg_ff_per_um2 = -imag(i(Vg2))/(2*pi*1e6*1e-3)*1e15/10
let cd_ff_per_um = -imag(i(Vd3))/(2*pi*1e6*1e-3)*1e15/4
print cg_ff_per_um2
print cd_ff_per_um
.endc
.end
