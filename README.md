# picketcells

picketcells is a library of pitch-matched layout primitives for SRAM read paths on IHP SG13G2
(sg13_lv devices, 1.2 V), with the sense amplifier, fault detector and 6T test column built from
them. The design is described in docs/. The specification is the locked file
signoff/readpath.limits.toml.

## What you need
The machine must provide the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), Python 3.11 or
later as python3, and KLayout, xschem, ngspice, Magic, Netgen and signoff on PATH. KLayout's own
Python needs pip. When one of these is missing, make stops with one line that names it.

## Build and test
You build every view with the first command and run the tests and the sign-off with the second:

    make
    make test

No other command or environment variable is needed. On its first run, make sets up the Python
side itself. It creates a venv in build/venv holding the project and its test packages, and
installs the project's dependencies for KLayout's own Python in build/klayout-py. Every recipe
runs in that venv with KLAYOUT_PYTHONPATH pointing at build/klayout-py.

| command | what it produces | where |
|---|---|---|
| `make` | GDS of every cell | build/gds/ |
| | LEF of every cell | build/lef/ |
| | sizes.toml and the schematics with the sizes stamped in | build/views/ |
| | SPICE netlists written by xschem | build/views/netlist/ |
| | pk_bitcell_6t extracted by `signoff extract`, for the load | build/extracted/ |
| | bitline load of a 512-word column | build/views/bitline_load.spice |
| `make test` | pytest results, then the signoff run | the terminal |
| | signoff report with each tool's script and log | build/signoff/readpath/ (report.json) |
| `make views` | copies of the generated views | sizes.toml, xschem/, netlist/, lef/, benches/bitline_load.spice |
| `make -k crossings` | each built block's benches at the corner crossings, run by hand and never by CI (docs/crossings.md) | build/crossings/ |

You can also build a single view by naming its file, for example
`make build/gds/pk_sense_amp.gds` or `make build/lef/pk_bitcell_6t.lef`. Make first builds what
that view reads (the Python set-up, the sizes and, for the load, the extracted bitcell), also on
a fresh clone, and rebuilds the view when one of those inputs changes.

The committed views in netlist/, lef/, sizes.toml and benches/bitline_load.spice must equal
what `make` builds, and signoff compares them. After you change a source, run `make views` and
commit the copies with it.

.ci/run installs the small system packages it needs with apt (make, rsync, patch, and pip for
the system's Python), then runs the same two commands in a clean clone with an empty HOME.

## Sign-off
The project needs the tool `signoff`. It judges DRC, LVS, extraction, LEF, the benches over
corners and mismatch, the rebuilt views and the lock. Only a last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which CI prints.

## Layout of the repository
| folder or file | contents |
|---|---|
| picketcells/sizing.py | hand sizing, which writes sizes.toml and stamps the schematics |
| picketcells/load.py | bitline load of a 512-word column from the extracted pk_bitcell_6t, written to benches/bitline_load.spice |
| picketcells/crossings.py | reruns of signoff's Magic passes at a corner's wiring, for the corner crossings |
| picketcells/extraction.py | the Magic runner and the netlist readers that load.py and crossings.py share |
| picketcells/tech, primitives, export, cells | technology grids, laygo2 templates (transistor rows, rings, MIM capacitors, rppd chains), GDS export, cell generators |
| xschem/, netlist/, lef/ | schematics and symbols, netlists written by xschem, LEF views |
| benches/ | ngspice decks that signoff runs, and the study scripts |
| signoff/ | configuration, corner crossings, lock copy, pending list |
| docs/ | sizing study, bitcell, load, fault detector study, layout notes, interface, corner crossings, review table, CI time |
| mk/ | Makefile fragments |
