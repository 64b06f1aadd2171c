# Bitline load

`python -m picketcells.load` computes the load of a 512-word column of pk_bitcell_6t and writes
benches/bitline_load.spice (generated). Figures below are from that command on the sizes.toml of
step 2, with the precharge at VDD. Where a figure is from step 1 (precharge at VDD - 50 mV), the
line says so.

## Inputs
- Words per column: 512 (picketcells/load.py, WORDS).
- Access device width: 0.3 um, sizes.toml [bitcell] access_w_um.
- Access device length: 0.13 um, sizes.toml [bitcell] access_l_um.
- Bitcell height: 2.4 um, sizes.toml [bitcell] bitcell_height_um.
- Precharge level: vpre = vdd, sizes.toml top-level vpre_below_vdd_v = 0 (default 0.05 V when absent; the file says which). The generated file passes it on to every bench as `.param vpre_below_vdd`.
- Operating point: gate 0 V, drain at vpre, source 0 V (the cell stores 0 on this side), bulk 0 V.
- Source at 0 V, not vdd: at tt the AC drain C is 0.2159 fF either way; with the source above the drain PSP swaps its terminals and the op names cgdol, cjd then belong to the storage side.
- Drains per contact: 2. Mirrored neighbours share one bitline contact, so each word carries half a drain diffusion and its own full gate overlap (load.py DRAIN_CELLS_PER_CONTACT).
- Drain diffusion between the two access gates: 0.38 um, the kit's z2 in subckt sg13_lv_nmos, libs.tech/ngspice/models/sg13g2_moslv_mod.lib.
- Drain per word: ad = 0.057 um2, pd = 0.68 um (the kit's own shared-drain convention: ad = w z2 / 2, pd = w + z2, gate edge included).
- Models: libs.tech/ngspice/models/cornerMOSlv.lib sections mos_tt, mos_ss, mos_ff, mos_sf, mos_fs; .spiceinit copied from libs.tech/ngspice/ into each run folder; PDK=ihp-sg13g2.
- Bitline: Metal2, 0.30 um wide (load.py BL_WIDTH_UM; kit minimum 0.2 um, libs.tech/parasitics/itf/sg13g2_typ.itf WMIN).
- Bitline neighbours: VSS and VDD Metal2 rails at 0.70 um on both sides; four 0.3 um tracks at 1.0 um pitch per 4.0 um column (VSS, BL, VDD, BLB). An assumption until pk_bitcell_6t is drawn.
- Metal1 under the bitline is not counted; the extracted bitcell (order of work step 5) replaces this estimate.
- Wire rules file: $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech.
- Metal2 sheet resistance: 88 mohm/sq nominal (line 83), 103 wcs (line 109), 73 bcs (line 136).
- Metal2 area cap to substrate: 18.180 aF/um2 nominal (line 239), 19.561 max (549), 16.737 min (859).
- Metal2 fringe to substrate: 34.798 aF/um nominal (line 240), 38.041 max (550), 31.517 min (860).
- Metal2 sidewall: 40.981 / (s - 0.033) aF/um nominal (line 238), 45.307 / (s - 0.032) max (548), 36.643 / (s - 0.034) min (858).
- Sidewall form checked once with Magic: two 0.3 um tracks at 0.5 um, 100 um long, coupled 87.2 aF/um; the formula gives 87.8 aF/um (ad hoc run, not in the repository).
- Wiring corners: wcs is Magic style ngspice(hrhc) (high R, high C); bcs is ngspice(lrlc) (low R, low C); nominal is ngspice().
- Temperature coefficient of Metal2: none in the kit files above; R is not scaled with temperature.
- Wire C per um: Magic extracts BL between its rails at 100 um and 200 um; the difference over 100 um removes end effects.
- Wire C check: the Magic figure must lie between area + two sidewalls and that plus two full fringes, or the run fails.

## Corners
| corner | models | vdd V | temp C | wiring |
|---|---|---|---|---|
| tt | mos_tt | 1.20 | 27 | nominal |
| ss_hot | mos_ss | 1.08 | 125 | wcs |
| ss_cold | mos_ss | 1.08 | -40 | wcs |
| ff_hot | mos_ff | 1.32 | 125 | bcs |
| ff_cold | mos_ff | 1.32 | -40 | bcs |
| sf | mos_sf | 1.20 | 27 | nominal |
| fs | mos_fs | 1.20 | 27 | nominal |

## Drain capacitance, two ways (`python -m picketcells.load`)
- op: PSP operating-point values cdd + cgdol + cjd, read as @n.xacc.nsg13_lv_nmos[cdd], [cgdol], [cjd] in ngspice 45 with the kit's psp103.osdi.
- ac: 1 mV AC on the drain at 1 MHz; C = Im(I_drain) / (2 pi f V).
- Agreement: |op - ac| / smaller of the two, at most 5 %, else the command fails and writes nothing.

| corner | vpre V | cd op fF | cd ac fF | difference % |
|---|---|---|---|---|
| tt | 1.200 | 0.2145 | 0.2145 | 0.000 |
| ss_hot | 1.080 | 0.2212 | 0.2212 | 0.000 |
| ss_cold | 1.080 | 0.2196 | 0.2196 | 0.000 |
| ff_hot | 1.320 | 0.2099 | 0.2099 | 0.001 |
| ff_cold | 1.320 | 0.2085 | 0.2085 | 0.000 |
| sf | 1.200 | 0.2156 | 0.2156 | 0.000 |
| fs | 1.200 | 0.2134 | 0.2134 | 0.000 |

- At tt with vpre = VDD - 50 mV (step 1), cgdol was 0.159 fF, cjd 0.057 fF and the intrinsic cdd about 0: the gate overlap is three quarters of the drain. At VDD the drain is 0.6 % smaller.

## Wire (`python -m picketcells.load`)
- Nominal: 138.83 aF/um, 0.3332 fF per word.
- wcs: 154.06 aF/um, 0.3697 fF per word.
- bcs: 123.64 aF/um, 0.2967 fF per word.
- R of 1228.8 um: 360.4 ohm nominal, 421.9 ohm wcs, 299.0 ohm bcs.

## Result (benches/bitline_load.spice, `python -m picketcells.load`)
- rbl = 421.9 ohm, the most R of the seven corners (ss_hot, wcs); more R is worse for both kick and swing.
- cbl_min = 258.7 fF, at ff_cold (for kickback).
- cbl_max = 302.6 fF, at ss_hot (for swing).
- cbl per corner, fF: tt 280.42, ss_hot 302.55, ss_cold 301.75, ff_hot 259.39, ff_cold 258.66, sf 281.00, fs 279.85.
- With vpre = VDD - 50 mV (step 1) cbl_min was 259.4 fF and cbl_max 303.3 fF. The pi against ladder figures below are of that load.

## Pi against a 32-section ladder (`python -m pytest tests/test_pi_ladder.py`)
- Deck: benches/study/pi_vs_ladder.sp, run in build/pi_ladder/; figures in build/pi_ladder/figures.txt.
- Load: rbl = 421.9 ohm, cbl_min = 259.4 fF, read from benches/bitline_load.spice.
- Transient: 20 uA cell current at the far end from t = 0; 3 fC pulled out of the pin in 20 ps at 1.2 ns.
- Tolerances: peak near-end kick within 10 %, 50 mV time within 5 %.
- 50 mV time: pi 680.9 ps, ladder 671.7 ps (1.4 %): holds.
- Peak kick at the pin: pi 19.53 mV, ladder 29.77 mV (pi 34 % low): does NOT hold; test_pi_kick_holds fails.
- Candidate 4-section ladder (each C/8, R/4, C/8): kick 29.22 mV (1.8 % low), 50 mV time 672.3 ps: holds.
- Why: a 20 ps kick sees only the near part of a 109 ps (rbl x cbl_min) line; the pi offers C/2 at the pin and hides how little of it is reachable in time.
- Section sweep (ad hoc, /tmp script, not in the repository), kick mV at cbl_min and 20 ps: 1 section 19.53, 2: 26.92, 3: 28.68, 4: 29.22, 8: 29.66, 32: 29.77.
- Same sweep with a 50 ps kick: pi 16.76 against 19.71 (15 % low); with 100 ps: 14.59 against 15.67 (7 % low).
- At cbl_max and 20 ps: pi 17.06 mV against ladder 27.52 mV.
- Consequence for L4: kickback on a pi load reads about a third low for a fast kick. The locked read bench keeps the pi; own stretch rows (kickback_bl_ladder, kickback_blb_ladder in signoff/readpath.toml) print the kick with the 4-section ladder.

## Not run
- No extracted bitcell: pk_bitcell_6t is not drawn; drain sharing, neighbour spacing and Metal1 underneath are assumptions stated above.
- No Monte Carlo of the load; corners only.
