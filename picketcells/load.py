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

REPO_ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

WORDS = 512

# Mirrored neighbours share one bitline contact, so each word carries half a drain diffusion
# (its full gate-drain overlap stays its own). This is the usual 6T column; recount it when the
# pk_bitcell_6t drawing exists.
DRAIN_CELLS_PER_CONTACT = 2
# Drain diffusion length between the two access gates around the shared contact: the kit's z2
# (0.38 um) in subckt sg13_lv_nmos of libs.tech/ngspice/models/sg13g2_moslv_mod.lib, i.e.
# gate-to-contact space + 0.16 um contact + contact-to-gate space.
DRAIN_LENGTH_UM = 0.38
# Storage-node (source) diffusion length: the kit's z1 (0.34 um) for an unshared diffusion.
# It does not enter the drain capacitance; it is given so the model takes the explicit areas.
SOURCE_LENGTH_UM = 0.34

# Bitline wire. Four Metal2 tracks per 4.0 um column at 1.0 um pitch: VSS, BL, VDD, BLB.
# BL's neighbours are supply rails (AC ground) on both sides.
BL_WIDTH_UM = 0.30
BL_NEIGHBOUR_SPACE_UM = 0.70
# Metal2 minimum width 0.2 um and space 0.21 um: libs.tech/parasitics/itf/sg13g2_typ.itf,
# CONDUCTOR Metal2 {THICKNESS=0.490 WMIN=0.2 SMIN=0.21 RPSQ=0.088}.
M2_MIN_WIDTH_UM = 0.20
M2_MIN_SPACE_UM = 0.21

# Drain small-signal test: low frequency so only capacitance shows in Im(I).
AC_FREQ_HZ = 1.0e6
AC_AMPLITUDE_V = 1.0e-3
AGREEMENT_TOL = 0.05

# Precharge level when sizes.toml has no vpre_below_vdd_v.
VPRE_BELOW_VDD_DEFAULT_V = 0.05

# Kit model range of sg13_lv: L 0.13 to 10 um, W 0.15 to 10 um
# (header of libs.tech/ngspice/models/cornerMOSlv.lib).
L_RANGE_UM = (0.13, 10.0)
W_RANGE_UM = (0.15, 10.0)

MAGIC_LENGTHS_UM = (100.0, 200.0)


@dataclass(frozen=True)
class Wiring:
    """One Magic extraction corner of Metal2.

    All values from $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech.
    rsheet: `resist (allm2)/metal2 N`, in milliohm per square.
    area: `defaultareacap allm2 metal2 N`, aF/um2 to substrate.
    perimeter: `defaultperimeter allm2 metal2 N`, aF/um fringe to substrate per edge.
    sidewall, offset: `defaultsidewall allm2 metal2 N OFF`; coupling per um of facing edge is
    N / (space + OFF) aF/um with space in um (checked against Magic itself).
    """

    name: str
    magic_style: str
    rsheet_mohm: float
    area_af_um2: float
    perimeter_af_um: float
    sidewall_af: float
    sidewall_offset_um: float
    tech_lines: tuple[str, ...]


WIRING = {
    # Nominal: extract.tech lines 83 (resist 88) and 238-240 (variants ()).
    "nom": Wiring("nom", "ngspice()", 88.0, 18.180, 34.798, 40.981, -0.033, (
        "resist (allm2)/metal2 88",
        "defaultsidewall allm2 metal2 40.981 -0.033",
        "defaultareacap allm2 metal2 18.180",
        "defaultperimeter allm2 metal2 34.798")),
    # wcs, high R and high C: lines 109 (resist 103, variants (hrhc),(hrlc))
    # and 548-550 (maximum corner capacitances, variants (hrhc),(lrhc)).
    "wcs": Wiring("wcs", "ngspice(hrhc)", 103.0, 19.561, 38.041, 45.307, -0.032, (
        "resist (allm2)/metal2 103",
        "defaultsidewall allm2 metal2 45.307 -0.032",
        "defaultareacap allm2 metal2 19.561",
        "defaultperimeter allm2 metal2 38.041")),
    # bcs, low R and low C: lines 136 (resist 73, variants (lrhc),(lrlc))
    # and 858-860 (minimum corner capacitances, variants (hrlc),(lrlc)).
    "bcs": Wiring("bcs", "ngspice(lrlc)", 73.0, 16.737, 31.517, 36.643, -0.034, (
        "resist (allm2)/metal2 73",
        "defaultsidewall allm2 metal2 36.643 -0.034",
        "defaultareacap allm2 metal2 16.737",
        "defaultperimeter allm2 metal2 31.517")),
}
# The kit gives no temperature coefficient for Metal2 in these files; R is not scaled with T.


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
    access_w_um: float
    access_l_um: float
    bitcell_height_um: float
    vpre_below_vdd_v: float | None


