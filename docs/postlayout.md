# pk_sense_amp after extraction: closing the delay

Every figure is extracted (Magic R/C, parasitics "rc") unless a line says schematic.
Commands run from the project root.
Run folders are under build/sim/NAME (signoff sim) and build/study/xrun (netlist edits); nothing from them is committed.
Wiring per net is the sum of the C lines of the extracted netlist that touch the net.

## Starting point (e1 as committed, layout of docs/layout.md)
- Run: `signoff sim signoff/readpath.toml read --corner ss_hot -j 4 --samples 0 --out build/sim/base`.
- ss_hot: delay_ps 333.97 (dir +1), 331.92 (dir -1); kick 9.88 mV.
- Cell height 43.08 um.
- Wiring: sn 22.14 fF (VSS 8.59, snb 6.70, VDD 5.19); snb 22.03 fF (VDD 12.73, sn 6.70, VSS 1.46).
- DOUT 4.75 fF, DOUTB 5.83 fF, tail 9.04 fF (BL 1.17, BLB 1.01), sek 6.63 fF.

## Where the 116 ps go (ss_hot, dir +1, base netlist with edits)
The extracted netlist of the base run was rerun with C or R lines removed.
| edit | delay_ps | kick_bl_mv |
|---|---|---|
| none | 333.97 | 9.88 |
| every wiring C removed | 201.97 | 6.01 |
| wiring C of sn and snb removed | 233.70 | 9.67 |
| half the wiring C of sn and snb | 279.87 | 9.77 |
| sn-snb coupling removed | 312.33 | 9.88 |
| wiring C of DOUT removed | 302.41 | 9.89 |
| wiring C of tail removed | 320.04 | 5.83 |
| every wiring R shorted | 320.50 | 9.71 |

- sn and snb cost about 100 ps; DOUT and DOUTB about 30 ps; wiring R about 13 ps.
- The tail's wiring carries about 4 mV of the kick: its columns at x 1.58 and 2.42 ran beside BL
  and BLB over the input pair.

## Layout changes
### L1: PMOS latch in 8 fingers of 1.25 um (was 10 of 1.0 um)
- Same W/L (10/0.15). With 8 fingers the pair fits as A B over B A in two rows, not five.
- Height 43.08 to 35.42 um.
- Run: `signoff sim ... --corner ss_hot --samples 0 --out build/sim/mlp8`.
- ss_hot delay 313.54 ps; kick 9.89 mV; sn 18.31 fF, snb 18.33 fF; DOUT 3.75 fF.

### L2: L1, with the canceller drive and the tail switch below the input pair
- Blocks, south to north: canceller ring, MKPASS row, MTAIL row, input ring, NMOS latch ring,
  MON_1 MON_2 row, PMOS row (MOP, MPRE, MEQ), PMOS latch ring.
- MKPASS and MTAIL leave the span of sn and snb.
- tail takes one column at x 0.32, which the VDD column at 0.74 shields from BL; sek shares
  that column below it.
- Height 37.48 um.
- Run: `signoff sim ... --corner tt,ss_hot,ss_cold,ff_hot,ff_cold,sf,fs -j 5 --samples 0 --out build/sim/v2all`.
- Wiring: sn 17.19 fF, snb 17.32 fF, DOUT 3.72 fF, DOUTB 4.12 fF, tail 8.94 fF (BL 0.19), sek 2.70 fF.

| corner | delay_ps +1 / -1 | kick_bl_mv / kick_blb_mv (worst of both dir) | losing output peak (V) |
|---|---|---|---|
| tt | 184.18 / 185.27 | 9.54 / 9.37 | 0.20 |
| ss_hot | 305.16 / 307.31 | 7.75 / 7.59 | |
| ss_cold | 259.76 / 261.57 | 9.36 / 9.17 | |
| ff_hot | 174.08 / 173.77 | 7.68 / 7.57 | 0.18 |
| ff_cold | 126.11 / 126.51 | 10.47 / 10.80 | 0.25 |
| sf | 186.44 / 187.39 | 8.21 / 8.05 | |
| fs | 185.09 / 186.33 | 10.68 / 10.51 | 0.21 |

Layout alone brings ss_hot from 334 to 307 ps; ss_cold is 262 ps. Sizing follows.

## Sizing directions on the L2 netlist (device widths edited in the extracted netlist)
- Method: the L2 run folders (build/sim/v2all) rerun with the devices of one function scaled in
  the extracted netlist (wiring kept as drawn for L2); dir +1 at ss_hot and ff_cold.
