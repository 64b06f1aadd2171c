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
only adds corners. CI never reads it.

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
    make crossings

`make crossings` runs four commands. Each prints its progress, writes its table to
build/crossings/, and exits 1 when a crossing misses a limit or the design's own rule, so make
stops there. The whole target took 2 minutes 52 seconds on six cores (`taskset -c 2-7 make
crossings`, commit 0e36227).

| command | block | table |
|---|---|---|
| `python -m picketcells.crossings amp` | pk_sense_amp: read and back-to-back benches at every crossing, offset at the crossing of least margin, read over mismatch at the tightest locked corner | build/crossings/pk_sense_amp.md |
| `python -m picketcells.crossings bitline` | pk_bitcell_6t: the bitline bench at the four crossings of passives against transistors | build/crossings/bitline.md |
| `python benches/study/bitcell/study.py --crossings` | pk_bitcell_6t: read SNM, hold SNM, write margin and read current | build/crossings/pk_bitcell_6t.md |
| `python -m picketcells.load --crossings signoff/crossings.toml` | the bitline load at each crossing's transistors and wiring, held against the load file | build/crossings/bitline_load.md |

Every figure on this page comes from that run of `make crossings` at commit 0e36227.

## Passives and wiring
A corner's res and cap select the kit's resistor and capacitor model sections. These act on the
kit's resistor and MIM devices only, and neither cell holds one. Signoff also simulates every
corner on its one nominal extraction. At a crossing that differs from a locked corner only in its
passives, signoff's own figures therefore repeat that corner's to the last digit (ss_hot_bcs and
ss_hot both read 226.12 ps, for example).

The passives that these cells really have are their wires, so the amplifier is also run at each
corner's wiring style. Magic extracts pk_sense_amp from its GDS in the kit's three styles
(ngspice() nominal, ngspice(hrhc) for wcs, ngspice(lrlc) for bcs). The ratios of the total
capacitance and the total resistance to the nominal style then scale every extracted wire
capacitor (Cw) and resistor (Rw) of signoff's netlist, and each of signoff's run decks is run
again on the scaled netlist. Crossings with typical passives keep signoff's own figures.

| wiring | C factor | R factor |
|---|---|---|
| nom | 1.0000 | 1.0000 |
| wcs | 1.1095 | 1.2843 |
| bcs | 0.8735 | 0.8291 |

Note that this scales every wire alike, where a real extraction in the corner style would move
each layer by its own ratio. Two checks hold the method. Each run first repeats one of signoff's
decks at unit factors and requires signoff's delay and kick to 1 ppm. tests/test_crossings.py
holds the C factors against the three-cell bitcell stack of the bitline load, a second Magic
extraction in the same styles (0.8735 against 0.885 and 1.1095 against 1.114), within 5 %.

The bitline load needs no scaling, because picketcells.load already extracts the bitcell stack in
each style. It simulates the access drain at the crossing's transistors, temperature and
precharge level, and adds the wire of the crossing's style.

## pk_sense_amp
The read bench (both polarities) and the back-to-back bench ran once, nominal, at every crossing
on the extracted amplifier, and again at the four locked ss and ff corners at their own wiring.
The margin of a figure is its distance to the bound as a share of the bound: delay against
250 ps, each kick against 15 mV, the outputs at the read time against the 10 % and 90 % of VDD
bounds (as a share of 10 % of VDD), and the losing output's peak against 50 % of VDD. A corner's
least margin is the least over its figures and both polarities.

