* pk_bitcell_6t read margin by series noise sources
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.param vpre=1.2
.param sense=1
.param wpd=0.75
.param lpd=0.13
.param wpg=0.3
.param lpg=0.13
.param wpu=0.3
.param lpu=0.13

* Hold the supplies and bitlines
VVDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vpre}
VBLB blb 0 {vpre}

* Put equal sources in both inverter inputs, 0 to VDD/2 as vsw goes 0 to 1
* At sense = 1 they lower the left input and raise the right one, which upsets a stored Q = 0.
VSW sw 0 0
ENL gl qb sw 0 {-sense*vdd/2}
ENR gr q sw 0 {sense*vdd/2}

* Close the cell through the sources
XMPG_L bl wl q 0 sg13_lv_nmos w={wpg*1e-6} l={lpg*1e-6} ng=1
XMPD_L q gl 0 0 sg13_lv_nmos w={wpd*1e-6} l={lpd*1e-6} ng=1
XMPU_L q gl vdd vdd sg13_lv_pmos w={wpu*1e-6} l={lpu*1e-6} ng=1
XMPG_R blb wl qb 0 sg13_lv_nmos w={wpg*1e-6} l={lpg*1e-6} ng=1
XMPD_R qb gr 0 0 sg13_lv_nmos w={wpd*1e-6} l={lpd*1e-6} ng=1
XMPU_R qb gr vdd vdd sg13_lv_pmos w={wpu*1e-6} l={lpu*1e-6} ng=1

* Start from the state the sources upset
.nodeset v(q)={vdd*(1-sense)/2} v(qb)={vdd*(1+sense)/2}

.control
set num_threads=1
dc vsw 0 1 0.5m
let vn = abs(v(gr) - v(q))
set wr_singlescale
set wr_vecnames
wrdata noise.dat vn v(q) v(qb)
let points = length(vn)
echo "pk_points $&points"
.endc
.end
