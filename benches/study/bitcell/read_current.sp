* pk_bitcell_6t read current, Q = 0, bitlines at the precharge level
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param vpre=1.2
.param wpd=0.75
.param lpd=0.13
.param wpg=0.3
.param lpg=0.13
.param wpu=0.3
.param lpu=0.13
.include pk_bitcell_6t.sp

* Hold the supplies and bitlines
VVDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vpre}
VBLB blb 0 {vpre}

Xcell bl blb wl vdd 0 pk_bitcell_6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}

* Start from Q = 0
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
op
let iread = -i(vbl)
let q = v(xcell.q)
let qb = v(xcell.qb)
echo "pk_iread_a $&iread"
echo "pk_q_v $&q"
echo "pk_qb_v $&qb"
.endc
.end
