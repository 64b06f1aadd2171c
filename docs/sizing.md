# pk_sense_amp: schematic sizing study

This is the schematic study that comes before layout (architecture "Sense amplifier"; review B1, B2).
Every figure names the run that made it.
Commands run from benches/study/ unless a line says otherwise.
Scratch run folders are under build/study (SA_RUNS); nothing from them is committed.
All runs are on schematic, without parasitics.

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
  - SE rises from 0.70 ns (20 ps edge; 50 % at 0.71 ns). The read time is SE 50 % + 1.0 ns.
  - SE falls at 1.8 ns. The amplifier then precharges; the bitlines still float.
  - The transient ends at 3.0 ns.
- dir: +1 lowers BLB, -1 lowers BL, 0 lowers both.
- dv_se_mv is |BL - BLB| at SE's 50 %. It is 50.00 to 50.01 mV in every run below.
  The stray kick in the first 10 ps of SE accounts for the 0.01 mV.
- kick_bl_mv and kick_blb_mv are the peak |v - v(t_pre)| from t_pre = SE 50 % - 11 ps to 3.0 ns.
  That window covers the sense and the precharge that follows it.
- energy_fj is -vdd x the integral of i(VDD) over the same window.
- ok and margin_mv are defined as the header defines ok.
  - margin_mv is the smaller of two distances at the read time: the high output above 90 % VDD,
    and the low output below 10 % VDD.
  - At dir 0, ok means only that the outputs settled on opposite rails. No row judges ok at dir 0.
- delay_ps is printed at dir +1 and -1 only. At dir 0 no delay is measured.
- valid is not printed, because there is no detector yet.
- dvin is a .param, so that the offset study can bisect on it.

## Precharge level
- vpre = vdd - 0.05 V at every corner (sizes.toml vpre_below_vdd_v = 0.05).
- Why: VPRE is a rail of its own, which the detector compares against. 50 mV below VDD leaves its
  driver headroom at 1.08 V, and costs the NMOS inputs little overdrive.
- Run: `python3 vpre.py e1` (dir +1; the load file is the same at each step).

| vdd - vpre (V) | tt delay_ps / kick_mv | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 129.2 / 8.0 | 211.7 / 6.3 | 175.4 / 8.4 | 89.1 / 9.8 |
| 0.05 | 131.8 / 7.8 | 217.5 / 6.1 | 180.8 / 8.2 | 90.4 / 9.8 |
| 0.10 | 135.1 / 7.6 | 224.9 / 5.9 | 188.6 / 8.1 | 92.0 / 9.9 |

The 50 mV step costs 6 ps at ss_hot and moves kick by less than 0.3 mV.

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
