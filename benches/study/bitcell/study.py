"""pk_bitcell_6t sizing study"""

import argparse
import itertools
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from picketcells.cells.bitcell import pull_down_limit_nm  # noqa: E402
from picketcells.load import LoadError, read_sizes, vpre_v  # noqa: E402

LIMITS = ROOT / "signoff" / "readpath.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
SIZES = ROOT / "sizes.toml"
RUNS = ROOT / "build" / "study" / "bitcell"
CROSSING_TABLE = ROOT / "build" / "crossings" / "pk_bitcell_6t.md"
KIT = "ihp-sg13g2"
CELL = HERE / "pk_bitcell_6t.sp"
COMMAND = "build/venv/bin/python benches/study/bitcell/study.py"

JOBS = 3
MIN_WIDTH_UM = 0.30
MIN_LENGTH_UM = 0.13
STEP_UM = 0.01

RULE_FRACTION = 0.10
# Read currents this close to the best count as a tie, so that the pull-up length, which hardly
# moves the read current, is settled by area.
TIE_FRACTION = 0.01
CHECK_TOLERANCE = 0.02
CHECK_FLOOR_V = 0.005
SAMPLES = 40

PD_WIDTHS = (0.45, 0.6, 0.75, 0.9)
PG_LENGTHS = (0.13, 0.15, 0.18)
PU_LENGTHS = (0.13, 0.2, 0.3)
PD_WIDTHS_WIDE = (1.05, 1.2)
PG_LENGTHS_WIDE = (0.2, 0.25)


class StudyError(Exception):
    """A failed or unreadable run, which stops the study."""


