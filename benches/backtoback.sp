* backtoback: two sense operations on pk_sense_amp, the first of opposite data

* Column load and precharge level (python -m picketcells.load)
.include bitline_load.spice

.param vdd=1.2
.param dir=1
.param vpre={vdd-vpre_below_vdd}
* The least SE-low time that the interface states (docs/sizing.md, minimum SE-low time).
.param t_low=400p
.param dv_first=0.2
.param dvin=0.05
.param t_edge=20p

* Timeline: first read from 0.5 ns to 1.5 ns; SE low for t_low; the second read is judged
* 1.0 ns after its SE crosses 50 %; the transient ends at 4 ns.
.param t_se1=0.5n
.param t_fall1=1.5n
.param t_se2={t_fall1+t_edge+t_low}
.param t_read={t_se2+t_edge/2+1.0n}

* First read: the bitline that falls at the second read is the higher one at the first.
.param d1bl={dv_first*(dir>0)}
.param d1blb={dv_first*(dir<0)}
.param d2bl={dvin*(dir<0)}
.param d2blb={dvin*(dir>0)}

VDD vdd 0 {vdd}
VSS vss 0 0
VSE se 0 pwl(0 0 {t_se1} 0 {t_se1+t_edge} {vdd} {t_fall1} {vdd} {t_fall1+t_edge} 0
+ {t_se2} 0 {t_se2+t_edge} {vdd})
Vdir dirn 0 {dir}

* Ideal bitline drive through switches at both ends: on while the column precharges and
* develops its differential, off (floating) before each SE rise until SE falls.
Vpbl pbl 0 pwl(0 {vpre-d1bl} {t_fall1} {vpre-d1bl} {t_fall1+5p} {vpre-d2bl})
Vpblb pblb 0 pwl(0 {vpre-d1blb} {t_fall1} {vpre-d1blb} {t_fall1+5p} {vpre-d2blb})
Vfloat fl 0 pwl(0 1 {t_se1-0.1n} 1 {t_se1-0.09n} 0 {t_fall1} 0 {t_fall1+5p} 1
+ {t_se2-10p} 1 {t_se2-5p} 0)
Sbl pbl bl fl 0 sw_bitline
Sblb pblb blb fl 0 sw_bitline
Sbl_far pbl bl_far fl 0 sw_bitline
Sblb_far pblb blb_far fl 0 sw_bitline
.model sw_bitline sw vt=0.5 vh=0.1 ron=10 roff=1e15

Cbl_near bl 0 {cbl_min/2}
Rbl bl bl_far {rbl}
Cbl_far bl_far 0 {cbl_min/2}
Cblb_near blb 0 {cbl_min/2}
Rblb blb blb_far {rbl}
Cblb_far blb_far 0 {cbl_min/2}

Xdut bl blb se vdd vss dout doutb x_bl x_blb x_dout x_doutb pk_sense_amp
Cdout dout 0 10f
Cdoutb doutb 0 10f
Rx_bl x_bl 0 1g
Rx_blb x_blb 0 1g
Rx_dout x_dout 0 1g
Rx_doutb x_doutb 0 1g

.control
tran 2p 4n
let vdd_v = v(vdd)[0]
let dir_v = v(dirn)[0]
let half = vdd_v/2
meas tran t_se2_50 when v(se)=$&half rise=2
let t_rd = t_se2_50 + 1n
meas tran bl_se find v(bl) at=$&t_se2_50
meas tran blb_se find v(blb) at=$&t_se2_50
meas tran dout_rd find v(dout) at=$&t_rd
meas tran doutb_rd find v(doutb) at=$&t_rd
meas tran dout_top max v(dout) from=$&t_se2_50 to=$&t_rd
meas tran doutb_top max v(doutb) from=$&t_se2_50 to=$&t_rd
if dir_v gt 0
  let hi_rd = dout_rd
  let lo_rd = doutb_rd
  let lo_top = doutb_top
else
  let hi_rd = doutb_rd
  let lo_rd = dout_rd
  let lo_top = dout_top
end
let margin_mv = 1e3 * min(hi_rd - 0.9*vdd_v, 0.1*vdd_v - lo_rd)
let ok = (hi_rd gt 0.9*vdd_v) * (lo_rd lt 0.1*vdd_v) * (lo_top lt half)
let dv_se_mv = 1e3 * abs(bl_se - blb_se)
print ok
print margin_mv
print dv_se_mv
.endc
.end
