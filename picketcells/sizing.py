"""Hand sizing of the read path."""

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
# MON widened with the faster tail and outputs of the relaid amplifier ("Corner crossings").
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
    Device("MON_1", "nmos", 1.6, 0.13, 2, "pull-down: keeps the losing output under half VDD while sn dips"),
    Device("MOP_2", "pmos", 2.4, 0.13, 3, "twin of MOP_1"),
    Device("MON_2", "nmos", 1.6, 0.13, 2, "twin of MON_1"),
    Device("MKPASS", "nmos", 1.5, 0.4, 2, "passes SE to the cancellers; its edge tracks the tail's fall"),
    Device("MK_BL", "nmos", 0.9, 0.4, 1, "kickback canceller on BL; 0.9 um holds ff_cold under 10 mV"),
    Device("MK_BLB", "nmos", 0.9, 0.4, 1, "kickback canceller on BLB"),
]

# pk_bitcell_6t: sizes from its sizing study (docs/bitcell.md)
BITCELL_6T = [
    Device("MPG_L", "nmos", 0.3, 0.13, 1, "access device from BL to Q; its drain is the bitline load"),
    Device("MPG_R", "nmos", 0.3, 0.13, 1, "twin of MPG_L on BLB"),
    Device("MPD_L", "nmos", 0.75, 0.13, 1, "pull-down of Q; the widest that keeps the cell's height"),
    Device("MPD_R", "nmos", 0.75, 0.13, 1, "twin of MPD_L"),
    Device("MPU_L", "pmos", 0.3, 0.13, 1, "pull-up of Q; weaker than the access device so a write wins"),
    Device("MPU_R", "pmos", 0.3, 0.13, 1, "twin of MPU_L"),
]

# pk_fault_detector: two comparators against a reference sampled from VPRE while SE is low and
# stepped down by SE's rise through MC; ISVALID = F_BL.H_BLB + H_BL.F_BLB (docs/detector.md).
def _comparator(side: str) -> list[Device]:
    return [
        Device(f"MT_{side}", "nmos", 4.0, 0.13, 4, "tail switch, fired by sed"),
        Device(f"MIS_{side}", "nmos", 2.0, 0.25, 1, "bitline input: 0.5 um2, the most that the 15 mV kick row leaves"),
        Device(f"MIR_{side}", "nmos", 2.0, 0.25, 1, "reference input, matched to MIS"),
        Device(f"MDI1_{side}", "nmos", 2.0, 0.25, 1, "dummy at the input pair's end"),
        Device(f"MDI2_{side}", "nmos", 2.0, 0.25, 1, "dummy at the input pair's other end"),
        Device(f"MLNA_{side}", "nmos", 2.0, 0.3, 2, "NMOS latch: resolves by the read time at ss_cold"),
        Device(f"MLNB_{side}", "nmos", 2.0, 0.3, 2, "twin of MLNA"),
        Device(f"MDN1_{side}", "nmos", 1.0, 0.3, 1, "dummy at the NMOS latch's end"),
        Device(f"MDN2_{side}", "nmos", 1.0, 0.3, 1, "dummy at the NMOS latch's other end"),
        Device(f"MLPA_{side}", "pmos", 2.0, 0.15, 2, "PMOS latch"),
        Device(f"MLPB_{side}", "pmos", 2.0, 0.15, 2, "twin of MLPA"),
        Device(f"MDP1_{side}", "pmos", 1.0, 0.15, 1, "dummy at the PMOS latch's end"),
        Device(f"MDP2_{side}", "pmos", 1.0, 0.15, 1, "dummy at the PMOS latch's other end"),
        Device(f"MPA_{side}", "pmos", 0.5, 0.13, 1, "precharge of a while SE is low"),
        Device(f"MPB_{side}", "pmos", 0.5, 0.13, 1, "precharge of b"),
        Device(f"MPP_{side}", "pmos", 0.5, 0.13, 1, "precharge of p"),
        Device(f"MPQ_{side}", "pmos", 0.5, 0.13, 1, "precharge of q"),
        Device(f"MPT_{side}", "pmos", 0.5, 0.13, 1, "precharge of t: resets t and u within the SE-low time at ss_cold"),
        Device(f"MEQ_{side}", "pmos", 0.5, 0.13, 1, "equalises a and b, so that the last decision leaves no imbalance"),
        Device(f"MSR_{side}", "pmos", 4.0, 0.13, 4, "samples VPRE onto vr within the 400 ps SE-low time"),
        Device(f"MHR_{side}", "nmos", 8.0, 3.6, 4, "holds vr: near the bitline's pin capacitance, so the tail kicks both inputs alike"),
        Device(f"MC_{side}", "pmos", 3.2, 0.4, 4, "step capacitor: inverts when seb falls and pulls vr down"),
        Device(f"MKS_{side}", "nmos", 0.4, 0.5, 1, "kick canceller on the bitline, released late by u"),
        Device(f"MKR_{side}", "nmos", 0.4, 0.5, 1, "kick canceller on vr, released late by u"),
        Device(f"MKE_{side}", "nmos", 0.4, 0.5, 1, "kick canceller on the bitline, released early by sed"),
        Device(f"MKF_{side}", "nmos", 0.4, 0.5, 1, "kick canceller on vr, released early by sed"),
        Device(f"MUP_{side}", "pmos", 4.0, 0.13, 4, "u = not t: high threshold, so u rises as the input's channel forms"),
        Device(f"MUN_{side}", "nmos", 1.0, 0.13, 1, "pull-down of u"),
        Device(f"MSBP_{side}", "pmos", 3.0, 0.13, 3, "seb drives the step capacitors"),
        Device(f"MSBN_{side}", "nmos", 1.5, 0.13, 2, "pull-down of seb"),
        Device(f"MSDP_{side}", "pmos", 2.0, 0.13, 2, "sed drives the tail and the early cancellers"),
        Device(f"MSDN_{side}", "nmos", 1.0, 0.13, 1, "pull-down of sed"),
        Device(f"MOPF_{side}", "pmos", 1.2, 0.13, 1, "F from b: skewed low, rests low while SE is low"),
        Device(f"MONF_{side}", "nmos", 0.6, 0.13, 1, "pull-down of F"),
        Device(f"MOPH_{side}", "pmos", 1.2, 0.13, 1, "H from a"),
        Device(f"MONH_{side}", "nmos", 0.6, 0.13, 1, "pull-down of H"),
    ]


