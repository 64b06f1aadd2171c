# pk_sense_amp: schematic sizing study

This is the schematic study that comes before layout (architecture "Sense amplifier"; review B1, B2).
Every figure names the run that made it.
Commands run from benches/study/ unless a line says otherwise.
Scratch run folders are under build/study (SA_RUNS); nothing from them is committed.
All runs are on schematic, without parasitics, except the precharge sweep, which is extracted.

## Setup
- Bench: benches/read.sp. benches/study/sa.py assembles it as signoff does: the kit's models for
  the corner (the _mismatch section and `.option seed=N` for a sample), .temp, .param vdd, the
  generated pk_sense_amp, the bench without its title, then .param vdd, dir and overrides, which win.
- On the draft netlist the harness agreed with signoff. At ss_cold, signoff printed
  delay_ps 161.31, kick_bl_mv 20.618, energy_fj 377.82; `python3 corners.py draft all` printed
  161.3, 20.6, 378. Over 40 samples at ss_cold, signoff's largest delay was 174.33 ps and its largest
  losing-output peak was 0.301 V. `python3 mc_read.py draft 40 ss_cold` gave 174.3 ps and 0.28 x 1.08 V.
- sa.DEVICES lists the devices in the order of the draft's xschem netlist, so a seed drew the
  same mismatch sample that it drew in signoff. The chosen sizings (e1, g4) reconnect MBN_2 as the
  pass device MKPASS, which the schematic lists elsewhere: their samples differ from signoff's.
- Bitline load: benches/bitline_load.spice, with rbl = 421.9 ohm and cbl_min = 259.4 fF.
  The first runs, before that file existed, used a stand-in: 500 ohm and 150 fF.
  Those runs are marked "stand-in" below.
- Sizes: w is the total width (um), l in um, ng the number of fingers. Candidates are in candidates.py.
- Limits (locked, after extraction, every corner): delay <= 250 ps, kick <= 15 mV on each bitline,
  offset sigma <= 12 mV (40 samples, tt), read ok at every corner and sample.
- Aims on schematic: delay 200 ps, kick 10 mV, offset sigma near 10 mV.

## The read bench (benches/read.sp)
- The bench is a plain ngspice deck. Signoff supplies the models, .temp, the seed, vdd and the cell.
- Timeline:
  - Both bitlines sit on ideal sources at vpre.
  - At 0.1 to 0.2 ns the falling line steps down by dvin, which is 50 mV.
  - The switches open at 0.6 ns (ron 10 ohm, roff 1e15 ohm). The bitlines then float.
    Since step 3 a switch drives each end of the line. With the drawn column's load the far end
    settles through rbl with a 128 ps time constant, and from the near end alone dv_se_mv read
    50.63 mV at tt (tests/test_read_bench.py), past the 0.5 mV that the bench allows.
  - SE rises from 0.70 ns (20 ps edge; 50 % at 0.71 ns). The read time is SE 50 % + 1.0 ns.
  - SE falls at 1.8 ns. The amplifier then precharges; the bitlines still float.
  - The transient ends at 3.0 ns.
- dir: +1 lowers BLB, -1 lowers BL, 0 lowers both.
- dv_se_mv is |BL - BLB| at SE's 50 %. It is 50.00 to 50.01 mV in every run below.
  The stray kick in the first 10 ps of SE accounts for the 0.01 mV.
- kick_bl_mv and kick_blb_mv are the peak |v - v(t_pre)| from t_pre = SE 50 % - 11 ps to 3.0 ns.
  That window covers the sense and the precharge that follows it.
- energy_fj is -vdd x the integral of i(VDD) over the same window.
- i_hold_ua is the supply current 0.8 ns after SE's 50 % point, in uA (-i(VDD)). By then the latch
  has resolved and SE is still high, so it is the DC path of the section below.
  tests/test_read_bench.py holds it at tt against the input and the tail switch alone, gate and
  drain at VDD: 570 uA from the bench against 634 uA for the two devices on the committed schematic.
- ok and margin_mv are defined as the header defines ok.
  - margin_mv is the smaller of two distances at the read time: the high output above 90 % VDD,
    and the low output below 10 % VDD.
  - At dir 0, ok means only that the outputs settled on opposite rails. No row judges ok at dir 0.
- delay_ps is printed at dir +1 and -1 only. At dir 0 no delay is measured.
- valid is not printed, because there is no detector yet.
- dvin is a .param, so that the offset study can bisect on it.

## The offset bench (benches/offset.sp)
The offset bench drives the same pi loads as the read bench, with BL at vpre + dvin/2 and BLB at
vpre - dvin/2, so the differential dvin = BL - BLB is centred on the precharge level. Within one
mismatch sample its .control section bisects dvin over +-64 mV in 7 steps. Each step is a
1.75 ns transient, and its decision is DOUT above DOUTB 1.0 ns after SE's 50 % point. vos_mv is
the middle of the last bracket, so it is the signed differential at which DOUT turns to 1, within
0.5 mV. The mismatch sample stays the same across `alterparam` and `reset`, in signoff and in a
plain ngspice run alike.

If every step decides the same way, the decision was never bracketed and the bench prints no
vos_mv, so the run fails in signoff rather than reading an end of the range. Note that an offset
within 1 mV of either end also reads as not bracketed.

tests/test_offset_bench.py holds the bench on the committed schematic netlist:
- At seed 7 the bisection gives -5.5 mV, and a sweep of the read bench in 1 mV steps over the same
  sample (benches/study/offset.py, flip_by_sweep) flips within 1.5 mV of it.
- A copy of the netlist with MI_BL 10 % wider (tests/cases/offset_wide_bl_input.patch) moves
  vos_mv from -0.5 to -32.5 mV. A wider BL input pulls sn down harder, so DOUT reads 1 with BL
  below BLB, and the offset must move negative.
- A copy of the bench that lifts BL by a fixed shift (tests/cases/offset_bl_shifted.patch) prints
  about -60 mV and +60 mV for shifts of +60 and -60 mV, and prints nothing for +-68 mV.

## Precharge level
The bitlines precharge to VDD at every corner: sizes.toml holds vpre_below_vdd_v = 0, and
`python -m picketcells.load` writes it into benches/bitline_load.spice as the parameter
vpre_below_vdd, from which every bench takes vpre = vdd - vpre_below_vdd. Later steps keep this
level. The VPRE rail of the slice and the precharge cell can then be VDD itself.