class CellFault(Exception):
    """A simulated cell that has no margin to measure (monostable, or never written)."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Sizing:
    wpd: float
    lpd: float
    wpg: float
    lpg: float
    wpu: float
    lpu: float

    @property
    def name(self):
        return f"pd{self.wpd:.2f}x{self.lpd:.2f}_pg{self.wpg:.2f}x{self.lpg:.2f}_pu{self.wpu:.2f}x{self.lpu:.2f}"

    @property
    def gate_area_um2(self):
        return 2 * (self.wpd * self.lpd + self.wpg * self.lpg + self.wpu * self.lpu)

    def params(self):
        return {key: f"{value:g}" for key, value in zip(("wpd", "lpd", "wpg", "lpg", "wpu", "lpu"), astuple(self))}

    def check(self):
        for key, value in zip(("wpd", "lpd", "wpg", "lpg", "wpu", "lpu"), astuple(self)):
            least = MIN_WIDTH_UM if key.startswith("w") else MIN_LENGTH_UM
            if value < least - 1e-9:
                raise StudyError(f"{self.name}: {key} = {value} um is below the layout minimum {least} um")
            if abs(value / STEP_UM - round(value / STEP_UM)) > 1e-6:
                raise StudyError(f"{self.name}: {key} = {value} um is off the {STEP_UM} um step")


CHOSEN = Sizing(wpd=0.75, lpd=0.13, wpg=0.3, lpg=0.13, wpu=0.3, lpu=0.13)


@dataclass(frozen=True)
class Butterfly:
    q0_lobe: float
    q1_lobe: float

    @property
    def snm(self):
        return min(self.q0_lobe, self.q1_lobe)


@dataclass
class CornerResult:
    corner: Corner
    read: Butterfly | str
    hold: Butterfly | str
    write_v: float | str
    iread_a: float | str


# ---------------------------------------------------------------- inputs

def corners(path=LIMITS):
    try:
        tables = tomllib.loads(Path(path).read_text())["corner"]
        found = [Corner(t["name"], t["process"], float(t["vdd"]), float(t["temp"])) for t in tables]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as err:
        raise StudyError(f"cannot read the [[corner]] tables of {path}: {err!r}") from err
    if not found:
        raise StudyError(f"{path} has no [[corner]] table")
    return found


def precharge(corner, path=SIZES):
    try:
        level, _ = vpre_v(corner.vdd, read_sizes(path))
    except LoadError as err:
        raise StudyError(str(err)) from err
    return level


# ---------------------------------------------------------------- the butterfly

def lobes(left, right):
    """Largest squares nested in the two lobes of a butterfly, in volts.

    left holds the points (Q, QB) of the curve Q = f(QB), right those of QB = g(Q), each in the
    order of increasing input. Both curves are rotated by 45 degrees, where each is a function of
    u = (Q - QB) / sqrt 2; the square's diagonal then lies along v = (Q + QB) / sqrt 2 and its side
    is the gap in v over sqrt 2. The gap is positive in the lobe of a stored 0 (u < 0) and negative
    in that of a stored 1, with the metastable point between them. The open tails beyond the stable
    points have the other sign on each side, so they drop out.
    """
    curves = []
    for points in (left, right):
        q, qb = (np.asarray(column, dtype=float) for column in points)
        u = (q - qb) / math.sqrt(2)
        v = (q + qb) / math.sqrt(2)
        order = np.argsort(u)
        u, v = u[order], v[order]
        if np.any(np.diff(u) <= 0):
            raise StudyError("a transfer curve is not monotonic in the rotated frame")
        curves.append((u, v))
    (u_left, v_left), (u_right, v_right) = curves

    # Compare on the shared span
    low, high = max(u_left[0], u_right[0]), min(u_left[-1], u_right[-1])
    if low >= high:
        raise StudyError("the two transfer curves do not overlap")
    grid = np.union1d(u_left, u_right)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = (np.interp(grid, u_right, v_right) - np.interp(grid, u_left, v_left)) / math.sqrt(2)

    # Split at the metastable crossing
    # Treat gaps of 1 uV or less as zero, because the hold curves meet that closely at the corners.
    sign = np.where(np.abs(gap) <= 1e-6, 0, np.sign(gap))
    marked = np.nonzero(sign)[0]
    best = None
    for before, after in zip(marked[:-1], marked[1:]):
        if sign[before] > 0 > sign[after]:
            found = Butterfly(q0_lobe=float(np.max(gap[:after])), q1_lobe=float(np.max(-gap[after:])))
            if best is None or found.snm > best.snm:
                best = found
    if best is None:
        raise CellFault("the butterfly has one lobe: the cell is not bistable")
    return best


def butterfly_lobes(vin, q, qb):
    """Lobes from one sweep that drives both open halves: Q = f(vin) and QB = g(vin)."""
    return lobes((q, vin), (vin, qb))


# ---------------------------------------------------------------- ngspice

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def render(text, corner, params, seed=None):
    section = f"mos_{corner.process}" + ("_mismatch" if seed is not None else "")
    edits = [(r"^\.lib cornerMOSlv\.lib \S+$", f".lib cornerMOSlv.lib {section}"),
             (r"^\.temp \S+$", f".temp {corner.temp:g}")]
    if seed is not None:
        edits.append((r"^\.option seed=\S+$", f".option seed={seed}"))
    edits += [(rf"^\.param {key}=\S+$", f".param {key}={value}") for key, value in params.items()]
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise StudyError(f"the deck has {count} lines matching {pattern!r}; it needs one")
    return text


def value(stdout, key, folder):
    found = re.findall(rf"^{key} (\S+)\s*$", stdout, re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"ngspice in {folder} printed {len(found)} '{key}' lines; see ngspice.log")
    if not re.fullmatch(_NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise StudyError(f"ngspice in {folder}: '{key} {found[0]}' is not a finite number")
    return float(found[0])


def table(path, names, points):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise StudyError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise StudyError(f"{path}: header {lines[:1]} is not {names}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise StudyError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array([[float(cell) for cell in row] for row in rows])
    except ValueError as err:
        raise StudyError(f"{path}: {err}") from err
    if data.shape != (points, len(names)) or not np.all(np.isfinite(data)):
        raise StudyError(f"{path}: expected {points} finite rows of {len(names)}, found shape {data.shape}")
    return {name: data[:, column] for column, name in enumerate(names)}


def run(deck, folder, corner, params, keys=(), seed=None):
    """One ngspice run of a study deck in its own folder; returns the echoed figures."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(kit_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"{spiceinit} does not exist")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(CELL, folder / CELL.name)
    (folder / "deck.sp").write_text(render((HERE / deck).read_text(), corner, params, seed))

    env = dict(os.environ, PDK=KIT, PDK_ROOT=kit_root, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"ngspice failed in {folder} (exit {done.returncode}); see ngspice.log")
    return {key: value(done.stdout, key, folder) for key in keys}


