# Bitline load

Each bitline of a 512-word column of pk_bitcell_6t carries 512 access-device drains and 512 cell
heights of wire. The read bench places that load as a pi (C/2, R, C/2) with the sense slice pin at
the near end. You get its R and C from `python -m picketcells.load`, which reads them off the drawn
and extracted bitcell and writes benches/bitline_load.spice. The figures in this guide come from
the drawing of pk_bitcell_6t with access devices of 0.3 um by 0.13 um, a cell height of 2.34 um and
the precharge at VDD. When the sizing changes, you rebuild the cell and run the command again,
and no code needs to change.

## Building the load
You build the load with:

    make build/extracted/pk_bitcell_6t.spice
    make load
    make views

The first line draws and extracts the cell (build/gds/pk_bitcell_6t.gds and
build/extracted/pk_bitcell_6t.spice). `make load` writes build/views/bitline_load.spice, and
`make views` copies it to benches/bitline_load.spice, which every bench includes. The command
takes about 4 s. It writes nothing when an input is missing, unreadable or out of range, and it
says why.

| option | default | what is read |
|---|---|---|
| --sizes | sizes.toml | vpre_below_vdd_v only (0.05 V when absent, which the file then says) |
| --extracted | build/extracted/pk_bitcell_6t.spice | access device, wire capacitance |
| --gds | build/gds/pk_bitcell_6t.gds | cell height (prBoundary), BL Metal3 pin width |
| --out | benches/bitline_load.spice | the generated file |
| --build | build/load | one run folder per ngspice or Magic run |

## What is read from the drawing
The figures of this section and the next three come from `build/venv/bin/python -m
picketcells.load --sizes build/views/sizes.toml --out build/views/bitline_load.spice`, the recipe of
`make load`, on the cell that `make build/extracted/pk_bitcell_6t.spice` built.

The access device is the one transistor of the extracted netlist whose gate is on WL and whose
drain or source is on BL (or on a piece of either net that the R extraction split off). Its w, l,
diffusion areas and perimeters and its pre_layout flag are taken as extracted. The command refuses
a netlist with no access device or more than one, and a w under 0.15 um or an l under 0.13 um.

| figure | value | from |
|---|---|---|
| access device | sg13_lv_nmos, w 0.3 um, l 0.13 um, pre_layout 0 | extracted netlist |
| BL-side diffusion | 0.102 um2, 1.28 um | extracted ad, pd |
| storage-side diffusion | 0.1087 um2, 1.13 um | extracted as, ps |
| cell height | 2.34 um | prBoundary in the GDS |
| BL width | 0.2 um, Metal3 | BL pin in the GDS |
| wire per word, nominal | 0.6732 fF | ten extracted capacitors from BL to other nets |

The wire figure is the sum of every extracted capacitor between a BL piece and another net.
Summed per net from the same extracted netlist, BL couples to WL (0.2205 fF), qb (0.1449 fF),
VSS and the substrate (0.1380 fF), BLB (0.0742 fF), q (0.0650 fF) and VDD (0.0305 fF).

The drain is kept at pre_layout = 0, as extracted. The kit then models a shorter gate overlap,
because the extraction holds the rest as wire. A run of the command before it passed the flag on
gave 0.2588 fF at tt with the kit's default of 1, 14 % above the 0.2279 fF below.

## Drain capacitance
The access device is simulated alone at each corner, gate at 0 V, drain at vpre, source (the
stored 0) and bulk at 0 V. The drain capacitance is found two ways, which must agree within 5 %:

- op: the PSP operating-point values cdd + cgdol + cjd.
- ac: Im(I) / (2 pi f V) for 1 mV at 1 MHz on the drain.

| corner | models | vdd V | temp C | vpre V | cd op fF | cd ac fF | difference % |
|---|---|---|---|---|---|---|---|
| tt | mos_tt | 1.20 | 27 | 1.200 | 0.2279 | 0.2279 | 0.000 |
| ss_hot | mos_ss | 1.08 | 125 | 1.080 | 0.2409 | 0.2409 | 0.000 |
| ss_cold | mos_ss | 1.08 | -40 | 1.080 | 0.2365 | 0.2365 | 0.000 |
| ff_hot | mos_ff | 1.32 | 125 | 1.320 | 0.2202 | 0.2202 | 0.001 |
| ff_cold | mos_ff | 1.32 | -40 | 1.320 | 0.2169 | 0.2169 | 0.000 |
| sf | mos_sf | 1.20 | 27 | 1.200 | 0.2311 | 0.2311 | 0.000 |
| fs | mos_fs | 1.20 | 27 | 1.200 | 0.2247 | 0.2247 | 0.000 |

## Wire resistance and wiring corners
A single extracted cell holds no resistance along the bitline. Magic keeps only the path from the
pin label to the access drain (about 35 ohm through the contact and vias), and the Metal3 beyond
it is a dead end with no resistor. The command therefore builds a stack of three cells from the
GDS with the middle one mirrored about the horizontal axis, as in a column. It keeps one BL label
at the bottom of the stack and names the word lines WL0 to WL2. Magic extracts the stack at each
wiring style in two passes, C alone as signoff's extraction does, then R with extresist.