- "loser" is the losing output's peak (doutb_top) at ff_cold, in V (VDD 1.32 V); read ok needs it
  under 0.66 V in every mismatch sample, and mismatch adds about 0.1 x VDD to the nominal figure
  (schematic e1: 0.23 V nominal, 0.28 x VDD worst of 40).

| edit (relative to L2) | ss_hot delay_ps | ff_cold delay_ps | loser at ff_cold (V) | kick at ff_cold (mV) |
|---|---|---|---|---|
| none (L2) | 305.2 | 126.1 | 0.25 | 10.8 |
| wiring C of sn, snb halved | 263.5 | 110.9 | 0.20 | 10.8 |
| tail 5 um | 268.2 | | | |
| tail 7 um | 253.7 | 104.8 | 0.36 | 12.1 |
| tail 9 um | 246.1 | 101.6 | 0.38 | 12.8 |
| MOP x1.5 | 277.5 | | | |
| tail 5, MOP x1.5 | 241.7 | 99.0 | 0.50 | 11.7 |
| tail 5, MOP x2 | 228.2 | 93.2 | 0.65 (nominal ok 1, no margin) | 12.0 |
| tail 5, MOP x2, MX 1 um | 234.8 | 95.8 | 0.49 | 12.0 |
| tail 5, MLP 8 um | 254.6 | 104.6 | 0.45 | 10.9 |
| tail 5, MLP 12 um | 280.7 | | | |
| tail 7, MLN 2 um | 244.3 | 101.6 | 0.40 | 12.7 |
| MLN L 0.13 | 306.8 | | | |
| MLP L 0.13 | 300.0 | | | |
| MI x1.25 (2.0/0.4) | 286.1 | 119.5 | 0.28 | 11.7 |
| tail 5, MI 2.0/0.4 | 247.4 | 103.7 | 0.38 | 13.7 |
| MI 2.0/0.3 | 265.7 | 112.9 | 0.29 | 10.6 |
| tail 4, MI 2.0/0.3 | 241.0 | 103.0 | 0.35 | 10.1 |
| tail 5, MI 2.0/0.3 | 227.0 | 97.3 | 0.39 | 9.9 |
| tail 4, MI 2.4/0.25 | 220.1 | 96.2 | 0.39 | 10.0 |
| tail 5, MI 2.4/0.25 | 205.4 | 90.3 | 0.45 | 9.8 |

- Every lever that speeds ss_hot raises the losing output's glitch at ff_cold, except less wiring
  on sn and snb, which lowers both.
- For the same glitch, input gm gains the most: a shorter input of about the same area
  (2.0/0.3 or 2.4/0.25 against 1.6/0.4) gives 25 to 35 ps more than a larger tail or output PMOS.
  The canceller, tuned for 1.6/0.4, still holds kick near 10 mV at ff_cold with it.
- Commands: `python3 benches/study/xrun.py build/sim/v2all/spec/read/CORNER_dir_1 TAG FILTER`.

## Candidates on the L2 layout (sizes.toml changed, views rebuilt, extracted)
Each: `KLAYOUT_PYTHONPATH=$PWD/build/klayout-py make views`, then
`signoff sim signoff/readpath.toml read --corner CORNERS -j 5 --samples 0 --out build/sim/NAME`;
mismatch runs without --samples (40 samples, every corner) into build/sim/NAMEmc.
Schematic candidates of the same names are in benches/study/candidates.py.

| name | change from e1 | ss_hot delay_ps (+1 / -1) | ff_cold kick_mv | worst loser / VDD over 40 samples | offset sigma (schematic) |
|---|---|---|---|---|---|
| g2 | MTAIL 4/0.13 (4 fingers), MI 2.4/0.25, MD 1.2/0.25, MLP 8 fingers | 221.41 / 225.02 | 10.04 | 0.47 (ff_cold), 0.45 (fs) | 9.36 mV |
| g3 | g2 with MOP 2.5/0.13 in 2 fingers | 222.61 / 245.81 | 10.27 | not run | not run |
| **g4** | g2 with MOP 2.4/0.13 in 3 fingers | **236.07 / 239.32** | **10.05** | **0.29 (ff_cold, fs)** | **9.40 mV** |
| g1 | MTAIL 4, MI 2.0/0.3, MD 1.0/0.3, MLP 8 fingers | schematic only | | | 9.83 mV |