def sweep(deck, folder, corner, params, names, seed=None):
    figures = run(deck, folder, corner, params, ("pk_points",), seed)
    return table(Path(folder) / deck.replace(".sp", ".dat"), ["v-sweep", *names], int(figures["pk_points"]))


# ---------------------------------------------------------------- measurements

def butterfly(folder, corner, sizing, word_line, seed=None):
    params = {"vdd": f"{corner.vdd:g}", "vpre": f"{precharge(corner):g}", "wl_on": str(word_line),
              **sizing.params()}
    data = sweep("butterfly.sp", folder, corner, params, ["v(in)", "v(q)", "v(qb)"], seed)
    return butterfly_lobes(data["v(in)"], data["v(q)"], data["v(qb)"])


def write_margin(folder, corner, sizing):
    """BL level at which a stored 1 flips, midway between the last step that holds and the first that flips."""
    data = sweep("write.sp", folder, corner, {"vdd": f"{corner.vdd:g}", **sizing.params()},
                 ["v(bl)", "v(xcell.q)", "v(xcell.qb)"])
    bl, q, qb = data["v(bl)"], data["v(xcell.q)"], data["v(xcell.qb)"]
    if not q[0] > qb[0]:
        raise StudyError(f"{folder}: the cell did not start from Q = 1")
    flipped = np.nonzero(q < qb)[0]
    if len(flipped) == 0:
        raise CellFault("BL at 0 V does not write the cell")
    first = flipped[0]
    return float((bl[first - 1] + bl[first]) / 2)


def read_current(folder, corner, sizing):
    params = {"vdd": f"{corner.vdd:g}", "vpre": f"{precharge(corner):g}", **sizing.params()}
    figures = run("read_current.sp", folder, corner, params, ("pk_iread_a", "pk_q_v", "pk_qb_v"))
    if not figures["pk_q_v"] < figures["pk_qb_v"]:
        raise CellFault("the read upsets the stored 0")
    return figures["pk_iread_a"]


def noise_margin(folder, corner, sizing):
    """Read margin by two series noise sources, the smaller of the two stored states, in volts."""
    margins = {}
    for sense in (1, -1):
        params = {"vdd": f"{corner.vdd:g}", "vpre": f"{precharge(corner):g}", "sense": str(sense),
                  **sizing.params()}
        data = sweep("noise.sp", Path(folder) / f"sense{sense:+d}", corner, params, ["vn", "v(q)", "v(qb)"])
        held = (data["v(q)"] - data["v(qb)"]) * sense < 0
        if not held[0]:
            raise StudyError(f"{folder}: the cell did not start from the state the sources upset")
        if held.all():
            raise StudyError(f"{folder}: the cell held up to VDD/2 of noise at sense {sense:+d}")
        margins[sense] = float(data["vn"][np.argmin(held) - 1])
    return margins


# ---------------------------------------------------------------- the grid and the rule

def candidates(pd_widths=PD_WIDTHS, pg_lengths=PG_LENGTHS, pu_lengths=PU_LENGTHS):
    found = [Sizing(wpd, MIN_LENGTH_UM, MIN_WIDTH_UM, lpg, MIN_WIDTH_UM, lpu)
             for wpd, lpg, lpu in itertools.product(pd_widths, pg_lengths, pu_lengths)]
    for sizing in found:
        sizing.check()
    return found


def measure(sizing, corner, folder):
    found = {}
    for key, name, step in (("read", "read_snm", lambda f: butterfly(f, corner, sizing, 1)),
                            ("hold", "hold_snm", lambda f: butterfly(f, corner, sizing, 0)),
                            ("write_v", "write", lambda f: write_margin(f, corner, sizing)),
                            ("iread_a", "read_current", lambda f: read_current(f, corner, sizing))):
        try:
            found[key] = step(Path(folder) / name)
        except CellFault as fault:
            found[key] = str(fault)
    return CornerResult(corner, **found)


