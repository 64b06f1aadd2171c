* pi_vs_ladder: the pi bitline load against a 32-section ladder
.include ../bitline_load.spice

* Linear circuit: 0 V stands for vpre, and every figure is a difference
.param rl={rbl} cl={cbl_min}
.param i_cell=20u
.param q_kick=3f t_kick_w=20p
.param i_kick={q_kick/t_kick_w}
.param t_kick=1.2n

* One RC section as a small pi: c/2, r, c/2.
.subckt pk_rc_section a b r=1 c=1
r1 a b {r}
ca a 0 {c/2}
cb b 0 {c/2}
.ends pk_rc_section

.subckt pk_pi_load pin far
x1 pin far pk_rc_section r={rl} c={cl}
.ends pk_pi_load

.subckt pk_rc4_load pin far
x1 pin n1 pk_rc_section r={rl/4} c={cl/4}
x2 n1 n2 pk_rc_section r={rl/4} c={cl/4}
x3 n2 n3 pk_rc_section r={rl/4} c={cl/4}
x4 n3 far pk_rc_section r={rl/4} c={cl/4}
.ends pk_rc4_load

.subckt pk_ladder_load pin far
x1 pin n1 pk_rc_section r={rl/32} c={cl/32}
x2 n1 n2 pk_rc_section r={rl/32} c={cl/32}
x3 n2 n3 pk_rc_section r={rl/32} c={cl/32}
x4 n3 n4 pk_rc_section r={rl/32} c={cl/32}
x5 n4 n5 pk_rc_section r={rl/32} c={cl/32}
x6 n5 n6 pk_rc_section r={rl/32} c={cl/32}
x7 n6 n7 pk_rc_section r={rl/32} c={cl/32}
x8 n7 n8 pk_rc_section r={rl/32} c={cl/32}
x9 n8 n9 pk_rc_section r={rl/32} c={cl/32}
x10 n9 n10 pk_rc_section r={rl/32} c={cl/32}
x11 n10 n11 pk_rc_section r={rl/32} c={cl/32}
x12 n11 n12 pk_rc_section r={rl/32} c={cl/32}
x13 n12 n13 pk_rc_section r={rl/32} c={cl/32}
x14 n13 n14 pk_rc_section r={rl/32} c={cl/32}
x15 n14 n15 pk_rc_section r={rl/32} c={cl/32}
x16 n15 n16 pk_rc_section r={rl/32} c={cl/32}
x17 n16 n17 pk_rc_section r={rl/32} c={cl/32}
x18 n17 n18 pk_rc_section r={rl/32} c={cl/32}
x19 n18 n19 pk_rc_section r={rl/32} c={cl/32}
x20 n19 n20 pk_rc_section r={rl/32} c={cl/32}
x21 n20 n21 pk_rc_section r={rl/32} c={cl/32}
x22 n21 n22 pk_rc_section r={rl/32} c={cl/32}
x23 n22 n23 pk_rc_section r={rl/32} c={cl/32}
x24 n23 n24 pk_rc_section r={rl/32} c={cl/32}
x25 n24 n25 pk_rc_section r={rl/32} c={cl/32}
x26 n25 n26 pk_rc_section r={rl/32} c={cl/32}
x27 n26 n27 pk_rc_section r={rl/32} c={cl/32}
x28 n27 n28 pk_rc_section r={rl/32} c={cl/32}
x29 n28 n29 pk_rc_section r={rl/32} c={cl/32}
x30 n29 n30 pk_rc_section r={rl/32} c={cl/32}
x31 n30 n31 pk_rc_section r={rl/32} c={cl/32}
x32 n31 far pk_rc_section r={rl/32} c={cl/32}
.ends pk_ladder_load

* Copies: _k with the kick, _r without. The cell current enters the far end of every copy.
xpi_k pin_pi_k far_pi_k pk_pi_load
xpi_r pin_pi_r far_pi_r pk_pi_load
xrc4_k pin_rc4_k far_rc4_k pk_rc4_load
xrc4_r pin_rc4_r far_rc4_r pk_rc4_load
xlad_k pin_lad_k far_lad_k pk_ladder_load
xlad_r pin_lad_r far_lad_r pk_ladder_load
icell_pi_k far_pi_k 0 pwl(0 0 10p {i_cell})
icell_pi_r far_pi_r 0 pwl(0 0 10p {i_cell})
icell_rc4_k far_rc4_k 0 pwl(0 0 10p {i_cell})
icell_rc4_r far_rc4_r 0 pwl(0 0 10p {i_cell})
icell_lad_k far_lad_k 0 pwl(0 0 10p {i_cell})
icell_lad_r far_lad_r 0 pwl(0 0 10p {i_cell})
* The kick has 2 ps edges; the trapezoid holds exactly q_kick.
ikick_pi pin_pi_k 0 pwl(0 0 {t_kick} 0 {t_kick+2p} {i_kick} {t_kick+t_kick_w} {i_kick} {t_kick+t_kick_w+2p} 0)
ikick_rc4 pin_rc4_k 0 pwl(0 0 {t_kick} 0 {t_kick+2p} {i_kick} {t_kick+t_kick_w} {i_kick} {t_kick+t_kick_w+2p} 0)
ikick_lad pin_lad_k 0 pwl(0 0 {t_kick} 0 {t_kick+2p} {i_kick} {t_kick+t_kick_w} {i_kick} {t_kick+t_kick_w+2p} 0)

.control
set num_threads=1
tran 0.5p 2.5n 0 0.5p uic
let rbl_ohm = @r.xpi_k.x1.r1[resistance]
let cbl_ff = 1e15 * (@c.xpi_k.x1.ca[capacitance] + @c.xpi_k.x1.cb[capacitance])
let kick_pi_mv = 1000 * vecmax(abs(v(pin_pi_k) - v(pin_pi_r)))
let kick_rc4_mv = 1000 * vecmax(abs(v(pin_rc4_k) - v(pin_rc4_r)))
let kick_lad_mv = 1000 * vecmax(abs(v(pin_lad_k) - v(pin_lad_r)))
meas tran t50_pi when v(pin_pi_r)=-0.05 fall=1
meas tran t50_rc4 when v(pin_rc4_r)=-0.05 fall=1
meas tran t50_lad when v(pin_lad_r)=-0.05 fall=1
let t50_pi_ps = 1e12 * t50_pi
let t50_rc4_ps = 1e12 * t50_rc4
let t50_lad_ps = 1e12 * t50_lad
echo "pk_rbl_ohm $&rbl_ohm"
echo "pk_cbl_ff $&cbl_ff"
echo "pk_kick_pi_mv $&kick_pi_mv"
echo "pk_kick_rc4_mv $&kick_rc4_mv"
echo "pk_kick_ladder_mv $&kick_lad_mv"
echo "pk_t50_pi_ps $&t50_pi_ps"
echo "pk_t50_rc4_ps $&t50_rc4_ps"
echo "pk_t50_ladder_ps $&t50_lad_ps"
.endc
.end
