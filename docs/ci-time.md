# CI time

The budget: .ci/run ends within 60 minutes on a 2-core machine, at most 100 core-minutes in all.
Each step of the order of work records its figures here.

## Step 1: pk_sense_amp through layout and signoff (commit c4d769e, sizing g4)
Whole .ci/run:
- Run: a clean clone with a copy of shared/ beside it,
  `CI=true taskset -c 0,1 bash .ci/run` (the Makefile runs `signoff run -j 2`).
- 755 s wall on 2 cores: 12.6 minutes, at most 25.2 core-minutes.
- signoff spec: 685 s wall with 2 jobs, 868 runs of the read bench and 14 of the back-to-back
  bench.
- pytest: 33.9 s (66 passed, 1 expected failure).
- DRC 10 s, LVS 1 s, extraction 2 s.

One extracted read run:
- Run: ngspice on signoff's deck ss_hot, dir +1, of that CI run, on one core (`taskset -c 7`),
  three times.
- 1.5 to 2.0 s wall; the extracted pk_sense_amp holds 643 R and C elements.

`make` alone:
- Run: a clean clone, `taskset -c 2,3 make -j2`, the technology file remade too.
- 8.0 s wall, against the 5-minute budget.

Where the runs go:
- The read bench runs 7 corners x 40 samples x 3 values of dir, the nominal runs and the
  ladder stretch rows' 14 runs.
- The 280 runs at dir = 0 feed only the valid rows, which wait for the fault detector.

## Repair: make sets up the Python side (commit 455c8b5)
`make` now creates the venv and installs KLayout's packages on its first run, and .ci/run calls
`make` and then `make test`.
- Whole .ci/run: a clean clone with a copy of shared/ beside it,
  `CI=true taskset -c 0,1 bash .ci/run`. It took 757 s wall on 2 cores (12.6 minutes), with
  signoff spec at 665 s and pytest at 48.2 s (79 passed, 1 expected failure).
- `make` alone on a fresh clone with an empty HOME, set-up included:
  `taskset -c 0,1 make` took 36.9 s wall. A second `make` has nothing to do.

## Step 2: run count through the last step
The sense slice is not built yet, so its read run is timed on a stand-in of twice the amplifier's
size, and every bench up to step 11 of the order of work in "picketcells: architecture" is counted
from that figure. The count is held against the 60 minutes on two cores and the 100 core-minutes
of that document's section Budgets.

### Stand-in and timing runs
The decks come from three signoff runs on the working tree of commit 755e1c6, with the step-2
bench changes in progress (the read bench prints i_hold_ua) and the layout as built then:
- `signoff sim signoff/readpath.toml read --corner ss_hot --samples 0 -j 1 --out build/sim/citime`
  gives the nominal read deck at ss_hot.
- `signoff sim signoff/readpath.toml read offset --corner tt --samples 2 -j 1 --out build/sim/citime_mc`
  gives a mismatch sample of the read and offset benches (signoff refuses `--samples 1`).
- `signoff sim signoff/readpath.toml read --corner tt,ss_cold,ff_hot,ff_cold,sf,fs --samples 0 -j 1 --out build/sim/citime_corners`
  gives the other six corners.

Each run folder's run.sp and cells.spice were copied under build/study/citime2x, with signoff's
.spiceinit, which holds `set num_threads=1`. The doubled deck adds a second instance `Xdut2` of
the extracted pk_sense_amp on bl, blb and se, standing in for the detector's comparators. Its
outputs carry their own 10 fF and its pass-through pins end in 1 Gohm. The unchanged deck is kept
beside it as run_1x.sp. Every deck was run alone with `taskset -c 7 ngspice -b run.sp` under
/usr/bin/time. Other jobs shared the machine on other cores (load average 2 to 7), so the count
takes the median of three runs.