def meets_rule(results):
    """The design's rule of thumb: read SNM and write margin each at least 10 % of VDD at every corner."""
    for result in results:
        if isinstance(result.read, str) or isinstance(result.write_v, str) or isinstance(result.iread_a, str):
            return False
        least = RULE_FRACTION * result.corner.vdd
        if result.read.snm < least or result.write_v < least:
            return False
    return True


def worst_current(results):
    return min(result.iread_a for result in results)


def fits_height(sizing, limit_um=None):
    """A pull-down wider than the layout's limit makes the cell taller, and the bitline with it."""
    limit_um = pull_down_limit_nm() / 1000 if limit_um is None else limit_um
    return sizing.wpd <= limit_um + 1e-9


def choose(grid, limit_um=None):
    """The passing sizing that fits the cell height with the largest worst-corner read current;
    near ties go to the smaller gate area."""
    passing = {sizing: results for sizing, results in grid.items()
               if meets_rule(results) and fits_height(sizing, limit_um)}
    if not passing:
        return None
    best = max(worst_current(results) for results in passing.values())
    tied = [sizing for sizing, results in passing.items() if worst_current(results) >= (1 - TIE_FRACTION) * best]
    return min(tied, key=lambda sizing: (sizing.gate_area_um2, -worst_current(passing[sizing]), sizing.name))


