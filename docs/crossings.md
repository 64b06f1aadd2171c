# Corner crossings

The seven corners of the specification pair slow transistors with worst-case passives at 1.08 V
and fast transistors with best-case passives at 1.32 V. A block that passes them can still fail
where the ranges cross, for example fast and hot at low supply, where the bitcell's read is least
stable. Before a block's corners count as closed, its shortest bench therefore runs once at every
crossing, nominal and outside CI. This page lists the crossings, tells you how to run them, and
holds one table per block. Each later block adds its own section here.

## The crossings
The crossings are defined once, in signoff/crossings.toml. That configuration includes
signoff/readpath.toml, so every cell, bench and row of the sign-off is available at them, and it
only adds corners. No crossing runs in CI, where tests only read the file.

| corner | transistors | VDD V | temp C | passives | crossing |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -40 | wcs | slow and cold at high supply |
| ff_hot_lv | ff | 1.08 | 125 | bcs | fast and hot at low supply |
| sf_cold_lv | sf | 1.08 | -40 | typical | skewed, cold, low supply |
| sf_hot_lv | sf | 1.08 | 125 | typical | skewed, hot, low supply |
| fs_cold_lv | fs | 1.08 | -40 | typical | skewed, cold, low supply |
| fs_hot_lv | fs | 1.08 | 125 | typical | skewed, hot, low supply |
| ss_cold_bcs | ss | 1.08 | -40 | bcs | slow transistors, best-case passives |
| ss_hot_bcs | ss | 1.08 | 125 | bcs | slow transistors, best-case passives |
| ff_cold_wcs | ff | 1.32 | -40 | wcs | fast transistors, worst-case passives |
| ff_hot_wcs | ff | 1.32 | 125 | wcs | fast transistors, worst-case passives |

A supply crossing of a locked corner can also be run by hand with `--at vdd=...` on that corner.

## Running the crossings
You run every crossing of the built blocks with:

    make
    make -k crossings

`make crossings` runs one command for each block. Each prints its progress, writes its table to
build/crossings/, and exits 1 when a case misses a limit or the design's own rule. With `-k`, make
goes on to the other blocks after a miss. The run below took 3 minutes 43 seconds on six cores
(`taskset -c 2-7 make -k crossings`, commit 37f5759).

| target | command | block | table |
|---|---|---|---|
| crossings-amp | `python -m picketcells.crossings amp` | pk_sense_amp: read and back-to-back benches at every crossing and at the locked ss and ff corners at their own wiring, offset at the crossing of least margin, read over mismatch at the locked corner of least margin | build/crossings/pk_sense_amp.md |
| crossings-bitline | `python -m picketcells.crossings bitline` | pk_bitcell_6t: the bitline bench at the four crossings of passives against transistors | build/crossings/bitline.md |
| crossings-bitcell | `python benches/study/bitcell/study.py --crossings` | pk_bitcell_6t: read SNM, hold SNM, write margin and read current | build/crossings/pk_bitcell_6t.md |
| crossings-load | `python -m picketcells.load --crossings signoff/crossings.toml` | the bitline load at each crossing's transistors and wiring, held against the load file | build/crossings/bitline_load.md |
| crossings-detector | `python -m picketcells.crossings detector` | pk_fault_detector: the detector bench at every crossing and locked corner, on signoff's extraction and at the corner's own wiring | build/crossings/pk_fault_detector.md |

Every figure on this page comes from that run at commit 37f5759, except the pk_sense_amp section,
which was run again for the relaid amplifier, and the pk_fault_detector section, which was added
later. Those sections name their own runs.

## Passives and wiring
A corner's res and cap select the kit's resistor and capacitor model sections. These act on the
kit's resistor and MIM devices only, and no cell holds one. Signoff also simulates every
corner on its one nominal extraction. At a crossing that differs from a locked corner only in its
passives, signoff's own figures therefore repeat that corner's to the last digit (ss_hot_bcs and
ss_hot both read 219.70 ps, for example).

The passives that these cells really have are their wires, so the amplifier and the fault
detector also run with their wires at each corner's style: wcs is Magic's ngspice(hrhc) style and
bcs its ngspice(lrlc) style. Signoff builds its netlist from two Magic passes on its flattened
layout, C from a pass without resistance and R from a resistance pass. `python -m
picketcells.crossings amp` (and `detector`) runs the same two passes again in each style and then
moves every wire element of signoff's netlist:

- A wire capacitor moves by the ratio of its net pair's capacitance in the style to the nominal
  one, because signoff spreads each pair's capacitance over the pieces of the two nets.
- A wire resistor moves by the ratio of its own value in the style to the nominal one. Signoff
  keeps only some nodes of Magic's resistor network and eliminates the rest (a star of three
  resistors becomes the triangle between its ends), so both passes are first reduced onto the
  nodes that signoff kept.

The edit requires every reduced nominal resistor to equal signoff's own value within 1e-4, and
every net pair's capacitors to add up to the nominal pass within 1e-3, so a piece mapped to the
wrong node fails. Each run then repeats one of signoff's decks through the nominal pass and
requires signoff's delay and kick to 1 ppm. Crossings with typical passives keep signoff's own
figures.

Magic numbers the terminal pieces of a net (a_337_6430.t12) differently from one run to the next,
even on the same layout. Each style's resistor network is therefore renamed first: a terminal
piece takes the name of the same terminal of the same device in the nominal pass, and the
renamed network must join exactly the pieces that the nominal one joins. Where a port is labelled
at both ends of its track (BL and BLB of pk_fault_detector), the label that names the net in the
nominal pass is used. The amplifier's wires move as follows (`make crossings-amp` at commit
6a6435a):

| wiring | C of the cell | C of a net pair, least | C of a net pair, most | R of the cell |
|---|---|---|---|---|
| wcs | 1.1083 | 1.0685 | 1.1878 | 1.6309 |
| bcs | 0.8779 | 0.0000 | 0.9247 | 0.5712 |

The bcs pass drops one net pair of about 1 aF, hence the least ratio of 0.

The resistance moves far more than the capacitance, because the kit's styles move contacts and
vias most (a Via1 is 2.2 times its nominal resistance at wcs and 0.56 times at bcs, Metal2 1.17
and 0.83 times). tests/test_crossings.py holds the C ratios against the three-cell bitcell stack of
the bitline load, a second extraction in the same styles (0.885 and 1.114), within 5 %. It holds
the R ratios between the least and the most ratio of the kit's resistance rules for each style.

The bitline load needs no such edit, because picketcells.load already extracts the bitcell stack
in each style. It simulates the access drain at the crossing's transistors, temperature and
precharge level, and adds the wire of the crossing's style.

## pk_sense_amp
The read bench (both polarities) and the back-to-back bench ran once, nominal, at every crossing
on the extracted amplifier, and again at the four locked ss and ff corners at their own wiring.
The margin of a figure is its distance to the bound as a share of the bound: delay against
250 ps, each kick against 15 mV, the outputs at the read time against the 10 % and 90 % of VDD
bounds (as a share of 10 % of VDD), and the losing output's peak against 50 % of VDD. A corner's
least margin is the least over its figures and both polarities. The tables of this section come
from `taskset -c 3-7 make crossings-amp` at commit 6a6435a (7 minutes 45 seconds on five cores),
on the amplifier as relaid for the slow corner at its own wiring (see below).