| deck, one core | amplifier alone (s) | twice the amplifier (s) |
|---|---|---|
| read, ss_hot, dir +1, nominal | 1.33, 1.38, 1.32 | 2.65, 2.76, 2.49 |
| read, tt, dir +1, sample 1 | 2.01, 1.34, 1.31 | 2.84, 2.57, 2.59 |
| read, dir +1, nominal, six other corners, three runs each | 1.29 to 2.47 | 2.50 to 3.66 |
| offset, tt, sample 1 (7 steps of 1.75 ns) | 6.54 | 14.00, 13.63, 12.38 |

The doubled run takes twice the single one (2.65 s against 1.33 s at ss_hot), and a mismatch
sample costs the same as a nominal run. The six-corner runs were made while the load was highest.
The stand-in's kick, energy and i_hold_ua double with the second instance and are not figures of
the design.

For the larger benches, the ss_hot deck was also repeated as independent columns, each with its
own bitline drive, pi load and amplifier, on a shared SE and supplies (`tran 2p 3n`, one run each):

| amplifiers | 1 | 2 (one bitline pair) | 4 | 8 | 16 |
|---|---|---|---|---|---|
| wall (s) | 1.33 | 2.65 | 5.31 | 12.77 | 31.26 |

Time grows as the number of amplifiers to the power 1.14. The 16-column deck with SE pulsed ten
times at a 2.5 ns period took 254.7 s at `tran 2p 25n` and 53.8 s at `tran 10p 25n` (the two ran
at once, on cores 7 and 6), so a cycle costs 25.5 s at the 2 ps step and 5.4 s at 10 ps.

### Transient step
The read deck's `tran 2p 3n` and the offset deck's `tran 2p 1.75n` were rerun at other maximum
steps in the same folders:

| deck | step | wall (s) | delay_ps | kick_bl_mv | kick_blb_mv | ok |
|---|---|---|---|---|---|---|
| doubled, ss_hot | 2p | 2.65 (median) | 236.88 | 10.945 | 9.029 | 1 |
| doubled, ss_hot | 5p | 1.28, 1.27, 1.29 | 236.69 | 10.964 | 8.835 | 1 |
| single, ss_hot | 2p | 1.33 (median) | 236.07 | 5.835 | 4.818 | 1 |
| single, ss_hot | 5p | 0.71 | 235.88 | 5.845 | 4.715 | 1 |
| doubled, ff_cold | 1p | 5.16 | 103.15 | 18.346 | 18.830 | 1 |
| doubled, ff_cold | 2p | 2.87, 3.36 | 103.14 | 18.275 | 18.699 | 1 |
| doubled, ff_cold | 3p | 1.84, 2.70 | 103.07 | 18.073 | 18.440 | 1 |
| doubled, ff_cold | 4p | 1.51, 2.33 | 103.01 | 17.863 | 18.431 | 1 |
| doubled, ff_cold | 5p | 1.35, 1.44 | 102.95 | 17.717 | 18.226 | 1 |
| single, ff_cold | 1p | 2.68 | 102.84 | 9.850 | 10.098 | 1 |
| single, ff_cold | 2p | 1.34 | 102.84 | 9.812 | 10.027 | 1 |
| single, ff_cold | 5p | 0.71 | 102.64 | 9.512 | 9.774 | 1 |

A 5 ps step halves a read run, and neither ok nor delay moves by more than 0.2 ps. The kick does
move, because it is a peak that falls between time points. At ff_cold, the corner that sets the
kick, the amplifier's kick_blb reads 0.25 mV low at 5 ps (9.77 mV against 10.03 mV) and the
doubled deck's 0.47 mV low, so a 5 ps read bench would let the amplifier meet its 10 mV share by a
step error. Note that the deck's own 2 ps step already reads the amplifier's kick 0.07 mV below
1 ps (10.03 mV against 10.10 mV). Forcing time points every 2 ps over both SE edges at a 5 ps step
was also tried at ff_cold. It took 3.67 and 3.87 s doubled, longer than the plain 2 ps run, so it
saves nothing.

The doubled offset run at `tran 5p 1.75n` took 8.60 s against 13.63 s at 2 ps, with the same
decision at each of the 7 steps and the same vos_mv (-3.5 mV).

