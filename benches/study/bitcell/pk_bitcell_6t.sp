* pk_bitcell_6t schematic
.subckt pk_bitcell_6t bl blb wl vdd vss wpd=0.75 lpd=0.13 wpg=0.3 lpg=0.13 wpu=0.3 lpu=0.13
XMPG_L bl wl q vss sg13_lv_nmos w={wpg*1e-6} l={lpg*1e-6} ng=1
XMPG_R blb wl qb vss sg13_lv_nmos w={wpg*1e-6} l={lpg*1e-6} ng=1
XMPD_L q qb vss vss sg13_lv_nmos w={wpd*1e-6} l={lpd*1e-6} ng=1
XMPD_R qb q vss vss sg13_lv_nmos w={wpd*1e-6} l={lpd*1e-6} ng=1
XMPU_L q qb vdd vdd sg13_lv_pmos w={wpu*1e-6} l={lpu*1e-6} ng=1
XMPU_R qb q vdd vdd sg13_lv_pmos w={wpu*1e-6} l={lpu*1e-6} ng=1
.ends
