# pk_bitcell_6t: sizing, layout and extraction

pk_bitcell_6t is the project's own 6T SRAM cell, drawn on the 4.0 um column pitch with sg13_lv
devices at 1.2 V. The first sections cover the schematic sizing study, whose figures come from
the kit's corner models without parasitics. The layout and its extraction follow.

## Devices
All six devices are instances of the kit subcircuits sg13_lv_nmos and sg13_lv_pmos (prefix X in the
netlist) with one finger. The n-channel bulks go to VSS and the p-channel bulks to VDD.

| device | type | drain | gate | source | W um | L um |
|---|---|---|---|---|---|---|
| MPG_L | nmos, access | BL | WL | Q | 0.30 | 0.13 |
| MPG_R | nmos, access | BLB | WL | QB | 0.30 | 0.13 |
| MPD_L | nmos, pull-down | Q | QB | VSS | 0.75 | 0.13 |
| MPD_R | nmos, pull-down | QB | Q | VSS | 0.75 | 0.13 |
| MPU_L | pmos, pull-up | Q | QB | VDD | 0.30 | 0.13 |
| MPU_R | pmos, pull-up | QB | Q | VDD | 0.30 | 0.13 |

The schematic netlist is benches/study/bitcell/pk_bitcell_6t.sp.

Every candidate of the grid met the margins of the sizing rule below, so the choice was made on
read current and height. The read current grows with the pull-down width. A pull-down wider than
0.79 um pushes the nmos row up and makes the cell taller (see Layout), so 0.75 um is the widest of
the grid that keeps the height. The access device stays at the layout minimum, and the pull-up
length does not move the read current, so the smallest area settles it at 0.13 um.

The study does not write sizes.toml. picketcells/sizing.py holds the chosen sizes, and sizes.toml,
the xschem schematic and the layout take them from there.

## Sizing rule
The rule below is the design's own rule of thumb. It is not a limit of the specification.

1. At every corner, the read SNM is at least 10 % of that corner's VDD, and so is the write margin.
2. The pull-down fits the height that the word line and the rails set in the layout
   (picketcells.cells.bitcell.pull_down_limit_nm, 0.79 um).
3. Among the sizings that meet steps 1 and 2, the one with the largest worst-corner read current is
   taken.
4. Read currents within 1 % of the largest count as a tie, and a tie goes to the smaller summed gate
   area (W x L of the six devices).

Every width is at least 0.30 um and every length at least 0.13 um, on a 0.01 um step. The driver
refuses a candidate off these constraints.

## How the figures are measured
The corners are the seven of the Specification of the picketcells SRAM read path (its corner
tables), each with its own process section of the kit's corner library, VDD and temperature. The
precharge level is vpre = VDD - vpre_below_vdd_v, and sizes.toml sets vpre_below_vdd_v to 0, so both
bitlines sit at VDD during a read.

| figure | deck | set-up | result |
|---|---|---|---|
| read SNM | butterfly.sp | both halves open, one source drives both inverter inputs from 0 to VDD in 1000 steps, WL at VDD, BL and BLB at vpre | side of the largest square in the smaller lobe |
| hold SNM | butterfly.sp | as for the read SNM, with WL at 0 | side of the largest square in the smaller lobe |
| write margin | write.sp | cell closed and started at Q = 1, WL and BLB at VDD, BL swept from VDD to 0 in 1000 steps | BL level where Q first falls below QB, taken midway between the last step that holds and the first that flips |
| read current | read_current.sp | cell closed and started at Q = 0, WL at VDD, BL and BLB at vpre, operating point | current the cell draws from BL |
| noise-source SNM | noise.sp | cell closed, two equal series sources in the inverter inputs in the upsetting directions, swept from 0 to VDD/2 in 2000 steps, once for each stored state | largest source before the cell flips, smaller of the two states |

The decks are in benches/study/bitcell/. Each one runs as it stands at tt with the chosen sizes
(`ngspice -b DECK` in a folder that holds the kit's .spiceinit and, for write.sp and
read_current.sp, pk_bitcell_6t.sp). The driver rewrites the corner section, temperature and `.param`
lines for each run.