### Run count
A read-sized run is counted at 2.9 s, the doubled median of 2.65 s plus 10 % for signoff's own
work around each run (the step-1 CI averaged 1.51 s a run over 882 runs on two jobs). Other
benches are scaled from the runs above, and the estimated ones say how.

| row or bench | runs | s per run | core-min | per-run time from |
|---|---|---|---|---|
| read_50mv, 7 corners x 40 samples x dir +1 and -1 (valid_on_read, delay over mismatch and i_hold_ua share these runs) | 560 | 2.9 | 27.1 | doubled read runs |
| valid_both_fall, dir 0, 7 corners x 40 samples | 280 | 2.9 | 13.5 | doubled read runs |
| nominal read rows (delay, kick, energy, the kick of both circuits), 7 corners x 2 | 14 | 2.9 | 0.7 | doubled read runs |
| ladder stretch rows, 7 corners x 2 | 14 | 2.9 | 0.7 | doubled read runs |
| neither-fall own row, tt x 40 samples | 40 | 2.9 | 1.9 | doubled read runs |
| read_after_opposite, 7 corners x 2 | 14 | 3.9 | 0.9 | doubled read runs, scaled for the 4 ns transient |
| tile bench, 7 corners x 2 neighbour data values | 14 | 14.0 | 3.3 | 8-column run (four slices), 12.77 s |
| offset, tt x 40 samples, 7 steps | 40 | 15.0 | 10.0 | doubled offset runs, 13.63 s |
| detector, 7 corners, 7 steps for each comparator (98 transients) | 7 | 30.0 | 3.5 | 14 steps at the doubled offset step of 1.95 s |
| detector read bench, nominal corners, 4 input cases | 28 | 2.9 | 1.4 | doubled read runs |
| noise, tt | 1 | 80 | 1.3 | estimated as a .noise analysis and about 40 trnoise decisions at the offset step |
| bitline, 7 corners | 7 | 1 | 0.1 | estimated as the operating point and AC of one bitcell |
| column, 7 corners x data 0 and 1 | 14 | 7.8 | 1.8 | 4-column run (slice and 16 bitcells are about four amplifiers of devices), scaled for a 4 ns read |
| replica, 7 corners | 7 | 18.7 | 2.2 | 8-column run, scaled for a 4 ns read |
| fault input_half_width (read_50mv again) | 560 | 2.9 | 27.1 | doubled read runs |
| fault tail_quarter_width (delay again) | 14 | 2.9 | 0.7 | doubled read runs |
| simulation through step 10 | 1,614 | | 96.2 | |
| array, 7 corners | 7 | 935 | 109.1 | estimated below |
| simulation through step 11 | 1,621 | | 205.3 | |

The faults outputs_shorted, ring_spacing_cut and ring_segment_deleted run LVS, DRC and the ring
check only, and are counted with the fixed costs. Whether signoff stops a fault's reruns at the
first failing run is not known, so input_half_width is counted in full.

The array estimate assumes 16 slices (32 amplifiers) and 256 bitcells (1,536 devices, about 33
amplifiers at 47 devices each), about 65 amplifiers in all. The pattern is 16 writes and 16 reads
of a checkerboard, each of the 256 bits checked once, at a 2.5 ns cycle and a 10 ps step. The
16-column run's 5.4 s a cycle, scaled by (65/16)^1.14 = 4.9, by 32 cycles and by 10 %, gives 935 s
a run. At the read bench's 2 ps step it is 4,430 s a run (517 core-minutes for seven corners), and
the inverse pattern doubles either figure.

| fixed cost | core-min | wall (min) | from |
|---|---|---|---|
| make, nine cells, serial | 2.0 | 2.0 | 36.9 s measured at the repair, set-up included, and an estimated 10 s for each new cell |
| pytest, serial | 3.0 | 3.0 | 48.2 s measured at the repair, estimated to grow with the Verilog model, ring and pin tests |
| DRC, LVS and extraction of nine cells | 4.0 | 2.0 | 13 s measured for pk_sense_amp in step 1, estimated with the tile and array larger |
| five faults: copy, rebuild, LVS, DRC, ring check | 3.0 | 1.5 | estimated at 35 s each |
| lock, LEF and rebuilt checks | 0.5 | 0.25 | estimated |
| total | 12.5 | 8.75 | |

