* pk_bitcell_6t butterfly, both halves open
.lib cornerMOSlv.lib mos_tt
.temp 27
.option seed=1
.param vdd=1.2
.param vpre=1.2
.param wl_on=1
.param wpd=0.75
.param lpd=0.13
.param wpg=0.3
.param lpg=0.13
.param wpu=0.3
.param lpu=0.13

* Hold the supplies and bitlines
VVDD vdd 0 {vdd}
VWL wl 0 {wl_on*vdd}
VBL bl 0 {vpre}
VBLB blb 0 {vpre}

* Drive both halves from one input, 0 to VDD as vsw goes 0 to 1
VSW sw 0 0
EIN in 0 sw 0 {vdd}

* Build the left half, output Q
XMPG_L bl wl q 0 sg13_lv_nmos w={wpg*1e-6} l={lpg*1e-6} ng=1
XMPD_L q in 0 0 sg13_lv_nmos w={wpd*1e-6} l={lpd*1e-6} ng=1
XMPU_L q in vdd vdd sg13_lv_pmos w={wpu*1e-6} l={lpu*1e-6} ng=1

* Build the right half, output QB
XMPG_R blb wl qb 0 sg13_lv_nmos w={wpg*1e-6} l={lpg*1e-6} ng=1
XMPD_R qb in 0 0 sg13_lv_nmos w={wpd*1e-6} l={lpd*1e-6} ng=1
XMPU_R qb in vdd vdd sg13_lv_pmos w={wpu*1e-6} l={lpu*1e-6} ng=1

.control
set num_threads=1
dc vsw 0 1 1m
set wr_singlescale
set wr_vecnames
wrdata butterfly.dat v(in) v(q) v(qb)
let points = length(v(in))
echo "pk_points $&points"
.endc
.end