def run_grid(sizings, corner_list, folder, jobs=JOBS):
    work = [(sizing, corner) for sizing in sizings for corner in corner_list]
    grid = {sizing: [None] * len(corner_list) for sizing in sizings}

    def one(item):
        sizing, corner = item
        return item, measure(sizing, corner, Path(folder) / sizing.name / corner.name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for done, ((sizing, corner), result) in enumerate(pool.map(one, work), 1):
            grid[sizing][corner_list.index(corner)] = result
            print(f"study: grid {done}/{len(work)} {sizing.name} {corner.name}: {summary(result)}", flush=True)
    return grid


# ---------------------------------------------------------------- mismatch

def mismatch(sizing, corner, folder, samples=SAMPLES, jobs=JOBS):
    def one(seed):
        return seed, butterfly(Path(folder) / f"seed{seed:02d}", corner, sizing, 1, seed=seed)

    found = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for seed, result in pool.map(one, range(1, samples + 1)):
            found[seed] = result
            print(f"study: mismatch seed {seed}/{samples}: read SNM {result.snm * 1e3:.1f} mV "
                  f"(lobes {result.q0_lobe * 1e3:.1f}, {result.q1_lobe * 1e3:.1f})", flush=True)
    return found


# ---------------------------------------------------------------- tables

def millivolts(item):
    if isinstance(item, str):
        return item
    return f"{(item.snm if isinstance(item, Butterfly) else item) * 1e3:.1f}"


def summary(result):
    current = result.iread_a if isinstance(result.iread_a, str) else f"{result.iread_a * 1e6:.2f} uA"
    return (f"read SNM {millivolts(result.read)} mV, hold SNM {millivolts(result.hold)} mV, "
            f"write {millivolts(result.write_v)} mV, read current {current}")


def corner_table(results):
    lines = ["| corner | VDD V | temp C | read SNM mV | read SNM / VDD % | hold SNM mV | write margin mV "
             "| write / VDD % | read current uA |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        c = result.corner
        lines.append(f"| {c.name} | {c.vdd:.2f} | {c.temp:g} | {result.read.snm * 1e3:.1f} "
                     f"| {result.read.snm / c.vdd * 100:.1f} | {millivolts(result.hold)} "
                     f"| {result.write_v * 1e3:.1f} | {result.write_v / c.vdd * 100:.1f} "
                     f"| {result.iread_a * 1e6:.2f} |")
    return lines


def grid_table(grid):
    lines = ["| MPD W | MPG L | MPU L | gate area um2 | least read SNM / VDD % | least write / VDD % "
             "| worst read current uA | rule | fits the height |",
             "|---|---|---|---|---|---|---|---|---|"]
    for sizing, results in grid.items():
        if all(isinstance(r.read, Butterfly) and not isinstance(r.write_v, str) and not isinstance(r.iread_a, str)
               for r in results):
            snm = f"{min(r.read.snm / r.corner.vdd for r in results) * 100:.1f}"
            write = f"{min(r.write_v / r.corner.vdd for r in results) * 100:.1f}"
            current = f"{worst_current(results) * 1e6:.2f}"
        else:
            faults = sorted({f"{r.corner.name}: {item}" for r in results
                             for item in (r.read, r.write_v, r.iread_a) if isinstance(item, str)})
            snm = write = current = "; ".join(faults)
        lines.append(f"| {sizing.wpd:.2f} | {sizing.lpg:.2f} | {sizing.lpu:.2f} | {sizing.gate_area_um2:.4f} "
                     f"| {snm} | {write} | {current} | {'meets' if meets_rule(results) else 'fails'} "
                     f"| {'yes' if fits_height(sizing) else 'no'} |")
    return lines


# ---------------------------------------------------------------- the corner crossings

def read_fraction(result):
    return result.read if isinstance(result.read, str) else result.read.snm / result.corner.vdd


def write_fraction(result):
    return result.write_v if isinstance(result.write_v, str) else result.write_v / result.corner.vdd


def cell_current(result):
    return result.iread_a


def least(results, figure):
    """The result with the least figure, a fault counting as less than any number; ties go to the first."""
    found = list(results.values()) if isinstance(results, dict) else list(results)
    if not found:
        raise StudyError("no corner results to pick the least from")
    return min(found, key=lambda result: (0, 0.0) if isinstance(figure(result), str) else (1, figure(result)))


def faults(result):
    return [f"{key}: {item}" for key, item in (("read", result.read), ("hold", result.hold),
                                               ("write", result.write_v), ("read current", result.iread_a))
            if isinstance(item, str)]


def crossing_corners():
    """The crossings and the locked corners as study corners, crossings first, each with its kind."""
    # Import here, so that the sizing study alone does not lean on the crossings module.
    from picketcells.crossings import CrossingError, read_corners

    try:
        crossings, locked = read_corners(CROSSINGS, LIMITS)
    except CrossingError as err:
        raise StudyError(str(err)) from err
    return [(Corner(c.name, c.process, c.vdd, c.temp), "locked" if c.locked else "crossing")
            for c in crossings + locked]


def run_crossings(sizing, kinds, folder, jobs=JOBS):
    """Results by corner name, in the order of kinds; prints each corner as it finishes."""
    found = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        work = {pool.submit(measure, sizing, corner, Path(folder) / corner.name): corner for corner, _ in kinds}
        for done, future in enumerate(as_completed(work), 1):
            corner = work[future]
            found[corner.name] = future.result()
            rule = "meets" if meets_rule([found[corner.name]]) else "fails"
            print(f"study: crossings {done}/{len(work)} {corner.name}: {summary(found[corner.name])}, rule {rule}",
                  flush=True)
    return {corner.name: found[corner.name] for corner, _ in kinds}


def percent(item, vdd):
    return item if isinstance(item, str) else f"{item / vdd * 100:.1f}"


def microamps(item):
    return item if isinstance(item, str) else f"{item * 1e6:.2f}"


def crossing_table(results, kinds):
    kind_of = {corner.name: kind for corner, kind in kinds}
    lines = ["| corner | kind | process | VDD V | temp C | read SNM mV | read SNM / VDD % | hold SNM mV "
             "| write margin mV | write / VDD % | read current uA | rule |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        c = result.corner
        read = result.read if isinstance(result.read, str) else result.read.snm
        lines.append(f"| {name} | {kind_of[name]} | {c.process} | {c.vdd:.2f} | {c.temp:g} "
                     f"| {millivolts(result.read)} | {percent(read, c.vdd)} | {millivolts(result.hold)} "
                     f"| {millivolts(result.write_v)} | {percent(result.write_v, c.vdd)} "
                     f"| {microamps(result.iread_a)} | {'meets' if meets_rule([result]) else 'fails'} |")
    return lines


def least_table(results, kinds):
    groups = [[results[corner.name] for corner, k in kinds if k == kind] for kind in ("crossing", "locked")]
    lines = ["| figure | least over the crossings | least over the locked corners |", "|---|---|---|"]
    for label, figure, shown in (("read SNM / VDD %", read_fraction, lambda x: f"{x * 100:.1f}"),
                                 ("write / VDD %", write_fraction, lambda x: f"{x * 100:.1f}"),
                                 ("read current uA", cell_current, microamps)):
        cells = []
        for group in groups:
            found = least(group, figure)
            item = figure(found)
            cells.append(f"{item if isinstance(item, str) else shown(item)} at {found.corner.name}")
        lines.append(f"| {label} | {cells[0]} | {cells[1]} |")
    return lines


def shown_path(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def crossings_main(jobs=JOBS):
    command = f"{COMMAND} --crossings"
    # Drop the last table first, so that a run that stops leaves none behind to be read as this one.
    CROSSING_TABLE.unlink(missing_ok=True)
    try:
        kinds = crossing_corners()
        print(f"study: {CHOSEN.name} at {sum(k == 'crossing' for _, k in kinds)} crossings and "
              f"{sum(k == 'locked' for _, k in kinds)} locked corners, {jobs} at a time", flush=True)
        results = run_crossings(CHOSEN, kinds, RUNS / "crossings", jobs)
        out = [f"# pk_bitcell_6t at the corner crossings, generated by `{command}`", "",
               f"Sizing {CHOSEN.name} on the schematic study cell, so a corner's wiring (res, cap) does not "
               "enter: a crossing that differs from a locked corner only in its passives repeats that "
               "corner's figures.", f"Rule: read SNM and write margin each at least "
               f"{RULE_FRACTION * 100:g} % of the corner's VDD.", "",
               *crossing_table(results, kinds), "",
               "## Least figures", "", *least_table(results, kinds), ""]
    except (StudyError, CellFault) as err:
        print(f"study: FAILED: {err}", file=sys.stderr)
        print(f"study: no table written to {shown_path(CROSSING_TABLE)}", file=sys.stderr)
        return 1

    CROSSING_TABLE.parent.mkdir(parents=True, exist_ok=True)
    CROSSING_TABLE.write_text("\n".join(out))
    print("\n".join(out))
    print(f"study: wrote {shown_path(CROSSING_TABLE)}", flush=True)

    # Judge the crossings
    kind_of = {corner.name: kind for corner, kind in kinds}
    failing = [name for name, result in results.items() if kind_of[name] == "crossing" and not meets_rule([result])]
    faulted = [f"{name} ({'; '.join(faults(result))})" for name, result in results.items() if faults(result)]
    if failing:
        print(f"study: FAILED: crossings under the rule: {', '.join(failing)}", file=sys.stderr)
    if faulted:
        print(f"study: FAILED: runs with a cell fault: {', '.join(faulted)}", file=sys.stderr)
    if failing or faulted:
        return 1
    print(f"study: every crossing meets the rule; no cell fault at any of the {len(results)} corners", flush=True)
    return 0


# ---------------------------------------------------------------- main

def check_at_tt(sizing, folder, corner):
    lobes_tt = butterfly(Path(folder) / "butterfly", corner, sizing, 1)
    sources = noise_margin(Path(folder) / "noise", corner, sizing)
    noise_snm = min(sources.values())
    tolerance = max(CHECK_TOLERANCE * lobes_tt.snm, CHECK_FLOOR_V)
    return lobes_tt, sources, noise_snm, tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at tt (0: none)")
    parser.add_argument("--crossings", action="store_true",
                        help=f"measure {CHOSEN.name} at the corner crossings and the locked corners instead")
    args = parser.parse_args(argv)
    if args.crossings:
        return crossings_main()
    try:
        corner_list = corners()
        typical = next((c for c in corner_list if c.name == "tt"), None)
        if typical is None:
            raise StudyError(f"{LIMITS} has no tt corner")
        out = [f"# pk_bitcell_6t sizing study ({COMMAND})", ""]

        # Run the grid
        grid = run_grid(candidates(), corner_list, RUNS / "grid")
        chosen = choose(grid)
        out += ["## Candidate grid", "", *grid_table(grid), ""]
        if chosen is None:
            print("study: no candidate meets the rule; widening the grid", flush=True)
            wide = [s for s in candidates(PD_WIDTHS + PD_WIDTHS_WIDE, PG_LENGTHS + PG_LENGTHS_WIDE) if s not in grid]
            extra = run_grid(wide, corner_list, RUNS / "grid")
            out += ["## Widened grid", "", *grid_table(extra), ""]
            grid.update(extra)
            chosen = choose(grid)
        if chosen is None:
            raise StudyError("no candidate meets the rule, even on the widened grid")
        print(f"study: chosen {chosen.name}", flush=True)
        out += [f"Chosen: {chosen.name}", "", "## Chosen sizing at each corner", "", *corner_table(grid[chosen]), ""]

        # Check the butterfly at tt by noise sources
        lobes_tt, sources, noise_snm, tolerance = check_at_tt(chosen, RUNS / "check" / "tt", typical)
        difference = abs(noise_snm - lobes_tt.snm)
        print(f"study: tt butterfly {lobes_tt.snm * 1e3:.2f} mV, noise sources {noise_snm * 1e3:.2f} mV, "
              f"difference {difference * 1e3:.2f} mV (tolerance {tolerance * 1e3:.2f} mV)", flush=True)
        out += ["## Second method at tt", "",
                "| method | lobe or state | read SNM mV |", "|---|---|---|",
                f"| butterfly | Q = 0 lobe | {lobes_tt.q0_lobe * 1e3:.2f} |",
                f"| butterfly | Q = 1 lobe | {lobes_tt.q1_lobe * 1e3:.2f} |",
                f"| noise sources | stored Q = 0 | {sources[1] * 1e3:.2f} |",
                f"| noise sources | stored Q = 1 | {sources[-1] * 1e3:.2f} |",
                "", f"Difference of the smaller figures: {difference * 1e3:.2f} mV, tolerance "
                f"{tolerance * 1e3:.2f} mV.", ""]

        # Sample mismatch at tt
        if args.samples > 0:
            samples = mismatch(chosen, typical, RUNS / "mismatch" / "tt", args.samples)
            values = [result.snm for result in samples.values()]
            every_lobe = [lobe for result in samples.values() for lobe in (result.q0_lobe, result.q1_lobe)]
            least_seed = min(samples, key=lambda seed: samples[seed].snm)
            out += ["## Read SNM over mismatch at tt", "",
                    "| samples | seeds | mean mV | sigma mV | least mV | least at seed | mean of all lobes mV |",
                    "|---|---|---|---|---|---|---|",
                    f"| {len(values)} | 1 to {args.samples} | {statistics.mean(values) * 1e3:.1f} "
                    f"| {statistics.stdev(values) * 1e3:.2f} | {min(values) * 1e3:.1f} | {least_seed} "
                    f"| {statistics.mean(every_lobe) * 1e3:.1f} |", "",
                    "| seed | Q = 0 lobe mV | Q = 1 lobe mV |", "|---|---|---|",
                    *(f"| {seed} | {r.q0_lobe * 1e3:.1f} | {r.q1_lobe * 1e3:.1f} |" for seed, r in samples.items()),
                    ""]
    except (StudyError, CellFault) as err:
        print(f"study: FAILED: {err}", file=sys.stderr)
        return 1

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "study.md").write_text("\n".join(out))
    print("\n".join(out))
    print(f"study: wrote {RUNS.relative_to(ROOT) / 'study.md'}")
    if difference > tolerance:
        print(f"study: FAILED: the two read SNM methods differ by {difference * 1e3:.2f} mV at tt", file=sys.stderr)
        return 1
    if chosen != CHOSEN:
        print(f"study: FAILED: the grid chose {chosen.name}, but CHOSEN holds {CHOSEN.name}; update CHOSEN",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