### Totals
The wall time is half the simulation's core-minutes, since two jobs pack the runs evenly, plus
the fixed wall time.

| through | core-min | wall on two cores (min) |
|---|---|---|
| step 10 | 108.7 | 57 |
| step 11 | 217.8 | 111 |

Through step 10 the wall time stays under 60 minutes by 3, but the core-minutes pass 100. Through
step 11 both limits are passed about twice over, and the array alone costs as much as everything
else.

### What shares and what shrinks
These savings are already in the count, against the hand count of about 3,300 transients in
"Design review of the architecture", finding R4:
- valid_on_read, delay over mismatch and i_hold_ua take read_50mv's runs. Run on their own,
  valid_on_read alone would add 560 runs (27.1 core-minutes).
- The neither-fall own row runs at tt, 40 runs in place of 280, which saves 11.6 core-minutes.
- The detector's own read bench runs nominal corners, 28 runs in place of 1,120, which saves
  52.8 core-minutes.

These are not applied yet:

| change | saves core-min | cost |
|---|---|---|
| input_half_width with `release = true`, so that it runs only with `signoff run --release` | 27.1 | CI no longer shows at each commit that read_50mv catches the fault, only the release run does |
| offset at a 5 ps step | 3.7 | none seen, with the same decision at every step |
| detector with both comparators bisected in one transient, at a 5 ps step | 2.4 (estimated from the offset runs) | the comparators share SE and VPRE, so the joint search must be held once against separate ones |
| own rows at tt only: tile bench, read_after_opposite, ladder rows, detector read bench | 5.3 | the tile and the ladder rows then miss ff_cold, where the kick is worst |
| read bench at a 5 ps step (1,482 runs, faults included) | 36.5 | not advised, because the kick reads 0.25 to 0.5 mV low at ff_cold |
| read bench at a 3 ps step | 14 to 26 | the kick reads 0.26 mV low doubled at ff_cold |

With the first four applied, the count through step 10 falls to 70.2 core-minutes and 38 minutes
on two cores. The 29.8 core-minutes that remain allow the array about 255 s a corner run, about a
quarter of the 935 s estimated above. If input_half_width stays in CI, the array has only
2.7 core-minutes left. Levers that may close the gap are a pk_sense_amp per column in place of the
slice (about 0.7 of the time), four slices behind a 4:1 column mux (about 0.6), C-only extraction
of the bitcells and a shorter cycle on the 16-word bitlines. None of them is timed, so step 11
must time an array stand-in before its pattern test is written.

## Step 2: the whole CI run (commit 25d85f7, point h1)
- Run: a clean clone with a copy of shared/ beside it, `CI=true taskset -c 0,1 bash .ci/run`.
- 897 s wall on 2 cores (15.0 minutes), at most 29.9 core-minutes. Step 1 took 712 to 757 s.
- signoff spec: 798 s with 2 jobs. The offset bench adds 280 transients of 1.75 ns (40 samples
  of 7 steps), which account for most of the 133 s over the repair's 665 s.
- pytest: 56.5 s (95 passed, 1 expected failure).
- DRC 16 s, LVS 1 s, extraction 2 s.

## Step 3: the whole CI run (commit f0259a1, pk_bitcell_6t and the drawn load)
- Run: a clean clone with a copy of shared/ beside it, `CI=true taskset -c 0,1 bash .ci/run`.
- 965 s wall on 2 cores (16.1 minutes), at most 32.2 core-minutes. Step 2 took 897 s.
- signoff spec: 833 s with 2 jobs. The bitline bench adds 7 runs of an operating point and one
  AC point each. The read and offset runs are as many as in step 2.
- pytest: 87 s (144 passed, 1 expected failure). The new tests tile the bitcell under the kit's
  two DRC decks, run the bitline bench at seven corners through `signoff sim` and rebuild the
  load with its Magic runs.