@dataclass(frozen=True)
class CornerLoad:
    corner: Corner
    vpre_v: float
    cd_op_f: float
    cd_ac_f: float
    cwire_per_um_f: float
    cwire_word_f: float
    rbl_ohm: float

    @property
    def cd_word_f(self) -> float:
        return self.cd_op_f

    @property
    def cbl_f(self) -> float:
        return WORDS * (self.cd_word_f + self.cwire_word_f)


# ---------------------------------------------------------------- inputs

def _positive_number(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise LoadError(f"{where}: key {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LoadError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise LoadError(f"{where}: {key} = {value!r} is not a positive number")
    return float(value)


def read_sizes(path: Path) -> Sizes:
    """Read [bitcell] access_w_um, access_l_um, bitcell_height_um and, anywhere, vpre_below_vdd_v."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"sizes file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise LoadError(f"sizes file {path} is not valid TOML: {err}") from err
    bitcell = data.get("bitcell")
    if not isinstance(bitcell, dict):
        raise LoadError(f"sizes file {path} has no [bitcell] section")
    where = f"{path} [bitcell]"
    w = _positive_number(bitcell, "access_w_um", where)
    l = _positive_number(bitcell, "access_l_um", where)
    h = _positive_number(bitcell, "bitcell_height_um", where)
    if not W_RANGE_UM[0] <= w <= W_RANGE_UM[1]:
        raise LoadError(f"{where}: access_w_um = {w} is outside the kit model range {W_RANGE_UM} um")
    if not L_RANGE_UM[0] <= l <= L_RANGE_UM[1]:
        raise LoadError(f"{where}: access_l_um = {l} is outside the kit model range {L_RANGE_UM} um")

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
        where_v, table = found[0]
        value = table["vpre_below_vdd_v"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not 0 <= value < 0.5:
            raise LoadError(f"{path} {where_v}: vpre_below_vdd_v = {value!r} is not a level in 0 to 0.5 V")
        below = float(value)
    return Sizes(path, w, l, h, below)


def vpre_below_v(sizes: Sizes) -> float:
    return VPRE_BELOW_VDD_DEFAULT_V if sizes.vpre_below_vdd_v is None else sizes.vpre_below_vdd_v


def vpre_v(vdd_v: float, sizes: Sizes) -> tuple[float, str]:
    """Precharge level: one expression at every corner, vpre = vdd - vpre_below_vdd_v."""
    below = vpre_below_v(sizes)
    if sizes.vpre_below_vdd_v is not None:
        return vdd_v - below, f"vdd - {below:g} V (sizes.toml vpre_below_vdd_v)"
    return vdd_v - below, f"vdd - {below:g} V (default: sizes.toml has no vpre_below_vdd_v)"


def kit_dir(kit: str = KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoadError("PDK_ROOT is not set")
    if kit != KIT:
        raise LoadError(f"kit {kit!r} is not the project's process; only {KIT} is used")
    path = Path(root) / kit
    if not path.is_dir():
        raise LoadError(f"kit {path} does not exist")
    return path


def _tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise LoadError(f"{name} is not on PATH")
    return found


def check_tech_lines(kit: Path) -> Path:
    """The quoted Metal2 values must still be the kit's, else this file is stale."""
    tech = kit / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    if not tech.is_file():
        raise LoadError(f"Magic extraction rules {tech} do not exist")
    lines = {" ".join(line.split()) for line in tech.read_text().splitlines()}
    for wiring in WIRING.values():
        for quoted in wiring.tech_lines:
            if quoted not in lines:
                raise LoadError(f"{tech} no longer holds the quoted line '{quoted}'")
    return tech


# ---------------------------------------------------------------- device geometry

def drain_geometry(w_um: float) -> dict[str, float]:
    """Per-word access device areas (m2) and perimeters (m), in the kit's convention.

    The kit's own shared-drain formula (even ng in sg13_lv_nmos) gives each device
    ad = w * z2 / 2 and pd = w + z2: half the diffusion, perimeter counting the gate edge.
    """
    share = DRAIN_CELLS_PER_CONTACT
    ad_um2 = w_um * DRAIN_LENGTH_UM / share
    pd_um = w_um + 2 * DRAIN_LENGTH_UM / share
    as_um2 = w_um * SOURCE_LENGTH_UM
    ps_um = 2 * (w_um + SOURCE_LENGTH_UM)
    return {"ad": ad_um2 * 1e-12, "pd": pd_um * 1e-6, "as": as_um2 * 1e-12, "ps": ps_um * 1e-6}


# ---------------------------------------------------------------- ngspice

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _deck(corner: Corner, sizes: Sizes, vpre: float, analysis: str) -> str:
    geo = drain_geometry(sizes.access_w_um)
    if analysis == "op":
        source_ac = ""
        control = f"""op
let cdd = @n.xacc.nsg13_lv_nmos[cdd]
let cgdol = @n.xacc.nsg13_lv_nmos[cgdol]
let cjd = @n.xacc.nsg13_lv_nmos[cjd]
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
xacc bl wl sn sub sg13_lv_nmos w={sizes.access_w_um:g}u l={sizes.access_l_um:g}u ng=1
+ ad={geo['ad']:.6g} pd={geo['pd']:.6g} as={geo['as']:.6g} ps={geo['ps']:.6g}
.control
set num_threads=1
{control}.endc
.end
"""


def _run_ngspice(run_dir: Path, deck: str, kit: Path, keys: tuple[str, ...]) -> dict[str, float]:
    ngspice = _tool("ngspice")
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
        match = re.search(rf"^{key} {_NUMBER}\s*$", proc.stdout, re.MULTILINE)
        if not match:
            raise LoadError(f"ngspice in {run_dir} printed no '{key}' line; see ngspice.log")
        values[key] = float(match.group(1))
        if not math.isfinite(values[key]):
            raise LoadError(f"ngspice in {run_dir}: {key} is not finite")
    return values


def drain_c_op(corner: Corner, sizes: Sizes, vpre: float, kit: Path, build: Path) -> float:
    """PSP operating-point drain capacitance: intrinsic cdd + gate-drain overlap cgdol + junction cjd."""
    deck = _deck(corner, sizes, vpre, "op")
    v = _run_ngspice(build / f"{corner.name}_op", deck, kit, ("pk_cdd_f", "pk_cgdol_f", "pk_cjd_f"))
    return v["pk_cdd_f"] + v["pk_cgdol_f"] + v["pk_cjd_f"]


def drain_c_ac(corner: Corner, sizes: Sizes, vpre: float, kit: Path, build: Path) -> float:
    """Drain capacitance from the drain's AC current: C = Im(I_drain) / (2 pi f V)."""
    deck = _deck(corner, sizes, vpre, "ac")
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


# ---------------------------------------------------------------- wire

def wire_bracket_af_um(wiring: Wiring, width_um: float = BL_WIDTH_UM,
                       space_um: float = BL_NEIGHBOUR_SPACE_UM) -> tuple[float, float]:
    """Hand bracket of the bitline's C per um from the quoted rules.

    Least: area plus both sidewall couplings, with all substrate fringe shielded by neighbours.
    Most: the same plus the full substrate fringe of both edges.
    """
    side = wiring.sidewall_af / (space_um + wiring.sidewall_offset_um)
    least = wiring.area_af_um2 * width_um + 2 * side
    return least, least + 2 * wiring.perimeter_af_um


_MAGIC_CAP = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+{_NUMBER}([afpnu]?)F?\s*$", re.IGNORECASE)
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def _magic_bl_c(run_dir: Path, kit: Path, wiring: Wiring, length_um: float) -> float:
    magic = _tool("magic")
    magicrc = kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not magicrc.is_file():
        raise LoadError(f"{magicrc} does not exist")
    w, s = BL_WIDTH_UM, BL_NEIGHBOUR_SPACE_UM
    cell = f"bl{int(length_um)}"
    script = f"""cellname create {cell}
load {cell}
box {-s - w:.4f}um 0um {-s:.4f}um {length_um:g}um
paint metal2
label VSS c metal2
box 0um 0um {w:.4f}um {length_um:g}um
paint metal2
label BL c metal2
box {w + s:.4f}um 0um {2 * w + s:.4f}um {length_um:g}um
paint metal2
label VDD c metal2
extract style {wiring.magic_style}
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice
quit -noprompt
"""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / f"{cell}.tcl").write_text(script)
    env = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), f"{cell}.tcl"],
                          cwd=run_dir, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run_dir / f"{cell}.log").write_text(proc.stdout + proc.stderr)
    if f'Extraction style is now "{wiring.magic_style}"' not in proc.stdout + proc.stderr:
        raise LoadError(f"magic in {run_dir} did not select style {wiring.magic_style}; see {cell}.log")
    netlist = run_dir / f"{cell}.spice"
    if proc.returncode != 0 or not netlist.is_file():
        raise LoadError(f"magic in {run_dir} wrote no {netlist.name} (exit {proc.returncode})")
    total = 0.0
    seen = 0
    for line in netlist.read_text().splitlines():
        if not line.startswith("C"):
            continue
        match = _MAGIC_CAP.match(line)
        if not match:
            raise LoadError(f"{netlist}: cannot parse '{line}'")
        a, b = match.group(1), match.group(2)
        if "BL" in (a, b):
            total += float(match.group(3)) * _SCALE[match.group(4).lower()]
            seen += 1
    # BL couples to VSS, to VDD and to the substrate.
    if seen != 3:
        raise LoadError(f"{netlist}: expected 3 capacitors on BL, found {seen}")
    return total