| corner | kind | VDD V | temp C | wiring | delay ps, nominal wiring | delay ps | kick BL mV | kick BLB mV | read ok | back-to-back ok | least margin % | least at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | crossing | 1.32 | -40 | wcs | 127.69 | 138.15 | 6.303 | 6.168 | 1 | 1 | 44.7 | delay |
| ff_hot_lv | crossing | 1.08 | 125 | bcs | 154.41 | 146.75 | 4.988 | 4.967 | 1 | 1 | 41.3 | delay |
| sf_cold_lv | crossing | 1.08 | -40 | nom | 159.88 | 159.88 | 5.185 | 5.070 | 1 | 1 | 36.0 | delay |
| sf_hot_lv | crossing | 1.08 | 125 | nom | 180.19 | 180.19 | 4.625 | 4.494 | 1 | 1 | 27.9 | delay |
| fs_cold_lv | crossing | 1.08 | -40 | nom | 162.15 | 162.15 | 6.317 | 6.199 | 1 | 1 | 35.1 | delay |
| fs_hot_lv | crossing | 1.08 | 125 | nom | 183.96 | 183.96 | 5.013 | 5.057 | 1 | 1 | 26.4 | delay |
| ss_cold_bcs | crossing | 1.08 | -40 | bcs | 195.00 | 184.51 | 5.835 | 5.725 | 1 | 1 | 26.2 | delay |
| ss_hot_bcs | crossing | 1.08 | 125 | bcs | 219.70 | 209.10 | 4.565 | 4.610 | 1 | 1 | 16.4 | delay |
| ff_cold_wcs | crossing | 1.32 | -40 | wcs | 95.36 | 104.20 | 6.307 | 6.149 | 1 | 1 | 35.9 | losing output |
| ff_hot_wcs | crossing | 1.32 | 125 | wcs | 125.60 | 135.50 | 6.348 | 6.095 | 1 | 1 | 45.8 | delay |
| ss_hot | locked | 1.08 | 125 | wcs | 219.70 | 233.42 | 4.803 | 4.617 | 1 | 1 | 6.6 | delay |
| ss_cold | locked | 1.08 | -40 | wcs | 195.00 | 209.36 | 5.944 | 5.808 | 1 | 1 | 16.3 | delay |
| ff_hot | locked | 1.32 | 125 | bcs | 125.60 | 118.72 | 6.739 | 6.657 | 1 | 1 | 52.5 | delay |
| ff_cold | locked | 1.32 | -40 | bcs | 95.36 | 89.80 | 6.444 | 6.464 | 1 | 1 | 45.2 | losing output |

Every crossing reads correctly in both polarities and after a read of opposite data, with the
delay and both kicks inside their limits. The slowest crossing is ss_hot_bcs at 209.10 ps. The
kick stays under 6.8 mV everywhere, within the 10 mV share of the amplifier. On signoff's
nominal extraction the stretch rows with the 4-section ladder read 7.01 to 15.06 mV (`signoff run`
on the working tree of commit 6a6435a). The ladder runs were not repeated with the wires at the
corner styles.

The offset bench then ran over the 40 fixed samples at the crossing of least margin, ss_hot_bcs:

| offset at | wiring | samples | sigma mV, nominal wiring | sigma mV | limit mV | largest abs vos mV |
|---|---|---|---|---|---|---|
| ss_hot_bcs | bcs | 40 | 7.66 | 7.62 | 12 | 15.50 |

### The locked slow corner at its own wiring
The tightest case is no crossing but the locked ss_hot corner with its wires at wcs, which signoff
never simulates. The amplifier of step 3 read 246.04 ps there nominally, and 14 of the 80
fixed-sample reads took longer than 250 ps (slowest 257.44 ps), against 236.97 ps on signoff's
nominal extraction (`make -k crossings` at commit 37f5759). The relaid amplifier of commit 6a6435a
meets both the delay row and the repair's aim of at most 235 ps without mismatch:

| read over mismatch at | wiring | runs | not ok | delay ps, nominal wiring | delay ps | delay ps, no mismatch | limit ps | kick mV |
|---|---|---|---|---|---|---|---|---|
| ss_hot | wcs | 80 | 0 | 232.31 | 246.59 | 233.42 | 250 | 4.967 |

tests/test_crossings.py::test_delay_over_mismatch_at_the_slow_corner_with_its_own_wiring runs the
same 80 reads and the two reads without mismatch in CI. It fails when a read is wrong, when one
of the 80 takes longer than 250 ps, or when a read without mismatch takes longer than 235 ps.