- g2 meets every row, but its losing output reaches 0.47 x VDD in the worst sample (ff_cold,
  dir +1, seed 16): 0.03 x VDD from failing read_50mv.
- On that sample (netlist edits of g2): MOP 2.5 um gives 0.39 x VDD for +12 ps at ss_hot;
  cross-coupled output NMOS (MX) of 1 um give 0.38 x VDD for +8 ps, of 0.5 um 0.40 x VDD for
  +4 ps; MON 1.3 um gives 0.44 x VDD for +2 ps; tail 3.5 um gives 0.43 x VDD for +11 ps.
  MX saves about 4 ps against the smaller output PMOS; that does not pay for a topology change.
- g3 is rejected: with 2 fingers of 1.25 um the PMOS row's diffusion holds three tracks, so sn's
  and snb's tracks sit at different heights among different neighbours. sn carries 16.62 fF and
  snb 17.65 fF; the 1 fF difference makes dir -1 23 ps slower than dir +1.
- g4 keeps the 3-finger output PMOS of e1 (0.8 um fingers), and so the PMOS row's tracks of e1.

## Chosen point: g4
Sizes (w total um / l um / fingers); the rest as e1:
- MTAIL 4 / 0.13 / 4 (e1: 3 / 0.13 / 3).
- MI_BL, MI_BLB 2.4 / 0.25 / 2 (e1: 1.6 / 0.4 / 2); MD_1, MD_2 1.2 / 0.25 / 1, one input finger.
- MLP_1, MLP_2 10 / 0.15 / 8 (e1: 10 fingers).
- MOP_1, MOP_2 2.4 / 0.13 / 3 (e1: 3 / 0.13 / 3).
- Cancellers and MKPASS unchanged (MK 1.1/0.4, MKPASS 1.5/0.4): kick stays near 10 mV at ff_cold.

Why the inputs: at the same area (0.6 against 0.64 um2), L 0.25 gives the input more gm per fF of
latch node. The signal's share of the latch nodes' split grows, so regeneration starts from more;
the larger gm also refers the latch devices' mismatch to a smaller input figure.

### Extracted, nominal (`signoff sim signoff/readpath.toml read -j 5 --out build/sim/g4mc`)
| corner | delay_ps +1 / -1 | kick_bl_mv / kick_blb_mv, worst of both dir | losing output peak (V), +1 / -1 | energy_fj |
|---|---|---|---|---|
| tt | 147.38 / 149.30 | 7.09 / 7.31 | 0.227 / 0.241 | 703 |
| ss_hot | 236.07 / 239.32 | 5.84 / 5.71 | 0.146 / 0.158 | 364 |
| ss_cold | 211.30 / 213.96 | 8.23 / 8.07 | 0.081 / 0.092 | 400 |
| ff_hot | 130.06 / 131.48 | 6.96 / 6.30 | 0.242 / 0.248 | 969 |
| ff_cold | 102.84 / 104.00 | 9.81 / 10.05 | 0.297 / 0.308 | 1223 |
| sf | 147.85 / 149.57 | 6.85 / 7.13 | 0.200 / 0.212 | 652 |
| fs | 149.53 / 151.73 | 7.86 / 7.73 | 0.263 / 0.280 | 750 |

Rows: delay met, 239.32 ps at ss_hot dir -1 (limit 250); kickback_bl met, 9.81 mV; kickback_blb
met, 10.05 mV (limit 15, aim 11).

### Extracted, 40 mismatch samples x dir +1 and -1 at each corner (same run)
read_50mv met: ok = 1 in all 560 mismatch runs.

Each corner: 80 mismatch runs and the 2 nominal runs.

| corner | runs | ok failures | worst losing output / VDD | least margin_mv | most delay_ps | most kick_mv |
|---|---|---|---|---|---|---|
| tt | 82 | 0 | 0.25 | 114 | 154.2 | 7.5 |
| ss_hot | 82 | 0 | 0.18 | 105 | 247.3 | 6.2 |
| ss_cold | 82 | 0 | 0.11 | 104 | 221.4 | 8.6 |
| ff_hot | 82 | 0 | 0.23 | 124 | 138.7 | 7.2 |
| ff_cold | 82 | 0 | 0.29 | 122 | 107.6 | 10.3 |
| sf | 82 | 0 | 0.22 | 114 | 154.9 | 7.3 |
| fs | 82 | 0 | 0.29 | 113 | 156.6 | 8.2 |

- The delay row judges the nominal run; the slowest sample reads 247.3 ps at ss_hot.

