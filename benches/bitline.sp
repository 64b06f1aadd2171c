* bitline: bitline load of a 512-word column of pk_bitcell_6t

* Precharge level and drawn geometry (python -m picketcells.load)
.include bitline_load.spice

* Defaults for a run by hand; signoff's own .param lines come later and win.
.param vdd=1.2
.param vpre={vdd-vpre_below_vdd}

* Metal3 sheet resistance, typical, in ohm per square. The kit's ITF (sg13g2_typ.itf) says
*   CONDUCTOR Metal3            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
.param rsheet_metal3=0.088

VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 0
VBLB blb 0 {vpre}
VBL bl 0 dc {vpre} ac 1m

Xdut bl blb wl vdd vss pk_bitcell_6t

* Steer the cell to 0 on the BL side
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

* The single-cell extraction holds no resistance along the bitline (only the leg from the pin
* to the access device), so the column's R is computed from the drawn height and width.
Vheight height 0 {bitcell_height}
Vwidth width 0 {bitline_width}
Vrsheet rsheet 0 {rsheet_metal3}

.control
op
let vdd_v = v(vdd)
let q_v = v(xdut.q)
let qb_v = v(xdut.qb)
let r_word = v(rsheet) * v(height) / v(width)

* Drain and wire C of one word from BL's current at 1 MHz
ac lin 1 1meg 1meg
let c_word = -imag(i(vbl)) / (2 * pi * 1e6 * 1e-3)
let q_v = op1.q_v
let qb_v = op1.qb_v
let vdd_v = op1.vdd_v
let r_word = op1.r_word

* Print only when the cell holds 0 on the BL side, so that a wrong state leaves no figure
if (q_v lt 0.1 * vdd_v) & (qb_v gt 0.9 * vdd_v)
  let c_ff = 512 * c_word * 1e15
  let r_ohm = 512 * r_word
  print c_ff
  print r_ohm
else
  echo "bitline: the cell does not hold 0 on BL (q $&q_v V, qb $&qb_v V); no figures"
end
.endc
.end