The SNM is computed from the two transfer curves by the rotated-axes method. Both curves are turned
by 45 degrees, where each is a single-valued function of (Q - QB) / sqrt 2. The largest square's
diagonal then lies along the other axis, and its side is the gap between the curves divided by
sqrt 2. The lobe of a stored 0 is where the gap is positive, left of the metastable crossing, and the
lobe of a stored 1 is where it is negative, to the right. The open tails beyond the two stable
points have the opposite sign on each side and so drop out. Gaps of 1 uV or less count as zero,
because the hold curves meet that closely at the corners of the plot. A butterfly without two lobes
is reported as not bistable, never as a number.

## Results at the seven corners
Chosen sizes (MPD 0.75/0.13, MPG 0.30/0.13, MPU 0.30/0.13).

| corner | VDD V | temp C | read SNM mV | read SNM / VDD % | hold SNM mV | write margin mV | write / VDD % | read current uA |
|---|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 275.6 | 23.0 | 467.7 | 328.2 | 27.4 | 88.66 |
| ss_hot | 1.08 | 125 | 249.6 | 23.1 | 422.6 | 273.8 | 25.4 | 47.01 |
| ss_cold | 1.08 | -40 | 279.8 | 25.9 | 473.5 | 243.5 | 22.5 | 48.93 |
| ff_hot | 1.32 | 125 | 242.1 | 18.3 | 442.6 | 392.7 | 29.8 | 122.70 |
| ff_cold | 1.32 | -40 | 292.5 | 22.2 | 501.7 | 374.2 | 28.3 | 147.23 |
| sf | 1.20 | 27 | 297.1 | 24.8 | 481.2 | 273.0 | 22.8 | 79.21 |
| fs | 1.20 | 27 | 253.7 | 21.1 | 449.5 | 379.8 | 31.7 | 97.93 |

Run: `build/venv/bin/python benches/study/bitcell/study.py` from the repository root. The run
folders are build/study/bitcell/grid/pd0.75x0.13_pg0.30x0.13_pu0.30x0.13/CORNER/ with one folder
each for read_snm, hold_snm, write and read_current.

The smallest read SNM relative to VDD is at ff_hot (18.3 %). The smallest write margin relative to
VDD is at ss_cold (22.5 %). The least read current is at ss_hot (47.01 uA). Without mismatch the
cell is symmetric, and at tt its two lobes came out equal (see the second method below).

## Candidate grid and choice
The grid is every pull-down width of 0.45, 0.60, 0.75 and 0.90 um, access length of 0.13, 0.15 and
0.18 um, and pull-up length of 0.13, 0.20 and 0.30 um. The pull-down length is 0.13 um and the access
and pull-up widths are 0.30 um throughout. The least read SNM and write margin are over the seven
corners, as fractions of each corner's VDD.