The level was fixed by a sweep on the extracted amplifier. Each step of 25 mV below VDD costs
about 3 ps of delay at ss_hot, moves the kick at ff_cold by less than 0.02 mV, and lowers the
offset sigma by about 0.2 mV, the energy by about 3 % and the losing output's glitch by about
0.03 V. Delay is the row with the least margin, so the level with the most delay wins. The
first sweep was run on g4 ("pk_sense_amp after extraction: closing the delay"), the second on the final point h1.

Runs, from the project root:
`signoff sim signoff/readpath.toml read --corner ss_hot,ss_cold,ff_cold --samples 0 --at vpre_below_vdd=0,0.025,0.05,0.1,0.15 -j 4 --out build/sim/NAME`
and `signoff sim signoff/readpath.toml offset --at vpre_below_vdd=0,0.025,0.05,0.1,0.15 -j 4 --out build/sim/NAMEoff`,
tabulated by `python3 benches/study/vpre_table.py build/sim/NAME`. The delay is the slower of the
two polarities, the kick the larger of the two bitlines, and the offset sigma is over the 40
fixed seeds at tt. Note that the bitline load file stays at its VDD-precharge value through a sweep.

g4 (NAME vpre, bitline load at VDD - 50 mV):

| VDD - VPRE (mV) | ss_hot delay_ps | ss_cold delay_ps | ff_cold kick_mv | losing output at ff_cold, dir -1 (V) | offset sigma at tt (mV) |
|---|---|---|---|---|---|
| 0 | 233.7 | 209.1 | 10.05 | 0.370 | 6.83 |
| 25 | 236.2 | 211.1 | 10.05 | 0.338 | 6.64 |
| 50 | 239.3 | 214.0 | 10.05 | 0.308 | 6.54 |
| 100 | 247.3 | 222.4 | 10.04 | 0.258 | 6.33 |
| 150 | 257.8 | 234.9 | 10.03 | 0.217 | 6.15 |

h1 (NAME h1vpre, bitline load at VDD):

| VDD - VPRE (mV) | ss_hot delay_ps | ss_cold delay_ps | ff_cold kick_mv | losing output at ff_cold, dir -1 (V) | ff_cold energy_fj | offset sigma at tt (mV) |
|---|---|---|---|---|---|---|
| 0 | 226.4 | 201.9 | 9.05 | 0.391 | 1337 | 9.26 |
| 25 | 229.0 | 204.0 | 9.05 | 0.358 | 1295 | 9.07 |
| 50 | 232.3 | 207.0 | 9.05 | 0.327 | 1252 | 8.99 |
| 100 | 240.4 | 215.6 | 9.04 | 0.274 | 1165 | 8.75 |
| 150 | 251.0 | 228.2 | 9.03 | 0.230 | 1079 | 8.67 |

The g4 offset column is the low draw of its first 40 seeds ("pk_sense_amp after extraction: closing the delay", section Offset after
extraction). Read across a row, not between the two tables. The losing output's glitch is the
price of precharging to VDD. Over 40 mismatch samples h1 keeps it at most 0.44 x VDD (fs), under
the 0.5 x VDD at which read_50mv fails.

The schematic study had chosen VDD - 50 mV to leave a VPRE driver headroom at 1.08 V. With VPRE
at VDD no driver is needed, so that reason falls away.

## 1. Draft sizes (the first study's netlist, before this study)
Run: `python3 corners.py draft all` (real load).
| corner | delay_ps +1 | delay_ps -1 | ok | kick_bl_mv | kick_blb_mv | energy_fj |
|---|---|---|---|---|---|---|
| tt | 114.5 | 114.5 | 1 | 27.2 | 27.2 | 618 |
| ss_cold | 161.3 | 161.3 | 1 | 20.6 | 20.6 | 378 |
| ff_cold | 76.7 | 76.7 | 0 | 33.8 | 33.8 | 1102 |
| ss_hot | 190.7 | 190.7 | 1 | 20.5 | 20.5 | 317 |
| ff_hot | 94.7 | 94.7 | 0 | 32.2 | 32.2 | 804 |
| sf | 114.0 | 114.0 | 1 | 25.7 | 25.7 | 575 |
| fs | 117.0 | 117.0 | 0 | 28.7 | 28.7 | 656 |

Offset: `python3 offset.py draft 40` gave sigma 9.51 mV.
The same run with the earlier device order gave 9.21 mV.
`python3 offset.py draft 40 only=GROUP` (earlier device order) gave these shares:
inputs 7.18 mV, PMOS latch 4.64 mV, NMOS latch 2.38 mV.

Findings (run: `python3 wave.py draft ff_cold 1 0.69 1.75 10`; stand-in load):
- At ff_cold, ff_hot and fs, ok is 0 because the losing output rises above 50 %.
  DOUTB reaches 0.86 V at ff_cold. The losing latch node dips to about 0.53 V while both nodes fall
  together, and the skewed output inverter (PMOS 2.0, NMOS 0.3) switches high. The bench catches
  this, as review O2 asks.
- ss_hot, not ss_cold, is the slowest corner for this topology: 190.7 ps against 161.3 ps.
  The aim of 200 ps was set at ss_cold, but the 250 ps limit binds at ss_hot.
- Kick comes from three sources:
  - While SE is low, the tail sits at about vpre - Vt (1.17 V at ff_cold) and falls within 20 ps of SE.
    The latch nodes fall over about 50 ps.
  - The two-inverter canceller drive rises 30 to 80 ps after SE: BL first falls, then rises above
    its start.
  - At SE's fall the canceller drops in 20 ps while the latch nodes recover over about 150 ps
    (MPRE 0.5 um): a second peak.

## 2. Canceller drive
Runs with an ideal PWL on sek, stand-in load (`python3 ideal_drive.py rise "(1,0.4,1)"`):
- With the cancellers early (sek starting with SE), the downward peak is gone, but an early
  upward peak appears.
- With them 15 to 20 ps late, the downward peak returns.
- A 30 to 60 ps ramp, starting 5 to 10 ps after SE starts, comes closest.
- The canceller charge that balances the winning side is about half the input's W x L.
  The winning input ends in triode with a full channel; the losing input ends in saturation.

The topology as drawn, with two inverters: no sizing reaches 15 mV. Run:
`python3 grid.py "dict(MTAIL=(3,0.13,3), MPRE=(1.5,0.13,2), MLN=(1,0.3,1), MLP=(8,0.2,8), MOP=(2,0.13,2), MON=(1,0.13,1), MBP_1=(0.3,0.13,1))" "dict(MK=[(1.0,0.4,1),(1.3,0.4,2),(1.7,0.4,2)], MBN_1=[(1,0.13,1),(2,0.13,2)], MBP_2=[(2,0.13,2),(4,0.13,4)], MBN_2=[(0.3,0.13,1),(1,0.13,1)])" none ff_cold,ss_cold,tt`
- Best: 23.3 mV (MK 1.0, MBN_1 2, MBP_2 2, MBN_2 1).
- The sense window reaches -23 mV at ff_cold: the drive is still late.
- Adding cancellers driven by SE directly (`hyb` in grid.py) gives an early up-kick of +10 to
  +31 mV. The best split reached 17.9 mV (stand-in load).
