"""Hand sizing of the read path.

`python -m picketcells.sizing` writes sizes.toml and stamps the same literal sizes into the
xschem schematics. Layout generators read sizes.toml; LVS proves schematic and layout agree.
Sizes come from the schematic study in docs/sizing.md; the hand predictions here are printed
beside the study's simulated figures there.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Kit limits for sg13_lv_nmos and sg13_lv_pmos (IHP SG13G2 design rules, Gat.a and Act.b).
MIN_L_UM = 0.13
MIN_W_UM = 0.15
GRID_UM = 0.005

# Mismatch coefficients of the kit (sg13g2_moslv_mismatch.lib, delvto_mm), in mV um.
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2

# Tail current of sg13_lv_nmos at tt, 27 C, VGS = 1.2 V, VDS = 0.6 V, L = 0.13 um, per um of width:
# 1.06 mA from 3 um (benches/study/hand.sp). The delay's hand model is in docs/sizing.md, section 6.
ITAIL_MA_PER_UM = 1.06 / 3.0

# Precharge level below VDD at every corner
VPRE_BELOW_VDD_V = 0.0


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "nmos" or "pmos"
    w_um: float  # total width over all fingers
    l_um: float
    ng: int
    why: str


# pk_sense_amp: inputs in parallel with the latch NMOS on one tail fired by SE (docs/sizing.md).
# MTAIL, MI, MD, MLP's fingers and MOP changed after extraction (docs/postlayout.md, point g4).
SENSE_AMP = [
    Device("MTAIL", "nmos", 4.4, 0.13, 4, "tail current sets the delay at ss_hot, the slowest corner"),
    Device("MI_BL", "nmos", 2.4, 0.25, 2, "0.6 um2 at L 0.25: gm per fF of sn, offset, kick"),
    Device("MI_BLB", "nmos", 2.4, 0.25, 2, "twin of MI_BL"),
    Device("MD_1", "nmos", 1.2, 0.25, 1, "dummy at the input pair's end, one input finger"),
    Device("MD_2", "nmos", 1.2, 0.25, 1, "dummy at the input pair's other end"),
    Device("MLN_1", "nmos", 1.0, 0.3, 1, "NMOS latch: regeneration with the inputs"),
    Device("MLN_2", "nmos", 1.0, 0.3, 1, "twin of MLN_1"),
    Device("MLP_1", "pmos", 10.0, 0.15, 8, "restores the high side; 8 fingers: two rows in its ring"),
    Device("MLP_2", "pmos", 10.0, 0.15, 8, "twin of MLP_1"),
    Device("MPRE_1", "pmos", 1.5, 0.13, 2, "precharge of sn while SE is low; sets the SE-low time"),
    Device("MPRE_2", "pmos", 1.5, 0.13, 2, "precharge of snb while SE is low"),
    Device("MEQ", "pmos", 0.5, 0.13, 1, "equalises sn and snb between reads"),
    Device("MOP_1", "pmos", 2.4, 0.13, 3, "skewed inverter: switches early on a falling sn"),
    Device("MON_1", "nmos", 1.0, 0.13, 1, "pull-down holds the losing output under 10 %"),
    Device("MOP_2", "pmos", 2.4, 0.13, 3, "twin of MOP_1"),
    Device("MON_2", "nmos", 1.0, 0.13, 1, "twin of MON_1"),
    Device("MKPASS", "nmos", 1.5, 0.4, 2, "passes SE to the cancellers; its edge tracks the tail's fall"),
    Device("MK_BL", "nmos", 0.9, 0.4, 1, "kickback canceller on BL; 0.9 um holds ff_cold under 10 mV"),
    Device("MK_BLB", "nmos", 0.9, 0.4, 1, "kickback canceller on BLB"),
]

# The project's 6T bitcell, as far as the bitline load needs it. The access device is sized
# against a planned 0.6 um pull-down: a cell ratio of 2 keeps a read from flipping the cell.
# The cell is planned 2.4 um tall on the 4.0 um pitch; step 5 draws it and extracts the load.
BITCELL = {
    "access_w_um": 0.3,
    "access_l_um": 0.13,
    "bitcell_height_um": 2.4,
}

CELLS = {"pk_sense_amp": SENSE_AMP}


class SizingError(ValueError):
    pass


def _on_grid(value_um: float) -> bool:
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def check(devices: list[Device]) -> None:
    """Refuse any size below the kit's minimum or off the 5 nm grid, naming it."""
    errors = []
    seen = set()
    for d in devices:
        if d.name in seen:
            errors.append(f"{d.name}: named twice")
        seen.add(d.name)
        if d.kind not in ("nmos", "pmos"):
            errors.append(f"{d.name}: kind {d.kind!r} is neither nmos nor pmos")
        if not isinstance(d.ng, int) or d.ng < 1:
            errors.append(f"{d.name}: ng {d.ng!r} is not a whole number of fingers")
            continue
        if d.l_um < MIN_L_UM - 1e-9:
            errors.append(f"{d.name}: l {d.l_um} um is below the kit minimum {MIN_L_UM} um")
        finger_w = d.w_um / d.ng
        if finger_w < MIN_W_UM - 1e-9:
            errors.append(
                f"{d.name}: finger width {finger_w:.4g} um is below the kit minimum {MIN_W_UM} um"
            )
        for what, value in (("w", d.w_um), ("l", d.l_um), ("finger width", finger_w)):
            if not _on_grid(value):
                errors.append(f"{d.name}: {what} {value:.6g} um is off the 5 nm grid")
    if errors:
        raise SizingError("; ".join(errors))