| MPD W | MPG L | MPU L | gate area um2 | least read SNM / VDD % | least write / VDD % | worst read current uA | rule | fits the height |
|---|---|---|---|---|---|---|---|---|
| 0.45 | 0.13 | 0.13 | 0.2730 | 15.4 | 25.4 | 38.96 | meets | yes |
| 0.45 | 0.13 | 0.20 | 0.3150 | 13.3 | 26.5 | 38.96 | meets | yes |
| 0.45 | 0.13 | 0.30 | 0.3750 | 11.6 | 27.9 | 38.96 | meets | yes |
| 0.45 | 0.15 | 0.13 | 0.2850 | 15.5 | 27.3 | 39.17 | meets | yes |
| 0.45 | 0.15 | 0.20 | 0.3270 | 13.4 | 28.4 | 39.17 | meets | yes |
| 0.45 | 0.15 | 0.30 | 0.3870 | 11.8 | 29.9 | 39.17 | meets | yes |
| 0.45 | 0.18 | 0.13 | 0.3030 | 16.0 | 28.9 | 39.00 | meets | yes |
| 0.45 | 0.18 | 0.20 | 0.3450 | 13.8 | 30.9 | 39.00 | meets | yes |
| 0.45 | 0.18 | 0.30 | 0.4050 | 12.2 | 32.4 | 39.00 | meets | yes |
| 0.60 | 0.13 | 0.13 | 0.3120 | 17.1 | 23.8 | 43.75 | meets | yes |
| 0.60 | 0.13 | 0.20 | 0.3540 | 15.0 | 25.1 | 43.75 | meets | yes |
| 0.60 | 0.13 | 0.30 | 0.4140 | 13.4 | 26.9 | 43.75 | meets | yes |
| 0.60 | 0.15 | 0.13 | 0.3240 | 17.3 | 25.4 | 43.78 | meets | yes |
| 0.60 | 0.15 | 0.20 | 0.3660 | 15.2 | 26.9 | 43.78 | meets | yes |
| 0.60 | 0.15 | 0.30 | 0.4260 | 13.6 | 28.7 | 43.78 | meets | yes |
| 0.60 | 0.18 | 0.13 | 0.3420 | 17.8 | 26.6 | 43.32 | meets | yes |
| 0.60 | 0.18 | 0.20 | 0.3840 | 15.7 | 29.2 | 43.32 | meets | yes |
| 0.60 | 0.18 | 0.30 | 0.4440 | 14.1 | 30.9 | 43.32 | meets | yes |
| 0.75 | 0.13 | 0.13 | 0.3510 | 18.3 | 22.5 | 47.01 | meets | yes |
| 0.75 | 0.13 | 0.20 | 0.3930 | 16.2 | 24.1 | 47.01 | meets | yes |
| 0.75 | 0.13 | 0.30 | 0.4530 | 14.6 | 25.9 | 47.01 | meets | yes |
| 0.75 | 0.15 | 0.13 | 0.3630 | 18.6 | 23.8 | 46.88 | meets | yes |
| 0.75 | 0.15 | 0.20 | 0.4050 | 16.5 | 25.8 | 46.88 | meets | yes |
| 0.75 | 0.15 | 0.30 | 0.4650 | 14.9 | 27.7 | 46.88 | meets | yes |
| 0.75 | 0.18 | 0.13 | 0.3810 | 19.1 | 24.9 | 46.18 | meets | yes |
| 0.75 | 0.18 | 0.20 | 0.4230 | 17.0 | 28.0 | 46.18 | meets | yes |
| 0.75 | 0.18 | 0.30 | 0.4830 | 15.4 | 29.9 | 46.18 | meets | yes |
| 0.90 | 0.13 | 0.13 | 0.3900 | 19.2 | 21.6 | 49.32 | meets | no |
| 0.90 | 0.13 | 0.20 | 0.4320 | 17.1 | 23.3 | 49.32 | meets | no |
| 0.90 | 0.13 | 0.30 | 0.4920 | 15.6 | 25.2 | 49.32 | meets | no |
| 0.90 | 0.15 | 0.13 | 0.4020 | 19.5 | 22.6 | 49.07 | meets | no |
| 0.90 | 0.15 | 0.20 | 0.4440 | 17.4 | 25.0 | 49.07 | meets | no |
| 0.90 | 0.15 | 0.30 | 0.5040 | 15.8 | 26.9 | 49.07 | meets | no |
| 0.90 | 0.18 | 0.13 | 0.4200 | 20.0 | 23.4 | 48.18 | meets | no |
| 0.90 | 0.18 | 0.20 | 0.4620 | 17.9 | 27.1 | 48.18 | meets | no |
| 0.90 | 0.18 | 0.30 | 0.5220 | 16.3 | 29.0 | 48.18 | meets | no |

Run: `build/venv/bin/python benches/study/bitcell/study.py`, run folders under
build/study/bitcell/grid/. The driver writes the same tables to build/study/bitcell/study.md.

All 36 candidates meet step 1 of the rule, so the grid was not widened. The nine candidates with
MPD 0.90 um do not fit the height. Among the rest the largest worst-corner read current is
47.01 uA (MPD 0.75 um, MPG L 0.13 um, any MPU L), and MPG L 0.15 um (46.88 uA) ties with it. Of
the tied candidates, MPG L 0.13 um with MPU L 0.13 um has the smallest gate area (0.351 um2).

MPD 0.90 um would give 4.9 % more read current at ss_hot (49.32 uA) for a cell 0.11 um taller
(2.45 um against 2.34 um; an ad hoc build of the generator with MPD 0.90 um, clean in the kit's
main and maximal decks, not kept). The taller cell also lengthens the bitline, whose extra
capacitance was not extracted. The grid's weakest read SNM is
11.6 % of VDD (MPD 0.45 um, MPG L 0.13 um, MPU L 0.30 um), the closest any candidate comes to the
10 % line.