- A larger tail (8 or 12 um) makes it worse: 22 to 29 mV (stand-in load).

Proposed change (canceller drive only): an NMOS pass device from SE to sek, gate on VDD, in
place of the two inverters. MBN_2 becomes that device; MBP_1, MBN_1 and MBP_2 are removed, and
so is the node seb.
- It needs no inverter delay, so sek follows SE at once.
- Its rising edge slows near VDD - Vtn, which is about where the cancellers' channels vanish.
- Its falling edge is full, so sek returns to 0 V every cycle and leaves no history.
- Best points, `python3 grid.py ... npass ff_cold,tt,ff_hot` (e1 base): worst kick 9.8 mV.
- A PMOS pass device (gate on VSS, `ppass`) reached 11.4 mV (stand-in). It leaves sek floating at
  |Vtp| after the precharge, so the next cycle starts from a level set by history. Rejected.
- The early upward peak that remains (+10 mV at ff_cold) comes mostly from SE feedthrough:
  MPRE, MEQ and MTAIL lift the latch nodes and the tail by 80 to 100 mV in the first 10 ps
  (`python3 wave.py npass1 ff_cold 1 0.69 0.85 5`).

## 3. The losing output's glitch over mismatch
read_50mv needs ok in every sample at every corner, so the losing output must stay below 50 % when
the effective input is 50 mV less the sample's offset (20 to 30 mV for the worst of 40 samples).
- npass1 (PMOS latch 8/0.2): `python3 mc_read.py npass1 40 ff_cold` gave 5 failures in 80 runs,
  with the worst losing output at 0.56 VDD.
- A shorter PMOS latch (L 0.15) gives more restoring current per fF of latch node.
  Run: `GRID_PARAMS="{'dvin':0.02}" python3 grid.py ... npass_x ff_cold` and the same at 0.05 at ss_cold.
  That run had cross-coupled output NMOS MX 1.2 um; the loser's peak at 20 mV, ff_cold, against
  ss_cold delay at 50 mV:

| MLP | MTAIL | loser peak / VDD at 20 mV | ss_cold delay_ps |
|---|---|---|---|
| 8/0.2 | 3 | 0.43 | 196 |
| 8/0.15 | 3 | 0.30 | 186 |
| 12/0.15 | 4 | 0.21 | 196 |
| 6/0.2 | 3 | 0.50 | 180 |

- Output-stage proposals, with figures; neither is needed with the chosen sizes:
  - Cross-coupled NMOS on the outputs (MX 1.2 um, `npass1_x`): loser peak 0.43 against 0.68
    (`python3 mc_read.py npass1_x 40 ff_cold`, earlier device order), for +11 ps at ss_cold.
  - A cross-coupled NOR output (`npass1_nor`): loser peak 0.39, but ss_cold delay 226 ps.