- DRC 16 s, LVS 1 s, extraction 2 s, now for two cells.
- The run count through the last step (section Step 2: run count through the last step) is
  unchanged: the bitline bench and the bitcell's checks take seconds.

## Step 3b: the whole CI run (commit 6b2744e, corner crossings)
- Run: a clean clone with a copy of shared/ beside it, `CI=true taskset -c 0,1 bash .ci/run`.
- 810 s wall on 2 cores (13.5 minutes), 24.5 core-minutes of user and system time. Step 3 took
  965 s.
- signoff spec: 571 s with 2 jobs, the same runs as in step 3, which took 833 s. The cause of the
  difference was not looked into.
- pytest: 204 s (251 passed, 2 expected failures), against 87 s in step 3. No crossing runs in
  CI, but two new tests simulate. The wiring test runs the read bench at ss_hot (4 runs), six
  Magic passes and three reruns. The listed miss at ss_hot with its wires at wcs runs the read
  bench over 40 samples (124 runs, the dir 0 runs of the valid rows included) and reruns the 80
  reads at dir +1 and -1. The two took 119 s together on two cores
  (`taskset -c 0,1 pytest tests/test_crossings.py -k "slow_corner or wiring_styles"`).
- `make -k crossings` takes 3 minutes 43 seconds on six cores outside CI ("Corner crossings").
- The run count through the last step (section Step 2: run count through the last step) grows by
  the listed miss, 204 runs of the single amplifier, about 5 core-minutes, until the case is mended
  and the test becomes a row.

## Step 4: the whole CI run (commit 29af088, pk_fault_detector)
- Run: a clean clone with a copy of shared/ beside it,
  `CI=true taskset -c 0,1 bash .ci/run` under `/usr/bin/time -v`. The study's Monte Carlo and a
  layout helper ran on the other six cores at the same time.
- 1572 s wall on 2 cores (26.2 minutes), 46.7 core-minutes of user and system time. Step 3b took
  810 s.
- signoff spec: 1117 s with 2 jobs, against 571 s in step 3b. The new runs are the detector bench
  at 7 corners and the detector_read bench at 42 points (7 corners, dir +1, -1, 0 and 2 on the pi,
  dir +1 and -1 on the ladder), all nominal.
- pytest: 407 s (291 passed, 2 expected failures), against 204 s. The detector's bench tests run
  the threshold bench 9 times on schematic, the sweep 6 transients, and the layout tests build
  the detector's GDS several times.
- DRC 15 s, LVS 2 s, extraction 3 s, now for three cells.
- A second whole run of the same configuration (commit 0be1d0f, the detector's both-fall and
  glitch rows made binding) took 1439 s wall (24.0 minutes), with signoff spec at 1069 s and
  pytest at 328 s.

One run of each new bench, alone on one core (`env PDK=ihp-sg13g2 taskset -c 7 ngspice -b run.sp`
in a copy of the CI run's folder with the kit's .spiceinit and `set num_threads=1`, twice each):

| bench, point | wall s | what it simulates |
|---|---|---|
| read, ss_hot dir +1 | 1.24 to 1.25 | extracted pk_sense_amp alone |
| detector_read, ff_cold dir +1 | 8.30 to 8.65 | extracted pk_sense_amp and pk_fault_detector (2844 netlist lines, 1066 wiring resistors) |
| detector, tt | 42.3 to 48.2 | extracted pk_fault_detector, 10 transients of 1.75 ns |

The detector adds about 11 core-minutes: 42 x 8.5 s and 7 x 45 s. The run count through the last
step (section Step 2) assumed a slice read run of 2.9 s. The extracted amplifier and detector
together take 8.5 s, three times that, so the slice's 868 read runs would cost about 123
core-minutes on their own, over the 100 core-minute budget. Step 5 must bring the slice's run
time down (for example a lighter extraction of the detector's wiring, or the same number of
wiring resistors merged) or cut runs before the read bench moves to the slice.

