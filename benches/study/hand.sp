* hand: device figures at tt
.lib cornerMOSlv.lib mos_tt
.temp 27
Vd d 0 0.6
Vg g 0 1.2
Xt d g 0 0 sg13_lv_nmos w=3u l=0.13u ng=3
Vd2 d2 0 0.6
Vg2 g2 0 1.15
Vs2 s2 0 0.2
Xi d2 g2 s2 0 sg13_lv_nmos w=1.6u l=0.4u ng=2
.control
op
let itail = -i(Vd)
let iin = -i(Vd2)
print itail
print iin
dc Vg2 1.14 1.16 0.01
let gm = (i(Vd2)[0] - i(Vd2)[2])/0.02
print gm
.endc
.end
