* offset: input offset of pk_sense_amp at the precharge level

* Column load and precharge level (python -m picketcells.load)
.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}
* Differential BL - BLB, centred on vpre; the search below sets it
.param dvin=0

* Timeline as in the read bench; the decision is taken at its read time
.param t_dev=0.1n
.param t_float=0.6n
.param t_se=0.7n
.param t_edge=20p

VDD vdd 0 {vdd}
VSS vss 0 0
VSE se 0 pwl(0 0 {t_se} 0 {t_se+t_edge} {vdd})

* Ideal bitline drive, opened before SE rises
Vpbl pbl 0 pwl(0 {vpre} {t_dev} {vpre} {t_dev+0.1n} {vpre+dvin/2})
Vpblb pblb 0 pwl(0 {vpre} {t_dev} {vpre} {t_dev+0.1n} {vpre-dvin/2})
Vfloat fl 0 pwl(0 1 {t_float} 1 {t_float+10p} 0)
Sbl pbl bl fl 0 sw_bitline
Sblb pblb blb fl 0 sw_bitline
* Drive the far ends too, so the drawn column's 128 ps line settles before the switches open
Sbl_far pbl bl_far fl 0 sw_bitline
Sblb_far pblb blb_far fl 0 sw_bitline
.model sw_bitline sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Pi load of the column, pin at the near end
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
* Bisection on dvin over +-64 mV, 7 steps, one mismatch sample
set lo = -0.064
set hi = 0.064
set steps = 0
repeat 7
  let mid = ($lo + $hi) / 2
  alterparam dvin = $&mid
  reset
  tran 2p 1.75n
  let half = v(vdd)[0] / 2
  meas tran t_se50 when v(se)=$&half rise=1
  let t_rd = t_se50 + 1n
  meas tran dout_rd find v(dout) at=$&t_rd
  meas tran doutb_rd find v(doutb) at=$&t_rd
  * DOUT reads 1 above the offset
  if dout_rd gt doutb_rd
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  let steps = $steps + 1
  set steps = "$&steps"
  echo offset step $steps: dvin $&mid dout $&dout_rd doutb $&doutb_rd
end

* Report only a bracketed decision
let vos_mv = 1e3 * ($lo + $hi) / 2
if ($lo gt -0.064) and ($hi lt 0.064)
  print vos_mv
else
  echo offset: the decision never changed over +-64 mV, so no vos_mv is printed
end
.endc
.end