Most of the old wiring's cost sat in single Via1 and Via2 cuts. The kit's Magic rules give a cut
9 ohm at the nominal style and 20 ohm at wcs, so the few cuts between the tail switch and the VSS
pin, and along the tail net, weighed more than all their metal. The relaid cell ("Layout of
pk_sense_amp") mends this at the cause:

- The tail switch's sources reach the VSS rail on four columns instead of one. sn's and snb's
  columns (3.68 and 4.32 um) are free below the input pair, so they carry VSS there.
- The tail switch's row holds two VSS tracks, so each source strip has two Via1 cuts.
- Each Via2 of tail, VSS, VDD and SE gets a second cut along its column where the neighbouring
  tracks leave room. Every tail track has two.
- The output inverters sit under the north edge, so DOUT and DOUTB run 5.0 and 5.6 um to their
  pins instead of 13.7 and 14.7 um (the generator at commit 7eec913).
- VDD and VSS tracks lie between the gate tracks of sn and snb and the other tracks of the output
  and precharge rows, and sn's and snb's columns span the same height, so that the read is not
  skewed towards one polarity.

The probes below show where the time goes now. They come from
`build/venv/bin/python benches/study/wiring.py` at commit 6a6435a, which edits the wcs netlist of
ss_hot at dir -1 (233.42 ps), after the crossings run above. The step-3 amplifier's figures are
those of the same probe at commit 37f5759.

| wires at wcs, but | delay ps | change ps | change ps, step 3 |
|---|---|---|---|
| every resistor at nominal | 226.80 | -6.62 | -11.93 |
| every capacitor at nominal | 226.14 | -7.28 | -8.40 |
| the resistors of tail at nominal | 230.89 | -2.53 | -3.49 |
| the resistors of VSS at nominal | 232.00 | -1.42 | -5.52 |
| the resistors of VDD at nominal | 232.20 | -1.22 | -1.32 |
| the resistors of SE at nominal | 232.67 | -0.75 | -0.72 |
| the resistors of snb at nominal | 232.81 | -0.61 | -0.63 |

The wcs style's extra resistance now costs 6.62 ps against 11.93 ps before, and the VSS path's
share of it fell from 5.52 to 1.42 ps. The tail net keeps the largest share. Its only column is the
one at 0.32 um, behind the VDD shield, because a tail column beside BL and BLB put about 4 mV of
kick on them (docs/postlayout.md).

### The losing output
A faster amplifier also lets the output on the side that must stay low rise further while both
latch nodes dip, before the latch has decided. With the relaid wiring and the step-3 output
stage, the losing output of the worst samples over 40 at ff_cold and fs passed half VDD, so
read_50mv failed in 3 of 560 runs (a `signoff run` on a working tree before commit 6a6435a).
The output pull-downs MON_1 and MON_2 were therefore widened from 1.0 um to 1.6 um in two fingers,
which lowers the output inverters' switching point. `build/venv/bin/python benches/study/outputs.py`
at commit 6a6435a shows the trade on signoff's extraction, with the pull-downs resized in the
netlist and their drawn drains and wiring kept. It reads the losing output of nominal reads with
the differential lowered from 50 mV to 25 mV, which stands in for a mismatch sample whose offset
works against the read, and the delay at ss_hot with the wires at wcs:

| MON um | losing output / VDD at 25 mV, worst of ff_cold and fs | at | at 50 mV | ss_hot delay ps at wcs wiring, slower direction |
|---|---|---|---|---|
| 1 | 0.558 | fs dir +1 | 0.335 | 228.87 |
| 1.3 | 0.541 | fs dir +1 | 0.319 | 231.12 |
| 1.6 | 0.525 | fs dir +1 | 0.305 | 233.42 |
| 1.9 | 0.510 | fs dir +1 | 0.293 | 235.75 |

The script as of commit 5d396db, which reads the drawn pull-downs from sizes.toml and computes as
before, gives this on a checkout of commit 7eec913, the step-3 amplifier with its 1.0 um
pull-downs in one finger:

| MON um | losing output / VDD at 25 mV, worst of ff_cold and fs | at | at 50 mV | ss_hot delay ps at wcs wiring, slower direction |
|---|---|---|---|---|
| 1 | 0.514 | fs dir -1 | 0.308 | 246.04 |
| 1.3 | 0.495 | fs dir -1 | 0.292 | 248.42 |
| 1.6 | 0.478 | fs dir -1 | 0.278 | 250.87 |
| 1.9 | 0.462 | fs dir -1 | 0.264 | 253.38 |

At the same losing output the relaid wiring is about 11 ps faster at the slow corner, but part of
that gain goes into the pull-downs. The relaid amplifier at 1.6 um reads 0.525 x VDD at 25 mV,
0.011 x VDD above the step-3 amplifier, so a mismatch sample that works against the read keeps
slightly less margin against read_50mv than before. A larger pull-down would close that gap but
would cross the 235 ps aim (0.510 at 235.75 ps for 1.9 um).

Each 0.3 um of pull-down buys about 0.016 x VDD at 25 mV for about 2.3 ps at the slow corner. At
1.6 um the slow corner keeps 1.6 ps under the 235 ps aim and 3.41 ps under the delay row over the
80 samples. Over the fixed samples of signoff's read_50mv row the losing output peaks at
0.394 x VDD (fs, dir +1, sample 39, in the CI run at commit 5d396db), against 0.44 x VDD for the
step-3 amplifier.

## pk_bitcell_6t
The study decks ran the chosen sizing (MPD 0.75/0.13, MPG 0.30/0.13, MPU 0.30/0.13 um) on the
schematic study cell at every crossing and locked corner. The design's rule asks for a read SNM
and a write margin of at least 10 % of the corner's VDD. The study cell holds no wires, so the
four crossings of passives against transistors repeat their locked corners.

| corner | kind | VDD V | temp C | read SNM mV | read SNM / VDD % | hold SNM mV | write margin mV | write / VDD % | read current uA | rule |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | crossing | 1.32 | -40 | 333.9 | 25.3 | 546.7 | 341.2 | 25.8 | 99.89 | meets |
| ff_hot_lv | crossing | 1.08 | 125 | 211.4 | 19.6 | 379.5 | 299.7 | 27.7 | 73.57 | meets |
| sf_cold_lv | crossing | 1.08 | -40 | 284.3 | 26.3 | 463.0 | 211.1 | 19.5 | 55.46 | meets |
| sf_hot_lv | crossing | 1.08 | 125 | 252.3 | 23.4 | 412.7 | 233.8 | 21.6 | 53.07 | meets |
| fs_cold_lv | crossing | 1.08 | -40 | 248.4 | 23.0 | 434.4 | 310.5 | 28.7 | 71.15 | meets |
| fs_hot_lv | crossing | 1.08 | 125 | 206.1 | 19.1 | 381.7 | 344.0 | 31.9 | 66.44 | meets |
| ss_cold_bcs | crossing | 1.08 | -40 | 279.8 | 25.9 | 473.5 | 243.5 | 22.5 | 48.93 | meets |
| ss_hot_bcs | crossing | 1.08 | 125 | 249.6 | 23.1 | 422.6 | 273.8 | 25.4 | 47.01 | meets |
| ff_cold_wcs | crossing | 1.32 | -40 | 292.5 | 22.2 | 501.7 | 374.2 | 28.3 | 147.23 | meets |
| ff_hot_wcs | crossing | 1.32 | 125 | 242.1 | 18.3 | 442.6 | 392.7 | 29.8 | 122.70 | meets |

| figure | least over the crossings | least over the locked corners |
|---|---|---|
| read SNM / VDD % | 18.3 at ff_hot_wcs | 18.3 at ff_hot |
| write margin / VDD % | 19.5 at sf_cold_lv | 22.5 at ss_cold |
| read current uA | 47.01 at ss_hot_bcs | 47.01 at ss_hot |

Every crossing meets the rule. Fast and hot at low supply (ff_hot_lv) reads 19.6 % of VDD, above
the 18.3 % of the locked ff_hot. The write margin is the one figure that a crossing moves below the locked corners:
slow NMOS with fast PMOS, cold and at low supply (sf_cold_lv) leaves 19.5 % of VDD, where the
locked corners leave at least 22.5 %.

### Bitline load
The bitline bench ran through signoff at the four crossings of passives against transistors. It
reads the drain at the crossing's transistors plus the nominal wire, as signoff's one extraction
gives it, and matches the load file's nominal-wire figure of the same transistor corner.

| corner | VDD V | temp C | passives | c_ff | r_ohm |
|---|---|---|---|---|---|
| ss_cold_bcs | 1.08 | -40 | bcs | 465.75 | 527.16 |
| ss_hot_bcs | 1.08 | 125 | bcs | 467.98 | 527.16 |
| ff_cold_wcs | 1.32 | -40 | wcs | 455.70 | 527.16 |
| ff_hot_wcs | 1.32 | 125 | wcs | 457.41 | 527.16 |

The load at each crossing's own wiring comes from picketcells.load. Every bench takes the least C
of the locked corners for the kick (cbl_min 416.1 fF), the most C for swing (cbl_max 507.3 fF) and
the most R (rbl 617.1 ohm), so a crossing outside those bounds would make the benches optimistic.

| corner | wiring | vpre V | drain cd fF | wire per word fF | cbl fF | rbl ohm | inside the bounds |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | wcs | 1.320 | 0.2296 | 0.7499 | 501.48 | 617.1 | yes |
| ff_hot_lv | bcs | 1.080 | 0.2274 | 0.5957 | 421.47 | 437.4 | yes |
| sf_cold_lv | nom | 1.080 | 0.2333 | 0.6732 | 464.10 | 527.3 | yes |
| sf_hot_lv | nom | 1.080 | 0.2375 | 0.6732 | 466.25 | 527.3 | yes |
| fs_cold_lv | nom | 1.080 | 0.2269 | 0.6732 | 460.82 | 527.3 | yes |
| fs_hot_lv | nom | 1.080 | 0.2308 | 0.6732 | 462.81 | 527.3 | yes |
| ss_cold_bcs | bcs | 1.080 | 0.2365 | 0.5957 | 426.11 | 437.4 | yes |
| ss_hot_bcs | bcs | 1.080 | 0.2409 | 0.5957 | 428.35 | 437.4 | yes |
| ff_cold_wcs | wcs | 1.320 | 0.2169 | 0.7499 | 495.00 | 617.1 | yes |
| ff_hot_wcs | wcs | 1.320 | 0.2202 | 0.7499 | 496.71 | 617.1 | yes |

The nearest to a bound are ff_hot_lv, 5.4 fF above cbl_min, and ss_cold_hv, 5.8 fF below
cbl_max. The low supply of ff_hot_lv lowers the precharge level, so the drain junction sees less
reverse bias and holds more capacitance than at the locked ff corners.

## pk_fault_detector
The detector bench ran once at every crossing and at the seven locked corners on signoff's
extraction, and again with the detector's wires moved to the corner's own style, as described in
Passives and wiring. Each figure is the bitline level below VPRE at which a comparator changes
from H to F, found by the bench's bisection to 0.5 mV. A comparator that has not decided by the
read time 10 mV either side of its figure prints none, and the table then reads "not decided".

A case fails when a comparator does not decide or its threshold leaves 0 to 50 mV, at signoff's
wiring or at the corner's own. The margin of a threshold is its distance to the nearer edge of
the window from 9 mV to 50 mV. The lower edge stands for the kick on a held bitline with the
amplifier and the detector attached, because the rows fd_kick_bl and fd_kick_blb read at most
8.80 mV after extraction at the locked corners. A corner's least margin is taken at its own
wiring.

The run was `taskset -c 2-7 build/venv/bin/python -m picketcells.crossings detector -j 3`, on
commit ad89cbc and its built layout with the changes to picketcells/crossings.py that commit
685c47e added. It took 15 minutes on six shared cores and exited 0. Its check deck,
ss_cold_hv rerun through the nominal pass, gave signoff's own thresholds exactly (24.75 and
30.25 mV).