| corner | kind | VDD V | temp C | wiring | delay ps, nominal wiring | delay ps | kick BL mV | kick BLB mV | read ok | back-to-back ok | least margin % | least at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | crossing | 1.32 | -40 | wcs | 133.20 | 141.17 | 6.344 | 6.244 | 1 | 1 | 43.5 | delay |
| ff_hot_lv | crossing | 1.08 | 125 | bcs | 157.42 | 149.67 | 4.807 | 4.779 | 1 | 1 | 40.1 | delay |
| sf_cold_lv | crossing | 1.08 | -40 | nom | 165.40 | 165.40 | 5.104 | 5.022 | 1 | 1 | 33.8 | delay |
| sf_hot_lv | crossing | 1.08 | 125 | nom | 184.83 | 184.83 | 4.486 | 4.377 | 1 | 1 | 26.1 | delay |
| fs_cold_lv | crossing | 1.08 | -40 | nom | 169.13 | 169.13 | 6.230 | 6.144 | 1 | 1 | 32.3 | delay |
| fs_hot_lv | crossing | 1.08 | 125 | nom | 189.75 | 189.75 | 4.844 | 4.870 | 1 | 1 | 24.1 | delay |
| ss_cold_bcs | crossing | 1.08 | -40 | bcs | 201.70 | 190.91 | 5.713 | 5.628 | 1 | 1 | 23.6 | delay |
| ss_hot_bcs | crossing | 1.08 | 125 | bcs | 226.12 | 214.92 | 4.493 | 4.510 | 1 | 1 | 14.0 | delay |
| ff_cold_wcs | crossing | 1.32 | -40 | wcs | 99.75 | 105.94 | 6.242 | 6.326 | 1 | 1 | 39.7 | losing output |
| ff_hot_wcs | crossing | 1.32 | 125 | wcs | 125.43 | 132.31 | 5.803 | 5.657 | 1 | 1 | 47.1 | delay |
| ss_hot | locked | 1.08 | 125 | wcs | 226.12 | 237.66 | 4.578 | 4.496 | 1 | 1 | 4.9 | delay |
| ss_cold | locked | 1.08 | -40 | wcs | 201.70 | 213.27 | 5.963 | 5.854 | 1 | 1 | 14.7 | delay |
| ff_hot | locked | 1.32 | 125 | bcs | 125.43 | 119.11 | 6.380 | 6.294 | 1 | 1 | 52.4 | delay |
| ff_cold | locked | 1.32 | -40 | bcs | 99.75 | 94.36 | 6.006 | 6.089 | 1 | 1 | 42.0 | losing output |

Every crossing reads correctly in both polarities and after a read of opposite data, with the
delay and both kicks inside their limits. The slowest crossing is ss_hot_bcs at 214.92 ps, faster
than the locked ss_hot because its wires are lighter. The kick stays under 6.4 mV everywhere, so
no crossing comes near the 10 mV share of the amplifier. On signoff's nominal extraction the
stretch rows with the 4-section ladder read 6.61 to 13.80 mV at the crossings, the same span as
at the locked corners. The ladder runs were not repeated at the scaled wiring.

The offset bench then ran over the 40 fixed samples at the crossing of least margin, ss_hot_bcs:

| offset at | wiring | samples | sigma mV, nominal wiring | sigma mV | limit mV | largest abs vos mV |
|---|---|---|---|---|---|---|
| ss_hot_bcs | bcs | 40 | 8.94 | 8.93 | 12 | 18.50 |

### The locked slow corner at its own wiring
The tightest case is no crossing but the locked ss_hot corner with its wires at wcs, which
signoff never simulates. Its least margin is 4.9 %, so the read bench also ran there over the
40 fixed samples in both polarities:

| read over mismatch at | wiring | runs | not ok | delay ps, nominal wiring | delay ps | limit ps | kick mV |
|---|---|---|---|---|---|---|---|
| ss_hot | wcs | 80 | 0 | 236.97 | 248.88 | 250 | 4.783 |

Every sample reads correctly, and the slowest is 1.12 ps inside the limit. The row delay_mismatch
reads 236.97 ps on signoff's nominal extraction. Nothing fails, so nothing was mended, but the
amplifier has almost no delay left for a slower extraction, and the wcs figure rests on the
uniform scaling above. The review table lists this weakness.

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

## Not run
- Mismatch at the crossings, but for the offset at ss_hot_bcs and the read at ss_hot with wcs
  wiring.
- A real extraction of the amplifier in each wiring style. The wires are scaled alike.
- The bitcell's margins after extraction, or over mismatch, at the crossings.
- No temperature coefficient is applied to wire resistance, because the kit's Magic rules give
  none for these layers.
- The blocks not built yet. signoff/pending keeps the row unbuilt:study:crossings until the last
  block has its table.
