* window: threshold of both detector comparators beside the amplifier

.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}
* first 0: one read; 1: BL fell dv_first in a read just before; -1: BLB fell
.param first=0
.param dv_first=0.2
.param dth_bl=0.03
.param dth_blb=0.03
.param t_low=400p
.param t_edge=20p
.param single={abs(first) < 0.5 ? 1 : 0}
* with no first read its slot shrinks to nothing before 0.3 ns
.param t_se1={single > 0.5 ? 0.21n : 0.5n}
.param t_fall1={single > 0.5 ? 0.25n : 1.6n}
.param v_first={vdd*(1-single)}
.param t_se2={single > 0.5 ? 0.5n : t_fall1+t_edge+t_low}
.param t_fall2={t_se2+1.1n}
.param t_stop={t_se2+1.05n}
.csparam t_stop={t_stop}

.param d1bl={dv_first*(first>0.5)}
.param d1blb={dv_first*(first<-0.5)}

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 pwl(0 0 {t_se1} 0 {t_se1+t_edge} {v_first} {t_fall1} {v_first} {t_fall1+t_edge} 0
+ {t_se2} 0 {t_se2+t_edge} {vdd} {t_fall2} {vdd} {t_fall2+t_edge} 0)

* Ideal drive: first read's levels, then the levels under test while SE is low
Vpbl pbl 0 pwl(0 {vpre-d1bl} {t_fall1} {vpre-d1bl} {t_fall1+5p} {vpre-dth_bl})
Vpblb pblb 0 pwl(0 {vpre-d1blb} {t_fall1} {vpre-d1blb} {t_fall1+5p} {vpre-dth_blb})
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
set lo_bl = -0.064
set hi_bl = 0.192
set lo_blb = -0.064
set hi_blb = 0.192

* bisect both comparators at once
repeat 8
  let mid_bl = ($lo_bl + $hi_bl) / 2
  let mid_blb = ($lo_blb + $hi_blb) / 2
  alterparam dth_bl = $&mid_bl
  alterparam dth_blb = $&mid_blb
  reset
  tran 2p $&t_stop
  let half = v(vdd)[0] / 2
  meas tran t_se when v(se)=$&half rise=last
  let t_rd = t_se + 1n
  meas tran f_bl find v(xfd.f_bl) at=$&t_rd
  meas tran h_bl find v(xfd.h_bl) at=$&t_rd
  meas tran f_blb find v(xfd.f_blb) at=$&t_rd
  meas tran h_blb find v(xfd.h_blb) at=$&t_rd
  if f_bl gt h_bl
    set hi_bl = "$&mid_bl"
  else
    set lo_bl = "$&mid_bl"
  end
  if f_blb gt h_blb
    set hi_blb = "$&mid_blb"
  else
    set lo_blb = "$&mid_blb"
  end
  echo window step: bl $&mid_bl f $&f_bl h $&h_bl blb $&mid_blb f $&f_blb h $&h_blb
end

* decided 10 mV either side
set bad_bl = 0
set bad_blb = 0
foreach margin -0.010 0.010
  let lev_bl = ($lo_bl + $hi_bl) / 2 + $margin
  let lev_blb = ($lo_blb + $hi_blb) / 2 + $margin
  alterparam dth_bl = $&lev_bl
  alterparam dth_blb = $&lev_blb
  reset
  tran 2p $&t_stop
  let half = v(vdd)[0] / 2
  meas tran t_se when v(se)=$&half rise=last
  let t_rd = t_se + 1n
  meas tran f_bl find v(xfd.f_bl) at=$&t_rd
  meas tran h_bl find v(xfd.h_bl) at=$&t_rd
  meas tran f_blb find v(xfd.f_blb) at=$&t_rd
  meas tran h_blb find v(xfd.h_blb) at=$&t_rd
  if $margin gt 0
    if f_bl lt half
      set bad_bl = 1
    end
    if f_blb lt half
      set bad_blb = 1
    end
  else
    if h_bl lt half
      set bad_bl = 1
    end
    if h_blb lt half
      set bad_blb = 1
    end
  end
  echo window check: margin $margin f $&f_bl h $&h_bl f $&f_blb h $&h_blb
end

let th_bl_mv = 1e3 * ($lo_bl + $hi_bl) / 2
let th_blb_mv = 1e3 * ($lo_blb + $hi_blb) / 2
if $bad_bl eq 1
  echo window: bl undecided 10 mV from its threshold
else
  if ($lo_bl gt -0.064) and ($hi_bl lt 0.192)
    print th_bl_mv
  else
    echo window: bl no change over -64 to 192 mV
  end
end
if $bad_blb eq 1
  echo window: blb undecided 10 mV from its threshold
else
  if ($lo_blb gt -0.064) and ($hi_blb lt 0.192)
    print th_blb_mv
  else
    echo window: blb no change over -64 to 192 mV
  end
end
.endc
.end