| corner | kind | process | VDD V | temp C | wiring | th_bl_mv, nominal wiring | th_blb_mv, nominal wiring | th_bl_mv | th_blb_mv | least margin mV | least at |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | crossing | ss | 1.32 | -40 | wcs | 24.75 | 30.25 | 17.25 | 21.75 | 8.25 | BL, kick |
| ff_hot_lv | crossing | ff | 1.08 | 125 | bcs | 28.25 | 35.25 | 31.25 | 38.25 | 11.75 | BLB, 50 mV |
| sf_cold_lv | crossing | sf | 1.08 | -40 | nom | 22.25 | 26.25 | 22.25 | 26.25 | 13.25 | BL, kick |
| sf_hot_lv | crossing | sf | 1.08 | 125 | nom | 29.25 | 35.25 | 29.25 | 35.25 | 14.75 | BLB, 50 mV |
| fs_cold_lv | crossing | fs | 1.08 | -40 | nom | 20.25 | 24.75 | 20.25 | 24.75 | 11.25 | BL, kick |
| fs_hot_lv | crossing | fs | 1.08 | 125 | nom | 28.25 | 34.75 | 28.25 | 34.75 | 15.25 | BLB, 50 mV |
| ss_cold_bcs | crossing | ss | 1.08 | -40 | bcs | 21.75 | 25.25 | 23.75 | 27.75 | 14.75 | BL, kick |
| ss_hot_bcs | crossing | ss | 1.08 | 125 | bcs | 28.75 | 34.25 | 30.25 | 36.25 | 13.75 | BLB, 50 mV |
| ff_cold_wcs | crossing | ff | 1.32 | -40 | wcs | 22.25 | 27.25 | 12.75 | 16.25 | 3.75 | BL, kick |
| ff_hot_wcs | crossing | ff | 1.32 | 125 | wcs | 31.75 | 40.25 | 23.25 | 30.25 | 14.25 | BL, kick |
| tt | locked | tt | 1.20 | 27 | nom | 25.75 | 31.25 | 25.75 | 31.25 | 16.75 | BL, kick |
| ss_hot | locked | ss | 1.08 | 125 | wcs | 28.75 | 34.25 | 24.75 | 30.25 | 15.75 | BL, kick |
| ss_cold | locked | ss | 1.08 | -40 | wcs | 21.75 | 25.25 | 17.25 | 20.75 | 8.25 | BL, kick |
| ff_hot | locked | ff | 1.32 | 125 | bcs | 31.75 | 40.25 | 36.75 | 45.25 | 4.75 | BLB, 50 mV |
| ff_cold | locked | ff | 1.32 | -40 | bcs | 22.25 | 27.25 | 27.75 | 33.25 | 16.75 | BLB, 50 mV |
| sf | locked | sf | 1.20 | 27 | nom | 26.75 | 32.25 | 26.75 | 32.25 | 17.75 | BL, kick |
| fs | locked | fs | 1.20 | 27 | nom | 25.25 | 30.75 | 25.25 | 30.75 | 16.25 | BL, kick |

