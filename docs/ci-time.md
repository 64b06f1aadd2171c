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