FAULT_DETECTOR = _comparator("BL") + _comparator("BLB") + [
    Device("MXN1", "nmos", 2.0, 0.13, 2, "AOI22: F_BL and H_BLB"),
    Device("MXN2", "nmos", 2.0, 0.13, 2, "AOI22: F_BL and H_BLB"),
    Device("MXN3", "nmos", 2.0, 0.13, 2, "AOI22: H_BL and F_BLB"),
    Device("MXN4", "nmos", 2.0, 0.13, 2, "AOI22: H_BL and F_BLB"),
    Device("MXP1", "pmos", 0.6, 0.13, 1, "AOI22 pull-up"),
    Device("MXP2", "pmos", 0.6, 0.13, 1, "AOI22 pull-up"),
    Device("MXP3", "pmos", 0.6, 0.13, 1, "AOI22 pull-up"),
    Device("MXP4", "pmos", 0.6, 0.13, 1, "AOI22 pull-up"),
    Device("MVP", "pmos", 2.0, 0.13, 2, "ISVALID driver"),
    Device("MVN", "nmos", 0.6, 0.13, 1, "ISVALID pull-down"),
]

CELLS = {"pk_sense_amp": SENSE_AMP, "pk_bitcell_6t": BITCELL_6T, "pk_fault_detector": FAULT_DETECTOR}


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


def sizes_toml(cells: dict[str, list[Device]]) -> str:
    lines = [
        "# Generated by `python -m picketcells.sizing`; do not edit by hand.",
        "# Layout generators read this file and the bitline load its precharge level; the same sizes are stamped",
        "# into the xschem schematics.",
        f"vpre_below_vdd_v = {VPRE_BELOW_VDD_V}",
    ]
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
        outputs[out / "sizes.toml"] = sizes_toml(CELLS)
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