## Second method at tt
The noise-source deck closes the cell and puts two equal sources in series with the inverter inputs.
For a stored 0 they lower the left inverter's input and raise the right one's, and for a stored 1 they
push the other way. Each sweep starts from the stored state and follows it point by point, so the
first point where Q and QB cross marks the flip. The margin is the last source value before it.

| method | lobe or stored state | read SNM mV |
|---|---|---|
| butterfly | Q = 0 lobe | 275.64 |
| butterfly | Q = 1 lobe | 275.64 |
| noise sources | stored Q = 0 | 275.40 |
| noise sources | stored Q = 1 | 275.40 |

The two methods differ by 0.24 mV. The allowed difference is the larger of 2 % of the butterfly
figure and 5 mV, which is 5.51 mV here. The noise-source figure is the last step that holds, and
the sweep steps by 0.3 mV, so the difference lies within one step.

Run: `build/venv/bin/python benches/study/bitcell/study.py`, run folders under
build/study/bitcell/check/tt/. The test
`build/venv/bin/python -m pytest -q tests/test_bitcell_study.py` repeats this comparison at tt in
build/study/bitcell/test/tt/ and got the same figures.

## Read SNM over mismatch at tt
The samples use the kit's own mismatch mechanism. The corner library's section mos_tt_mismatch
loads the mismatch model, in which each device instance draws offsets of threshold and mobility
(scaled by the inverse square root of its gate area) and of width and length with agauss.
`.option seed=N` fixes the draw, and seeds 1 to 40 were run. A sample is the read butterfly of one
deck, so the six devices of a sample belong to one cell. The draw follows the instance order in
butterfly.sp, and a reordered deck gives other samples.

| samples | seeds | mean mV | sigma mV | least mV | least at seed | mean of all lobes mV |
|---|---|---|---|---|---|---|
| 40 | 1 to 40 | 267.1 | 7.56 | 249.0 | 35 | 275.1 |

Each sample's SNM is its smaller lobe, which puts the mean below the nominal 275.6 mV. The mean of
all 80 lobes, smaller and larger, is 275.1 mV, close to nominal, as a zero-mean mismatch should give.
The per-seed lobes are in build/study/bitcell/study.md.

Run: `build/venv/bin/python benches/study/bitcell/study.py`, run folders under
build/study/bitcell/mismatch/tt/.

## Not run
- The study runs without parasitics. The extracted cell is used for the bitline load only.
- Mismatch was sampled at tt for the read SNM only. Write margin, read current and the other corners
  were not run over mismatch.
- The noise-source check was run at tt only.
- The read current is a DC figure with both bitlines held at vpre. Bitline discharge, read disturb
  in a transient, write time and cell leakage were not simulated.
- The grid was not widened, since every candidate met the margins. Pull-down widths above 0.90 um
  were not explored, and 0.90 um was left out for the cell's height.

## Running the study
You run the whole study from the repository root:

```
build/venv/bin/python benches/study/bitcell/study.py
```

It needs ngspice on PATH and the kit under PDK_ROOT (default /opt/pdk). It runs at most three ngspice
jobs at once, prints a line per grid point, per mismatch sample and for the check, and writes
build/study/bitcell/study.md. On this 8-core machine it took about 75 s of wall time. Each ngspice run
has its own folder with its deck.sp and ngspice.log. `--samples 0` leaves out the mismatch samples.

The driver stops with a non-zero exit and a message starting `study: FAILED` on a missing ngspice or
kit, a failed run, a missing or unparsed output line or data file, or a monostable mismatch sample.
It also fails when the two SNM methods disagree at tt beyond the tolerance, or when the grid's
choice differs from CHOSEN in the driver, which the test uses.

The tests take under two seconds:

```
build/venv/bin/python -m pytest -q tests/test_bitcell_study.py
```

They check the SNM function on ideal inverters with known squares (both lobe orders), the rule just
above and below 10 % of VDD, the height rule just past 0.79 um with the two candidates in both
orders, the tie rule, the failures on a missing ngspice and on missing or garbled
output, and the tt comparison of the two methods against ngspice.

