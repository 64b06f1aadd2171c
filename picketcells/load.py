"""Bitline load of a 512-word column of pk_bitcell_6t."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from picketcells.extraction import (KIT, NUMBER, WIRING, Element, ExtractionError, Wiring, find_tool, kit_dir,
                                    read_layout, read_subckt, run_magic, spice_value)

REPO_ROOT = Path(__file__).resolve().parent.parent
CELL = "pk_bitcell_6t"

WORDS = 512

# Drain small-signal test: low frequency so only capacitance shows in Im(I).
AC_FREQ_HZ = 1.0e6
AC_AMPLITUDE_V = 1.0e-3
AGREEMENT_TOL = 0.05

# Precharge level when sizes.toml has no vpre_below_vdd_v.
VPRE_BELOW_VDD_DEFAULT_V = 0.05

# Kit minimum of sg13_lv: L 0.13 um, W 0.15 um (header of libs.tech/ngspice/models/cornerMOSlv.lib).
MIN_L_UM = 0.13
MIN_W_UM = 0.15

# GDS layers of the kit: Metal3 (every purpose), the Metal3 pin and the cell boundary
METAL3 = 30
METAL3_PIN = (30, 2)
PR_BOUNDARY = (189, 4)

STACK_CELLS = 3
STACK_C_TOL = 0.10


@dataclass(frozen=True)
class Corner:
    name: str
    mos_lib: str
    vdd_v: float
    temp_c: float
    wiring: str


CORNERS = (
    Corner("tt", "mos_tt", 1.20, 27.0, "nom"),
    Corner("ss_hot", "mos_ss", 1.08, 125.0, "wcs"),
    Corner("ss_cold", "mos_ss", 1.08, -40.0, "wcs"),
    Corner("ff_hot", "mos_ff", 1.32, 125.0, "bcs"),
    Corner("ff_cold", "mos_ff", 1.32, -40.0, "bcs"),
    Corner("sf", "mos_sf", 1.20, 27.0, "nom"),
    Corner("fs", "mos_fs", 1.20, 27.0, "nom"),
)


class LoadError(Exception):
    """A failure that must stop the run before anything is written."""


@dataclass(frozen=True)
class Sizes:
    path: Path
    vpre_below_vdd_v: float | None


@dataclass(frozen=True)
class AccessDevice:
    name: str
    model: str
    w_um: float
    l_um: float
    bl_area_um2: float
    bl_perimeter_um: float
    other_area_um2: float
    other_perimeter_um: float
    others: tuple[tuple[str, float], ...]


@dataclass(frozen=True)
class Extracted:
    path: Path
    access: AccessDevice
    cwire_f: float
    bl_capacitors: int


@dataclass(frozen=True)
class Geometry:
    path: Path
    height_um: float
    bitline_width_um: float


@dataclass(frozen=True)
class Stack:
    wiring: Wiring
    c_f: float
    r_drains_ohm: tuple[float, float, float]

    @property
    def r_line_ohm(self) -> float:
        # Each drain hangs off the Metal3 through about 35 ohm of contact and vias, which a drain to
        # drain figure would count twice. The three pairs cancel those legs and leave the Metal3
        # between the first and third drains, two cell pitches.
        r01, r12, r02 = self.r_drains_ohm
        return 2 * r02 - r01 - r12

    @property
    def r_word_ohm(self) -> float:
        return self.r_line_ohm / 2

    @property
    def c_word_f(self) -> float:
        return self.c_f / STACK_CELLS


@dataclass(frozen=True)
class CornerLoad:
    corner: Corner
    vpre_v: float
    cd_op_f: float
    cd_ac_f: float
    cwire_nom_f: float
    cwire_word_f: float
    rword_ohm: float
    rword_nom_ohm: float

    @property
    def cbl_f(self) -> float:
        return WORDS * (self.cd_op_f + self.cwire_word_f)

    @property
    def cbl_nomwire_f(self) -> float:
        return WORDS * (self.cd_op_f + self.cwire_nom_f)

    @property
    def rbl_ohm(self) -> float:
        return WORDS * self.rword_ohm

    @property
    def rbl_nom_ohm(self) -> float:
        return WORDS * self.rword_nom_ohm


# ---------------------------------------------------------------- sizes and kit

def read_sizes(path: Path) -> Sizes:
    """Read vpre_below_vdd_v, at the top level or in one table; nothing else is needed."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"sizes file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise LoadError(f"sizes file {path} is not valid TOML: {err}") from err

    found = []
    if "vpre_below_vdd_v" in data:
        found.append(("top level", data))
    for name, table in data.items():
        if isinstance(table, dict) and "vpre_below_vdd_v" in table:
            found.append((f"[{name}]", table))
    if len(found) > 1:
        raise LoadError(f"{path}: vpre_below_vdd_v appears in {len(found)} places; keep one")
    below = None
    if found:
        where, table = found[0]
        value = table["vpre_below_vdd_v"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not 0 <= value < 0.5:
            raise LoadError(f"{path} {where}: vpre_below_vdd_v = {value!r} is not a level in 0 to 0.5 V")
        below = float(value)
    return Sizes(path, below)


def vpre_below_v(sizes: Sizes) -> float:
    return VPRE_BELOW_VDD_DEFAULT_V if sizes.vpre_below_vdd_v is None else sizes.vpre_below_vdd_v


def vpre_v(vdd_v: float, sizes: Sizes) -> tuple[float, str]:
    """Precharge level: one expression at every corner, vpre = vdd - vpre_below_vdd_v."""
    below = vpre_below_v(sizes)
    if sizes.vpre_below_vdd_v is not None:
        return vdd_v - below, f"vdd - {below:g} V (sizes.toml vpre_below_vdd_v)"
    return vdd_v - below, f"vdd - {below:g} V (default: sizes.toml has no vpre_below_vdd_v)"


def check_tech_lines(kit: Path) -> Path:
    """The quoted Metal3 sheet resistances must still be the kit's, else this file is stale."""
    tech = kit / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    if not tech.is_file():
        raise LoadError(f"Magic extraction rules {tech} do not exist")
    lines = {" ".join(line.split()) for line in tech.read_text().splitlines()}
    for wiring in WIRING.values():
        if wiring.tech_line not in lines:
            raise LoadError(f"{tech} no longer holds the quoted line '{wiring.tech_line}'")
    return tech


# ---------------------------------------------------------------- SPICE netlists

def is_piece(node: str, net: str) -> bool:
    """A piece of a net split by the R extraction: NET, NET__label..., or Magic's own NET.t0."""
    return node == net or node.startswith(net + "__") or node.startswith(net + ".")


def _is_mos(element: Element) -> bool:
    return element.name[0].upper() in "XM" and element.model.lower().endswith(("nmos", "pmos")) \
        and len(element.nodes) == 4


def access_devices(elements: list[Element], bitline: str, wordline: str) -> list[tuple[Element, str]]:
    """Transistors with the gate on the word line and a diffusion on the bitline, with that side (d or s)."""
    found = []
    for element in elements:
        if not _is_mos(element):
            continue
        drain, gate, source, _ = element.nodes
        if not is_piece(gate, wordline):
            continue
        if is_piece(drain, bitline):
            found.append((element, "d"))
        elif is_piece(source, bitline):
            found.append((element, "s"))
    return found


def read_extracted(path: Path) -> Extracted:
    elements = read_subckt(path, CELL)

    # Access device on BL
    found = access_devices(elements, "BL", "WL")
    if len(found) != 1:
        names = ", ".join(element.name for element, _ in found) or "none"
        raise LoadError(f"{path}: expected exactly one transistor with its gate on WL and a diffusion "
                        f"on BL, found {len(found)} ({names})")
    device, side = found[0]
    missing = [key for key in ("w", "l", "ad", "pd", "as", "ps") if key not in device.params]
    if missing:
        raise LoadError(f"{path}: access device {device.name} has no {', '.join(missing)}")
    if not device.model.lower().endswith("nmos"):
        raise LoadError(f"{path}: access device {device.name} is a {device.model}, not an nmos")
    w_um = device.params["w"] * 1e6
    l_um = device.params["l"] * 1e6
    if w_um < MIN_W_UM - 1e-6:
        raise LoadError(f"{path}: access device {device.name} w = {w_um:g} um is under the kit minimum {MIN_W_UM} um")
    if l_um < MIN_L_UM - 1e-6:
        raise LoadError(f"{path}: access device {device.name} l = {l_um:g} um is under the kit minimum {MIN_L_UM} um")
    bl, other = ("ad", "pd"), ("as", "ps")
    if side == "s":
        bl, other = other, bl
    access = AccessDevice(
        name=device.name, model=device.model, w_um=w_um, l_um=l_um,
        bl_area_um2=device.params[bl[0]] * 1e12, bl_perimeter_um=device.params[bl[1]] * 1e6,
        other_area_um2=device.params[other[0]] * 1e12, other_perimeter_um=device.params[other[1]] * 1e6,
        others=tuple((key, value) for key, value in device.params.items()
                     if key not in ("w", "l", "ad", "pd", "as", "ps")))

    # Wire: every capacitor from a BL piece to another net
    total, count = 0.0, 0
    for element in elements:
        if element.name[0].upper() != "C":
            continue
        a, b = (is_piece(node, "BL") for node in element.nodes)
        if a != b:
            total += element.value
            count += 1
    if count == 0 or total <= 0:
        raise LoadError(f"{path}: no capacitor between BL and another net")
    return Extracted(Path(path), access, total, count)


# ---------------------------------------------------------------- drawing

def _bl_texts(db, layout, top) -> list:
    texts = []
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != METAL3:
            continue
        iterator = top.begin_shapes_rec(index)
        iterator.shape_flags = db.Shapes.STexts
        while not iterator.at_end():
            text = iterator.shape().text.transformed(iterator.trans())
            if text.string == "BL":
                texts.append(text)
            iterator.next()
    return texts


def read_geometry(path: Path) -> Geometry:
    """Bitcell height (prBoundary) and the width of the BL Metal3 pin."""
    db, layout, top = read_layout(path, CELL)
    boundary = layout.find_layer(*PR_BOUNDARY)
    if boundary is None or top.bbox_per_layer(boundary).empty():
        raise LoadError(f"layout {path} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    height_um = top.bbox_per_layer(boundary).height() * layout.dbu

    texts = _bl_texts(db, layout, top)
    pin = layout.find_layer(*METAL3_PIN)
    widths = set()
    if pin is not None:
        region = db.Region(top.begin_shapes_rec(pin))
        for polygon in region.each_merged():
            box = polygon.bbox()
            if any(box.contains(text.trans.disp.to_p()) for text in texts):
                widths.add(min(box.width(), box.height()))
    if not widths:
        raise LoadError(f"layout {path} has no Metal3 pin under a BL label")
    if len(widths) > 1:
        raise LoadError(f"layout {path}: the BL Metal3 pins differ in width "
                        f"({', '.join(f'{w * layout.dbu:g}' for w in sorted(widths))} um)")
    return Geometry(Path(path), height_um, widths.pop() * layout.dbu)


def write_stack(gds: Path, out: Path) -> Path:
    """Three cells as in a column, the middle one mirrored; one BL label at the bottom, word lines WL0 to WL2.

    Every other label is dropped, so Magic names those nets itself and the BL net starts at the
    bottom of the stack, as the pin of a column does.
    """
    db, layout, top = read_layout(gds, CELL)
    boundary = layout.find_layer(*PR_BOUNDARY)
    box = top.bbox_per_layer(boundary)
    height = box.height()
    bottom = box.bottom

    # Place the three cells
    placements = (
        db.Trans(0, -bottom),
        db.Trans(db.Trans.M0, 0, 2 * height + bottom),
        db.Trans(0, 2 * height - bottom),
    )
    stack_layout = db.Layout()
    stack_layout.dbu = layout.dbu
    stack = stack_layout.create_cell(f"{CELL}_stack")
    bl_lowest = None
    for number, trans in enumerate(placements):
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            target = stack.shapes(stack_layout.layer(info))
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                place = db.ICplxTrans(trans) * iterator.trans()
                if shape.is_text():
                    moved = shape.text.transformed(place)
                    text = db.Text(moved.string, db.Trans(moved.x, moved.y))
                    if text.string == "WL":
                        target.insert(db.Text(f"WL{number}", text.trans))
                    elif text.string == "BL" and (bl_lowest is None or text.trans.disp.y < bl_lowest[1].trans.disp.y):
                        bl_lowest = (target, text)
                elif shape.is_polygon() or shape.is_box() or shape.is_path():
                    target.insert(shape.polygon.transformed(place))
                iterator.next()
    if bl_lowest is None:
        raise LoadError(f"layout {gds} has no BL label")
    bl_lowest[0].insert(bl_lowest[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    stack_layout.write(str(out))
    return out


# ---------------------------------------------------------------- ngspice

def _deck(corner: Corner, access: AccessDevice, vpre: float, analysis: str) -> str:
    instance = f"@n.xacc.n{access.model}"
    # Pass the extracted pre_layout=0 on, as signoff's runs of the extracted cell do. It shortens the
    # modelled gate overlap (lov in sg13g2_moslv_parm.lib) by the part the extraction holds as wire;
    # the kit's default of 1 gave a drain 14 % larger at tt.
    others = "".join(f" {key}={value:.6g}" for key, value in access.others)
    if analysis == "op":
        source_ac = ""
        control = f"""op
let cdd = {instance}[cdd]
let cgdol = {instance}[cgdol]
let cjd = {instance}[cjd]
echo "pk_cdd_f $&cdd"
echo "pk_cgdol_f $&cgdol"
echo "pk_cjd_f $&cjd"
"""
    elif analysis == "ac":
        source_ac = f" ac {AC_AMPLITUDE_V:g}"
        control = f"""ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}
let ire = real(i(vbl))
let iim = imag(i(vbl))
echo "pk_ire_a $&ire"
echo "pk_iim_a $&iim"
"""
    else:
        raise ValueError(analysis)
    return f"""* picketcells load: access-device drain capacitance, {analysis} method, corner {corner.name}
* Written by `python -m picketcells.load`; regenerated on every run.
.lib cornerMOSlv.lib {corner.mos_lib}
.temp {corner.temp_c:g}
* Bitline at the precharge level; word line, storage node and bulk at 0 V.
vbl bl 0 dc {vpre:.6g}{source_ac}
vwl wl 0 dc 0
vsn sn 0 dc 0
vsub sub 0 dc 0
xacc bl wl sn sub {access.model} w={access.w_um:.6g}u l={access.l_um:.6g}u{others}
+ ad={access.bl_area_um2:.6g}p pd={access.bl_perimeter_um:.6g}u as={access.other_area_um2:.6g}p ps={access.other_perimeter_um:.6g}u
.control
set num_threads=1
{control}.endc
.end
"""


def _run_ngspice(run_dir: Path, deck: str, kit: Path, keys: tuple[str, ...]) -> dict[str, float]:
    ngspice = find_tool("ngspice")
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise LoadError(f"{spiceinit} does not exist")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run_dir, env=env,
                          capture_output=True, text=True)
    (run_dir / "ngspice.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise LoadError(f"ngspice failed in {run_dir} (exit {proc.returncode}); see ngspice.log")
    values = {}
    for key in keys:
        match = re.search(rf"^{key} {NUMBER}\s*$", proc.stdout, re.MULTILINE)
        if not match:
            raise LoadError(f"ngspice in {run_dir} printed no '{key}' line; see ngspice.log")
        values[key] = float(match.group(1))
        if not math.isfinite(values[key]):
            raise LoadError(f"ngspice in {run_dir}: {key} is not finite")
    return values


def drain_c_op(corner: Corner, access: AccessDevice, vpre: float, kit: Path, build: Path) -> float:
    """PSP operating-point drain capacitance: intrinsic cdd + gate-drain overlap cgdol + junction cjd."""
    deck = _deck(corner, access, vpre, "op")
    v = _run_ngspice(build / f"{corner.name}_op", deck, kit, ("pk_cdd_f", "pk_cgdol_f", "pk_cjd_f"))
    return v["pk_cdd_f"] + v["pk_cgdol_f"] + v["pk_cjd_f"]


def drain_c_ac(corner: Corner, access: AccessDevice, vpre: float, kit: Path, build: Path) -> float:
    """Drain capacitance from the drain's AC current: C = Im(I_drain) / (2 pi f V)."""
    deck = _deck(corner, access, vpre, "ac")
    v = _run_ngspice(build / f"{corner.name}_ac", deck, kit, ("pk_ire_a", "pk_iim_a"))
    # i(vbl) flows into the source's + terminal, out of the drain: the drain current is its negative.
    return -v["pk_iim_a"] / (2 * math.pi * AC_FREQ_HZ * AC_AMPLITUDE_V)


def check_agreement(c_op_f: float, c_ac_f: float, tol: float = AGREEMENT_TOL, what: str = "") -> float:
    """The two drain capacitances must both be positive and differ by at most tol of the smaller."""
    label = f"{what}: " if what else ""
    if not (math.isfinite(c_op_f) and math.isfinite(c_ac_f)) or c_op_f <= 0 or c_ac_f <= 0:
        raise LoadError(f"{label}drain capacitance not positive: op {c_op_f:.4g} F, ac {c_ac_f:.4g} F")
    rel = abs(c_op_f - c_ac_f) / min(c_op_f, c_ac_f)
    if rel > tol:
        raise LoadError(f"{label}op ({c_op_f * 1e15:.4f} fF) and ac ({c_ac_f * 1e15:.4f} fF) drain "
                        f"capacitances differ by {rel * 100:.2f} %, over {tol * 100:g} %")
    return rel


# ---------------------------------------------------------------- Magic on the stack

def _magic_script(stack_gds: Path, style: str) -> str:
    # Take C from a pass without resistance, as signoff's extraction does. The resistance pass
    # reports other BL capacitances (0.998 fF against 0.673 fF on the single cell).
    top = f"{CELL}_stack"
    return f"""crashbackups stop
if {{[catch {{
drc off
gds read "{stack_gds}"
load {top}
select top cell
expand
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o stack_c.spice
extract do resistance
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o stack_rc.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def resistance(resistors: list[tuple[str, str, float]], a: str, b: str) -> float:
    """Resistance between two nodes of a resistor network."""
    import numpy as np

    nodes = sorted({n for r in resistors for n in r[:2]})
    for node in (a, b):
        if node not in nodes:
            raise LoadError(f"node {node} is on no resistor of the network")
    index = {n: i for i, n in enumerate(n for n in nodes if n != b)}
    g = np.zeros((len(index), len(index)))
    for n1, n2, ohm in resistors:
        if ohm <= 0:
            raise LoadError(f"resistor {n1}-{n2} of {ohm} ohm is not positive")
        for x, y in ((n1, n2), (n2, n1)):
            if x in index:
                g[index[x], index[x]] += 1 / ohm
                if y in index:
                    g[index[x], index[y]] -= 1 / ohm
    current = np.zeros(len(index))
    current[index[a]] = 1.0
    try:
        volts = np.linalg.solve(g, current)
    except np.linalg.LinAlgError as err:
        raise LoadError(f"the resistor network between {a} and {b} is not connected") from err
    return float(volts[index[a]])


def stack_bl(run_dir: Path) -> tuple[float, tuple[float, float, float]]:
    """BL capacitance of the stack and the resistances between the access drains of cells 0-1, 1-2, 0-2."""
    c_elements = read_subckt(run_dir / "stack_c.spice", f"{CELL}_stack")
    c_total, count = 0.0, 0
    for element in c_elements:
        if element.name[0].upper() == "C" and ("BL" in element.nodes) and element.nodes[0] != element.nodes[1]:
            c_total += element.value
            count += 1
    if count == 0:
        raise LoadError(f"{run_dir / 'stack_c.spice'}: no capacitor on BL")

    rc_path = run_dir / "stack_rc.spice"
    rc_elements = read_subckt(rc_path, f"{CELL}_stack")
    resistors = [(e.nodes[0], e.nodes[1], e.value) for e in rc_elements
                 if e.name[0].upper() == "R" and all(is_piece(n, "BL") for n in e.nodes)]
    if not resistors:
        raise LoadError(f"{rc_path}: the R extraction left no resistor on BL")
    drains = []
    for number in range(STACK_CELLS):
        found = access_devices(rc_elements, "BL", f"WL{number}")
        if len(found) != 1:
            raise LoadError(f"{rc_path}: expected one access device on WL{number}, found {len(found)}")
        element, side = found[0]
        drains.append(element.nodes[0 if side == "d" else 2])
    r01 = resistance(resistors, drains[0], drains[1])
    r12 = resistance(resistors, drains[1], drains[2])
    r02 = resistance(resistors, drains[0], drains[2])
    return c_total, (r01, r12, r02)


def magic_stack(wiring: Wiring, stack_gds: Path, kit: Path, build: Path) -> Stack:
    run_dir = build / f"stack_{wiring.name}"
    run_magic(_magic_script(stack_gds.resolve(), wiring.magic_style), run_dir, wiring.magic_style, kit)
    c_f, drains = stack_bl(run_dir)
    stack = Stack(wiring, c_f, drains)
    if not stack.r_line_ohm > 0:
        raise LoadError(f"stack {wiring.name}: the bitline between the first and third access drains "
                        f"comes out at {stack.r_line_ohm:.4g} ohm; see {run_dir}")
    return stack


def check_stack_c(stack: Stack, cwire_f: float, tol: float = STACK_C_TOL) -> float:
    """The stack's C per word must be the single cell's extracted wire within tol."""
    rel = stack.c_word_f / cwire_f - 1
    if abs(rel) > tol:
        raise LoadError(
            f"the stack of {STACK_CELLS} cells gives {stack.c_word_f * 1e15:.4f} fF of BL per word at "
            f"{stack.wiring.magic_style}, {rel * 100:+.1f} % from the {cwire_f * 1e15:.4f} fF of the "
            f"extracted cell (over {tol * 100:g} %); the corner wire is scaled by the stack, so the two "
            f"extractions must see the same bitline")
    return rel


# ---------------------------------------------------------------- picking and writing

def pick_corners(cbl_by_corner: dict[str, float]) -> tuple[str, str]:
    """Names of the corners with the least and the most C."""
    if not cbl_by_corner:
        raise LoadError("no corner loads to pick from")
    least = min(cbl_by_corner, key=lambda name: cbl_by_corner[name])
    most = max(cbl_by_corner, key=lambda name: cbl_by_corner[name])
    return least, most


def _fmt_f(c_f: float) -> str:
    return f"{c_f * 1e15:.4g}f"


def _label(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO_ROOT))
    except ValueError:
        return str(path)


@dataclass(frozen=True)
class Result:
    loads: list[CornerLoad]
    vpre_note: str
    below_v: float
    extracted: Extracted
    geometry: Geometry
    stacks: dict[str, Stack]


def render(result: Result) -> str:
    loads = result.loads
    by_name = {load.corner.name: load for load in loads}
    least, most = pick_corners({name: load.cbl_f for name, load in by_name.items()})
    rbl = max(load.rbl_ohm for load in loads)
    rbl_corner = max(loads, key=lambda load: load.rbl_ohm).corner.name
    access = result.extracted.access
    geometry = result.geometry
    lines = [
        "* benches/bitline_load.spice: GENERATED by `python -m picketcells.load`. Do not edit.",
        f"* Bitline load of a {WORDS}-word column of {CELL}; place as a pi (C/2, R, C/2), pin at the near end.",
        f"* Drawing: {_label(result.extracted.path)} and {_label(geometry.path)}; bitcell height "
        f"{geometry.height_um:g} um, BL Metal3 {geometry.bitline_width_um:g} um wide.",
        f"* Access device {access.name} ({access.model} w = {access.w_um:g} um, l = {access.l_um:g} um"
        f"{''.join(f', {key} = {value:g}' for key, value in access.others)}): "
        f"BL side {access.bl_area_um2:.4g} um2 and {access.bl_perimeter_um:.4g} um, "
        f"storage side {access.other_area_um2:.4g} um2 and {access.other_perimeter_um:.4g} um.",
        f"* Operating point: gate 0 V, drain at vpre = {result.vpre_note}, source (stored 0) 0 V, bulk 0 V.",
        f"* Wire per word, nominal: {result.extracted.cwire_f * 1e15:.4f} fF, the sum of the "
        f"{result.extracted.bl_capacitors} extracted capacitors from BL to other nets.",
        f"* Stack of {STACK_CELLS} cells (middle one mirrored), Magic per style: wiring style cstack_fF "
        "cstack_word_fF rdrain13_ohm rline13_ohm rword_ohm rhand_word_ohm",
    ]
    for stack in result.stacks.values():
        w = stack.wiring
        hand = w.rsheet_mohm * 1e-3 * geometry.height_um / geometry.bitline_width_um
        lines.append(
            f"* stack {w.name} {w.magic_style} {stack.c_f * 1e15:.4f} {stack.c_word_f * 1e15:.4f} "
            f"{stack.r_drains_ohm[2]:.3f} {stack.r_line_ohm:.4f} {stack.r_word_ohm:.4f} {hand:.4f}")
    lines += [
        "* rline13 = 2 r(d1,d3) - r(d1,d2) - r(d2,d3) removes the contact and via legs from the drains "
        "to the Metal3; rword = rline13 / 2.",
        "* cwire at a corner = nominal cwire x cstack(style) / cstack(nominal).",
        "* Per corner: corner vdd_v temp_c wiring vpre_v cd_op_fF cd_ac_fF agree_pct cwire_nom_fF "
        "cwire_fF cbl_fF rbl_ohm cbl_nomwire_fF rbl_nom_ohm",
    ]
    for load in loads:
        c = load.corner
        rel = abs(load.cd_op_f - load.cd_ac_f) / min(load.cd_op_f, load.cd_ac_f)
        lines.append(
            f"* corner {c.name} {c.vdd_v:.2f} {c.temp_c:g} {c.wiring} {load.vpre_v:.3f} "
            f"{load.cd_op_f * 1e15:.4f} {load.cd_ac_f * 1e15:.4f} {rel * 100:.3f} "
            f"{load.cwire_nom_f * 1e15:.4f} {load.cwire_word_f * 1e15:.4f} "
            f"{load.cbl_f * 1e15:.2f} {load.rbl_ohm:.1f} {load.cbl_nomwire_f * 1e15:.2f} {load.rbl_nom_ohm:.1f}")
    lines += [
        f"* cbl = {WORDS} x (cd_op + cwire). cbl_min from {least} (for kickback), cbl_max from {most} (for swing).",
        "* The nominal-wire figures are what signoff simulates, every corner on its one nominal extraction.",
        f"* rbl is the most R of the seven corners ({rbl_corner}): more R is the worse case for both kick and swing.",
        "* Units: rbl in ohm; cbl_min and cbl_max in farad (suffix f = 1e-15).",
        f".param rbl={rbl:.1f} cbl_min={_fmt_f(by_name[least].cbl_f)} cbl_max={_fmt_f(by_name[most].cbl_f)}",
        "* Precharge level of every bench, vpre = vdd - vpre_below_vdd (V).",
        f".param vpre_below_vdd={result.below_v:g}",
        "* Drawn bitcell height and BL Metal3 width (m).",
        f".param bitcell_height={geometry.height_um * 1e-6:.6g} bitline_width={geometry.bitline_width_um * 1e-6:.6g}",
        "",
    ]
    return "\n".join(lines)


def compute(sizes: Sizes, extracted_path: Path, gds_path: Path, build: Path,
            kit_name: str = KIT, corners: tuple[Corner, ...] = CORNERS) -> Result:
    # Raise extraction faults as LoadError, the error both runs report
    try:
        kit = kit_dir(kit_name)
        check_tech_lines(kit)
        extracted = read_extracted(extracted_path)
        geometry = read_geometry(gds_path)
        print(f"picketcells.load: access device {extracted.access.name}, w {extracted.access.w_um:g} um, "
              f"l {extracted.access.l_um:g} um; wire {extracted.cwire_f * 1e15:.4f} fF per word", flush=True)

        # Stack at each wiring style
        stack_gds = write_stack(gds_path, build / "stack" / f"{CELL}_stack.gds")
        stacks = {}
        for name, wiring in WIRING.items():
            stacks[name] = magic_stack(wiring, stack_gds, kit, build)
            print(f"picketcells.load: stack {wiring.magic_style}: {stacks[name].c_word_f * 1e15:.4f} fF "
                  f"and {stacks[name].r_word_ohm:.4f} ohm per word", flush=True)
        check_stack_c(stacks["nom"], extracted.cwire_f)

        # Drain at each corner
        loads = []
        vpre_note = ""
        for corner in corners:
            vpre, vpre_note = vpre_v(corner.vdd_v, sizes)
            c_op = drain_c_op(corner, extracted.access, vpre, kit, build)
            c_ac = drain_c_ac(corner, extracted.access, vpre, kit, build)
            check_agreement(c_op, c_ac, what=f"corner {corner.name}")
            stack = stacks[corner.wiring]
            loads.append(CornerLoad(
                corner=corner, vpre_v=vpre, cd_op_f=c_op, cd_ac_f=c_ac, cwire_nom_f=extracted.cwire_f,
                cwire_word_f=extracted.cwire_f * stack.c_f / stacks["nom"].c_f,
                rword_ohm=stack.r_word_ohm, rword_nom_ohm=stacks["nom"].r_word_ohm))
            print(f"picketcells.load: corner {corner.name}: drain {c_op * 1e15:.4f} fF", flush=True)
        return Result(loads, vpre_note, vpre_below_v(sizes), extracted, geometry, stacks)
    except ExtractionError as err:
        raise LoadError(str(err)) from err


# ---------------------------------------------------------------- the corner crossings

@dataclass(frozen=True)
class Bounds:
    path: Path
    rbl_ohm: float
    cbl_min_f: float
    cbl_max_f: float


def read_bounds(path: Path) -> Bounds:
    """rbl, cbl_min and cbl_max from the .param lines of a bitline load file."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"load file {path} does not exist: make it with `make load`")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    # Gather every parameter
    found: dict[str, list[str]] = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".param":
            continue
        for item in fields[1:]:
            key, equals, text = item.partition("=")
            if not equals:
                raise LoadError(f"{path}: cannot parse '{item}' in the line '{line}'")
            found.setdefault(key.lower(), []).append(text)

    values = {}
    for key in ("rbl", "cbl_min", "cbl_max"):
        texts = found.get(key, [])
        if len(texts) != 1:
            raise LoadError(f"{path}: parameter {key} is set {len(texts)} times; it needs one")
        try:
            values[key] = spice_value(texts[0])
        except ValueError as err:
            raise LoadError(f"{path}: {key}={texts[0]} is not a SPICE number") from err
        if not (math.isfinite(values[key]) and values[key] > 0):
            raise LoadError(f"{path}: {key}={texts[0]} is not a positive finite value")
    if values["cbl_min"] > values["cbl_max"]:
        raise LoadError(f"{path}: cbl_min={found['cbl_min'][0]} is above cbl_max={found['cbl_max'][0]}")
    return Bounds(path, values["rbl"], values["cbl_min"], values["cbl_max"])


def _c_as_written(c_f: float) -> float:
    return spice_value(_fmt_f(c_f))


def _r_as_written(r_ohm: float) -> float:
    return float(f"{r_ohm:.1f}")


def check_bounds(cbl_f: float, rbl_ohm: float, bounds: Bounds) -> tuple[str, str]:
    """Where a corner's C falls against [cbl_min, cbl_max] (below, inside, above) and its R against rbl."""
    # Round both sides as the load file rounds them: the locked corners that set the bounds must
    # land on them, not a hair outside.
    cbl, least, most = (_c_as_written(value) for value in (cbl_f, bounds.cbl_min_f, bounds.cbl_max_f))
    where = "below" if cbl < least else "above" if cbl > most else "inside"
    return where, "at most" if _r_as_written(rbl_ohm) <= _r_as_written(bounds.rbl_ohm) else "over"


def outside(rows: list[tuple[CornerLoad, str, str, str]]) -> list[str]:
    """Names of the corners whose C or R falls outside the bounds."""
    return [load.corner.name for load, _, where, r_verdict in rows if where != "inside" or r_verdict != "at most"]


def crossing_table(rows: list[tuple[CornerLoad, str, str, str]], bounds: Bounds, command: str) -> str:
    lines = [f"# Bitline load at the corner crossings, generated by `{command}`", "",
             f"Bounds from {_label(bounds.path)}: cbl_min {bounds.cbl_min_f * 1e15:g} fF (for kickback), "
             f"cbl_max {bounds.cbl_max_f * 1e15:g} fF (for swing), rbl {bounds.rbl_ohm:g} ohm. "
             f"cbl = {WORDS} x (cd_op + wire per word); each figure is rounded as the load file rounds it "
             "before it is held against the bounds.", "",
             "| corner | kind | wiring | vpre V | drain cd fF (op) | wire per word fF | cbl fF | rbl ohm "
             "| cbl with nominal wire fF | cbl in [cbl_min, cbl_max] | rbl against the file's rbl |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for load, kind, where, r_verdict in rows:
        c = load.corner
        lines.append(f"| {c.name} | {kind} | {c.wiring} | {load.vpre_v:.3f} | {load.cd_op_f * 1e15:.4f} "
                     f"| {load.cwire_word_f * 1e15:.4f} | {load.cbl_f * 1e15:.2f} | {load.rbl_ohm:.1f} "
                     f"| {load.cbl_nomwire_f * 1e15:.2f} | {where} | {r_verdict} |")
    return "\n".join(lines) + "\n"


def check_locked(locked) -> None:
    """The locked corners of the specification must be the ones the load file was made at."""
    given = {(c.name, c.mos_lib, c.vdd, c.temp, c.wiring) for c in locked}
    held = {(c.name, c.mos_lib, c.vdd_v, c.temp_c, c.wiring) for c in CORNERS}
    if given != held:
        raise LoadError(f"the locked corners ({', '.join(sorted(c.name for c in locked))}) are not the "
                        f"{len(CORNERS)} corners of picketcells.load.CORNERS; the bounds would not be theirs")


def crossings_main(args: argparse.Namespace, command: str) -> int:
    # Import here, so that the load file alone does not lean on the crossings module.
    from picketcells.crossings import CrossingError, read_corners

    # Drop the last table first, so that a run that stops leaves none behind to be read as this one.
    args.table.unlink(missing_ok=True)
    try:
        try:
            crossings, locked = read_corners(args.crossings)
        except CrossingError as err:
            raise LoadError(str(err)) from err
        check_locked(locked)
        bounds = read_bounds(args.out)
        print(f"picketcells.load: {len(crossings)} crossings from {_label(args.crossings)} and "
              f"{len(locked)} locked corners; bounds from {_label(args.out)}", flush=True)
        corners = tuple(Corner(c.name, c.mos_lib, c.vdd, c.temp, c.wiring) for c in crossings + locked)
        kinds = {c.name: "locked" if c.locked else "crossing" for c in crossings + locked}
        result = compute(read_sizes(args.sizes), args.extracted, args.gds, args.build / "crossings", args.kit,
                         corners)
    except LoadError as err:
        print(f"picketcells.load: FAILED: {err}", file=sys.stderr)
        print(f"picketcells.load: no table written to {_label(args.table)}", file=sys.stderr)
        return 1

    rows = [(load, kinds[load.corner.name], *check_bounds(load.cbl_f, load.rbl_ohm, bounds)) for load in result.loads]
    text = crossing_table(rows, bounds, command)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(text)
    sys.stdout.write(text)
    print(f"picketcells.load: wrote {_label(args.table)}; {_label(args.out)} is left as it was", flush=True)

    # Judge the crossings
    failing = outside([row for row in rows if row[1] == "crossing"])
    stale = outside([row for row in rows if row[1] == "locked"])
    if failing:
        print(f"picketcells.load: FAILED: crossings outside the bounds: {', '.join(failing)}", file=sys.stderr)
    if stale:
        print(f"picketcells.load: FAILED: locked corners outside the bounds they set: {', '.join(stale)}; "
              f"{_label(args.out)} does not match this extraction", file=sys.stderr)
    if failing or stale:
        return 1
    print(f"picketcells.load: all {len(crossings)} crossings inside [cbl_min, cbl_max] and at most rbl", flush=True)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m picketcells.load", description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", type=Path, default=REPO_ROOT / "sizes.toml", help="sizes file")
    parser.add_argument("--extracted", type=Path, default=REPO_ROOT / "build" / "extracted" / f"{CELL}.spice",
                        help="extracted bitcell netlist")
    parser.add_argument("--gds", type=Path, default=REPO_ROOT / "build" / "gds" / f"{CELL}.gds",
                        help="bitcell layout")
    parser.add_argument("--out", type=Path, default=REPO_ROOT / "benches" / "bitline_load.spice",
                        help="load file; with --crossings it is read for its bounds and left unchanged")
    parser.add_argument("--build", type=Path, default=REPO_ROOT / "build" / "load", help="run folders")
    parser.add_argument("--kit", default=KIT, help=argparse.SUPPRESS)
    parser.add_argument("--crossings", type=Path,
                        help="crossings file: load at each crossing and locked corner, held against the load file")
    parser.add_argument("--table", type=Path, default=REPO_ROOT / "build" / "crossings" / "bitline_load.md",
                        help="table written with --crossings")
    args = parser.parse_args(argv)
    if args.crossings is not None:
        words = sys.argv[1:] if argv is None else argv
        return crossings_main(args, " ".join([parser.prog, *words]))
    try:
        sizes = read_sizes(args.sizes)
        text = render(compute(sizes, args.extracted, args.gds, args.build, args.kit))
    except LoadError as err:
        print(f"picketcells.load: FAILED: {err}", file=sys.stderr)
        print(f"picketcells.load: nothing written to {args.out}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    sys.stdout.write(text)
    print(f"picketcells.load: wrote {_label(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