### Wiring of sn and snb (fF, sum of the extracted C lines on the net)
| net | e1 layout (base) | g4 |
|---|---|---|
| sn | 22.14 | 16.93 |
| snb | 22.03 | 17.28 |
| DOUT | 4.75 | 3.63 |
| DOUTB | 5.83 | 4.01 |
| tail | 9.04 (1.17 to BL) | 8.91 (0.18 to BL) |
| sek | 6.63 | 2.70 |

- Systematic offset of the extracted netlist at tt, bisection on dvin (7 steps over +-64 mV, no
  mismatch): -0.5 mV for g4, +0.5 mV for L2; the committed e1 layout gave +3.5 mV at ss_hot.

### Offset, schematic (`cd benches/study && python3 offset.py g4 40`)
- vos mean -1.98 mV, sigma 9.40 mV (limit 12; e1 10.19 mV).

### Least SE-low time
- Schematic, `cd benches/study && python3 se_low.py g4 ss_cold ss_hot tt ff_cold`:
  ss_cold 159.7 ps, ss_hot 186.2 ps, tt 123.8 ps, ff_cold 83.1 ps; both polarities alike
  (e1: 194, 225, 149, 97 ps).
- Extracted, the same bisection (8 steps over 5 to 405 ps) on t_low of benches/backtoback.sp in
  the run folders of `signoff sim signoff/readpath.toml backtoback -j 5 --out build/sim/g4b2b`:
  ss_hot 269.1 ps (+1) and 272.2 ps (-1), ss_cold 230.0 and 233.1 ps, tt 180.0 ps (+1).
- read_after_opposite (400 ps, extracted): met at every corner, both polarities.

### Checks
- `signoff run signoff/readpath.toml --only drc,lvs,pex,lef,rebuilt -v`: drc, lvs (19 devices,
  11 ports), pex (106 fF of wiring), lef (8 by 37.04 um, 11 pins), rebuilt: all pass.
- `KLAYOUT_PYTHONPATH=$PWD/build/klayout-py python3 -m pytest -q tests/test_layout.py tests/test_sizing.py`: 24 passed.

### Costs and open points
- Energy per sense rises by half: 703 fJ at tt against 465 fJ for L2 (stretch row, no limit).
  The wider, shorter inputs conduct more while SE is high.
- The ladder stretch rows (own, no limit) print 15.48 and 15.86 mV at ff_cold for g4; the pi of
  the locked bench reads 9.81 and 10.05 mV there. L2 printed 15.83 and 16.27 mV with the ladder.
- Delay margin at ss_hot is 10.7 ps on the nominal run.
- The fault detector will share the bitlines; its kick adds to the 10.05 mV of this cell.
- Not run: the specification's offset bench on the extracted netlist (readpath.toml has no offset
  bench); offset sigma is the schematic study's figure.

## Step 2: point h1
Point h1 is g4 with three changes. Every figure in this section is extracted, from the runs named
beside it, on the layout that sizes.toml gives today (8.0 by 36.94 um).

| change | g4 | h1 | why |
|---|---|---|---|
| precharge level | VDD - 50 mV | VDD | 5.6 ps of delay at ss_hot for nothing in kick ("pk_sense_amp: schematic sizing study", section Precharge level) |
| MK_BL, MK_BLB (w / l / fingers) | 1.1 / 0.4 / 1 | 0.9 / 0.4 / 1 | kick at ff_cold within the amplifier's 10 mV share |
| MTAIL | 4.0 / 0.13 / 4 | 4.4 / 0.13 / 4 | every mismatch sample at ss_hot under 250 ps |

### Kick at ff_cold
The peak of 10.05 mV at ff_cold is the early rise of the bitline about 7 ps after SE's 50 % point.
SE couples into the tail and the latch nodes, and MKPASS lifts sek at once, so both push the
bitline up before the inputs draw their channel charge. The second peak, at SE's fall, goes the
other way and is smaller (about 7.4 mV). A smaller canceller lowers the first peak and moves the
other corners up a little. The g4 runs at VDD precharge were rerun with both cancellers scaled in
the extracted netlist (`signoff sim signoff/readpath.toml read --samples 0 --at vpre_below_vdd=0 -j 4 --out build/sim/v0`,
then `python3 benches/study/xrun.py build/sim/v0/spec/read/CORNER_dir_D_vpre_below_vdd_0.0 TAG "dev:sek:BL:sek:K,dev:sek:BLB:sek:K"`).
The table gives the larger of kick_bl_mv and kick_blb_mv over both polarities.