The resistance between two access drains of the stack includes both drains' 35 ohm legs. The
command cancels them with the three drain pairs, R(line) = 2 R(d1,d3) - R(d1,d2) - R(d2,d3),
which leaves the Metal3 of two cell heights between the first and third drains. Half of R(line)
is the R per word. The hand figure
is the sheet resistance of the style times 2.34 um / 0.2 um.

| wiring | Magic style | C stack fF | C per word fF | R d1 to d3 ohm | R line ohm | R per word ohm | hand ohm |
|---|---|---|---|---|---|---|---|
| nominal | ngspice() | 2.0011 | 0.6670 | 72.206 | 2.0597 | 1.0298 | 1.0296 |
| wcs | ngspice(hrhc) | 2.2292 | 0.7431 | 126.582 | 2.4107 | 1.2054 | 1.2051 |
| bcs | ngspice(lrlc) | 1.7709 | 0.5903 | 37.830 | 1.7087 | 0.8544 | 0.8541 |

The sheet resistances are the kit's Magic extraction rules for Metal3, 88, 103 and 73 mohm per
square. The command checks that the rules still hold those lines. The kit gives no temperature
coefficient for Metal3, so R is not scaled with temperature.

The nominal stack gives 0.6670 fF per word, 0.9 % under the single cell's 0.6732 fF. The command
fails when the two differ by more than 10 %, because the corner wire is scaled by the stack. A
corner's wire per word is the nominal 0.6732 fF times C stack(style) / C stack(nominal).

## Result
cbl = 512 x (cd op + wire per word) and rbl = 512 x R per word. Signoff simulates every corner on
its one nominal extraction, so the file also gives each corner with the nominal wire, which the
bitline bench is compared with.

| corner | wiring | wire nominal fF | wire at corner fF | cbl fF | rbl ohm | cbl, nominal wire fF | rbl, nominal ohm |
|---|---|---|---|---|---|---|---|
| tt | nominal | 0.6732 | 0.6732 | 461.34 | 527.3 | 461.34 | 527.3 |
| ss_hot | wcs | 0.6732 | 0.7499 | 507.28 | 617.1 | 467.98 | 527.3 |
| ss_cold | wcs | 0.6732 | 0.7499 | 505.04 | 617.1 | 465.75 | 527.3 |
| ff_hot | bcs | 0.6732 | 0.5957 | 417.78 | 437.4 | 457.41 | 527.3 |
| ff_cold | bcs | 0.6732 | 0.5957 | 416.07 | 437.4 | 455.70 | 527.3 |
| sf | nominal | 0.6732 | 0.6732 | 463.00 | 527.3 | 463.00 | 527.3 |
| fs | nominal | 0.6732 | 0.6732 | 459.69 | 527.3 | 459.69 | 527.3 |

The generated file passes on the least C, the most C and the most R of the seven corners, more R
being worse for both kick and swing. It also passes on the precharge step and the drawn geometry.

| parameter | drawn load | assumed load (earlier) | corner |
|---|---|---|---|
| rbl | 617.1 ohm | 421.9 ohm | ss_hot |
| cbl_min | 416.1 fF | 258.7 fF | ff_cold (for kickback) |
| cbl_max | 507.3 fF | 302.6 fF | ss_hot (for swing) |
| vpre_below_vdd | 0 V | 0 V | every |
| bitcell_height | 2.34e-06 m | none | every |
| bitline_width | 2e-07 m | none | every |

## Against the assumed load
Before the cell was drawn, the load came from an assumed access device with half a shared drain
(0.057 um2, 0.68 um) and a Metal2 bitline 0.3 um wide and 2.4 um long per word, between supply
rails 0.7 um away. Those figures were made by the earlier `python -m picketcells.load` and stood in
benches/bitline_load.spice before the drawn cell.

| corner | cd fF, assumed | cd fF, drawn | wire fF, assumed | wire fF, drawn | cbl fF, assumed | cbl fF, drawn | rbl ohm, assumed | rbl ohm, drawn |
|---|---|---|---|---|---|---|---|---|
| tt | 0.2145 | 0.2279 | 0.3332 | 0.6732 | 280.42 | 461.34 | 360.4 | 527.3 |
| ss_hot | 0.2212 | 0.2409 | 0.3697 | 0.7499 | 302.55 | 507.28 | 421.9 | 617.1 |
| ss_cold | 0.2196 | 0.2365 | 0.3697 | 0.7499 | 301.75 | 505.04 | 421.9 | 617.1 |
| ff_hot | 0.2099 | 0.2202 | 0.2967 | 0.5957 | 259.39 | 417.78 | 299.0 | 437.4 |
| ff_cold | 0.2085 | 0.2169 | 0.2967 | 0.5957 | 258.66 | 416.07 | 299.0 | 437.4 |
| sf | 0.2156 | 0.2311 | 0.3332 | 0.6732 | 281.00 | 463.00 | 360.4 | 527.3 |
| fs | 0.2134 | 0.2247 | 0.3332 | 0.6732 | 279.85 | 459.69 | 360.4 | 527.3 |