def wire_c_per_um(wiring: Wiring, kit: Path, build: Path) -> float:
    """Bitline C per um (F/um) from Magic at two lengths; the difference removes end effects."""
    run_dir = build / f"wire_{wiring.name}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    short_um, long_um = MAGIC_LENGTHS_UM
    c_short = _magic_bl_c(run_dir, kit, wiring, short_um)
    c_long = _magic_bl_c(run_dir, kit, wiring, long_um)
    per_um = (c_long - c_short) / (long_um - short_um)
    least, most = wire_bracket_af_um(wiring)
    if not least * 1e-18 <= per_um <= most * 1e-18:
        raise LoadError(f"Metal2 bitline {wiring.name}: Magic gives {per_um * 1e18:.2f} aF/um, "
                        f"outside the hand bracket {least:.2f} to {most:.2f} aF/um")
    return per_um


def wire_r_ohm(wiring: Wiring, length_um: float, width_um: float = BL_WIDTH_UM) -> float:
    return wiring.rsheet_mohm * 1e-3 * length_um / width_um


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


def render(loads: list[CornerLoad], sizes: Sizes, vpre_note: str) -> str:
    by_name = {load.corner.name: load for load in loads}
    least, most = pick_corners({name: load.cbl_f for name, load in by_name.items()})
    rbl = max(load.rbl_ohm for load in loads)
    rbl_corner = max(loads, key=lambda load: load.rbl_ohm).corner.name
    geo = drain_geometry(sizes.access_w_um)
    below = vpre_below_v(sizes)
    lines = [
        "* benches/bitline_load.spice: GENERATED by `python -m picketcells.load`. Do not edit.",
        f"* Bitline load of a {WORDS}-word column of pk_bitcell_6t; place as a pi (C/2, R, C/2), pin at the near end.",
        f"* Sizes (sizes.toml): access_w_um = {sizes.access_w_um:g}, access_l_um = {sizes.access_l_um:g}, "
        f"bitcell_height_um = {sizes.bitcell_height_um:g}.",
        f"* Access device per word: gate 0 V, drain at vpre = {vpre_note}, source (stored 0) 0 V, bulk 0 V.",
        f"* Drain per word: one of {DRAIN_CELLS_PER_CONTACT} mirrored cells sharing a contact: "
        f"ad = {geo['ad'] * 1e12:.4g} um2, pd = {geo['pd'] * 1e6:.4g} um.",
        f"* Wire per word: Metal2 {BL_WIDTH_UM:g} um wide, {sizes.bitcell_height_um:g} um long, "
        f"supply neighbours at {BL_NEIGHBOUR_SPACE_UM:g} um; C from the kit's Magic rules.",
        "* Per corner: corner vdd_v temp_c wiring vpre_v cd_op_fF cd_ac_fF agree_pct "
        "cwire_aF_per_um cwire_word_fF cbl_fF rbl_ohm",
    ]
    for load in loads:
        c = load.corner
        rel = abs(load.cd_op_f - load.cd_ac_f) / min(load.cd_op_f, load.cd_ac_f)
        lines.append(
            f"* corner {c.name} {c.vdd_v:.2f} {c.temp_c:g} {c.wiring} {load.vpre_v:.3f} "
            f"{load.cd_op_f * 1e15:.4f} {load.cd_ac_f * 1e15:.4f} {rel * 100:.3f} "
            f"{load.cwire_per_um_f * 1e18:.2f} {load.cwire_word_f * 1e15:.4f} "
            f"{load.cbl_f * 1e15:.2f} {load.rbl_ohm:.1f}")
    lines += [
        f"* cbl = {WORDS} x (cd_op + cwire_word). cbl_min from {least} (for kickback), "
        f"cbl_max from {most} (for swing).",
        f"* rbl is the most R of the seven corners ({rbl_corner}): more R is the worse case for both kick and swing.",
        "* Units: rbl in ohm; cbl_min and cbl_max in farad (suffix f = 1e-15).",
        f".param rbl={rbl:.1f} cbl_min={_fmt_f(by_name[least].cbl_f)} cbl_max={_fmt_f(by_name[most].cbl_f)}",
        "* Precharge level of every bench, vpre = vdd - vpre_below_vdd (V).",
        f".param vpre_below_vdd={below:g}",
        "",
    ]
    return "\n".join(lines)


