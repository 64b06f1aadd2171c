"""Detector pass rule"""
import json
import math
import sys
from pathlib import Path

import forms

HERE = Path(__file__).resolve().parent
RESULTS = HERE / "results"
FORM_NAMES = {"step4": "step-4 StrongARM", "autozero": "auto-zeroed front end", "autozero_high": "auto-zeroed front end, high bias", "preamp": "preamplifier with output storage"}
SIDES = ("bl", "blb")
UPPER_MV = 47.0
KICK_MARGIN_MV = 3.0
SETTLE_MV = 2.0
SHARE_MV = 5.0
DECIDED_PCT = 90.0
IDLE_BUDGET_UA = 50.0
COST_BUDGET_S = 2.0
STEP4_HEIGHT_UM = 121.12
AMP_HEIGHT_UM = 36.82
NETLISTS = forms.ROOT / "netlist"


def um_per_device():
    """Height per device at 8.0 um width of the two drawn cells, guard rings and routing included."""
    count = 0
    for name in ("pk_sense_amp", "pk_fault_detector"):
        path = NETLISTS / f"{name}.spice"
        if not path.is_file():
            raise ResultError(f"{path} is missing: run `make netlist`")
        count += sum(1 for line in path.read_text().splitlines() if line.startswith("X"))
    return (AMP_HEIGHT_UM + STEP4_HEIGHT_UM) / count
CELL_WIDTH_UM = 8.0
CAP_SPACE_UM = 0.6
RPPD_PITCH_UM = 1.0


class ResultError(ValueError):
    pass