- c3 (MLP 12/0.15, MTAIL 4, the draft's output inverters, no MX) passes:
  `python3 mc_read.py c3 40 ff_cold` gave 0 failures and a worst loser peak of 0.18.

## 4. Trade-off and the chosen point
Run: `python3 tradeoff.py "dict(MTAIL=[(3,0.13,3),(4,0.13,4),(5,0.13,5)], MI=[(1.6,0.4,2),(2,0.4,2)], MLP=[(10,0.15,10),(12,0.15,12)], MOP=[(2,0.13,2),(3,0.13,3)])"`.
The canceller was tuned for MTAIL 3, so the MTAIL 4 and 5 rows overstate kick.
Selected rows:

| MTAIL | MI | MLP | MOP | ss_hot delay_ps | ss_cold delay_ps | loser peak at 20 mV | worst kick_mv |
|---|---|---|---|---|---|---|---|
| 5 | 2/0.4 | 10/0.15 | 3 | 181 | 148 | 0.46 | 17.8 |
| 4 | 1.6/0.4 | 10/0.15 | 3 | 203 | 167 | 0.36 | 12.4 |
| 3 | 1.6/0.4 | 10/0.15 | 3 | 217 | 181 | 0.32 | 9.8 |
| 3 | 1.6/0.4 | 12/0.15 | 2 | 256 | 212 | 0.15 | 9.8 |

Candidates checked in full:

| candidate | offset sigma (40, tt) | ss_hot delay | worst kick | MC read (7 corners x 40 x 2) | least SE-low at ss_cold |
|---|---|---|---|---|---|
| c3: MI 2/0.4, MTAIL 4, MLP 12/0.15 | 9.24 mV | not run | 12.5 mV (MC, ff_cold) | ff_cold 0 failures | not run |
| d1: MI 1.6/0.4, MTAIL 3, MLP 12/0.15, MOP 2 | 10.18 mV | 255.7 ps | 9.8 mV | not run | not run |
| **e1**: d1 with MLP 10/0.15, MOP 3 | **10.19 mV** | **217.5 ps** | **9.8 mV (10.1 MC)** | **0 failures** | **194 ps** |
| e1_pre3: e1 with MPRE 3, MEQ 1 | not run | 226.8 ps | 10.2 mV | not run | 108 ps |
| f1: e1 with MTAIL 4, MLN 2/0.3, MK 1.3, MPRE 3 | 11.22 mV | 206.9 ps | 10.8 mV (11.1 MC) | ff_hot, ff_cold: seed 17 dir -1 fails | 147 ps |

Runs: `python3 corners.py NAME all`, `python3 offset.py NAME 40`, `python3 mc_read.py NAME 40`,
`python3 se_low.py NAME ss_cold`.
f1 is rejected: it fails a sample, and the larger NMOS latch raised the offset.
e1 is chosen: it meets every aim except delay at ss_hot, and every limit with margin on schematic.

## 5. Chosen point e1: figures per corner
Nominal, `python3 corners.py e1 all`:
| corner | delay_ps +1 | delay_ps -1 | ok | kick_bl_mv | kick_blb_mv | energy_fj | dv_se_mv |
|---|---|---|---|---|---|---|---|
| tt | 131.8 | 131.8 | 1 | 7.8 | 7.8 | 461 | 50.01 |
| ss_cold | 180.8 | 180.8 | 1 | 8.2 | 8.2 | 278 | 50.01 |
| ff_cold | 90.4 | 90.4 | 1 | 9.8 | 9.8 | 829 | 50.01 |
| ss_hot | 217.5 | 217.5 | 1 | 6.1 | 6.1 | 233 | 50.00 |
| ff_hot | 126.9 | 126.9 | 1 | 9.7 | 9.7 | 606 | 50.01 |
| sf | 133.4 | 133.4 | 1 | 6.7 | 6.7 | 428 | 50.01 |
| fs | 132.5 | 132.5 | 1 | 9.1 | 9.1 | 491 | 50.01 |

Mismatch, 40 samples x dir +1/-1 at each corner, `python3 mc_read.py e1 40`:
| corner | ok failures | worst losing output / VDD | least margin_mv | most delay_ps | most kick_mv |
|---|---|---|---|---|---|
| tt | 0 | 0.24 | 120 | 143.0 | 8.4 |
| ss_hot | 0 | 0.18 | 108 | 236.9 | 6.6 |
| ss_cold | 0 | 0.12 | 108 | 194.3 | 8.7 |
| ff_hot | 0 | 0.19 | 132 | 148.2 | 10.1 |
| ff_cold | 0 | 0.28 | 132 | 98.5 | 10.1 |
| sf | 0 | 0.22 | 120 | 144.5 | 7.1 |
| fs | 0 | 0.26 | 120 | 144.3 | 9.7 |

- Offset at tt, `python3 offset.py e1 40`: mean -2.27 mV, sigma 10.19 mV.
  Shares (`python3 offset.py e1 40 only=inputs|platch|nlatch`): inputs 7.49, PMOS latch 4.64,
  NMOS latch 4.16 mV. Their root sum of squares, 9.8 mV, accounts for the total.
- Least SE-low time after a read of opposite data, `python3 se_low.py e1 ss_cold ss_hot tt ff_cold`:
  ss_cold 194 ps, ss_hot 225 ps, tt 149 ps, ff_cold 97 ps. Both polarities give the same figure.
  - Wider precharge devices (e1_pre3, MPRE 3 um, MEQ 1 um) bring ss_cold to 108 ps, for +9 ps of
    delay at ss_hot and +0.4 mV of kick at ff_cold.
  - The bench holds both ends of each bitline. Its first version drove the near end only,
    through the pi's 422 ohm (tau about 55 ps); at t_low 210 ps at ss_cold it had only 36 mV of
    differential at SE, so it measured the bitline's settling, not the amplifier.
    benches/backtoback.sp now holds both ends; the study deck that showed this was merged into it.
- Acceptance faults on e1 (`python3 corners.py e1_tail_quarter all`, `... e1_input_half all`):
  - tail at a quarter width: delay 401 ps at ss_hot and 362 ps at ss_cold. It fails delay.
  - MI_BL at half width: ok = 0 at dir +1 at every corner. It fails read_50mv.
    dv_se_mv drops to 49.65 mV there, because the unequal inputs kick before SE's 50 %.

## 6. Hand predictions beside the simulated figures
Device figures: `ngspice -b benches/study/hand.sp` (tt):
MTAIL drain current 1.06 mA; one input 189 uA with gm 0.50 mS.
`python -m picketcells.sizing` prints the offset sigmas of the pairs and the tail current of the
table from the same coefficients and this per-um tail current.

Offset (Pelgrom, sigma(dVt) = A / sqrt(W L) x sqrt(2) for a pair):
- Inputs 1.6/0.4 (0.64 um2), A = 3.9 mV um:
  - sigma(dVt) = 6.9 mV; current-factor mismatch adds about 1.8 mV; 7.1 mV predicted.
  - Simulated share: 7.5 mV.
- PMOS latch 10/0.15 (1.5 um2), A = 2.2 mV um:
  - sigma(dVt) = 2.5 mV. Referred to the input with the draft's measured weight of 1.9, 4.8 mV predicted.
  - Simulated share: 4.6 mV.
- NMOS latch 1/0.3 (0.3 um2):
  - sigma(dVt) = 10.1 mV. With the draft's weight of 0.33, 3.3 mV predicted.
  - Simulated share: 4.2 mV.
- Total predicted: 9.2 mV. Simulated: 10.2 mV. A 40-sample sigma has about 11 % standard error.

Tail current and delay at tt:
- Latch-node capacitance, about 37 fF:
  - 23 fF from the other side's PMOS latch gate (1.5 um2 at about 15.7 fF/um2);
  - 8 fF from the output inverter's gates;
  - 6 fF of drains.
- Common-mode fall by the tail's 1.06 mA, 0.53 mA a side, from VDD to the output PMOS's turn-on
  (0.35 V): 24 ps.
- Differential by then: gm x 50 mV x 24 ps / 37 fF = 16 mV.
- Regeneration with about 2 mS of latch gm (tau 18 ps) to a 0.6 V split: 18 x ln(600/16) = 65 ps.
- Output inverter with 10 fF: about 15 ps.
- Predicted: about 105 ps. Simulated: 131.8 ps.
- Scaled to ss_hot (currents about 0.6 x): about 175 ps predicted; 217.5 ps simulated.
- The hand model leaves out the input devices, which stay on and slow the losing side's recovery.

Energy:
- The inputs stay on while SE is high, so the losing side carries a static current against its
  PMOS latch, of about 0.2 mA at tt.
- Over the 1.09 ns of SE high that is about 250 fJ. Switching about 2 x 37 fF at 1.2 V adds about 110 fJ.
- Predicted: about 360 fJ. Simulated: 461 fJ at tt.

## Chosen sizes
After extraction the sizes moved to candidate g4 (docs/postlayout.md): MTAIL 4 um, inputs
2.4/0.25, the PMOS latch in 8 fingers, output PMOS 2.4 um. The schematic study chose e1:

Candidate e1 (benches/study/candidates.py). For sizes.toml and the schematic:
- The canceller drive changes. MBN_2 becomes a pass device from SE to sek, with its gate on VDD:
  `XMBN_2 sek VDD SE VSS sg13_lv_nmos`. The schematic and sizes.toml name it MKPASS.
- MBP_1, MBN_1 and MBP_2 are removed, and so is the node seb.
- MK_BL and MK_BLB keep their connections (sek BL sek VSS; sek BLB sek VSS).
- MD_1 and MD_2 take the input's finger (0.8 um at L 0.4). They are fully shorted, so they change
  no figure; they end the interdigitated pair with its own finger.

```toml
[pk_sense_amp.MTAIL]
kind = "nmos"
w_um = 3
l_um = 0.13
ng = 3

[pk_sense_amp.MI_BL]
kind = "nmos"
w_um = 1.6
l_um = 0.4
ng = 2

[pk_sense_amp.MI_BLB]
kind = "nmos"
w_um = 1.6
l_um = 0.4
ng = 2

[pk_sense_amp.MD_1]
kind = "nmos"
w_um = 0.8
l_um = 0.4
ng = 1

[pk_sense_amp.MD_2]
kind = "nmos"
w_um = 0.8
l_um = 0.4
ng = 1

[pk_sense_amp.MLN_1]
kind = "nmos"
w_um = 1
l_um = 0.3
ng = 1

[pk_sense_amp.MLN_2]
kind = "nmos"
w_um = 1
l_um = 0.3
ng = 1

[pk_sense_amp.MLP_1]
kind = "pmos"
w_um = 10
l_um = 0.15
ng = 10

[pk_sense_amp.MLP_2]
kind = "pmos"
w_um = 10
l_um = 0.15
ng = 10

[pk_sense_amp.MPRE_1]
kind = "pmos"
w_um = 1.5
l_um = 0.13
ng = 2

[pk_sense_amp.MPRE_2]
kind = "pmos"
w_um = 1.5
l_um = 0.13
ng = 2

[pk_sense_amp.MEQ]
kind = "pmos"
w_um = 0.5
l_um = 0.13
ng = 1

[pk_sense_amp.MOP_1]
kind = "pmos"
w_um = 3
l_um = 0.13
ng = 3

[pk_sense_amp.MON_1]
kind = "nmos"
w_um = 1
l_um = 0.13
ng = 1

[pk_sense_amp.MOP_2]
kind = "pmos"
w_um = 3
l_um = 0.13
ng = 3

[pk_sense_amp.MON_2]
kind = "nmos"
w_um = 1
l_um = 0.13
ng = 1

# Canceller drive: pass device SE -> sek, gate on VDD (replaces MBP_1, MBN_1, MBP_2).
[pk_sense_amp.MBN_2]
kind = "nmos"
w_um = 1.5
l_um = 0.4
ng = 2

[pk_sense_amp.MK_BL]
kind = "nmos"
w_um = 1.1
l_um = 0.4
ng = 1

[pk_sense_amp.MK_BLB]
kind = "nmos"
w_um = 1.1
l_um = 0.4
ng = 1
```

If the two-inverter drive must stay, no sizing found meets kick. The best was 23.3 mV (section 2),
over the 15 mV limit.

## What is met and what is not (schematic, e1)
Met:
- delay: 217.5 ps at ss_hot, the slowest corner, against the 250 ps limit.
  At ss_cold, 180.8 ps, against the aim of 200 ps.
- kick: 9.8 mV nominal and 10.1 mV over mismatch, against the 15 mV limit and the 10 mV aim.
- offset sigma: 10.19 mV against the 12 mV limit.
- read_50mv: every sample and corner passes.

Not met or thin:
- Delay at ss_hot has 33 ps of room for parasitics; the 40-sample worst is 236.9 ps.
  The delay row judges the nominal run.
  If extraction costs more than about 15 %, the tradeoff.py rows show the way back:
  MTAIL 4 gives 203 ps but 12.4 mV of kick before the canceller is retuned.
- The kick aim of 10 mV is met at 9.8 mV with no margin. The detector's inputs will add to it.
- Offset sigma 10.19 mV: the aim "near 10 mV" is met. The stretch row (7 mV) is not.

Not run:
- Extracted netlists.
- The detector and valid.
- The offset bench of the specification. offset.py is a study stand-in with the same bisection.

## The DC path while SE is high

In g4 the input on the high side of the resolved latch stays on, because its gate is a bitline near VDD.
It conducts from the high latch node through the tail for as long as SE is high.
The current 0.8 ns after SE's 50 % point is 557 uA at tt and 924 uA at ff_cold (table below).
This section compares three ways to open that branch on schematic, each with its own canceller for the charge the cut moves onto a bitline.
None of them keeps the delay and offset of g4, so the topology of g4 stays, and so does h1's, which
differs from g4 only in sizes and precharge level ("pk_sense_amp after extraction: closing the delay",
section Step 2: point h1). The own row i_hold stays a stretch row, missed at every corner: after
extraction h1 holds 285 uA (ss_hot) to 852 uA (ff_cold).

### How the figures were made
You run every command from benches/study.
`python3 dcpath.py full NAME` runs the figures of one candidate and saves them in build/study/dcpath/NAME.json.
`python3 dcpath.py table NAME ...` prints the results table from those files.
A full run contains:
- the read bench at ss_hot over seeds 1 to 40, dir +1 and -1 (delay, worst and mean)
- the read bench at ff_cold over seeds 1 to 40, dir +1 and -1 (read failures, the losing output's peak doutb_top or dout_top, kick)
- the nominal read at all seven corners, both dir (delay, kick, i_hold_ua, ok)
- the nominal read at tt with t_fall = 1.2n and 2.2n, so that SE is high for 0.5 ns and 1.5 ns (energy_fj)
- the offset bisection of offset.py (7 steps over +-64 mV, seeds 1 to 40, tt)

At most three ngspice processes run at once.
i_hold_ua is printed at dir +1 only. The circuits are symmetric, so dir -1 mirrors it.

The project moved VPRE from vdd - 0.05 V to VDD (sizes.toml vpre_below_vdd_v = 0, benches/bitline_load.spice regenerated) while this study ran.
Every figure below was made after that change, with vpre = vdd.
`full` records a fingerprint of benches/read.sp and benches/bitline_load.spice (7045116cc0 for every run here) and refuses a result if either file changes during its runs.
The candidates are built on g4 as candidates.py defines it (MTAIL 4 um, MK 1.1 um).
The generated netlist now in the tree has moved to MTAIL 4.4 um and MK 0.9 um, and it was not simulated here.

### The candidates
All new devices are sg13_lv NMOS or PMOS with the body on VSS or VDD.
Sizes are total width (um) / length (um) / fingers.
Index 1 belongs to the BL input (latch node sn), index 2 to the BLB input (snb).
Each candidate is an entry of candidates.py.

#### dc1: source-side cut
A switch MCUT is placed between each input's source and the tail.
Its gate is NAND(SE, opposite output): cut_blb = NAND(SE, DOUT) for the BLB input and cut_bl = NAND(SE, DOUTB) for the BL input.
The gate sits at VDD until the read resolves, then opens the branch whose latch node has gone high.
It returns to VDD as soon as SE falls.
The canceller MKC is an NMOS with its gate on the bitline and source and drain on the cut gate of the same branch.
Its channel forms when that branch is cut and vanishes when SE falls, which matches the charge the cut input gives back to its bitline.

| Instance | Connection (d g s) | Size |
|---|---|---|
| MI_BL, MI_BLB | sn BL source_bl, snb BLB source_blb | 2.4 / 0.25 / 2 (as g4) |
| MCUT_1, MCUT_2 | source_bl cut_bl tail, source_blb cut_blb tail | 6 / 0.13 / 3 |
| MINVP_1, MINVP_2 (NAND, output PMOS) | cut_bl DOUTB VDD, cut_blb DOUT VDD | 1 / 0.13 / 1 |
| MSEP_1, MSEP_2 (NAND, SE PMOS) | cut_bl SE VDD, cut_blb SE VDD | 0.5 / 0.13 / 1 |
| MINVN_1, MINVN_2 (NAND, output NMOS) | cut_bl DOUTB nand_bl, cut_blb DOUT nand_blb | 0.5 / 0.13 / 1 |
| MSEN_1, MSEN_2 (NAND, SE NMOS) | nand_bl SE VSS, nand_blb SE VSS | 0.5 / 0.13 / 1 |
| MKC_1, MKC_2 (cut canceller) | cut_bl BL cut_bl, cut_blb BLB cut_blb | 1.9 / 0.25 / 2 |
| MK_BL, MK_BLB (retuned) | as g4 | 1.6 / 0.4 / 2 |
| MKPASS (MBN_2, retuned) | as g4 | 0.8 / 0.4 / 1 |

#### dc2: drain-side cut
A switch MCUT is placed between each latch node and its input's drain.
Its gate is an inverter on the opposite output (cut_blb = NOT DOUT, cut_bl = NOT DOUTB).
When the switch opens, the cut input falls into triode with its drain at 0 V and pulls its bitline down.
The canceller for that is an NMOS with its gate on the bitline and its channel on the output that rises in the same reads (DOUT for BLB, DOUTB for BL).
Every size of that canceller above the smallest device added kick and delay (see the canceller grids below), so it is left at 0.3 / 0.13 / 1.

| Instance | Connection (d g s) | Size |
|---|---|---|
| MI_BL, MI_BLB | drain_bl BL tail, drain_blb BLB tail | 2.4 / 0.25 / 2 |
| MCUT_1, MCUT_2 | sn cut_bl drain_bl, snb cut_blb drain_blb | 6 / 0.13 / 3 |
| MINVP_1, MINVP_2 | cut_bl DOUTB VDD, cut_blb DOUT VDD | 1 / 0.13 / 1 |
| MINVN_1, MINVN_2 | cut_bl DOUTB VSS, cut_blb DOUT VSS | 0.3 / 0.13 / 1 |
| MKC_1, MKC_2 (cut canceller) | DOUTB BL DOUTB, DOUT BLB DOUT | 0.3 / 0.13 / 1 |
| MK_BL, MK_BLB (retuned) | as g4 | 1.8 / 0.4 / 2 |
| MKPASS (MBN_2, retuned) | as g4 | 0.8 / 0.4 / 1 |

#### dc3: input cut by the resolved outputs
Each input's source reaches the tail through its own switch, and both switches are gated by enable = NOR(DOUT, DOUTB).
The latch NMOS keep the tail and hold the state once the inputs are cut.
The inputs must not share a source node. With one shared node, the two inputs in series still join the high latch node to the low one, and nor_common below holds 162 uA at tt that way.
The canceller is an NMOS with its gate on the bitline and its channel on the opposite latch node (sn for BLB), which falls to 0 V in exactly the reads that cut this branch.

| Instance | Connection (d g s) | Size |
|---|---|---|
| MI_BL, MI_BLB | sn BL source_bl, snb BLB source_blb | 2.4 / 0.25 / 2 |
| MCUT_1, MCUT_2 | source_bl enable tail, source_blb enable tail | 4 / 0.13 / 2 |
| MNOR_P1, MNOR_P2 (series) | nor_mid DOUT VDD, enable DOUTB nor_mid | 4 / 0.13 / 4 |
| MNOR_N1, MNOR_N2 | enable DOUT VSS, enable DOUTB VSS | 0.5 / 0.13 / 1 |
| MKC_1, MKC_2 (cut canceller) | snb BL snb, sn BLB sn | 1.2 / 0.25 / 1 |
| MK_BL, MK_BLB (retuned) | as g4 | 1.6 / 0.4 / 2 |
| MKPASS (MBN_2, retuned) | as g4 | 0.8 / 0.4 / 1 |

#### dc1_t12: dc1 with a larger tail
dc1_t12 is dc1 with MTAIL 12 / 0.13 / 12, MINVP 2 / 0.13 / 2, MK 2 / 0.4 / 2 and MKC 2.5 / 0.25 / 2.
It shows how much of the cut's delay a larger tail buys back.

#### Why the cancellers changed
Besides the cut's own charge, each cut changes the charge that MK must balance.
In g4 the hold current keeps the low latch node, the tail and the winning input's source near 0.13 V.
With the path cut they settle at 0 V, so the winning input holds a fuller channel and gives it back more slowly when SE falls.
MK was widened to take more charge, and MKPASS was narrowed so that sek falls no faster than the input lets go.
With a plain inverter on the output in place of the NAND, the cut canceller keeps its channel for one output delay after SE falls.
With dc1's sizes that version (src_inv) drops the cut bitline by 25.7 mV at ff_cold when SE falls, against 2.6 mV for dc1 (`python3 dcpath.py split src_inv "[{'MBN_2':(0.8,0.4,1),'MK':(1.6,0.4,2),'MKC_1':(1.9,0.25,2),'MKC_2':(1.9,0.25,2)}]" ff_cold,tt` and `python3 dcpath.py split dc1`).

### Results

From `python3 dcpath.py full g4 dc1 dc3 dc2 dc1_t12` and `python3 dcpath.py table g4 dc1 dc2 dc3 dc1_t12` (vpre = vdd, bench fingerprint 7045116cc0).
Kick is the larger of kick_bl_mv and kick_blb_mv over both dir. At dir -1 the two values are those of dir +1, swapped.

| Figure | g4 | dc1 source cut | dc2 drain cut | dc3 NOR cut | dc1_t12 |
|---|---|---|---|---|---|
| delay_ps ss_hot nominal, worse dir | 165.2 | 225.5 | 239.5 | 255.4 | 177.1 |
| delay_ps ss_cold nominal, worse dir | 144.4 | 204.8 | 216.8 | 230.0 | 156.0 |
| delay_ps ss_hot 40 samples dir +1, worst / mean | 176.8 / 164.6 | 237.8 / 225.7 | 257.3 / 239.0 | 292.6 / 255.3 | 189.2 / 177.0 |
| delay_ps ss_hot 40 samples dir -1, worst / mean | 181.3 / 166.7 | 250.1 / 227.0 | 288.6 / 242.8 | 279.3 / 255.3 | 195.3 / 178.5 |
| kick mV ff_cold nominal (BL / BLB at dir +1) | 10.66 (9.53 / 10.66) | 9.22 (7.87 / 9.22) | 15.59 (15.59 / 13.83) | 11.10 (11.10 / 10.25) | 11.79 (11.79 / 10.88) |
| kick mV ss_cold nominal (BL / BLB at dir +1) | 6.98 (6.98 / 6.62) | 8.83 (8.83 / 7.52) | 9.56 (9.56 / 8.06) | 9.29 (9.29 / 7.08) | 9.32 (8.30 / 9.32) |
| kick mV ff_cold, worst of 40 samples x 2 dir | 11.02 | 10.38 | 16.39 | 11.79 | 12.41 |
| offset sigma mV, tt 40 samples (mean) | 9.69 (-2.13) | 14.68 (-1.43) | 18.81 (-3.57) | 14.33 (-2.77) | 14.22 (-2.05) |
| i_hold_ua tt | 557 | -0.01 | -0.52 | 0.16 | 0.83 |
| i_hold_ua ss_hot | 293 | 2.09 | -0.21 | 1.34 | 1.60 |
| i_hold_ua ss_cold | 353 | 0.81 | 0.26 | 0.80 | 1.15 |
| i_hold_ua ff_hot | 670 | 0.48 | -0.04 | 0.36 | 0.17 |
| i_hold_ua ff_cold | 924 | 1.57 | -0.29 | 0.74 | 0.66 |
| i_hold_ua sf | 510 | 0.51 | -0.63 | 0.51 | 0.53 |
| i_hold_ua fs | 598 | 0.53 | -0.34 | 0.35 | -0.71 |
| energy_fj tt, SE high 0.5 ns (dir +1 / -1) | 396 / 396 | 256 / 256 | 240 / 240 | 265 / 255 | 309 / 309 |
| energy_fj tt, SE high 1.5 ns (dir +1 / -1) | 1065 / 1065 | 256 / 256 | 239 / 239 | 266 / 256 | 310 / 310 |
| read failures ff_cold, 40 samples x 2 dir | 0 | 0 | 3 | 0 | 5 |
| losing output peak / VDD ff_cold, worst of 40 samples | 0.404 | 0.468 | 1.000 | 0.398 | 0.549 |
| read ok, 7 corners nominal, both dir | all | all | all | all | all |

Every cut removes the DC path. |i_hold_ua| stays below 2.1 uA at every corner, against the 10 uA target.
The small negative values are most likely nodes still settling at the sampling instant. None is larger than 0.8 uA.
The energy no longer depends on how long SE stays high.

The same runs before VPRE moved to VDD (vpre = vdd - 0.05 V, the load file as it stood before the change) gave the same picture.
g4, dc1, dc2 and dc3 read 168.7, 227.3, 240.6 and 256.8 ps at ss_hot, 9.90, 9.48, 14.09 and 9.97 mV of kick at ff_cold, and offset sigmas of 9.40, 13.10, 16.84 and 12.81 mV (`python3 dcpath.py table folder=../../build/study/dcpath/vpre50 g4 dc1 dc2 dc3`).
Those files carry no fingerprint, because the check was added after the change was found.
The g4 offset sigma of that pass, 9.40 mV, is the schematic figure of "pk_sense_amp after extraction: closing the delay", which places the pass in the same state as the layout work.
dc1_t12 and src_latch of that first pass are left out, because the change may have landed during their runs.

### The literal forms
The first versions followed the plainest wording of each idea (`python3 dcpath.py full src_latch drain_latch nor_common`, then `python3 dcpath.py table src_latch drain_latch nor_common`).

| Figure | src_latch: source cut, gate on the opposite latch node | drain_latch: drain cut, gate on the opposite latch node | nor_common: NOR cut, shared input source |
|---|---|---|---|
| delay_ps ss_hot nominal | 385.5 | 379.7 | 262.7 |
| delay_ps ss_hot 40 samples, worst | 598.7 | 535.3 | 288.0 |
| kick mV ff_cold nominal | 22.36 | 23.15 | 12.70 |
| offset sigma mV, tt | 42.02 | 40.78 | 10.86 |
| i_hold_ua tt / ff_cold | -0.76 / -1.71 | -0.43 / -0.33 | 162 / 277 |
| read failures ff_cold, 80 runs | 13 | 14 | 0 |

src_latch and drain_latch have MCUT 3 / 0.13 / 2, and nor_common has one MCUT 3 / 0.13 / 2 and a NOR of 0.6 um PMOS and 0.3 um NMOS.
The opposite latch node is a poor gate for a cut.
While the latch regenerates, both latch nodes dip together to about 0.4 to 0.5 V (g4 at ss_hot: sn 0.38 V and snb 0.46 V at 0.80 ns, `python3 wave.py g4 ss_hot 1 0.70 0.90 20`).
A switch gated by the other node loses its drive just when its input must conduct.
In src_latch both nodes stall near 0.55 to 0.64 V, and DOUT crosses 50 % only 385 ps after SE (`python3 wave.py src_latch ss_hot 1 0.70 0.90 20`).
The offset bisection and the reads over mismatch fail as well.
A PMOS drain switch gated by the opposite output (drain_pmos, 4 / 0.13 / 2) avoids the latch-node gate but fails as well, because a PMOS passes the latch node only while it is well above |Vtp|. It reads 587 ps at ss_hot and 28.1 mV of kick at ff_cold, and still holds up to 12.3 uA at tt, ff_cold, ss_hot or ff_hot (`python3 dcpath.py quick drain_pmos`).
The cuts of dc1 to dc3 therefore take their gates from the outputs, which rest low until the read resolves, through an NMOS switch.
In src_latch, 8 (dir +1) and 4 (dir -1) of the 40 ss_hot samples printed no delay at all, and in drain_latch 4 in each dir, so their worst delay is taken over the samples that did.

### Why every cut is slow
Most of the delay is lost in the series device itself.
With the gates of the cut switches tied to VDD, so that they never open, dc1 reads 213 ps and dc2 225 ps at ss_hot (`python3 dcpath.py quick dc1_vdd dc2_vdd g4_t12`).
The gate drive and the cut account for only the last 12 to 15 ps.
At ss_hot the input, the switch and the tail are stacked under a 1.08 V supply with thresholds near 0.5 V.
The switch takes the headroom that the input needs while the latch nodes sit at 0.4 to 0.5 V.
A wider switch or a stiffer gate does not help, most likely because the switch adds about as much capacitance on the input's source as it removes resistance.
The inverter-gated form of dc1 (src_inv) reads 226 to 229 ps at ss_hot with MCUT 4 or 8 um and MINVP 1 or 3 um (`python3 dcpath.py sweep src_inv "{'MINVP':[(1,0.13,1),(3,0.13,3)],'MCUT':[(4,0.13,2),(8,0.13,4)]}"`).

A larger tail buys the delay back only in part (`python3 dcpath.py sweep dc1 "{'MTAIL':[(6,0.13,6),(8,0.13,8),(12,0.13,12),(16,0.13,16)]}"`).

| MTAIL (um) | delay_ps ss_hot | kick mV ff_cold | losing output / VDD ff_cold, nominal |
|---|---|---|---|
| 4 (dc1) | 225.5 | 9.22 | 0.240 |
| 6 | 203 | 8.67 | 0.293 |
| 8 | 191 | 10.1 | 0.323 |
| 12 | 180 | 12.2 | 0.355 |
| 16 | 175 | 13.3 | 0.371 |

The same 12 um tail takes g4 itself to 132 ps (`python3 dcpath.py quick g4_t12`), so at equal tail the cut still costs about 48 ps.
After the cancellers were retuned for the 12 um tail, the best kick at ff_cold was 11.8 mV (`python3 dcpath.py sweep dc1_t12 "{'MBN_2':[(0.8,0.4,1),(1.2,0.4,2)],'MK':[(1.6,0.4,2),(2,0.4,2)],'MKC':[(1.9,0.25,2),(2.5,0.25,2)]}"`).

### Offset
Every cut raises the offset sigma from 9.7 mV to 14 to 19 mV, over the 12 mV limit (results table).
The runs below separate the causes for dc1 (`python3 dcpath.py offset NAME [off=INSTANCES]`, the bisection of offset.py with mismatch turned off on the instances named).

| Run | sigma mV |
|---|---|
| g4 (check against offset.py) | 9.69 |
| dc1 | 14.68 |
| dc1 without mismatch on MCUT_1, MCUT_2 (`off=MCUT_1,MCUT_2`) | 11.97 |
| dc1_vdd, switches present, gates on VDD, never cut | 10.98 |

The switches' own threshold mismatch accounts for most of the rise.
It matters more in dc1 than in dc1_vdd, which has the same switches, so the drive of the cut gates is the likely reason.
The gates dip below VDD as the input sources fall, and near the offset point both outputs lift partly and can pull both cut gates down before the latch has decided.
This was not traced further.

### Kick and the cancellers
The grids that chose the cancellers are these (all after VPRE moved, quick figures, kick is the worst of ff_cold, ss_cold and tt).

| Candidate | Command | Best point | kick ff_cold |
|---|---|---|---|
| dc1 | `python3 dcpath.py sweep src_nand "{'MBN_2':[(0.8,0.4,1)],'MK':[(1.1,0.4,1),(1.4,0.4,2),(1.6,0.4,2),(1.8,0.4,2)],'MKC':[(0.7,0.25,1),(1.2,0.25,1),(1.9,0.25,2)]}"` | MK 1.6, MKC 1.9 / 0.25 / 2 | 9.22 |
| dc2 | `python3 dcpath.py sweep drain_inv "{'MBN_2':[(0.8,0.4,1)],'MK':[(1.4,0.4,2),(1.8,0.4,2),(2.2,0.4,2)],'MKC':[(0.3,0.13,1),(0.6,0.25,1),(1.2,0.25,1)]}"` | MK 2.2, MKC 0.3 / 0.13 / 1 | 14.4 |
| dc3 | `python3 dcpath.py sweep dc3 "{'MK':[(1.1,0.4,1),(1.6,0.4,2)],'MKC':[(0.5,0.25,1),(1.2,0.25,1)],'MNOR_P':[(2,0.13,2),(4,0.13,4)]}"` | MK 1.6, MKC 1.2, MNOR_P 2 | 10.3 |

dc2 and dc3 were sized before VPRE moved, in scratch grids that were not kept, where MK 1.8 (dc2) and MNOR_P 4 (dc3) were best. Their entries were not changed afterwards.
At vpre = vdd, MK 2.2 lowers dc2 to 14.4 mV, and MNOR_P 2 lowers dc3 to 10.3 mV at a cost of 5 ps.
Neither changes the verdict.

`python3 dcpath.py split NAME` prints each bitline's excursions at dir +1, split into the sense window and the SE fall (log in build/study/dcpath/split.log).
For dc2 the worst excursion is a drop of 15.6 mV on the winning bitline (BL) during the sense, which the drain cut's canceller cannot reach because it acts on the cut side.
For dc1 and dc3 the excursions stay within 11.1 mV at ff_cold.

### Verdict
No candidate can survive extraction, because every cut costs 60 ps or more at ss_hot on schematic.
After layout g4 reads 239.3 ps at ss_hot against the 250 ps limit.
Extraction added about 70 ps to g4, not 50 ps (168.7 ps on schematic with vpre = vdd - 0.05 V, the state in which the layout figure was made).
A candidate may therefore cost at most about 10 ps on schematic, if extraction adds the same to it.

- The source cut dc1 removes the DC path (at most 2.1 uA) and has less kick than g4 (9.22 mV against 10.66 mV). It costs 60 ps at ss_hot (225.5 ps) and raises the offset sigma to 14.68 mV, so it cannot survive.
- The drain cut dc2 costs 74 ps, has 15.59 mV of kick and an offset sigma of 18.81 mV, and fails 3 of 80 reads at ff_cold. It cannot survive.
- The NOR cut dc3 keeps kick within 0.8 mV of g4's, but it costs 90 ps and raises the offset sigma to 14.33 mV. It cannot survive.
- dc1_t12 costs only 12 ps, but its kick is 11.79 mV, its offset sigma 14.22 mV, and it fails 5 of 80 reads at ff_cold with the losing output at 0.55 x VDD. It cannot survive.

If the hold current must go, the cost has to be paid elsewhere, for example by shortening the time SE stays high.
g4 spends 396 fJ with SE high for 0.5 ns and 1065 fJ for 1.5 ns, against about 256 fJ for dc1 at either length, which is what a shorter SE pulse can win back.

### Not run
- Extracted netlists of any candidate.
- ss_hot and ff_cold over mismatch for src_inv, drain_inv, src_nand and the sweep points (nominal only).
- The offset split by device group for dc2 and dc3.
- Kick over mismatch at corners other than ff_cold.
- Any variant with inputs in series under the latch.
