* th: threshold of one fault-detector comparator, schematic study

.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}
* side 1: the BL comparator is bisected, -1: the BLB comparator
.param side=1
* first 0: one read; 1: a first read where the bitline under test fell; -1: where the other fell
.param first=0
.param dv_first=0.2
.param dth=0.03
.param t_low=400p
.param t_edge=20p
.param t_se1=0.5n
.param t_fall1=1.5n
.param t_se2={t_fall1+t_edge+t_low}
.param v_first={first == 0 ? 0 : vdd}
.param t_fall2={t_se2+1.1n}

.param d1t={dv_first*(first>0.5)}
.param d1o={dv_first*(first<-0.5)}
.param d1bl={side>0 ? d1t : d1o}
.param d1blb={side>0 ? d1o : d1t}
.param d2bl={dth*(side>0)}
.param d2blb={dth*(side<0)}

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 pwl(0 0 {t_se1} 0 {t_se1+t_edge} {v_first} {t_fall1} {v_first} {t_fall1+t_edge} 0
+ {t_se2} 0 {t_se2+t_edge} {vdd} {t_fall2} {vdd} {t_fall2+t_edge} 0)
Vside siden 0 {side}
Vfirst firstn 0 {first}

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

Xdut bl blb vpre se vdd vss isvalid x_bl x_blb x_dout x_doutb x_isvalid pk_fault_detector
Cisvalid isvalid 0 10f
Rx_bl x_bl 0 1g
Rx_blb x_blb 0 1g
Rx_dout x_dout 0 1g
Rx_doutb x_doutb 0 1g
Rx_isvalid x_isvalid 0 1g

.control
set lo = -0.064
set unresolved = 0
set hi = 0.192
repeat 8
  let mid = ($lo + $hi) / 2
  alterparam dth = $&mid
  reset
  tran 2p 3.5n
  let side_v = v(siden)[0]
  let half = v(vdd)[0] / 2
  meas tran t_se when v(se)=$&half rise=last
  let t_rd = t_se + 1n
  if side_v gt 0
    meas tran f_rd find v(xdut.f_bl) at=$&t_rd
    meas tran h_rd find v(xdut.h_bl) at=$&t_rd
  else
    meas tran f_rd find v(xdut.f_blb) at=$&t_rd
    meas tran h_rd find v(xdut.h_blb) at=$&t_rd
  end
  if f_rd gt h_rd
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  echo th step: dth $&mid f $&f_rd h $&h_rd
end
* check that the decision is made by the read time 10 mV either side of the threshold
foreach margin -0.010 0.010
  let level = ($lo + $hi) / 2 + $margin
  alterparam dth = $&level
  set level = "$&level"
  reset
  tran 2p 3.5n
  let side_v = v(siden)[0]
  let half = v(vdd)[0] / 2
  meas tran t_se when v(se)=$&half rise=last
  let t_rd = t_se + 1n
  if side_v gt 0
    meas tran f_rd find v(xdut.f_bl) at=$&t_rd
    meas tran h_rd find v(xdut.h_bl) at=$&t_rd
  else
    meas tran f_rd find v(xdut.f_blb) at=$&t_rd
    meas tran h_rd find v(xdut.h_blb) at=$&t_rd
  end
  if (f_rd lt half) and (h_rd lt half)
    set unresolved = 1
  end
  echo th check: dth $level f $&f_rd h $&h_rd
end
let th_mv = 1e3 * ($lo + $hi) / 2
if $unresolved eq 1
  echo th: neither output above half VDD at the read time, 10 mV from the threshold
else
if ($lo gt -0.064) and ($hi lt 0.192)
  print th_mv
else
  echo th: no decision change over -64 to 192 mV
end
end
.endc
.end
