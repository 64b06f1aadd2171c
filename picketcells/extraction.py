"""Magic extraction and its netlists"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class ExtractionError(Exception):
    """A kit, tool, layout or netlist that cannot be used."""


@dataclass(frozen=True)
class Wiring:
    """One Magic extraction style; rsheet is `resist (allm3)/metal3 N` of ihp-sg13g2-extract.tech."""

    name: str
    magic_style: str
    rsheet_mohm: float
    tech_line: str


WIRING = {
    "nom": Wiring("nom", "ngspice()", 88.0, "resist (allm3)/metal3 88"),
    "wcs": Wiring("wcs", "ngspice(hrhc)", 103.0, "resist (allm3)/metal3 103"),
    "bcs": Wiring("bcs", "ngspice(lrlc)", 73.0, "resist (allm3)/metal3 73"),
}
# The kit gives no temperature coefficient for Metal3 in these files; R is not scaled with T.


# ---------------------------------------------------------------- kit and tools

def kit_dir(kit: str = KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set")
    if kit != KIT:
        raise ExtractionError(f"kit {kit!r} is not the project's process; only {KIT} is used")
    path = Path(root) / kit
    if not path.is_dir():
        raise ExtractionError(f"kit {path} does not exist")
    return path


def find_tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise ExtractionError(f"{name} is not on PATH")
    return found


# ---------------------------------------------------------------- SPICE netlists

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_VALUE = re.compile(rf"^{NUMBER}(meg|[tgkmunpfa])?$", re.IGNORECASE)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}


def spice_value(text: str) -> float:
    match = _VALUE.match(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SUFFIX[suffix]


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    value: float
    params: dict


def _parse_element(line: str) -> Element:
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind in "RC":
        if len(tokens) < 4:
            raise ValueError("too few fields")
        return Element(tokens[0], (tokens[1], tokens[2]), "", spice_value(tokens[3]), {})
    if kind in "XM":
        first = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        positional, named = tokens[1:first], tokens[first:]
        if any("=" not in t for t in named):
            raise ValueError("a node follows a parameter")
        if len(positional) < 2:
            raise ValueError("no nodes or no model")
        params = {}
        for item in named:
            key, _, text = item.partition("=")
            if not key or not text:
                raise ValueError(f"parameter '{item}'")
            params[key.lower()] = spice_value(text)
        return Element(tokens[0], tuple(positional[:-1]), positional[-1], 0.0, params)
    raise ValueError(f"element kind {kind} is not one Magic writes")


def read_subckt(path: Path, cell: str) -> list[Element]:
    """Elements of one .subckt, continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"extracted netlist {path} does not exist: build it with "
                              f"`make build/extracted/{cell}.spice`")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell.lower()]), None)
    if start is None:
        raise ExtractionError(f"{path} holds no `.subckt {cell}`")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().split()[0] == ".ends"), None)
    if end is None:
        raise ExtractionError(f"{path}: `.subckt {cell}` has no `.ends`")
    elements = []
    for line in lines[start + 1:end]:
        try:
            elements.append(_parse_element(line))
        except (ValueError, IndexError) as err:
            raise ExtractionError(f"{path}: cannot parse the line '{line}' ({err})") from err
    return elements


# ---------------------------------------------------------------- layouts

def _klayout_db():
    try:
        import klayout.db as db
    except ImportError as err:
        raise ExtractionError("the klayout Python module is missing: run with build/venv/bin/python") from err
    return db


def read_layout(path: Path, cell: str | None):
    """The layout and its cell, or its top cell when cell is None."""
    db = _klayout_db()
    if not Path(path).is_file():
        hint = f": build it with `make build/gds/{cell}.gds`" if cell else ""
        raise ExtractionError(f"layout {path} does not exist{hint}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise ExtractionError(f"layout {path} cannot be read: {err}") from err
    top = layout.top_cell() if cell is None else layout.cell(cell)
    if top is None:
        raise ExtractionError(f"layout {path} has no cell {cell or 'at the top'}")
    return db, layout, top


# ---------------------------------------------------------------- Magic

def run_magic(script: str, run_dir: Path, style: str, kit: Path) -> None:
    """One Magic extraction script in a fresh run folder, which must select the style and finish."""
    magic = find_tool("magic")
    magicrc = kit / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not magicrc.is_file():
        raise ExtractionError(f"{magicrc} does not exist")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "extract.tcl").write_text(script)
    env = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.parent))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"],
                          cwd=run_dir, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (run_dir / "extract.log").write_text(log)
    if f'Extraction style is now "{style}"' not in log:
        raise ExtractionError(f"magic in {run_dir} did not select style {style}; see extract.log")
    if proc.returncode != 0 or "SCRIPT FINISHED" not in log:
        raise ExtractionError(f"magic in {run_dir} did not finish (exit {proc.returncode}); see extract.log")
