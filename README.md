# picketcells

Pitch-matched layout primitives for SRAM read paths on IHP SG13G2 (sg13_lv devices, 1.2 V),
and the sense amplifier, fault detector and 6T test column built from them.
The design is described in docs/ and in the architecture the project follows; the specification
is the locked file signoff/readpath.limits.toml.

## Set-up
The machine needs IHP SG13G2 under $PDK_ROOT, and KLayout, xschem, ngspice, Magic and Netgen
on PATH. Two commands set up the Python side:

    python3 -m venv build/venv && build/venv/bin/pip install -e ".[test]"
    /usr/bin/python3 -m pip install --target build/klayout-py laygo2==0.6.9 matplotlib

The second gives KLayout's own Python (the system's Python 3.13) the laygo2 grids that the
layout generators use; laygo2 imports matplotlib without declaring it. Run make with
KLAYOUT_PYTHONPATH=$PWD/build/klayout-py.

## Build and test
- `make` builds every layout, netlist and view from source into build/.
- `make views` copies the generated views (sizes.toml, the stamped schematics, netlist/, lef/,
  benches/bitline_load.spice) to their committed places.
- `make test` runs pytest, then `signoff run signoff/readpath.toml` whole.
- `.ci/run` does all of the above from a clean clone, with an empty HOME.

## Sign-off
The project needs the tool `signoff`. It judges DRC, LVS, extraction, LEF, the benches over
corners and mismatch, the rebuilt views and the lock. Only a last line `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means every failing item stands in signoff/pending, which CI prints.

## Layout of the repository
- picketcells/sizing.py: hand sizing; writes sizes.toml and stamps the schematics.
- picketcells/load.py: bitline load of a 512-word column; writes benches/bitline_load.spice.
- picketcells/tech, primitives, export, cells: technology grids, laygo2 templates, GDS export,
  cell generators.
- xschem/: schematics and symbols. netlist/: netlists written by xschem. lef/: LEF views.
- benches/: ngspice decks that signoff runs. signoff/: configuration, lock copy, pending list.
- docs/: sizing study, load, layout notes, review table, CI time.
