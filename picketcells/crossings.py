"""Corner crossings"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from picketcells.extraction import WIRING, ExtractionError, kit_dir, read_layout, read_subckt, run_magic, spice_value

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "crossings.toml"
LIMITS = ROOT / "signoff" / "readpath.limits.toml"
PENDING = ROOT / "signoff" / "pending"
BUILD = ROOT / "build" / "crossings"
COMMAND = "python -m picketcells.crossings"

AMP = "pk_sense_amp"
SAMPLES = 40
JOBS = 4
WIRING_STYLES = ("nom", "wcs", "bcs")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CrossingError(Exception):
    """A crossing run that cannot be read or did not finish."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    wiring: str
    locked: bool

    @property
    def mos_lib(self):
        return f"mos_{self.process}"


# ---------------------------------------------------------------- corners

def _corner(table, locked, where):
    try:
        name, process = str(table["name"]), str(table["process"])
        vdd, temp = float(table["vdd"]), float(table["temp"])
    except (KeyError, TypeError, ValueError) as err:
        raise CrossingError(f"{where}: a [[corner]] table lacks name, process, vdd or temp ({err!r})") from err
    if process not in PROCESSES:
        raise CrossingError(f"{where}: corner {name} has process {process}, not one of {', '.join(PROCESSES)}")
    res, cap = table.get("res"), table.get("cap")
    if res != cap:
        raise CrossingError(f"{where}: corner {name} has res {res} and cap {cap}; the wiring style needs both alike")
    wiring = "nom" if res is None else str(res)
    if wiring not in WIRING_STYLES:
        raise CrossingError(f"{where}: corner {name} has passives {wiring}, not one of {', '.join(WIRING_STYLES)}")
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
        raise CrossingError(f"{where}: corner {name} has vdd {vdd} and temp {temp}")
    return Corner(name, process, vdd, temp, wiring, locked)


def _tables(path):
    try:
        return tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise CrossingError(f"cannot read {path}: {err}") from err


def read_corners(config=CONFIG, limits=LIMITS):
    """The crossings of config and the locked corners of limits, each list in file order."""
    locked = [_corner(t, True, limits) for t in _tables(limits)]
    crossings = [_corner(t, False, config) for t in _tables(config)]
    if not locked:
        raise CrossingError(f"{limits} has no [[corner]] table")
    if not crossings:
        raise CrossingError(f"{config} has no [[corner]] table")
    names = [c.name for c in locked + crossings]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise CrossingError(f"corner names used twice: {', '.join(twice)}")
    return crossings, locked