## Step 4, the redesigned detector
The redesigned pk_fault_detector (commit ad89cbc) keeps the run count of step 4: the detector
bench at 7 corners and the detector_read bench at 42 points. Its runs take longer, because the
cell has more devices and wiring pieces (3550 netlist lines with the amplifier, 1604 wiring
resistors), and the bench's transients now resolve at every corner.

| bench, point | wall s | what it simulates |
|---|---|---|
| detector_read, ff_cold dir +1 | 9.77 to 9.82 | extracted pk_sense_amp and pk_fault_detector |
| detector_read, tt dir +1 | 10.36 | the same |
| detector, tt | 63.2 to 72.6 | extracted pk_fault_detector, 10 transients of 1.75 ns |

Each was run alone on core 7 (`env PDK=ihp-sg13g2 taskset -c 7 ngspice -b run.sp` in a copy of
the folder of `signoff sim signoff/readpath.toml detector detector_read -j 5` at commit ad89cbc,
with the kit's .spiceinit and `set num_threads=1`) while other simulations ran on five
other cores, so the spread is wide. The detector now adds about 15 core-minutes, 42 x 10 s and
7 x 68 s, against 11 before. A slice read run would take about 10 s, so the slice's 868 read runs
would cost about 145 core-minutes, which makes the step 5 risk of section Step 4 larger.

The whole CI run at commit 0b8b623 (a clean clone with a copy of shared/ beside it,
`CI=true taskset -c 0,1 bash .ci/run` under `env -i` and `/usr/bin/time -v`) took 1528 s wall on
2 cores (25.5 minutes) and 46.1 core-minutes of user and system time, with signoff spec at 1120 s
and pytest at 368 s (350 passed, 2 expected failures), near the 1439 to 1572 s of the first
step 4 runs.
In that run the detector bench read 21.75 to 31.75 mV (BL) and 25.75 to 41.75 mV (BLB); the 1 mV
against the figures of "pk_fault_detector: threshold study, layout and benches" (section After
extraction) comes from Magic's extraction, which differs slightly from run to run ("Corner
crossings", section pk_fault_detector).

## Repair: the slow corner at its own wiring (commit 5d396db)
The repair adds no run to signoff. pytest runs the 80 fixed-sample reads at ss_hot with the
amplifier's wires at wcs as an ordinary test, as it ran them as an expected failure before, plus
the two reads without mismatch.

The whole CI run at commit 5d396db (a clean clone with a copy of shared/ beside it,
`CI=true taskset -c 0,1 bash .ci/run` under `env -i` and `/usr/bin/time -v`) took 2621 s wall on
2 cores (43.7 minutes) and 78.8 core-minutes of user and system time, with signoff spec at 1849 s
and pytest at 687 s (387 passed, 1 expected failure). That is within the 60 minutes and
100 core-minutes of the budget, but 1.7 times the 1528 s of section Step 4, the redesigned
detector.

The machine of this run is slower, not the layout. Each deck below was run three times alone on
core 7 of that machine (`taskset -c 7 ngspice -b run.sp` in a copy of the run folder, with
signoff's .spiceinit and `set num_threads=1`), with nothing else running:

| deck | wall s | netlist |
|---|---|---|
| read, ss_hot dir +1 | 2.40 to 3.58 | the step-3 amplifier (commit 7eec913), from `signoff sim signoff/readpath.toml read --corner ss_hot` |
| read, ss_hot dir +1 | 2.08 to 2.89 | the relaid amplifier, from the CI run above |
| detector_read, ff_cold dir +1 | 15.89 to 17.27 | the relaid amplifier and pk_fault_detector, from the CI run above |
| detector_read, ff_cold dir +1 | 15.99 to 17.79 | the same deck with the step-3 amplifier's extracted subcircuit in place of the relaid one |

The two amplifiers run equally fast, and the detector_read deck that took 9.8 s on the machine of
step 4 takes about 16 to 17 s here with either amplifier. The run count of section Step 2 and the
slice's budget of 2.0 s a read run (review D5) assume the faster machine, so the count through
step 10 must be taken again from a timed run on the machine that step 4c and step 5 run on.