The wire doubled. The drawn BL is Metal3 over the whole cell, and about two thirds of its
capacitance goes to the word line and the storage nodes, which the Metal2 estimate left out. The
drawn cell does not share its BL contact with its mirrored neighbour, so each word carries a whole
drain diffusion. The shorter modelled overlap at pre_layout = 0 takes back most of that. R grew by the squares of
the narrower, slightly shorter line (11.7 against 8 per word).

## Bitline bench
benches/bitline.sp is the specification's bitline bench (the specification's bench list, entry
bitline). It instantiates the extracted pk_bitcell_6t and holds WL at 0 V, BLB at vpre and BL at
vpre with 1 mV of AC at 1 MHz. A .nodeset steers the cell to a stored 0 on the BL side, and the
bench prints nothing unless q is under 10 % and qb over 90 % of VDD after the operating point.

| figure | meaning |
|---|---|
| c_ff | 512 x Im(I) / (2 pi f V) on BL, in fF |
| r_ohm | 512 x 0.088 ohm per square x bitcell_height / bitline_width, in ohm |

r_ohm is computed, not simulated, because the extracted cell has no resistance along the
bitline. Its sheet resistance is the Metal3 RPSQ of the kit's typical ITF, which the deck quotes.

`build/venv/bin/python -m pytest tests/test_bitline_bench.py` generates the load into
build/bitline_bench/benches/, copies the deck beside it and runs `signoff sim` at all seven corners
on a copy of the signoff configuration whose bitline bench points at that deck. It holds each
figure within 5 % of the load file's nominal-wire figures. The whole sign-off run
(`signoff run signoff/readpath.toml -j 6`) prints the same figures in the stretch rows bitline_c
(455.7 to 467.98 fF) and bitline_r (527.16 ohm at every corner).

| corner | c_ff | cbl, nominal wire fF | difference % | r_ohm | rbl, nominal ohm | difference % |
|---|---|---|---|---|---|---|
| tt | 461.34 | 461.34 | 0.000 | 527.16 | 527.3 | -0.027 |
| ss_hot | 467.98 | 467.98 | 0.001 | 527.16 | 527.3 | -0.027 |
| ss_cold | 465.75 | 465.75 | -0.001 | 527.16 | 527.3 | -0.027 |
| ff_hot | 457.41 | 457.41 | 0.001 | 527.16 | 527.3 | -0.027 |
| ff_cold | 455.70 | 455.70 | 0.000 | 527.16 | 527.3 | -0.027 |
| sf | 463.00 | 463.00 | -0.001 | 527.16 | 527.3 | -0.027 |
| fs | 459.69 | 459.69 | -0.001 | 527.16 | 527.3 | -0.027 |

All seven corners hold. The bench's c_ff agrees with the load to within 0.001 % because both use
the same extracted device and wire. While the command still simulated the drain at the kit's
default pre_layout = 1, the bench read 3.3 % under the load at tt (461.34 fF against 477.14 fF),
which is how that setting was found.

## Pi against a ladder
benches/study/pi_vs_ladder.sp holds the pi of the read bench against a 32-section RC ladder of the
same load (rbl and cbl_min from benches/bitline_load.spice), and `python -m pytest
tests/test_pi_ladder.py` runs it (figures in build/pi_ladder/figures.txt). A 20 uA cell current
pulls the far end from t = 0, and 3 fC leave the pin in 20 ps at 1.2 ns. The stated tolerances are
10 % on the peak near-end kick and 5 % on the time to 50 mV.

| load | rbl ohm | cbl_min fF | kick pi mV | kick 4 sections mV | kick 32 sections mV | 50 mV pi ps | 50 mV 32 sections ps |
|---|---|---|---|---|---|---|---|
| assumed (VDD - 50 mV precharge) | 421.9 | 259.4 | 19.53 | 29.22 | 29.77 | 680.9 | 671.7 |
| drawn | 617.1 | 416.1 | 13.32 | 26.93 | 28.40 | 1109 | 1088 |

On the drawn load the 50 mV time holds (1.9 %), and the pi reads the kick 53 % low, so
test_pi_kick_holds stays a listed miss (an expected failure). The 4-section ladder holds the
32-section one within 5.2 %. A 20 ps kick sees only the near part of a line whose rbl x cbl_min
is now 257 ps, and the pi hides how little of its C/2 at the pin is reachable in that time. The
project's stretch rows kickback_bl_ladder and kickback_blb_ladder print the kick with the
4-section ladder ("pk_sense_amp after extraction: closing the delay", section Step 3).

## Not run
- A stack longer than three cells, and any check of Magic's extresist beyond the hand figure.
- The load over mismatch: the access device's drain is taken at each corner without mismatch.
- A column with its neighbours' bitlines beside it. The extracted cell sees its own BLB only,
  and the next column's BLB is 2.32 um from BL.
