* read_fd: amplifier and fault detector on one read, study copy

* Column load and precharge level (python -m picketcells.load)
.include bitline_load.spice

* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=1.2
.param dir=1
* The bitline differential at SE's 50 % crossing
.param dvin=0.05
.param vpre={vdd-vpre_below_vdd}

* Timeline (s). Bitlines settle on their sources, float, then SE rises; read 1.0 ns after
* SE's 50 % point; SE falls and the amplifier precharges while the bitlines still float.
* The transient ends at 3.0 ns (in .control: tran and the kick and peak windows).
.param t_dev=0.1n
.param t_float=0.6n
.param t_se=0.7n
.param t_edge=20p
.param t_read={t_se+t_edge/2+1.0n}
.param t_fall=1.8n

* How far each bitline falls: BLB at dir +1, BL at dir -1, both at dir 0, neither at dir 2.
.param dbl={dvin*(dir<0.5)*(dir>-1.5)}
.param dblb={dvin*(dir>-0.5)*(dir<1.5)}

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 pwl(0 0 {t_se} 0 {t_se+t_edge} {vdd} {t_fall} {vdd} {t_fall+t_edge} 0)
* dir as a node, so that the .control section can branch on it.
Vdir dirn 0 {dir}

* Ideal bitline drive: both at vpre, then the falling one steps down by its differential;
* the switches open 100 ps before SE rises and the bitlines float from then on.
* Drive both ends of the line. The drawn column's rbl x cbl_min/2 is 128 ps, and from the near
* end alone the far end was still 2 mV off when the switches opened.
Vpbl pbl 0 pwl(0 {vpre} {t_dev} {vpre} {t_dev+0.1n} {vpre-dbl})
Vpblb pblb 0 pwl(0 {vpre} {t_dev} {vpre} {t_dev+0.1n} {vpre-dblb})
Vfloat fl 0 pwl(0 1 {t_float} 1 {t_float+10p} 0)
Sbl pbl bl fl 0 sw_bitline
Sblb pblb blb fl 0 sw_bitline
Sbl_far pbl bl_far fl 0 sw_bitline
Sblb_far pblb blb_far fl 0 sw_bitline
.model sw_bitline sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Load of the 512-word column, slice pin (bl, blb) at the near end, least C (kickback).
* ladder = 0 (default, the locked bench): the pi, C/2 at the pin, R, C/2 at the far end; the
* three further sections then hold 1 mohm and no C. ladder = 1: a 4-section ladder of the same
* R and C, which holds a 32-section ladder within 5.2 % on the drawn load, where the pi reads a
* 20 ps kick about half low (53 %, "Bitline load", section Pi against a ladder); an own stretch
* row prints its kick.
.param ladder=0
.param r_first={ladder > 0.5 ? rbl/4 : rbl}
.param r_rest={ladder > 0.5 ? rbl/4 : 1m}
.param c_end={ladder > 0.5 ? cbl_min/8 : cbl_min/2}
.param c_mid={ladder > 0.5 ? cbl_min/4 : 0}
Cbl_near bl 0 {c_end}
Rbl bl bl_1 {r_first}
Cbl_1 bl_1 0 {c_mid}
Rbl_2 bl_1 bl_2 {r_rest}
Cbl_2 bl_2 0 {c_mid}
Rbl_3 bl_2 bl_3 {r_rest}
Cbl_3 bl_3 0 {c_mid}
Rbl_far bl_3 bl_far {r_rest}
Cbl_far bl_far 0 {c_end}
Cblb_near blb 0 {c_end}
Rblb blb blb_1 {r_first}
Cblb_1 blb_1 0 {c_mid}
Rblb_2 blb_1 blb_2 {r_rest}
Cblb_2 blb_2 0 {c_mid}
Rblb_3 blb_2 blb_3 {r_rest}
Cblb_3 blb_3 0 {c_mid}
Rblb_far blb_3 blb_far {r_rest}
Cblb_far blb_far 0 {c_end}

Xdut bl blb se vdd vss dout doutb x_bl x_blb x_dout x_doutb pk_sense_amp
Xfd bl blb vpre se vdd vss isvalid fx_bl fx_blb fx_dout fx_doutb fx_isvalid pk_fault_detector
Cisvalid isvalid 0 10f
Cdout dout 0 10f
Cdoutb doutb 0 10f
* The pass-through wires end in 1 Gohm so that no node floats.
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
tran 2p 3n
let vdd_v = v(vdd)[0]
let dir_v = v(dirn)[0]
let half = vdd_v/2
meas tran t_se50 when v(se)=$&half rise=1
let t_pre = t_se50 - 11p
let t_rd = t_se50 + 1n

* Kick of amplifier and detector together
meas tran bl_pre find v(bl) at=$&t_pre
meas tran blb_pre find v(blb) at=$&t_pre
meas tran bl_se find v(bl) at=$&t_se50
meas tran blb_se find v(blb) at=$&t_se50
meas tran bl_max max v(bl) from=$&t_pre to=3n
meas tran bl_min min v(bl) from=$&t_pre to=3n
meas tran blb_max max v(blb) from=$&t_pre to=3n
meas tran blb_min min v(blb) from=$&t_pre to=3n
let kick_bl_mv = 1e3 * max(abs(bl_max - bl_pre), abs(bl_min - bl_pre))
let kick_blb_mv = 1e3 * max(abs(blb_max - blb_pre), abs(blb_min - blb_pre))
let dv_se_mv = 1e3 * abs(bl_se - blb_se)
print kick_bl_mv
print kick_blb_mv
print dv_se_mv

* ISVALID at the read time, and its peak over the sense and the following precharge
meas tran isvalid_rd find v(isvalid) at=$&t_rd
meas tran isvalid_sense max v(isvalid) from=$&t_pre to=$&t_rd
meas tran isvalid_top max v(isvalid) from=$&t_pre to=3n
* valid as the read bench states it: the level at the read time where exactly one bitline
* fell, else the highest level from SE's rise to the read time.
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

* Amplifier outputs at the read time
meas tran dout_rd find v(dout) at=$&t_rd
meas tran doutb_rd find v(doutb) at=$&t_rd
let dout_bit = dout_rd gt half
let doutb_bit = doutb_rd gt half
print dout_bit
print doutb_bit
.endc
.end