def _fmt(x: float) -> str:
    return f"{x:.3f}".rstrip("0").rstrip(".")


def sizes_toml(cells: dict[str, list[Device]], bitcell: dict[str, float]) -> str:
    lines = [
        "# Generated by `python -m picketcells.sizing`; do not edit by hand.",
        "# Layout generators and the bitline load read this file; the same sizes are stamped",
        "# into the xschem schematics.",
        f"vpre_below_vdd_v = {VPRE_BELOW_VDD_V}",
        "",
        "[bitcell]",
    ]
    lines += [f"{k} = {v}" for k, v in bitcell.items()]
    for cell, devices in cells.items():
        for d in devices:
            lines += [
                "",
                f"[{cell}.{d.name}]",
                f'kind = "{d.kind}"',
                f"w_um = {_fmt(d.w_um)}",
                f"l_um = {_fmt(d.l_um)}",
                f"ng = {d.ng}",
            ]
    return "\n".join(lines) + "\n"


_INSTANCE = re.compile(r"^(C \{[^}]*sg13_lv_[np]mos\.sym\} [^{]*\{)([^}]*)(\})", re.M)


def stamp(schematic: str, devices: list[Device]) -> str:
    """Write each device's literal w, l and ng into its xschem instance."""
    by_name = {d.name: d for d in devices}
    found = set()

    def repl(m: re.Match) -> str:
        attrs = m.group(2)
        name = re.search(r"name=(\S+)", attrs)
        if not name:
            raise SizingError("a MOS instance in the schematic has no name")
        dev = by_name.get(name.group(1))
        if dev is None:
            raise SizingError(f"{name.group(1)}: in the schematic but not in the sizing table")
        found.add(dev.name)
        for key, value in (("w", f"{_fmt(dev.w_um)}u"), ("l", f"{_fmt(dev.l_um)}u"), ("ng", str(dev.ng))):
            attrs, n = re.subn(rf"(^|\s){key}=\S+", rf"\g<1>{key}={value}", attrs)
            if n != 1:
                raise SizingError(f"{dev.name}: the schematic has {n} '{key}=' attributes, not one")
        model = f"sg13_lv_{dev.kind}"
        if f"model={model}" not in attrs:
            raise SizingError(f"{dev.name}: the schematic's model is not {model}")
        return m.group(1) + attrs + m.group(3)

    out = _INSTANCE.sub(repl, schematic)
    missing = sorted(set(by_name) - found)
    if missing:
        raise SizingError(f"in the sizing table but not in the schematic: {', '.join(missing)}")
    return out


def hand_predictions(devices: list[Device]) -> dict[str, float]:
    """Offset sigma from the kit's mismatch coefficients (mV) and the tail current at tt (mA)."""
    by = {d.name: d for d in devices}
    a_in = by["MI_BL"].w_um * by["MI_BL"].l_um
    a_lp = by["MLP_1"].w_um * by["MLP_1"].l_um
    a_ln = by["MLN_1"].w_um * by["MLN_1"].l_um
    # The tail saturates at VGS = VDD; scaled from its per-um current at L = 0.13 um.
    i_tail_ma = ITAIL_MA_PER_UM * by["MTAIL"].w_um * 0.13 / by["MTAIL"].l_um
    return {
        "tail_current_ma": i_tail_ma,
        "input_pair_sigma_mv": math.sqrt(2) * AVT_NMOS_MV_UM / math.sqrt(a_in),
        "pmos_latch_pair_sigma_vt_mv": math.sqrt(2) * AVT_PMOS_MV_UM / math.sqrt(a_lp),
        "nmos_latch_pair_sigma_vt_mv": math.sqrt(2) * AVT_NMOS_MV_UM / math.sqrt(a_ln),
        "input_area_um2": a_in,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", type=Path, default=ROOT, help="project root holding xschem/")
    ap.add_argument("--out", type=Path, default=None,
                    help="folder to write sizes.toml and xschem/ into (default: the root)")
    args = ap.parse_args(argv)
    root: Path = args.root
    out: Path = args.out if args.out is not None else root
    try:
        # Everything is checked and rendered before anything is written.
        outputs = {}
        for cell, devices in CELLS.items():
            check(devices)
            sch = root / "xschem" / f"{cell}.sch"
            if not sch.is_file():
                raise SizingError(f"{sch}: schematic missing")
            outputs[out / "xschem" / f"{cell}.sch"] = stamp(sch.read_text(), devices)
        outputs[out / "sizes.toml"] = sizes_toml(CELLS, BITCELL)
    except SizingError as e:
        print(f"sizing: {e}; nothing written", file=sys.stderr)
        return 1
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
    for k, v in hand_predictions(SENSE_AMP).items():
        print(f"{k} = {v:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
