* read: one sense operation on pk_sense_amp

* Column load and precharge level (python -m picketcells.load)
.include bitline_load.spice

* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=1.2
.param dir=1
* The bitline differential at SE's 50 % crossing; the offset study bisects on it.
.param dvin=0.05
.param vpre={vdd-vpre_below_vdd}

* Timeline (s). Bitlines settle on their sources, float, then SE rises; read 1.0 ns after
* SE's 50 % point; SE falls and the amplifier precharges while the bitlines still float.
* The transient ends at 3.0 ns (in .control: tran and the kick and energy windows).
.param t_dev=0.1n
.param t_float=0.6n
.param t_se=0.7n
.param t_edge=20p
.param t_read={t_se+t_edge/2+1.0n}
.param t_fall=1.8n

* How far each bitline falls: BLB at dir +1, BL at dir -1, both at dir 0.
.param dbl={dvin*(dir<0.5)}
.param dblb={dvin*(dir>-0.5)}

VDD vdd 0 {vdd}
VSS vss 0 0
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
Cdout dout 0 10f
Cdoutb doutb 0 10f
* The pass-through wires end in 1 Gohm so that no node floats.
Rx_bl x_bl 0 1g
Rx_blb x_blb 0 1g
Rx_dout x_dout 0 1g
Rx_doutb x_doutb 0 1g

.control
tran 2p 3n
let vdd_v = v(vdd)[0]
let dir_v = v(dirn)[0]
let half = vdd_v/2
meas tran t_se50 when v(se)=$&half rise=1
let t_pre = t_se50 - 11p
let t_rd = t_se50 + 1n
meas tran bl_pre find v(bl) at=$&t_pre
meas tran blb_pre find v(blb) at=$&t_pre
meas tran bl_se find v(bl) at=$&t_se50
meas tran blb_se find v(blb) at=$&t_se50
meas tran bl_max max v(bl) from=$&t_pre to=3n
meas tran bl_min min v(bl) from=$&t_pre to=3n
meas tran blb_max max v(blb) from=$&t_pre to=3n
meas tran blb_min min v(blb) from=$&t_pre to=3n
meas tran dout_rd find v(dout) at=$&t_rd
meas tran doutb_rd find v(doutb) at=$&t_rd
meas tran dout_top max v(dout) from=$&t_se50 to=$&t_rd
meas tran doutb_top max v(doutb) from=$&t_se50 to=$&t_rd
* Energy drawn from VDD over the sense (from SE's rise) and the following precharge.
meas tran q_vdd integ i(VDD) from=$&t_pre to=3n
let energy_fj = -1e15 * vdd_v * q_vdd
let kick_bl_mv = 1e3 * max(abs(bl_max - bl_pre), abs(bl_min - bl_pre))
let kick_blb_mv = 1e3 * max(abs(blb_max - blb_pre), abs(blb_min - blb_pre))
* The differential as the spec states it: higher bitline minus lower one at SE's 50 %.
let dv_se_mv = 1e3 * abs(bl_se - blb_se)
if dir_v gt 0.5
  let hi_rd = dout_rd
  let lo_rd = doutb_rd
  let lo_top = doutb_top
else
  let hi_rd = doutb_rd
  let lo_rd = dout_rd
  let lo_top = dout_top
end
if abs(dir_v) lt 0.5
  * Both bitlines fell: ok says only that the outputs settled on opposite rails.
  let hi_rd = max(dout_rd, doutb_rd)
  let lo_rd = min(dout_rd, doutb_rd)
  let lo_top = lo_rd
end
* margin_mv: how far the outputs are inside the 90 %/10 % bounds at the read time.
let margin_mv = 1e3 * min(hi_rd - 0.9*vdd_v, 0.1*vdd_v - lo_rd)
let ok = (hi_rd gt 0.9*vdd_v) * (lo_rd lt 0.1*vdd_v) * (lo_top lt half)
print ok
print margin_mv
if dir_v gt 0.5
  meas tran t_out when v(dout)=$&half rise=1 from=$&t_se50
end
if dir_v lt -0.5
  meas tran t_out when v(doutb)=$&half rise=1 from=$&t_se50
end
if abs(dir_v) gt 0.5
  let delay_ps = 1e12 * (t_out - t_se50)
  print delay_ps
end
print kick_bl_mv
print kick_blb_mv
print dv_se_mv
print energy_fj
* Supply current once the latch has resolved, with SE still high
let t_hold = t_se50 + 0.8n
meas tran i_vdd_hold find i(VDD) at=$&t_hold
let i_hold_ua = -1e6 * i_vdd_hold
print i_hold_ua
.endc
.end