| cases | least margin mV | corner | least at |
|---|---|---|---|
| crossings | 3.75 | ff_cold_wcs | BL, kick |
| locked corners | 4.75 | ff_hot | BLB, 50 mV |

| wiring | C of the cell | C of a net pair, least | C of a net pair, most | R of the cell |
|---|---|---|---|---|
| wcs | 1.1075 | 1.0284 | 1.2037 | 1.3684 |
| bcs | 0.8786 | 0.0000 | 0.9687 | 0.7559 |

Both comparators decide at every crossing and every locked corner, inside 0 to 50 mV at both
wirings, so no case fails. On signoff's extraction the crossings read 20.25 to 40.25 mV, close to
the 21.75 to 40.25 mV of the locked corners, and the wires move the thresholds further. Heavier
wires lower them, by 4.0 to 4.5 mV at wcs and 1.08 V and by 7.5 to 11.0 mV at wcs and 1.32 V, and
lighter ones raise them, by 1.5 to 6.0 mV at bcs. The lowest threshold is at ff_cold_wcs, where the
BL comparator switches at 12.75 mV, 3.75 mV above the held bitline's kick and the least margin of
any case. The locked ff_hot corner at its own bcs wiring is the nearest to the upper edge, at 45.25
mV for BLB. Over all cases and both wirings the thresholds span 12.75 to 45.25 mV. The bcs pass
drops three net pairs of about 1 aF each, hence the least ratio of 0.

Note that signoff's own figures at the locked corners differ by up to 2 mV at a corner from
signoff's run for commit ad89cbc, which read 21.75 to 41.75 mV. Magic numbers the terminal pieces
differently in each extraction, and the two netlists place the capacitance of the tail nets t_bl
and t_blb on pieces of the same numbers, which are different device terminals. The resistors and
the capacitance of each net pair are the same in both netlists, so the 2 mV comes from where a
tail's capacitance sits, not from how much wiring the cell has.

## Not run
- Mismatch at the crossings, but for the offset at ss_hot_bcs and the read at ss_hot with wcs
  wiring.
- The back-to-back bench and the offset bench over mismatch at the locked corners' own wiring.
- The bitcell's margins after extraction, or over mismatch, at the crossings.
- The detector_read bench (kick, ISVALID) at the crossings and at the corners' own wiring. The
  lower edge of the detector's window is the kick at the locked corners on signoff's extraction.
- No temperature coefficient is applied to wire resistance, because the kit's Magic rules give
  none for these layers.
- The blocks not built yet. signoff/pending keeps the row unbuilt:study:crossings until the last
  block has its table.