| MK width | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| 1.1 um (g4) | 7.3 | 5.8 | 8.1 | 7.2 | 10.05 | 7.1 | 7.8 |
| 1.0 um | 7.5 | 6.3 | 8.4 | 7.1 | 9.61 | 6.8 | 8.2 |
| 0.9 um | 8.0 | 6.9 | 8.7 | 8.0 | 9.12 | 7.5 | 8.7 |

At 0.9 um the worst corner is still ff_cold, 0.9 mV under the share, so h1 takes 0.9 um.

### Delay over mismatch
With the precharge at VDD and the 0.9 um cancellers (the tail still 4.0 um), one of the 160
mismatch runs at ss_hot and ss_cold passed 250 ps: 251.4 ps, ss_hot, dir -1, sample 30
(`signoff sim signoff/readpath.toml read -j 4 --out build/sim/s2_read`). That sample and the
worst losing output (fs, dir -1, sample 32) were rerun with netlist edits (xrun.py):

| edit | ss_hot sample 30 delay_ps | fs sample 32 losing output (V, VDD 1.2) | ff_cold nominal kick_mv |
|---|---|---|---|
| none | 251.4 | 0.516 | 9.14 |
| MTAIL x 1.1 | 243.2 | 0.541 | 9.05 |
| MTAIL x 1.25 | 233.7 | 0.572 | 8.93 |
| wiring C of sn and snb x 0.9 | 245.1 | 0.490 | 9.14 |

The tail buys delay with the losing output's glitch, which read_50mv holds under 0.6 V at fs.
A tail of 4.4 um keeps about 0.06 V of that margin; 5.0 um would leave under 0.03 V. Less wiring
on sn and snb improves both, but needs the latch rows redrawn. h1 takes the 4.4 um tail.

### h1, nominal (`signoff sim signoff/readpath.toml read -j 4 --out build/sim/s3_read`)
| corner | delay_ps +1 / -1 | kick_bl_mv / kick_blb_mv, worst of both dir | losing output peak (V), +1 / -1 | energy_fj | i_hold_ua |
|---|---|---|---|---|---|
| tt | 140.59 / 142.58 | 8.10 / 7.97 | 0.293 / 0.310 | 779 | 527 |
| ss_hot | 223.03 / 226.36 | 7.08 / 6.98 | 0.189 / 0.204 | 407 | 285 |
| ss_cold | 199.12 / 201.91 | 8.86 / 8.70 | 0.117 / 0.131 | 457 | 338 |
| ff_hot | 124.08 / 125.57 | 8.54 / 8.09 | 0.293 / 0.301 | 1050 | 636 |
| ff_cold | 98.63 / 99.84 | 8.86 / 9.05 | 0.377 / 0.391 | 1337 | 852 |
| sf | 140.11 / 141.87 | 7.69 / 7.56 | 0.251 / 0.266 | 724 | 485 |
| fs | 143.55 / 145.82 | 8.84 / 8.71 | 0.349 / 0.369 | 827 | 564 |

