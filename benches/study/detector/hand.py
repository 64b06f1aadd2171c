"""Threshold step and bias current by hand"""
import json
import sys
from pathlib import Path

import forms
import storage

HERE = Path(__file__).resolve().parent
RPPD_OHM_SQ = 260.0
AGREE = 0.20

# Bias node, and the resistor's ends, of each form
BIAS = {
    "autozero": {"node": "vbp", "devices": ("MBP", "RB"), "across": lambda vdd, v: v},
    "autozero_high": {"node": "vbp", "devices": ("MBP", "RB"), "across": lambda vdd, v: v},
    "preamp": {"node": "vbn", "devices": ("MBN", "RB"), "across": lambda vdd, v: vdd - v},
}


def series(a, b):
    return a * b / (a + b)


def step_mv(form, vdd=1.2, table=None):
    """Threshold from the capacitor ratios: the divider's swing at m, then its share at the input."""
    c = forms.caps(form, table)
    ca, cb, cs = c["CA_bl"], c["CB_bl"], c["CS_bl"]
    if form.startswith("autozero"):
        node = c["CIN_bl"]
        swing = vdd * ca / (ca + cb + series(cs, node))
        # the bitline reaches g through CIN, so the threshold is the step over CIN's share
        return {"m_swing_mv": 1e3 * swing, "input_total_ff": node + cs,
                "step_at_input_mv": 1e3 * swing * cs / (node + cs), "threshold_mv": 1e3 * swing * cs / node}
    if form == "preamp":
        node = c["CH_bl"]
        swing = vdd * ca / (ca + cb + series(cs, node))
        step = swing * cs / (node + cs)
        return {"m_swing_mv": 1e3 * swing, "input_total_ff": node + cs,
                "step_at_input_mv": 1e3 * step, "threshold_mv": 1e3 * step}
    raise forms.FormError(f"{form} has no capacitor step")


def bias_netlist(form, table=None):
    keep = BIAS[form]["devices"]
    table = forms.FORMS[form][2] if table is None else table
    lines = [f".subckt pk_fault_detector {forms.PINS}"]
    lines += [forms.line(n, conn, forms.size_of(table, n)) for n, conn in forms.devices(form).items() if n in keep]
    lines.append(".ends pk_fault_detector")
    return "\n".join(lines) + "\n"


BIAS_DECK = """* bias: supply current of the detector's bias alone

.include bitline_load.spice

.param vdd=1.2
VDD vdd 0 {{vdd}}
VSS vss 0 0
VPRE vpre 0 {{vdd}}
VSE se 0 0
Xamp vpre vpre se vss vss dout doutb x_bl x_blb x_dout x_doutb pk_sense_amp
Xfd vpre vpre vpre se vdd vss isvalid fx_bl fx_blb fx_dout fx_doutb fx_isvalid pk_fault_detector

.control
op
let i_bias_ua = -1e6 * i(VDD)
let v_bias = v(xfd.{node})
print i_bias_ua
print v_bias
.endc
.end
"""


def bias_ua(form, corner="tt", table=None):
    """Simulated bias current against (voltage across the resistor) / (sheet x squares)."""
    spec = BIAS[form]
    deck = storage.RUNS / f"bias_{form}.sp"
    storage.RUNS.mkdir(parents=True, exist_ok=True)
    deck.write_text(BIAS_DECK.format(node=spec["node"]))
    r = storage.run(deck, bias_netlist(form, table), corner)
    for key in ("i_bias_ua", "v_bias"):
        if key not in r:
            raise storage.RunError(f"bias deck printed no {key}: {form} {corner}")
    w, l = forms.size_of(forms.FORMS[form][2] if table is None else table, "RB")
    ohm = RPPD_OHM_SQ * l / w
    vdd = storage.CORNERS[corner]["vdd"]
    return {"simulated_ua": r["i_bias_ua"], "v_resistor": spec["across"](vdd, r["v_bias"]),
            "r_ohm": ohm, "hand_ua": 1e6 * spec["across"](vdd, r["v_bias"]) / ohm}


def agree(hand, simulated, within=AGREE):
    if simulated == 0:
        return False
    return abs(hand - simulated) / abs(simulated) <= within


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = {}
    for form in argv or list(BIAS):
        table = json.loads((HERE / "results" / f"storage_{form}.json").read_text())
        tt = [r for r in table["window"] if r["corner"] == "tt" and r["seed"] is None and r["first"] == 0]
        if not tt or tt[0]["bl"] is None or tt[0]["blb"] is None:
            raise SystemExit(f"hand.py: no threshold of {form} at tt in its results")
        step = step_mv(form)
        simulated = (tt[0]["bl"] + tt[0]["blb"]) / 2
        bias = bias_ua(form)
        out[form] = {"step": step, "threshold_tt_mv": simulated,
                     "threshold_agrees": agree(step["threshold_mv"], simulated),
                     "bias": bias, "bias_agrees": agree(bias["hand_ua"], bias["simulated_ua"])}
        print(f"hand: {form}: threshold by hand {step['threshold_mv']:.1f} mV, simulated at tt {simulated:.1f} mV; "
              f"bias by hand {bias['hand_ua']:.2f} uA, simulated {bias['simulated_ua']:.2f} uA", flush=True)
    path = HERE / "results" / "hand.json"
    path.write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    print(f"hand: wrote {path.name}")
    return 0 if all(v["threshold_agrees"] and v["bias_agrees"] for v in out.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
