* detector: threshold of each fault-detector comparator below VPRE

* Column load and precharge level (python -m picketcells.load)
.include bitline_load.spice

.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}
* How far each bitline sits below vpre at SE's rise; the search below sets both
.param th_bl_test=0
.param th_blb_test=0
* sweep = 1 steps both bitlines together in 1 mV steps from sweep_from to sweep_to (V) in place
* of the bisection and prints the first level that reads F. It serves as a cross-check only.
.param sweep=0
.param sweep_from=0.020
.param sweep_to=0.050
.csparam sweep={sweep}
.csparam sweep_from={sweep_from}
.csparam sweep_to={sweep_to}

* Timeline as in the read bench; the decision is taken at its read time
.param t_dev=0.1n
.param t_float=0.6n
.param t_se=0.7n
.param t_edge=20p

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE vpre 0 {vpre}
VSE se 0 pwl(0 0 {t_se} 0 {t_se+t_edge} {vdd})

* Ideal bitline drive, opened before SE rises
Vpbl pbl 0 pwl(0 {vpre} {t_dev} {vpre} {t_dev+0.1n} {vpre-th_bl_test})
Vpblb pblb 0 pwl(0 {vpre} {t_dev} {vpre} {t_dev+0.1n} {vpre-th_blb_test})
Vfloat fl 0 pwl(0 1 {t_float} 1 {t_float+10p} 0)
Sbl pbl bl fl 0 sw_bitline
Sblb pblb blb fl 0 sw_bitline
* Drive the far ends too, so the drawn column's 128 ps line settles before the switches open
Sbl_far pbl bl_far fl 0 sw_bitline
Sblb_far pblb blb_far fl 0 sw_bitline
.model sw_bitline sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Pi load of the column, pin at the near end, least C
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
if sweep lt 0.5
  * Bisect both comparators at once over 0 to 128 mV, 8 steps
  set bl_lo = 0
  set bl_hi = 0.128
  set blb_lo = 0
  set blb_hi = 0.128
  set steps = 0
  repeat 8
    let bl_mid = ($bl_lo + $bl_hi) / 2
    let blb_mid = ($blb_lo + $blb_hi) / 2
    alterparam th_bl_test = $&bl_mid
    alterparam th_blb_test = $&blb_mid
    reset
    tran 2p 1.75n
    let half = v(vdd)[0] / 2
    meas tran t_se50 when v(se)=$&half rise=1
    let t_rd = t_se50 + 1n
    meas tran f_bl_rd find v(xdut.f_bl) at=$&t_rd
    meas tran h_bl_rd find v(xdut.h_bl) at=$&t_rd
    meas tran f_blb_rd find v(xdut.f_blb) at=$&t_rd
    meas tran h_blb_rd find v(xdut.h_blb) at=$&t_rd
    * F narrows from above, H from below
    if f_bl_rd gt h_bl_rd
      set bl_hi = "$&bl_mid"
    else
      set bl_lo = "$&bl_mid"
    end
    if f_blb_rd gt h_blb_rd
      set blb_hi = "$&blb_mid"
    else
      set blb_lo = "$&blb_mid"
    end
    let steps = $steps + 1
    set steps = "$&steps"
    echo detector step $steps: bl $&bl_mid f $&f_bl_rd h $&h_bl_rd blb $&blb_mid f $&f_blb_rd h $&h_blb_rd
  end

  * Require a full decision by the read time 10 mV either side of each threshold
  set bl_slow = 0
  set blb_slow = 0
  foreach margin 0.010 -0.010
    let bl_level = ($bl_lo + $bl_hi) / 2 + $margin
    let blb_level = ($blb_lo + $blb_hi) / 2 + $margin
    alterparam th_bl_test = $&bl_level
    alterparam th_blb_test = $&blb_level
    set bl_level = "$&bl_level"
    set blb_level = "$&blb_level"
    reset
    tran 2p 1.75n
    let half = v(vdd)[0] / 2
    meas tran t_se50 when v(se)=$&half rise=1
    let t_rd = t_se50 + 1n
    meas tran f_bl_rd find v(xdut.f_bl) at=$&t_rd
    meas tran h_bl_rd find v(xdut.h_bl) at=$&t_rd
    meas tran f_blb_rd find v(xdut.f_blb) at=$&t_rd
    meas tran h_blb_rd find v(xdut.h_blb) at=$&t_rd
    if (f_bl_rd lt half) and (h_bl_rd lt half)
      set bl_slow = 1
    end
    if (f_blb_rd lt half) and (h_blb_rd lt half)
      set blb_slow = 1
    end
    echo detector check: bl $bl_level f $&f_bl_rd h $&h_bl_rd blb $blb_level f $&f_blb_rd h $&h_blb_rd
  end

  * Report only a bracketed, resolved decision
  let th_bl_mv = 1e3 * ($bl_lo + $bl_hi) / 2
  let th_blb_mv = 1e3 * ($blb_lo + $blb_hi) / 2
  if ($bl_lo gt 0) and ($bl_hi lt 0.128) and ($bl_slow eq 0)
    print th_bl_mv
  else
    echo detector: the BL comparator never changed its decision over 0 to 128 mV, or left both outputs under half VDD at the read time 10 mV from it, so no th_bl_mv is printed
  end
  if ($blb_lo gt 0) and ($blb_hi lt 0.128) and ($blb_slow eq 0)
    print th_blb_mv
  else
    echo detector: the BLB comparator never changed its decision over 0 to 128 mV, or left both outputs under half VDD at the read time 10 mV from it, so no th_blb_mv is printed
  end
else
  * Step both bitlines in 1 mV steps, keep each comparator's first F
  let last = floor(1e3 * (sweep_to - sweep_from) + 0.5)
  set last = "$&last"
  set count = 0
  set bl_first = -1
  set blb_first = -1
  while $count le $last
    let level = sweep_from + 1e-3 * $count
    alterparam th_bl_test = $&level
    alterparam th_blb_test = $&level
    reset
    tran 2p 1.75n
    let half = v(vdd)[0] / 2
    meas tran t_se50 when v(se)=$&half rise=1
    let t_rd = t_se50 + 1n
    meas tran f_bl_rd find v(xdut.f_bl) at=$&t_rd
    meas tran h_bl_rd find v(xdut.h_bl) at=$&t_rd
    meas tran f_blb_rd find v(xdut.f_blb) at=$&t_rd
    meas tran h_blb_rd find v(xdut.h_blb) at=$&t_rd
    if (f_bl_rd gt h_bl_rd) and ($bl_first lt 0)
      set bl_first = "$&level"
    end
    if (f_blb_rd gt h_blb_rd) and ($blb_first lt 0)
      set blb_first = "$&level"
    end
    echo detector sweep: level $&level bl f $&f_bl_rd h $&h_bl_rd blb f $&f_blb_rd h $&h_blb_rd
    let count = $count + 1
    set count = "$&count"
  end

  * Report each comparator's first F, if any
  if $bl_first ge 0
    let th_bl_swept_mv = 1e3 * $bl_first
    print th_bl_swept_mv
  else
    echo detector sweep: the BL comparator never read F
  end
  if $blb_first ge 0
    let th_blb_swept_mv = 1e3 * $blb_first
    print th_blb_swept_mv
  else
    echo detector sweep: the BLB comparator never read F
  end
end
.endc
.end