def need(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ResultError(f"{where}: no {key!r}")
    return table[key]


def load(form, results=RESULTS):
    path = Path(results) / f"storage_{form}.json"
    if not path.is_file():
        raise ResultError(f"{path} is missing: run `python3 storage.py {form}`")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ResultError(f"{path} is not JSON: {e}")
    for item in ("window", "settle", "reads", "amp_alone", "idle"):
        if not isinstance(need(table, item, path), list) or not table[item]:
            raise ResultError(f"{path}: {item} holds no runs")
    return table


def extremes(values):
    """Least and greatest of decided values; None if any run did not decide."""
    if not values:
        raise ResultError("no values to pick from")
    if any(v is None for v in values):
        return None
    for v in values:
        if not isinstance(v, (int, float)) or math.isnan(v):
            raise ResultError(f"not a figure: {v!r}")
    return min(values), max(values)


def inside(values, low, high):
    """Every value decided and strictly between low and high."""
    pick = extremes(values)
    return pick is not None and pick[0] > low and pick[1] < high


def held_kick(reads):
    """Largest kick on the bitline that holds, one-fall reads without a first read."""
    kicks = [r["kick_bl_mv"] if r["dir2"] == 1 else r["kick_blb_mv"]
             for r in reads if r["dir1"] == 9 and r["dir2"] in (1, -1)]
    if not kicks:
        raise ResultError("no one-fall reads to take the held bitline's kick from")
    return max(kicks)


def window(table, side):
    runs = [r for r in table["window"] if r["first"] == 0]
    nominal = [r[side] for r in runs if r["seed"] is None]
    out = {"nominal": extremes(nominal) if nominal else None}
    for corner in ("ss_cold", "ff_hot"):
        values = [r[side] for r in runs if r["seed"] is not None and r["corner"] == corner]
        out[corner] = extremes(values)
        out[corner + "_undecided"] = sum(v is None for v in values)
        out[corner + "_count"] = len(values)
    low = held_kick(table["reads"]) + KICK_MARGIN_MV
    mc = [r[side] for r in runs]
    out["low"] = low
    out["pass"] = inside(mc, low, UPPER_MV)
    return out


def settle(table, side):
    """Next threshold after an F and after an H against a single read's, at each corner."""
    own = 1 if side == "bl" else -1
    out = {}
    for corner in ("ss_cold", "ff_hot"):
        runs = {r["first"]: r[side] for r in table["settle"] if r["corner"] == corner}
        for first in (0, 1, -1):
            if first not in runs:
                raise ResultError(f"settling: no run with first = {first} at {corner}")
        single = runs[0]
        after_f, after_h = runs[own], runs[-own]
        if None in (single, after_f, after_h):
            out[corner] = None
        else:
            out[corner] = (after_f - single, after_h - single)
    out["pass"] = all(v is not None and max(abs(v[0]), abs(v[1])) <= SETTLE_MV
                      for k, v in out.items() if k != "pass")
    return out


def right(read):
    """ISVALID as the read bench wants it: 1 after one fall, 0 after both or neither."""
    want = 1.0 if read["dir2"] in (1, -1) else 0.0
    return read["valid"] == want


def sequences(table):
    runs = [r for r in table["reads"] if r["dir1"] != 9]
    if not runs:
        raise ResultError("no sequence reads")
    wrong = [r for r in runs if not right(r)]
    return {"count": len(runs), "wrong": [(r["corner"], r["dir1"], r["dir2"]) for r in wrong], "pass": not wrong}


def decision(table):
    """Both comparators decided and ISVALID at 90 % of VDD by the read time, one-fall reads."""
    runs = [r for r in table["reads"] if r["dir1"] == 9 and r["dir2"] in (1, -1)]
    least_isvalid = min(r["isvalid_rd_pct"] for r in runs)
    least_decided = min(max(r["f_bl_pct"], r["h_bl_pct"]) for r in runs)
    least_decided = min(least_decided, min(max(r["f_blb_pct"], r["h_blb_pct"]) for r in runs))
    bad = [r["corner"] for r in runs if not (r["isvalid_rd_pct"] >= DECIDED_PCT and right(r))]
    return {"isvalid_least_pct": least_isvalid, "decided_least_pct": least_decided,
            "fails": sorted(set(bad)), "pass": not bad and least_decided >= DECIDED_PCT}


def kick_share(table, corner="ff_cold"):
    both = [max(r["kick_bl_mv"], r["kick_blb_mv"]) for r in table["reads"]
            if r["corner"] == corner and r["dir1"] == 9 and r["dir2"] in (1, -1)]
    alone = [max(r["kick_bl_mv"], r["kick_blb_mv"]) for r in table["amp_alone"] if r["corner"] == corner]
    if not both or not alone:
        raise ResultError(f"no kick at {corner} with and without the detector")
    share = max(both) - max(alone)
    total = max(max(r["kick_bl_mv"], r["kick_blb_mv"]) for r in table["reads"] if r["dir1"] == 9)
    return {"share_mv": share, "total_mv": total, "pass": share <= SHARE_MV}


def idle(table):
    runs = table["idle"]
    worst = max(runs, key=lambda r: r["i_vdd_ua"] + r["i_vpre_ua"])
    return {"worst_ua": worst["i_vdd_ua"] + worst["i_vpre_ua"], "corner": worst["corner"],
            "least_ua": min(r["i_vdd_ua"] + r["i_vpre_ua"] for r in runs),
            "pass": worst["i_vdd_ua"] + worst["i_vpre_ua"] <= IDLE_BUDGET_UA}


def height(form, table=None):
    """Estimated height at 8.0 um width: devices at the drawn cells' pitch, capacitors and resistors."""
    if form == "step4":
        return STEP4_HEIGHT_UM
    table = forms.FORMS[form][2] if table is None else table
    devices = forms.devices(form)
    mos = sum(1 for kind, *_ in devices.values() if kind in "np")
    area = 0.0
    for name, (kind, *_) in devices.items():
        size = forms.size_of(table, name)
        if kind == "c":
            area += (size + CAP_SPACE_UM) ** 2
        elif kind == "r":
            area += size[1] * RPPD_PITCH_UM
    return mos * um_per_device() + area / CELL_WIDTH_UM


def judge(form, results=RESULTS):
    table = load(form, results)
    out = {"form": form}
    for side in SIDES:
        out["window_" + side] = window(table, side)
        out["settle_" + side] = settle(table, side)
    out["sequences"] = sequences(table)
    out["decision"] = decision(table)
    out["kick"] = kick_share(table)
    out["idle"] = idle(table)
    if "cost" in table:
        out["cost"] = table["cost"]
    out["height_um"] = height(form)
    out["meets"] = all(out[k]["pass"] for k in ("window_bl", "window_blb", "settle_bl", "settle_blb", "sequences"))
    return out


def span(pick):
    return "undecided" if pick is None else f"{pick[0]:.1f} to {pick[1]:.1f}"


def row(verdict):
    """One markdown row per comparator."""
    rows = []
    for side in SIDES:
        w, s = verdict["window_" + side], verdict["settle_" + side]
        settle_text = "; ".join(
            f"{c}: {'undecided' if s[c] is None else f'{s[c][0]:+.1f} / {s[c][1]:+.1f}'}" for c in ("ss_cold", "ff_hot"))
        mc = "; ".join(f"{c}: {span(w[c])}" + (f" ({w[c + '_undecided']} undecided)" if w[c + "_undecided"] else "")
                       for c in ("ss_cold", "ff_hot"))
        cost = verdict.get("cost")
        rows.append("| " + " | ".join([
            FORM_NAMES[verdict["form"]], side.upper(),
            f"{w['low']:.1f} to {UPPER_MV:.0f}", span(w["nominal"]), mc, "yes" if w["pass"] else "no",
            settle_text, "yes" if s["pass"] else "no",
            "yes" if verdict["sequences"]["pass"] else f"no ({len(verdict['sequences']['wrong'])} of {verdict['sequences']['count']} wrong)",
            f"{verdict['kick']['share_mv']:.2f}",
            f"{verdict['decision']['isvalid_least_pct']:.1f}",
            f"{verdict['idle']['worst_ua']:.1f} ({verdict['idle']['corner']})",
            "not timed" if cost is None else f"{cost['ratio']:.2f}",
            f"{verdict['height_um']:.0f}",
        ]) + " |")
    return rows


HEAD = ("| form | comparator | window (mV) | nominal, 17 corners (mV) | 40 samples (mV) | window met "
        "| settling after F / H (mV) | settled | sequences | detector's kick at ff_cold (mV) "
        "| least ISVALID at the read time (% of VDD) | idle, worst corner (uA) | read time against the amplifier alone "
        "| height (um) |\n" + "|---" * 14 + "|")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names = argv or list(FORM_NAMES)
    print(HEAD)
    for form in names:
        for line in row(judge(form)):
            print(line)


if __name__ == "__main__":
    sys.exit(main())