## Layout
picketcells/cells/bitcell.py draws the cell from sizes.toml with `make gds`
(build/gds/pk_bitcell_6t.gds), and `make lef` writes its abstract. The cell is 4.0 um wide and
2.34 um tall at the chosen sizes. Every shape lies inside the boundary, and the cell tiles two
ways: side by side on the 4.0 um pitch, and mirrored about its north and south edges into a
column. Pins and edges are listed in "pk_sense_amp: the interface", section pk_bitcell_6t.

From the south edge up, the cell holds:
- the VSS rail, half of a Metal1 rail that the mirrored neighbour completes;
- the word line, a Metal2 line across the cell, with a poly contact under each access gate;
- the nmos row, one Activ piece on each side. The pull-down and access gates are vertical poly
  lines, and the row's contacts are, from the edge inward, VSS, the storage node and the bitline.
  The pull-down part of the Activ is 0.75 um tall and the access part 0.30 um, aligned at the top;
- the cross-coupling. Each inverter's gate widens into a poly pad with a contact between the two
  rows. QB reaches the west gate on a Metal2 track at the pad's height, and Q reaches the east gate
  on a second track one pitch higher, which drops to the east pad;
- the pmos row inside the NWell, which runs along the north edge and merges with the mirrored
  neighbour's. The pull-ups start 0.31 um from the west and east edges, inside the NWell, so their
  gates jog at the pad;
- the VDD rail, the other Metal1 half-rail.

A substrate tap sits in the middle of the nmos row and a well tap in the middle of the pmos row,
both strapped to their rails. BL and BLB are Metal3 lines at x 1.16 and 2.84 um over the full
height, and each drops to its access device through Via2, a Metal2 pad, Via1 and the contact.

The height follows from these rules:

| from the south edge | rule that sets it |
|---|---|
| word-line pad 0.38 um up | 0.22 um from the 0.32 um VSS rail (M1.e) |
| nmos row top 1.06 um | the word line's Metal2 0.21 um under the bitline's Metal2 pad (M2.b) |
| NWell 1.37 um | 0.31 um above the nmos Activ (NW.d) |
| pmos row 1.68 um | 0.31 um inside the NWell (NW.c) |
| north edge 2.34 um | the storage node's Metal1 0.22 um under the VDD rail (M1.e) |

The pull-down's gate needs a 0.18 um end cap under its Activ (Gat.c) and must stay clear of the
mirrored neighbour's, so a pull-down wider than 0.79 um lowers the nmos row's bottom and raises
the whole cell.

## Checks on the layout

| check | how | result |
|---|---|---|
| DRC | signoff, the kit's KLayout deck | no violation |
| LVS | signoff, Magic and netgen against netlist/pk_bitcell_6t.spice | 6 devices and 5 ports match |
| extraction | signoff, Magic R and C | 4.232 fF and 24 resistors of wiring |
| LEF | signoff | 5 pins, 4 by 2.34 um, no metal outside a PIN or OBS |
| tiling | tests/test_bitcell_layout.py: 2 columns by 4 rows, alternate rows mirrored, the kit's main deck with its recommended rules and the maximal deck | no violation |

The signoff rows come from `signoff run signoff/readpath.toml --only drawn -j 4`. The tiling test
also holds the pins and rails on their edges, the LEF's pins and directions, byte-identical
rebuilds and the refusals of bad sizes (a width under a contact, unequal twins, a missing or
garbled sizes file).

## Extraction and the bitline load
`make` extracts the cell with `signoff extract signoff/readpath.toml pk_bitcell_6t`, which writes
build/extracted/pk_bitcell_6t.spice after matching it against the schematic. The bitline load of
a 512-word column is computed from that netlist and from the GDS, as "Bitline load" describes.

| figure | value |
|---|---|
| access device, as extracted | w 0.3 um, l 0.13 um, BL-side diffusion 0.102 um2 and 1.28 um |
| BL wire and coupling per word, nominal | 0.6732 fF |
| BL resistance per word, nominal | 1.0298 ohm (Metal3, 0.2 um wide, 2.34 um long) |
| cbl_min, cbl_max | 416.1 fF (ff_cold), 507.3 fF (ss_hot) |
| rbl | 617.1 ohm (ss_hot) |

The figures come from `make load` (`python -m picketcells.load`). The access device's BL contact
is not shared with the mirrored neighbour, so every word carries a whole drain diffusion. About
two thirds of the wire's capacitance goes to the word line and the storage nodes under the
bitline.
