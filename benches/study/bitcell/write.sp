* pk_bitcell_6t write margin, BL swept down from VDD
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param wpd=0.75
.param lpd=0.13
.param wpg=0.3
.param lpg=0.13
.param wpu=0.3
.param lpu=0.13
.include pk_bitcell_6t.sp

* Turn the word line on and sweep BL from VDD to 0 as vsw goes 1 to 0
VVDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBLB blb 0 {vdd}
VSW sw 0 1
EBL bl 0 sw 0 {vdd}

Xcell bl blb wl vdd 0 pk_bitcell_6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}

* Start from Q = 1
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
dc vsw 1 0 -1m
set wr_singlescale
set wr_vecnames
wrdata write.dat v(bl) v(xcell.q) v(xcell.qb)
let points = length(v(bl))
echo "pk_points $&points"
.endc
.end