def read_limits(path=LIMITS, rows=("delay", "kickback_bl", "kickback_blb", "offset_sigma")):
    """The max of each named row of the locked specification."""
    try:
        specs = {s["name"]: s for s in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as err:
        raise CrossingError(f"cannot read the [[spec]] rows of {path}: {err!r}") from err
    found = {}
    for row in rows:
        if row not in specs or not isinstance(specs[row].get("max"), (int, float)):
            raise CrossingError(f"{path} has no row {row} with a max")
        found[row] = float(specs[row]["max"])
    return found


# ---------------------------------------------------------------- runs and figures

def figures(text, keys, where):
    """Each key printed exactly once as `key = number`."""
    found = {}
    for key in keys:
        values = re.findall(rf"^\s*{key}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != 1:
            raise CrossingError(f"{where}: {len(values)} '{key}' lines, one expected")
        try:
            found[key] = float(values[0])
        except ValueError as err:
            raise CrossingError(f"{where}: '{key} = {values[0]}' is not a number") from err
        if not math.isfinite(found[key]):
            raise CrossingError(f"{where}: '{key} = {values[0]}' is not finite")
    return found


def split_run(name, corner_names):
    """Corner and parameters of a signoff run folder such as ss_hot_bcs_dir_-1_sample_3."""
    corner = next((c for c in sorted(corner_names, key=len, reverse=True)
                   if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise CrossingError(f"run folder {name} names none of the corners")
    tokens = name[len(corner) + 1:].split("_") if name != corner else []
    if len(tokens) % 2:
        raise CrossingError(f"run folder {name}: '{'_'.join(tokens)}' is not key and value pairs")
    try:
        params = {key: int(value) for key, value in zip(tokens[::2], tokens[1::2])}
    except ValueError as err:
        raise CrossingError(f"run folder {name}: {err}") from err
    return corner, params


def runs(spec, bench, corner_names):
    """Run folders of one bench: {name: (corner, params, folder)}."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise CrossingError(f"{folder} does not exist: signoff ran no {bench} bench")
    found = {}
    for run in sorted(p for p in folder.iterdir() if p.is_dir()):
        corner, params = split_run(run.name, corner_names)
        found[run.name] = (corner, params, run)
    if not found:
        raise CrossingError(f"{folder} holds no run")
    return found


def run_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CrossingError(f"{log} does not exist")
    return log.read_text(errors="replace")


def pending_rows(path=PENDING, name="readpath"):
    """Rows of the specification that the pending list holds open as not built or not met.

    A 'tool:' row stands for a fault of signoff's, under a row that signoff does measure."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise CrossingError(f"cannot read {path}: {err}") from err
    return {row for row, reason in re.findall(rf"^{name}:spec:(\w+)\s+(.*)$", text, re.MULTILINE)
            if not reason.startswith("tool:")}


def unmeasured(log):
    """Rows that a signoff log says were not measured."""
    return set(re.findall(r"^row (\w+), not measured:", log, re.MULTILINE))


def signoff_sim(benches, corners, out, samples=0, jobs=JOBS, config=CONFIG, pending=None, unread=()):
    """One `signoff sim` of the benches at the corners; returns its spec folder.

    signoff exits 1 when a row gave no value. That is accepted only where every such row is open in
    the pending list (the valid rows wait for the fault detector) or named in unread, a row whose
    runs the caller reads and judges itself; the figures read later must still be there."""
    tool = shutil.which("signoff")
    if tool is None:
        raise CrossingError("signoff is not on PATH")
    out = Path(out)
    command = ["signoff", "sim", os.path.relpath(config, ROOT), *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
    print(f"crossings: {' '.join(command)}", flush=True)
    done = subprocess.run([tool, *command[1:]], cwd=ROOT, capture_output=True, text=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    log.write_text(done.stdout + done.stderr)
    open_rows = pending_rows() if pending is None else pending
    accept(done.returncode, done.stdout, set(open_rows) | set(unread), log)
    return out / "spec"


def accept(returncode, text, open_rows, where):
    missing = unmeasured(text)
    if returncode == 1 and missing and missing <= open_rows:
        print(f"crossings: rows open in the pending list gave no value: {', '.join(sorted(missing))}", flush=True)
    elif returncode != 0:
        others = sorted(missing - open_rows)
        raise CrossingError(f"signoff sim failed (exit {returncode})"
                            + (f"; rows not measured and not pending: {', '.join(others)}" if others else "")
                            + f"; see {where}")


# ---------------------------------------------------------------- wiring corners

def label_names(flat_gds, gds, nodes=None):
    """{port: labelN} of signoff's flattened layout, by the position of each label in the cell's own GDS.

    A port labelled at both ends of its track has two labelN texts, of which Magic names the net
    by one. nodes, the Magic nodes of the nominal pass, picks that one."""
    def texts(path):
        try:
            _, layout, top = read_layout(path, None)
        except ExtractionError as err:
            raise CrossingError(str(err)) from err
        found = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(shapes.trans())
                    found.setdefault((info.layer, info.datatype, text.x, text.y), set()).add(text.string)
                shapes.next()
        return found

    own = texts(gds)
    labels = {}
    for place, strings in texts(flat_gds).items():
        for label in (s for s in strings if re.fullmatch(r"label\d+x", s)):
            match = own.get(place, set())
            if len(match) != 1:
                raise CrossingError(f"{flat_gds}: {label} at {place} matches {sorted(match)} in {gds}")
            labels.setdefault(match.pop(), set()).add(label)
    if not labels:
        raise CrossingError(f"{flat_gds} holds no labelN text")

    # Keep the label that names each net
    ports = {}
    for port, found in sorted(labels.items()):
        if len(found) > 1 and nodes is not None:
            found = found & set(nodes)
        if len(found) != 1:
            raise CrossingError(f"{flat_gds}: port {port} has labels {sorted(labels[port])}, "
                                + ("none of them a node of the nominal pass" if not found
                                   else "and nothing picks the one that names the net"))
        ports[port] = found.pop()
    return ports


def styled_script(script, style):
    """signoff's extraction script with a wiring style selected after the layout is expanded."""
    text, count = re.subn(r"^expand$", f"expand\nextract style {style}", script, flags=re.MULTILINE)
    if count != 1:
        raise CrossingError(f"the extraction script has {count} 'expand' lines; it needs one")
    return text


def elements(spice, kind):
    """The C elements of a flat extraction as {node pair: F}, or its R elements as [(node, node, ohm)]."""
    try:
        found = read_subckt(spice, "flat")
    except ExtractionError as err:
        raise CrossingError(str(err)) from err
    found = [e for e in found if e.name[0].upper() == kind]
    if not found:
        raise CrossingError(f"{spice} holds no {kind} element")
    if kind == "R":
        return [(a.rstrip("#"), b.rstrip("#"), e.value) for e in found for a, b in [e.nodes]]
    table = {}
    for element in found:
        pair = frozenset(node.rstrip("#") for node in element.nodes)
        table[pair] = table.get(pair, 0.0) + element.value
    return table


def terminals(spice):
    """{device: its nodes} of a flat extraction."""
    try:
        found = read_subckt(spice, "flat")
    except ExtractionError as err:
        raise CrossingError(str(err)) from err
    return {e.name: tuple(n.rstrip("#") for n in e.nodes) for e in found if e.name[0].upper() in "XM"}


def reduce_network(resistors, kept):
    """{node pair: ohm} between the kept nodes once every other node is eliminated (star-mesh)."""
    import numpy as np

    nodes = sorted({n for a, b, _ in resistors for n in (a, b)})
    index = {n: i for i, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise CrossingError(f"resistor {a}-{b} of {ohm} ohm is not positive")
        i, j = index[a], index[b]
        conductance[[i, j], [i, j]] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    keep = [index[n] for n in nodes if n in kept]
    drop = [index[n] for n in nodes if n not in kept]
    reduced = conductance[np.ix_(keep, keep)]
    if drop:
        try:
            inner = np.linalg.solve(conductance[np.ix_(drop, drop)], conductance[np.ix_(drop, keep)])
        except np.linalg.LinAlgError as err:
            raise CrossingError("a node to eliminate reaches no kept node") from err
        reduced = reduced - conductance[np.ix_(keep, drop)] @ inner
    names = [nodes[i] for i in keep]
    return {frozenset((names[i], names[j])): -1 / reduced[i, j]
            for i in range(len(names)) for j in range(i + 1, len(names)) if reduced[i, j] < 0}


def extract_styles(cells, style, build):
    """C by net pair and R by resistor, nominal and in the style, from signoff's own two passes.

    cells is signoff's folder of the cell: extract.tcl is its pass without resistance and
    rc/extract.tcl its resistance pass, each on its flattened layout."""
    found = {}
    for name in dict.fromkeys(("nom", style)):
        magic_style = WIRING[name].magic_style
        for kind, source in (("C", Path(cells) / "extract.tcl"), ("R", Path(cells) / "rc" / "extract.tcl")):
            if not source.is_file():
                raise CrossingError(f"{source} does not exist")
            folder = Path(build) / f"{name}_{kind.lower()}"
            try:
                run_magic(styled_script(source.read_text(), magic_style), folder, magic_style, kit_dir())
            except ExtractionError as err:
                raise CrossingError(str(err)) from err
            found[name, kind] = elements(folder / "flat.spice", kind)
            if (name, kind) == ("nom", "R"):
                found["devices"] = terminals(folder / "flat.spice")
            elif kind == "R":
                found[name, kind] = align_pieces(found["nom", "R"], found["devices"], found[name, kind],
                                                 terminals(folder / "flat.spice"), folder / "flat.spice")
    return found


def align_pieces(nominal, devices, resistors, style_devices, where):
    """A style's resistor network with its pieces named as in the nominal pass.

    Magic numbers a net's device terminals (NODE.t3) differently from one run to the next, even on
    the same layout, so each terminal piece takes the nominal name of the same terminal of the same
    device. The other pieces keep
    their names, and the network must then join exactly the pieces that the nominal one joins."""
    if set(style_devices) != set(devices):
        raise CrossingError(f"{where}: the devices differ from the nominal pass "
                            f"({len(style_devices)} against {len(devices)})")
    names = {}
    for device, nodes in style_devices.items():
        for node, twin in zip(nodes, devices[device], strict=True):
            if node.split(".", 1)[0] != twin.split(".", 1)[0]:
                raise CrossingError(f"{where}: device {device} has {node} where the nominal pass has {twin}")
            if names.setdefault(node, twin) != twin:
                raise CrossingError(f"{where}: piece {node} is both {names[node]} and {twin} of the nominal pass")
    renamed = [(names.get(a, a), names.get(b, b), ohm) for a, b, ohm in resistors]
    joined = {frozenset((a, b)) for a, b, _ in renamed}
    nominal_joined = {frozenset((a, b)) for a, b, _ in nominal}
    if joined != nominal_joined:
        odd = sorted(sorted(pair) for pair in joined ^ nominal_joined)
        raise CrossingError(f"{where}: {len(odd)} resistors join other pieces than the nominal pass, "
                            f"such as {odd[0]}")
    return renamed


def split_piece(node):
    """(net, Magic node, Magic piece) of a node of signoff's netlist: snb__a_337_6430t12 is
    (snb, a_337_6430, a_337_6430.t12); a whole net has no piece."""
    if "__" not in node:
        return node, None, None
    net, piece = node.split("__", 1)
    match = re.fullmatch(r"(.+?)([tn]\d+)", piece)
    if not match:
        raise CrossingError(f"node {node}: '{piece}' is no Magic node and piece number")
    return net, match.group(1), f"{match.group(1)}.{match.group(2)}"


def wiring_edit(tables, style, ports):
    """A netlist edit that moves each wire capacitor by its net pair's ratio and each wire resistor
    by its own ratio, from nominal to the style.

    signoff's netlist keeps some nodes of Magic's resistor network and eliminates the rest, so both
    passes are reduced onto the nodes it kept. The nominal pass must give signoff's own values, so a
    piece that maps to the wrong Magic node fails."""
    c_nom, c_style = tables["nom", "C"], tables[style, "C"]
    # Leave alone resistors over 1 Gohm: reduction leaves them between weakly linked pieces.
    open_ohm = 1e9

    def edit(text):
        lines = text.splitlines()
        magic = {port: label for port, label in ports.items()}
        for line in lines:
            tokens = line.split()
            if tokens and tokens[0][0].upper() in "XM":
                if tokens[0] not in tables["devices"]:
                    raise CrossingError(f"device {tokens[0]} is not in the nominal pass")
                for node, twin in zip(tokens[1:], tables["devices"][tokens[0]]):
                    if magic.setdefault(node, twin) != twin:
                        raise CrossingError(f"node {node} is both {magic[node]} and {twin} in the nominal pass")

        def piece_of(node):
            found = magic.get(node) or split_piece(node)[2]
            if found is None:
                raise CrossingError(f"node {node} is on no device and names no Magic node")
            return found

        def root_of(node):
            return piece_of(node).split(".", 1)[0]

        kept = {piece_of(node) for line in lines if line[:2].lower() == "rw" for node in line.split()[1:3]}
        r_nom = reduce_network(tables["nom", "R"], kept)
        r_style = reduce_network(tables[style, "R"], kept)

        out, c_sums = [], {}
        for line in lines:
            tokens = line.split()
            kind = tokens[0][:2].lower() if tokens else ""
            if kind in ("cw", "rw"):
                if len(tokens) < 4:
                    raise CrossingError(f"extracted element '{line}' has no value")
                try:
                    value = spice_value(tokens[3])
                except ValueError as err:
                    raise CrossingError(f"extracted element '{line}': value {tokens[3]} is not a number") from err
                if kind == "rw" and value < open_ohm:
                    pair = frozenset(piece_of(n) for n in tokens[1:3])
                    if pair not in r_nom or abs(r_nom[pair] - value) > 1e-4 * value:
                        raise CrossingError(f"wire resistor '{line}' is not {sorted(pair)} of the nominal pass "
                                            f"({r_nom.get(pair, 0.0):.6g} ohm)")
                    value *= r_style.get(pair, math.inf) / r_nom[pair]
                elif kind == "cw":
                    pair = frozenset(root_of(n) for n in tokens[1:3])
                    c_sums[pair] = c_sums.get(pair, 0.0) + value
                    if value:
                        if not c_nom.get(pair):
                            raise CrossingError(f"wire capacitor '{line}' has no nominal pair {sorted(pair)}")
                        value *= c_style.get(pair, 0.0) / c_nom[pair]
                tokens[3] = repr(float(value))
                line = " ".join(tokens)
            out.append(line)
        if not c_sums:
            raise CrossingError("the netlist holds no wire capacitor")
        for pair, total in c_sums.items():
            if abs(total - c_nom.get(pair, 0.0)) > 1e-3 * max(total, 1e-18):
                raise CrossingError(f"the wire capacitors of {sorted(pair)} add to {total:.4g} F, the nominal pass "
                                    f"gives {c_nom.get(pair, 0.0):.4g} F")
        return "\n".join(out) + "\n"

    r_total = sum(ohm for _, _, ohm in tables[style, "R"]) / sum(ohm for _, _, ohm in tables["nom", "R"])
    c_ratios = [c_style.get(pair, 0.0) / value for pair, value in c_nom.items() if value > 0]
    edit.ratios = {"C": (sum(c_style.values()) / sum(c_nom.values()), min(c_ratios), max(c_ratios)), "R": (r_total,)}
    return edit


def wiring_editors(cells, gds, build):
    """{style: edit} for every wiring style, nominal included."""
    tables = {style: extract_styles(cells, style, Path(build) / style) for style in WIRING_STYLES}
    nodes = {node for pair in tables["nom"]["nom", "C"] for node in pair}
    ports = label_names(Path(cells) / "flat.gds", gds, nodes)
    editors = {}
    for style in WIRING_STYLES:
        editors[style] = wiring_edit(tables[style], style, ports)
        (c_total, c_least, c_most), (r_total,) = editors[style].ratios["C"], editors[style].ratios["R"]
        print(f"crossings: {style} wiring: C x {c_total:.4f} ({c_least:.4f} to {c_most:.4f} by net pair), "
              f"R x {r_total:.4f} in all", flush=True)
    return editors


def rerun(source, dest, spiceinit, edit):
    """A signoff run folder run again with its netlist edited; returns the run's output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CrossingError("ngspice is not on PATH")
    source, dest = Path(source), Path(dest)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise CrossingError(f"{source / name} does not exist")
    if not Path(spiceinit).is_file():
        raise CrossingError(f"{spiceinit} does not exist")
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    shutil.copy(source / "run.sp", dest / "run.sp")
    shutil.copy(spiceinit, dest / ".spiceinit")
    (dest / "cells.spice").write_text(edit((source / "cells.spice").read_text()))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=dest, env=env, capture_output=True, text=True)
    (dest / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"ngspice failed in {dest} (exit {done.returncode}); see run.log")
    return done.stdout + done.stderr


# ---------------------------------------------------------------- margins

READ_KEYS = ("ok", "margin_mv", "delay_ps", "kick_bl_mv", "kick_blb_mv", "dout_top", "doutb_top")
BACK_KEYS = ("ok", "margin_mv")


def read_margins(figs, direction, vdd, limits):
    """Margin of each read figure to its bound, as a share of that bound (negative: missed)."""
    losing = figs["doutb_top" if direction > 0 else "dout_top"]
    return {
        "delay": 1 - figs["delay_ps"] / limits["delay"],
        "kick_bl": 1 - figs["kick_bl_mv"] / limits["kickback_bl"],
        "kick_blb": 1 - figs["kick_blb_mv"] / limits["kickback_blb"],
        # margin_mv is the distance inside the 90 % and 10 % of VDD bounds at the read time
        "outputs": figs["margin_mv"] / (100 * vdd),
        "losing": 1 - losing / (0.5 * vdd),
    }


def least(margins):
    """(name, figure, margin) of the least margin in {name: {figure: margin}}; ties go to the first."""
    found = None
    for name, by_figure in margins.items():
        for figure, value in by_figure.items():
            if found is None or value < found[2]:
                found = (name, figure, value)
    if found is None:
        raise CrossingError("no margins to pick from")
    return found


# ---------------------------------------------------------------- the amplifier

@dataclass
class AmpCorner:
    corner: Corner
    nominal: dict  # {dir: read figures on signoff's extraction}
    read: dict  # {dir: read figures at the corner's wiring}
    back: dict  # {dir: back-to-back figures at the corner's wiring}

    def margins(self, limits):
        found = {}
        for direction, figs in self.read.items():
            for figure, value in read_margins(figs, direction, self.corner.vdd, limits).items():
                found[figure] = min(value, found.get(figure, value))
        return found

    def faults(self, limits):
        found = []
        for direction in sorted(self.read):
            figs, back = self.read[direction], self.back[direction]
            if figs["ok"] != 1:
                found.append(f"read not ok at dir {direction:+d}")
            if figs["delay_ps"] > limits["delay"]:
                found.append(f"delay {figs['delay_ps']:.2f} ps at dir {direction:+d}")
            for key, row in (("kick_bl_mv", "kickback_bl"), ("kick_blb_mv", "kickback_blb")):
                if figs[key] > limits[row]:
                    found.append(f"{key} {figs[key]:.3f} mV at dir {direction:+d}")
            if back["ok"] != 1:
                found.append(f"back-to-back read not ok at dir {direction:+d}")
        return found


def _pool(work, jobs=JOBS):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda item: item[0](*item[1:]), work))


def _styled_log(folder, corner, editors, dest, spiceinit):
    """(output, folder) of one run at the corner's wiring: signoff's own where it is nominal."""
    if corner.wiring == "nom":
        return run_log(folder), folder
    return rerun(folder, dest, spiceinit, editors[corner.wiring]), dest


def _styled(folder, corner, editors, dest, keys, spiceinit):
    """Figures of one run at the corner's wiring: signoff's own where it is nominal."""
    text, where = _styled_log(folder, corner, editors, dest, spiceinit)
    return figures(text, keys, where)


def _pick(spec, bench, names, sample=False):
    """{(corner, dir[, sample]): folder} of the plain dir = +1 and -1 runs of a bench."""
    found = {}
    for corner, params, folder in runs(spec, bench, names).values():
        if params.get("dir") not in (1, -1) or params.get("ladder") or (("sample" in params) != sample):
            continue
        key = (corner, params["dir"], params["sample"]) if sample else (corner, params["dir"])
        found[key] = folder
    return found


def check_rerun(folder, spiceinit, dest, edit, read=None, keys=("delay_ps", "kick_bl_mv", "kick_blb_mv")):
    """A rerun at nominal wiring must give signoff's own figures (read from a run's output)."""
    read = read or (lambda text, where: figures(text, READ_KEYS, where))
    own = read(run_log(folder), folder)
    again = read(rerun(folder, dest, spiceinit, edit), dest)
    for key in keys:
        a, b = own[key], again[key]
        if (a is None or b is None) and a != b or a is not None and b is not None and abs(a - b) > 1e-6 * max(1.0, abs(a)):
            raise CrossingError(f"{dest}: the rerun gives {key} {b} against signoff's {a}")
    print(f"crossings: rerun at nominal wiring gives signoff's figures ({folder.name}, "
          + ", ".join(f"{key} {own[key]}" for key in keys) + ")", flush=True)


def run_amp(config, limits_path, build, jobs=JOBS):
    crossings, locked = read_corners(config, limits_path)
    limits = read_limits(limits_path)
    corners = crossings + [c for c in locked if c.wiring != "nom"]
    names = [c.name for c in crossings + locked]
    by_name = {c.name: c for c in corners}
    build = Path(build)

    # Run the extracted amplifier at every corner
    spec = signoff_sim(["read", "backtoback"], [c.name for c in corners], build / "sim", jobs=jobs, config=config)
    spiceinit = spec.parent / "spice" / ".spiceinit"

    # Extract the wiring in Magic's styles
    editors = wiring_editors(spec.parent / "cells" / AMP, ROOT / "build" / "gds" / f"{AMP}.gds", build / "wiring")
    read_runs, back_runs = _pick(spec, "read", names), _pick(spec, "backtoback", names)
    expected = {(c.name, d) for c in corners for d in (1, -1)}
    for bench, found in (("read", read_runs), ("backtoback", back_runs)):
        if set(found) != expected:
            raise CrossingError(f"{spec / bench}: runs {sorted(found)} are not {sorted(expected)}")
    check_rerun(read_runs[(crossings[0].name, 1)], spiceinit, build / "rerun_check", editors["nom"])

    # Rerun at each corner's wiring
    keys = sorted(expected)
    work = [(_styled, read_runs[k], by_name[k[0]], editors, build / "styled" / "read" / read_runs[k].name,
             READ_KEYS, spiceinit) for k in keys]
    work += [(_styled, back_runs[k], by_name[k[0]], editors, build / "styled" / "backtoback" / back_runs[k].name,
              BACK_KEYS, spiceinit) for k in keys]
    done = _pool(work, jobs)
    read, back = dict(zip(keys, done[:len(keys)])), dict(zip(keys, done[len(keys):]))
    results = {c.name: AmpCorner(c, {d: figures(run_log(read_runs[(c.name, d)]), READ_KEYS, read_runs[(c.name, d)])
                                     for d in (1, -1)},
                                 {d: read[(c.name, d)] for d in (1, -1)}, {d: back[(c.name, d)] for d in (1, -1)})
               for c in corners}
    for name, result in results.items():
        worst = least({name: result.margins(limits)})
        print(f"crossings: {name} ({result.corner.wiring} wiring): delay "
              f"{max(f['delay_ps'] for f in result.read.values()):.2f} ps, least margin {worst[2] * 100:.1f} % "
              f"({worst[1]})", flush=True)

    # Offset at the crossing of least margin
    crossing_pick = least({c.name: results[c.name].margins(limits) for c in crossings})
    offset = run_offset(by_name[crossing_pick[0]], editors, build / "offset", names, jobs, config)

    # Read over mismatch at the locked corner of least margin at its own wiring
    locked_pick = least({c.name: results[c.name].margins(limits) for c in corners if c.locked})
    mismatch = run_read_mismatch(by_name[locked_pick[0]], editors, build / "read_mismatch", names, jobs, config)
    return results, crossing_pick, offset, locked_pick, mismatch, editors, limits


def run_offset(corner, editors, build, names, jobs, config):
    spec = signoff_sim(["offset"], [corner.name], build, samples=SAMPLES, jobs=jobs, config=config)
    spiceinit = spec.parent / "spice" / ".spiceinit"
    samples = {params["sample"]: folder for c, params, folder in runs(spec, "offset", names).values()
               if "sample" in params}
    if sorted(samples) != list(range(1, SAMPLES + 1)):
        raise CrossingError(f"{spec / 'offset'}: samples {sorted(samples)}, not 1 to {SAMPLES}")
    nominal = [figures(run_log(samples[s]), ("vos_mv",), samples[s])["vos_mv"] for s in sorted(samples)]
    work = [(_styled, samples[s], corner, editors, build / "styled" / samples[s].name, ("vos_mv",), spiceinit)
            for s in sorted(samples)]
    styled = [figs["vos_mv"] for figs in _pool(work, jobs)]
    print(f"crossings: offset at {corner.name}: sigma {statistics.stdev(nominal):.2f} mV on signoff's "
          f"extraction, {statistics.stdev(styled):.2f} mV at {corner.wiring} wiring", flush=True)
    return nominal, styled


def run_read_mismatch(corner, editors, build, names, jobs, config):
    spec = signoff_sim(["read"], [corner.name], build / "sim", samples=SAMPLES, jobs=jobs, config=config)
    spiceinit = spec.parent / "spice" / ".spiceinit"
    if editors is None:
        editors = wiring_editors(spec.parent / "cells" / AMP, ROOT / "build" / "gds" / f"{AMP}.gds", build / "wiring")
    found = _pick(spec, "read", names, sample=True)
    expected = {(corner.name, d, s) for d in (1, -1) for s in range(1, SAMPLES + 1)}
    if set(found) != expected:
        raise CrossingError(f"{spec / 'read'}: {len(found)} sample runs, {len(expected)} expected")
    plain = _pick(spec, "read", names)
    if set(plain) != {(corner.name, d) for d in (1, -1)}:
        raise CrossingError(f"{spec / 'read'}: nominal runs {sorted(plain)}, not dir +1 and -1 at {corner.name}")
    keys = sorted(found)
    nominal = {k: figures(run_log(found[k]), READ_KEYS, found[k]) for k in keys}

    # Rerun the samples and the nominal reads at the corner's wiring
    work = [(_styled, found[k], corner, editors, build / "styled" / found[k].name, READ_KEYS, spiceinit)
            for k in keys]
    work += [(_styled, plain[k], corner, editors, build / "styled" / plain[k].name, READ_KEYS, spiceinit)
             for k in sorted(plain)]
    done = _pool(work, jobs)
    styled = dict(zip(keys, done[:len(keys)]))
    typical = {k[1]: figs for k, figs in zip(sorted(plain), done[len(keys):])}
    print(f"crossings: read over {SAMPLES} samples at {corner.name}: delay at most "
          f"{max(f['delay_ps'] for f in nominal.values()):.2f} ps on signoff's extraction, "
          f"{max(f['delay_ps'] for f in styled.values()):.2f} ps at {corner.wiring} wiring "
          f"({_worst(typical, 'delay_ps'):.2f} ps without mismatch)", flush=True)
    return nominal, styled, typical


# ---------------------------------------------------------------- tables

def _worst(by_dir, key):
    return max(figs[key] for figs in by_dir.values())


def amp_tables(results, crossing_pick, offset, locked_pick, mismatch, wiring, limits):
    lines = ["| corner | kind | process | VDD V | temp C | wiring | delay ps, nominal wiring | delay ps "
             "| kick BL mV | kick BLB mV | read ok | back-to-back ok | least margin % | least at |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results.values():
        c = result.corner
        _, figure, margin = least({c.name: result.margins(limits)})
        read_ok = int(all(f["ok"] == 1 for f in result.read.values()))
        back_ok = int(all(f["ok"] == 1 for f in result.back.values()))
        lines.append(
            f"| {c.name} | {'locked' if c.locked else 'crossing'} | {c.process} | {c.vdd:.2f} | {c.temp:g} "
            f"| {c.wiring} | {_worst(result.nominal, 'delay_ps'):.2f} | {_worst(result.read, 'delay_ps'):.2f} "
            f"| {_worst(result.read, 'kick_bl_mv'):.3f} | {_worst(result.read, 'kick_blb_mv'):.3f} "
            f"| {read_ok} | {back_ok} | {margin * 100:.1f} | {figure} |")

    lines += ["", "| wiring | C of the cell | C of a net pair, least | most | R of the cell |", "|---|---|---|---|---|"]
    lines += [f"| {style} | " + " | ".join(f"{value:.4f}" for kind in ("C", "R") for value in edit.ratios[kind]) + " |"
              for style, edit in wiring.items()]

    nominal, styled = offset
    corner = results[crossing_pick[0]].corner
    lines += ["", "| offset at | wiring | samples | sigma mV, nominal wiring | sigma mV | limit mV "
              "| largest abs vos mV |", "|---|---|---|---|---|---|---|",
              f"| {corner.name} | {corner.wiring} | {len(styled)} | {statistics.stdev(nominal):.2f} "
              f"| {statistics.stdev(styled):.2f} | {limits['offset_sigma']:g} | {max(map(abs, styled)):.2f} |"]

    nominal, styled, typical = mismatch
    corner = results[locked_pick[0]].corner
    not_ok = sum(f["ok"] != 1 for f in styled.values())
    lines += ["", "| read over mismatch at | wiring | runs | not ok | delay ps, nominal wiring | delay ps "
              "| delay ps, no mismatch | limit ps | kick mV |", "|---|---|---|---|---|---|---|---|---|",
              f"| {corner.name} | {corner.wiring} | {len(styled)} | {not_ok} "
              f"| {max(f['delay_ps'] for f in nominal.values()):.2f} | {max(f['delay_ps'] for f in styled.values()):.2f} "
              f"| {_worst(typical, 'delay_ps'):.2f} | {limits['delay']:g} "
              f"| {max(max(f['kick_bl_mv'], f['kick_blb_mv']) for f in styled.values()):.3f} |"]
    return lines


def amp_faults(results, offset, mismatch, limits):
    found = [f"{name}: {fault}" for name, result in results.items() for fault in result.faults(limits)]
    if statistics.stdev(offset[1]) > limits["offset_sigma"]:
        found.append(f"offset sigma {statistics.stdev(offset[1]):.2f} mV")
    for (corner, direction, sample), figs in sorted(mismatch[1].items()):
        if figs["ok"] != 1 or figs["delay_ps"] > limits["delay"]:
            found.append(f"{corner} dir {direction:+d} sample {sample}: ok {figs['ok']:g}, "
                         f"delay {figs['delay_ps']:.2f} ps")
    return found


# ---------------------------------------------------------------- the bitline bench

def run_bitline(config, limits_path, build, jobs=JOBS):
    """c_ff and r_ohm of the bitline bench at the crossings that cross passives with transistors."""
    crossings, locked = read_corners(config, limits_path)
    names = [c.name for c in crossings + locked]
    crossed = [c for c in crossings if (c.process, c.wiring) in (("ss", "bcs"), ("ff", "wcs"))]
    if not crossed:
        raise CrossingError(f"{config} crosses no passives with transistors")
    spec = signoff_sim(["bitline"], [c.name for c in crossed], Path(build), jobs=jobs, config=config)
    found = {corner: figures(run_log(folder), ("c_ff", "r_ohm"), folder)
             for corner, params, folder in runs(spec, "bitline", names).values()}
    if set(found) != {c.name for c in crossed}:
        raise CrossingError(f"{spec / 'bitline'}: runs at {sorted(found)}")
    lines = ["| corner | process | VDD V | temp C | passives | c_ff | r_ohm |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {c.name} | {c.process} | {c.vdd:.2f} | {c.temp:g} | {c.wiring} | {found[c.name]['c_ff']:.2f} "
              f"| {found[c.name]['r_ohm']:.2f} |" for c in crossed]
    return lines


# ---------------------------------------------------------------- the fault detector

DETECTOR = "pk_fault_detector"
THRESHOLDS = {"th_bl_mv": "BL", "th_blb_mv": "BLB"}
# A held bitline must not read F with its kick on it: fd_kick_bl and fd_kick_blb read at most
# 8.80 mV after extraction at the locked corners.
HELD_KICK_MV = 9.0
WINDOW_MV = 50.0


def thresholds(text, where):
    """{figure: mV, or None where the bench says it printed none} of one detector run."""
    found = {}
    for key, comparator in THRESHOLDS.items():
        printed = re.findall(rf"^\s*{key}\s*=", text, re.MULTILINE)
        withheld = re.findall(rf"^detector: the {comparator} comparator .*so no {key} is printed", text, re.MULTILINE)
        if len(printed) + len(withheld) != 1:
            raise CrossingError(f"{where}: {len(printed)} '{key}' lines and {len(withheld)} notes that none is "
                                f"printed; the bench ends with exactly one")
        found[key] = figures(text, (key,), where)[key] if printed else None
    return found


def window_margin(value):
    """mV inside the window from the held bitline's kick to 50 mV; minus infinity when not decided."""
    if value is None:
        return -math.inf
    return min(value - HELD_KICK_MV, WINDOW_MV - value)


def window_faults(found):
    """A comparator that did not decide, or whose threshold leaves 0 to 50 mV."""
    faults = []
    for key, value in found.items():
        if value is None:
            faults.append(f"{THRESHOLDS[key]} comparator not decided")
        elif not 0 < value < WINDOW_MV:
            faults.append(f"{key} {value:.2f} mV outside 0 to {WINDOW_MV:g} mV")
    return faults


@dataclass
class DetectorCorner:
    corner: Corner
    nominal: dict  # thresholds on signoff's extraction
    styled: dict  # thresholds at the corner's wiring

    def margins(self):
        return {key: window_margin(value) for key, value in self.styled.items()}

    def faults(self):
        found = [f"{fault} on signoff's extraction" for fault in window_faults(self.nominal)]
        if self.corner.wiring != "nom":
            found += [f"{fault} at {self.corner.wiring} wiring" for fault in window_faults(self.styled)]
        return found


def _detector_styled(folder, corner, editors, dest, spiceinit):
    text, where = _styled_log(folder, corner, editors, dest, spiceinit)
    return thresholds(text, where)


def run_detector(config, limits_path, build, jobs=JOBS):
    crossings, locked = read_corners(config, limits_path)
    corners = crossings + locked
    names = [c.name for c in corners]
    build = Path(build)

    # Run the extracted detector at every corner
    spec = signoff_sim(["detector"], names, build / "sim", jobs=jobs, config=config,
                       unread=("detector_th_bl", "detector_th_blb"))
    spiceinit = spec.parent / "spice" / ".spiceinit"
    found = {corner: folder for corner, params, folder in runs(spec, "detector", names).values() if not params}
    if sorted(found) != sorted(names):
        raise CrossingError(f"{spec / 'detector'}: runs at {sorted(found)}, not {sorted(names)}")
    nominal = {name: thresholds(run_log(found[name]), found[name]) for name in names}

    # Extract the wiring in Magic's styles
    editors = wiring_editors(spec.parent / "cells" / DETECTOR, ROOT / "build" / "gds" / f"{DETECTOR}.gds",
                             build / "wiring")
    decided = next((name for name in names if None not in nominal[name].values()), None)
    if decided is None:
        raise CrossingError("no corner decided on signoff's extraction, so no rerun can be held against it")
    check_rerun(found[decided], spiceinit, build / "rerun_check", editors["nom"], thresholds, tuple(THRESHOLDS))

    # Rerun at each corner's wiring
    styled = _pool([(_detector_styled, found[c.name], c, editors, build / "styled" / c.name, spiceinit)
                    for c in corners], jobs)
    results = {c.name: DetectorCorner(c, nominal[c.name], figs) for c, figs in zip(corners, styled)}
    for name, result in results.items():
        shown = ", ".join(f"{key} {_mv(value)}" for key, value in result.styled.items())
        print(f"crossings: {name} ({result.corner.wiring} wiring): {shown}", flush=True)
    return results, editors


def _mv(value):
    return "not decided" if value is None else f"{value:.2f}"


def detector_tables(results, editors):
    lines = ["| corner | kind | process | VDD V | temp C | wiring | th_bl_mv, nominal wiring "
             "| th_blb_mv, nominal wiring | th_bl_mv | th_blb_mv | least margin mV | least at |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results.values():
        c = result.corner
        _, key, margin = least({c.name: result.margins()})
        lines.append(
            f"| {c.name} | {'locked' if c.locked else 'crossing'} | {c.process} | {c.vdd:.2f} | {c.temp:g} "
            f"| {c.wiring} | {_mv(result.nominal['th_bl_mv'])} | {_mv(result.nominal['th_blb_mv'])} "
            f"| {_mv(result.styled['th_bl_mv'])} | {_mv(result.styled['th_blb_mv'])} "
            f"| {'not decided' if margin == -math.inf else f'{margin:.2f}'} | {_edge(key, result.styled[key])} |")

    lines += ["", "| cases | least margin mV | corner | least at |", "|---|---|---|---|"]
    for cases, locked in (("crossings", False), ("locked corners", True)):
        name, key, margin = least({n: r.margins() for n, r in results.items() if r.corner.locked == locked})
        shown = "not decided" if margin == -math.inf else f"{margin:.2f}"
        lines.append(f"| {cases} | {shown} | {name} | {_edge(key, results[name].styled[key])} |")

    lines += ["", "| wiring | C of the cell | C of a net pair, least | most | R of the cell |", "|---|---|---|---|---|"]
    lines += [f"| {style} | " + " | ".join(f"{value:.4f}" for kind in ("C", "R") for value in edit.ratios[kind]) + " |"
              for style, edit in editors.items()]
    return lines


def _edge(key, value):
    """The window's edge nearest a threshold."""
    if value is None:
        return f"{THRESHOLDS[key]}, not decided"
    nearer = "kick" if value - HELD_KICK_MV <= WINDOW_MV - value else f"{WINDOW_MV:g} mV"
    return f"{THRESHOLDS[key]}, {nearer}"


def detector_faults(results):
    return [f"{name}: {fault}" for name, result in results.items() for fault in result.faults()]


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("part", choices=("amp", "bitline", "detector"), help="which block's crossings to run")
    parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration with the crossings")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked specification")
    parser.add_argument("--build", type=Path, default=BUILD, help="run folders and tables")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = parser.parse_args(argv)
    name = {"amp": AMP, "bitline": "bitline", "detector": DETECTOR}[args.part]
    table = args.build / f"{name}.md"
    faults = []
    try:
        if args.part == "amp":
            results, crossing_pick, offset, locked_pick, mismatch, wiring, limits = run_amp(
                args.config, args.limits, args.build / AMP, args.jobs)
            body = amp_tables(results, crossing_pick, offset, locked_pick, mismatch, wiring, limits)
            faults = amp_faults(results, offset, mismatch, limits)
        elif args.part == "detector":
            results, editors = run_detector(args.config, args.limits, args.build / DETECTOR, args.jobs)
            body = detector_tables(results, editors)
            faults = detector_faults(results)
        else:
            body = run_bitline(args.config, args.limits, args.build / "bitline", args.jobs)
    except CrossingError as err:
        print(f"crossings: FAILED: {err}", file=sys.stderr)
        return 1
    lines = [f"Generated by `{COMMAND} {args.part}` from {os.path.relpath(args.config, ROOT)}; do not edit.", "",
             *body, ""]
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines))
    print("\n".join(lines))
    print(f"crossings: wrote {os.path.relpath(table, ROOT)}")
    for fault in faults:
        print(f"crossings: FAILS: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