def compute(sizes: Sizes, build: Path, kit_name: str = KIT) -> tuple[list[CornerLoad], str]:
    kit = kit_dir(kit_name)
    check_tech_lines(kit)
    wire_per_um = {name: wire_c_per_um(wiring, kit, build) for name, wiring in WIRING.items()}
    loads = []
    vpre_note = ""
    for corner in CORNERS:
        vpre, vpre_note = vpre_v(corner.vdd_v, sizes)
        c_op = drain_c_op(corner, sizes, vpre, kit, build)
        c_ac = drain_c_ac(corner, sizes, vpre, kit, build)
        check_agreement(c_op, c_ac, what=f"corner {corner.name}")
        per_um = wire_per_um[corner.wiring]
        loads.append(CornerLoad(
            corner=corner, vpre_v=vpre, cd_op_f=c_op, cd_ac_f=c_ac, cwire_per_um_f=per_um,
            cwire_word_f=per_um * sizes.bitcell_height_um,
            rbl_ohm=wire_r_ohm(WIRING[corner.wiring], WORDS * sizes.bitcell_height_um)))
    return loads, vpre_note


def _label(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(REPO_ROOT))
    except ValueError:
        return str(path)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m picketcells.load", description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", type=Path, default=REPO_ROOT / "sizes.toml", help="sizes file")
    parser.add_argument("--out", type=Path, default=REPO_ROOT / "benches" / "bitline_load.spice")
    parser.add_argument("--build", type=Path, default=REPO_ROOT / "build" / "load", help="run folders")
    parser.add_argument("--kit", default=KIT, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    try:
        sizes = read_sizes(args.sizes)
        loads, vpre_note = compute(sizes, args.build, args.kit)
        text = render(loads, sizes, vpre_note)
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