- delay: 226.36 ps at ss_hot (limit 250; g4 239.32 ps).
- kickback_bl 8.86 mV and kickback_blb 9.05 mV (limit 15, the amplifier's share 10 mV).
- The ladder stretch rows print at most 15.30 mV (ff_hot, BL) and 14.38 mV at ff_cold (g4: 15.86 mV).
- i_hold_ua is 285 to 852 uA: the DC path is still there ("pk_sense_amp: schematic sizing study", section The DC path while SE is high).

### h1 over 40 mismatch samples x dir +1 and -1 (same run)
| corner | ok failures | worst losing output / VDD | least margin_mv | mean / sigma / most delay_ps | most kick_mv |
|---|---|---|---|---|---|
| tt | 0 | 0.37 | 113 | 141.6 / 3.1 / 148.6 | 8.4 |
| ss_hot | 0 | 0.28 | 104 | 224.8 / 5.4 / 237.2 | 7.4 |
| ss_cold | 0 | 0.20 | 104 | 200.7 / 4.6 / 210.9 | 9.1 |
| ff_hot | 0 | 0.33 | 123 | 124.9 / 3.7 / 134.5 | 9.1 |
| ff_cold | 0 | 0.42 | 121 | 99.2 / 2.1 / 104.0 | 9.2 |
| sf | 0 | 0.31 | 114 | 141.0 / 3.1 / 147.9 | 8.0 |
| fs | 0 | 0.44 | 113 | 144.6 / 3.3 / 152.0 | 9.2 |

Each corner counts 80 mismatch runs and the 2 nominal runs (`python3 benches/study/mc_summary.py build/sim/s3_read`
summarises the run logs). read_50mv is met, 560 of 560. The own row delay_mismatch (ss_hot and
ss_cold, 160 runs) is met: the slowest sample is 237.2 ps (ss_hot, dir -1, sample 17). It
started as a stretch row and is binding from here on.
The losing output's worst peak, 0.44 x VDD at fs, is the figure to watch: read_50mv fails at 0.5.

### Offset after extraction (`signoff sim signoff/readpath.toml offset -j 4 --out build/sim/s3_off`)
- offset_sigma: 9.26 mV over the 40 fixed seeds at tt (limit 12). The stretch row's 7 mV is missed.
- On g4 the same bench gave 6.54 mV over seeds 1 to 40 (`--out build/sim/off1`), but 9.07 mV over
  seeds 41 to 120 of the same netlist (each seed's deck rerun by hand with its .option seed
  changed). The first 40 seeds of that netlist were a low draw. The extracted devices are numbered
  in a different order for each layout, so each layout draws its own samples from the same seeds.
- The schematic gives 9.34 mV on the same bench (`signoff sim ... offset --schematic`, g4). Splitting
  every multi-finger device of the schematic into its fingers gave 9.56 mV, so the fingers'
  separate draws in the extracted netlist do not lower the offset.

### Checks (h1)
- `signoff run signoff/readpath.toml --only drc,lvs,pex,lef,rebuilt`: all five pass.
- read_after_opposite (`signoff sim signoff/readpath.toml backtoback -j 4 --out build/sim/s3_b2b`):
  met at every corner, both polarities.
- pk_sense_amp's pins keep their names, edges and x positions; only the height moved (37.04 to
  36.94 um, the narrower canceller ring).

## Step 3: the drawn bitline load
The amplifier did not change in step 3. The bitline load did: it is now computed from the drawn
and extracted pk_bitcell_6t ("Bitline load"), and cbl_min rose from 258.7 fF to 416.1 fF and rbl
from 421.9 ohm to 617.1 ohm. The read and offset benches now drive both ends of each bitline
until it floats, because the far end no longer settled in time ("pk_sense_amp: schematic sizing
study", section The read bench). Every met row stays met. The figures below are from the whole
sign-off run `signoff run signoff/readpath.toml -j 5` on h1 with the drawn load.

| row | step 2 (assumed load) | step 3 (drawn load) |
|---|---|---|
| delay, worst | 226.36 ps (ss_hot) | 226.12 ps (ss_hot, dir -1) |
| kickback_bl, kickback_blb, worst | 9.05 mV (ff_cold) | 6.21 mV (ff_cold, BLB, dir -1) |
| read_50mv | 560 of 560 | 560 of 560 |
| offset_sigma | 9.26 mV | 9.22 mV |
| delay_mismatch, slowest of 160 | 237.2 ps | 236.97 ps (ss_hot, dir -1, sample 17) |
| read_after_opposite | met at every corner | met at every corner |
| kick with the 4-section ladder (stretch), worst | 15.30 mV | 13.80 mV (ff_hot, BL) |
| i_hold (stretch), range | 285 to 852 uA | 285 to 851 uA |

The kick falls roughly as 1/C: 9.05 mV x 258.7 / 416.1 is 5.6 mV, against the 6.21 mV measured.
The larger rbl keeps a little more of the kick at the pin.

Worst kick per corner, the larger of both polarities, in mV:

| load | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| pi (binding rows) | 5.30 | 4.52 | 5.86 | 6.11 | 6.21 | 5.24 | 5.78 |
| 4-section ladder (stretch rows) | 10.22 | 7.92 | 8.66 | 13.80 | 13.21 | 9.93 | 10.53 |

The pi still reads the kick low against a distributed line, by about half on this load
("Bitline load", section Pi against a ladder). With the ladder the amplifier's kick passes its
10 mV share at five corners, though the binding rows use the pi and meet the share with 3.8 mV to
spare.

An earlier whole run of the same step, with the bitlines still driven from the near end only,
gave delay 226.48 ps, kick 6.24 mV, offset_sigma 9.32 mV and delay_mismatch 237.49 ps
(`signoff run signoff/readpath.toml -j 6`).
