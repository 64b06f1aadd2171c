* reads: amplifier and detector on one read, or on a read 400 ps after another

.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}
* dir1: the first read's direction, 9 for no first read; dir2: the read judged
* +1 BLB falls, -1 BL falls, 0 both fall, 2 neither falls
.param dir1=9
.param dir2=1
.param dvin=0.05
.param t_low=400p
.param t_edge=20p
.param single={dir1 > 5 ? 1 : 0}
* with no first read its slot shrinks to nothing before 0.3 ns
.param t_se1={single > 0.5 ? 0.21n : 0.7n}
.param t_fall1={single > 0.5 ? 0.25n : t_se1+1.1n}
.param t_se2={single > 0.5 ? 0.7n : t_fall1+t_edge+t_low}
.param t_fall2={t_se2+1.1n}
.param t_stop={single > 0.5 ? 3n : t_fall2+0.6n}
.csparam t_stop={t_stop}
.csparam single={single}

.param d1bl={dvin*(dir1<0.5)*(dir1>-1.5)}
.param d1blb={dvin*(dir1>-0.5)*(dir1<1.5)}
.param d2bl={dvin*(dir2<0.5)*(dir2>-1.5)}
.param d2blb={dvin*(dir2>-0.5)*(dir2<1.5)}
Vdir2 dirn 0 {dir2}

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 pwl(0 0 {t_se1} 0 {t_se1+t_edge} {vdd*(1-single)} {t_fall1} {vdd*(1-single)} {t_fall1+t_edge} 0
+ {t_se2} 0 {t_se2+t_edge} {vdd} {t_fall2} {vdd} {t_fall2+t_edge} 0)

* Ideal drive; in the gap the lines precharge, then develop the second read's levels
Vpbl pbl 0 pwl(0 {vpre} 0.1n {vpre} 0.2n {vpre-d1bl} {t_fall1} {vpre-d1bl}
+ {t_fall1+5p} {vpre} {t_se2-0.3n} {vpre} {t_se2-0.2n} {vpre-d2bl})
Vpblb pblb 0 pwl(0 {vpre} 0.1n {vpre} 0.2n {vpre-d1blb} {t_fall1} {vpre-d1blb}
+ {t_fall1+5p} {vpre} {t_se2-0.3n} {vpre} {t_se2-0.2n} {vpre-d2blb})
Vfloat fl 0 pwl(0 1 {t_se1-0.1n} 1 {t_se1-0.09n} {single} {t_fall1} {single} {t_fall1+5p} 1
+ {t_se2-0.1n} 1 {t_se2-0.09n} 0)
Sbl pbl bl fl 0 sw_bitline
Sblb pblb blb fl 0 sw_bitline
Sbl_far pbl bl_far fl 0 sw_bitline
Sblb_far pblb blb_far fl 0 sw_bitline
.model sw_bitline sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Pi load of the column, least C
Cbl_near bl 0 {cbl_min/2}
Rbl bl bl_far {rbl}
Cbl_far bl_far 0 {cbl_min/2}
Cblb_near blb 0 {cbl_min/2}
Rblb blb blb_far {rbl}
Cblb_far blb_far 0 {cbl_min/2}

Xamp bl blb se vdd vss dout doutb x_bl x_blb x_dout x_doutb pk_sense_amp
Xfd bl blb vpre se vdd vss isvalid fx_bl fx_blb fx_dout fx_doutb fx_isvalid pk_fault_detector
Cisvalid isvalid 0 10f
Cdout dout 0 10f
Cdoutb doutb 0 10f
Rx_bl x_bl 0 1g
Rx_blb x_blb 0 1g
Rx_dout x_dout 0 1g
Rx_doutb x_doutb 0 1g
Rfx_bl fx_bl 0 1g
Rfx_blb fx_blb 0 1g
Rfx_dout fx_dout 0 1g
Rfx_doutb fx_doutb 0 1g
Rfx_isvalid fx_isvalid 0 1g

.control
tran 2p $&t_stop
let vdd_v = v(vdd)[0]
let dir_v = v(dirn)[0]
let half = vdd_v/2
meas tran t_se50 when v(se)=$&half rise=last
let t_pre = t_se50 - 11p
let t_rd = t_se50 + 1n
let t_end = $&t_stop

* kick of the judged read
meas tran bl_pre find v(bl) at=$&t_pre
meas tran blb_pre find v(blb) at=$&t_pre
meas tran bl_max max v(bl) from=$&t_pre to=$&t_end
meas tran bl_min min v(bl) from=$&t_pre to=$&t_end
meas tran blb_max max v(blb) from=$&t_pre to=$&t_end
meas tran blb_min min v(blb) from=$&t_pre to=$&t_end
let kick_bl_mv = 1e3 * max(abs(bl_max - bl_pre), abs(bl_min - bl_pre))
let kick_blb_mv = 1e3 * max(abs(blb_max - blb_pre), abs(blb_min - blb_pre))
print kick_bl_mv
print kick_blb_mv

* ISVALID and the comparators at the read time
meas tran isvalid_rd find v(isvalid) at=$&t_rd
meas tran isvalid_sense max v(isvalid) from=$&t_pre to=$&t_rd
meas tran isvalid_top max v(isvalid) from=$&t_pre to=$&t_end
if abs(abs(dir_v) - 1) lt 0.5
  let valid = isvalid_rd gt half
else
  let valid = isvalid_sense gt half
end
let isvalid_rd_pct = 100 * isvalid_rd / vdd_v
let isvalid_peak_pct = 100 * isvalid_top / vdd_v
print valid
print isvalid_rd_pct
print isvalid_peak_pct
meas tran f_bl_rd find v(xfd.f_bl) at=$&t_rd
meas tran h_bl_rd find v(xfd.h_bl) at=$&t_rd
meas tran f_blb_rd find v(xfd.f_blb) at=$&t_rd
meas tran h_blb_rd find v(xfd.h_blb) at=$&t_rd
let f_bl_pct = 100 * f_bl_rd / vdd_v
let h_bl_pct = 100 * h_bl_rd / vdd_v
let f_blb_pct = 100 * f_blb_rd / vdd_v
let h_blb_pct = 100 * h_blb_rd / vdd_v
print f_bl_pct
print h_bl_pct
print f_blb_pct
print h_blb_pct
meas tran dout_rd find v(dout) at=$&t_rd
let dout_bit = dout_rd gt half
print dout_bit
.endc
.end
