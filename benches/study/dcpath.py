"""DC path of pk_sense_amp while SE is high"""
import ast
import hashlib
import itertools
import json
import shutil
import statistics
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

import sa
import offset
from candidates import CANDIDATES, variant

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]
SEEDS = range(1, 41)
OUT = sa.ROOT / "build" / "study" / "dcpath"
WAVE_BENCH = OUT / "read_wave.sp"
PAIRED = dict(sa.PAIRS, MCUT=("MCUT_1", "MCUT_2"), MKC=("MKC_1", "MKC_2"),
              MNOR_P=("MNOR_P1", "MNOR_P2"), MNOR_N=("MNOR_N1", "MNOR_N2"),
              MINVP=("MINVP_1", "MINVP_2"), MINVN=("MINVN_1", "MINVN_2"),
              MSEP=("MSEP_1", "MSEP_2"), MSEN=("MSEN_1", "MSEN_2"))


def build(name, change=None):
    base = CANDIDATES[name]
    if not change:
        return base
    flat = {inst: value for key, value in change.items() for inst in PAIRED.get(key, (key,))}
    return variant(base, **flat)


def read_one(job):
    name, change, corner, direction, seed, params = job
    candidate = build(name, change)
    return job, sa.read(candidate["sizes"], corner, direction, seed=seed, params=dict(params),
                        conn=candidate["conn"], drop=candidate["drop"])


def run(jobs):
    with Pool(3) as pool:
        return {job[2:]: result for job, result in pool.map(read_one, jobs)}


def quick(name, change=None):
    """Nominal figures that decide a sizing: delay, kick, hold current and the losing output."""
    jobs = [(name, change, corner, d, None, ()) for corner in ("ss_hot", "ss_cold", "ff_cold", "tt") for d in (1, -1)]
    jobs += [(name, change, "ff_hot", 1, None, ())]
    results = run(jobs)

    def get(corner, d, key):
        return results[(corner, d, None, ())].get(key, float("nan"))

    delay = max(get("ss_hot", d, "delay_ps") for d in (1, -1))
    delay_cold = max(get("ss_cold", d, "delay_ps") for d in (1, -1))
    kick = {corner: max(get(corner, d, key) for d in (1, -1) for key in ("kick_bl_mv", "kick_blb_mv"))
            for corner in ("ff_cold", "ss_cold", "tt")}
    hold = max(get(corner, 1, "i_hold_ua") for corner in ("tt", "ff_cold", "ss_hot", "ff_hot"))
    glitch = max(get("ff_cold", 1, "doutb_top"), get("ff_cold", -1, "dout_top")) / sa.CORNERS["ff_cold"]["vdd"]
    ok = all(get(corner, d, "ok") == 1 for corner in ("ss_hot", "ss_cold", "ff_cold", "tt") for d in (1, -1))
    return dict(delay_ss_hot=delay, delay_ss_cold=delay_cold, kick_ff_cold=kick["ff_cold"],
                kick_ss_cold=kick["ss_cold"], kick_tt=kick["tt"], i_hold_max=hold, glitch_ff_cold=glitch, ok=ok)


def sweep(name, axes):
    """quick() over every point of a grid of size changes, best kick first."""
    keys = list(axes)
    rows = []
    for values in itertools.product(*axes.values()):
        change = dict(zip(keys, values))
        r = quick(name, change)
        rows.append((change, r))
        print(f"  {change}: " + " ".join(f"{k} {v:.3g}" for k, v in r.items()), flush=True)
    rows.sort(key=lambda row: max(row[1]["kick_ff_cold"], row[1]["kick_ss_cold"], row[1]["kick_tt"]))
    return rows


def split_one(job):
    name, change, corner = job
    candidate = build(name, change)
    r = sa.read(candidate["sizes"], corner, 1, conn=candidate["conn"], drop=candidate["drop"], bench=WAVE_BENCH,
                keep=True)
    wave = np.loadtxt(Path(r["_dir"]) / "wave.txt")
    shutil.rmtree(r["_dir"])
    t = wave[:, 0]
    t_pre = r["t_se50"] - 11e-12

    # Split at 10 ps before SE falls; this holds for the bench's own t_fall (1.8 ns) only
    sense, precharge = (t > t_pre) & (t < 1.79e-9), t >= 1.79e-9
    out = []
    for column in (1, 3):
        v = 1e3 * (wave[:, column] - np.interp(t_pre, t, wave[:, column]))
        out += [v[sense].min(), v[sense].max(), v[precharge].min(), v[precharge].max()]
    return job, r.get("delay_ps"), out


def split(name, changes, corners):
    """Bitline excursions at dir +1, split into the sense window and the SE fall."""
    WAVE_BENCH.parent.mkdir(parents=True, exist_ok=True)
    WAVE_BENCH.write_text(sa.BENCH.read_text().replace(".endc", "wrdata wave.txt v(bl) v(blb)\n.endc"))
    with Pool(3) as pool:
        rows = pool.map(split_one, [(name, change, corner) for change in changes for corner in corners])
    for (_, change, corner), delay, v in rows:
        print(f"  {change} {corner}: delay_ps {delay:.1f}  BL sense {v[0]:+.1f} {v[1]:+.1f} fall {v[2]:+.1f} {v[3]:+.1f}"
              f"  BLB sense {v[4]:+.1f} {v[5]:+.1f} fall {v[6]:+.1f} {v[7]:+.1f}  worst {max(map(abs, v)):.1f}",
              flush=True)


def bench_state():
    """Fingerprint of the bench and the column load that every run copies in."""
    text = sa.BENCH.read_bytes() + (sa.ROOT / "benches" / "bitline_load.spice").read_bytes()
    load = (sa.ROOT / "benches" / "bitline_load.spice").read_text()
    below = next((line.split("=")[1].strip() for line in load.splitlines() if "vpre_below_vdd=" in line), "unknown")
    return f"{hashlib.sha256(text).hexdigest()[:10]} vpre = vdd - {below}"


def offset_one(job):
    name, seed, mm_off = job
    return offset.bisect(CANDIDATES[name], seed, mm_off)


def offset_without(name, mm_off):
    """The bisection of offset.py with mismatch turned off on the instances named."""
    with Pool(3) as pool:
        v = pool.map(offset_one, [(name, seed, tuple(mm_off)) for seed in SEEDS])
    return statistics.mean(v), statistics.stdev(v)


def offset_sigma(name):
    with Pool(3) as pool:
        v = pool.map(offset.vos, [(name, seed, None) for seed in SEEDS])
    return statistics.mean(v), statistics.stdev(v)


def full(name):
    """Every figure of the comparison for one candidate, saved as JSON."""
    state = bench_state()
    jobs = [(name, None, "ss_hot", d, seed, ()) for d in (1, -1) for seed in SEEDS]
    jobs += [(name, None, "ff_cold", d, seed, ()) for d in (1, -1) for seed in SEEDS]
    jobs += [(name, None, corner, d, None, ()) for corner in CORNERS for d in (1, -1)]
    jobs += [(name, None, "tt", d, None, (("t_fall", t),)) for d in (1, -1) for t in ("1.2n", "2.2n")]
    results = run(jobs)
    vdd = sa.CORNERS["ff_cold"]["vdd"]
    out = {}

    # Collect delay over mismatch at ss_hot
    for d in (1, -1):
        delays = [results[("ss_hot", d, seed, ())].get("delay_ps") for seed in SEEDS]
        measured = [x for x in delays if x is not None]
        out[f"mc_delay_missing_{d:+d}"] = len(delays) - len(measured)
        out[f"mc_delay_worst_{d:+d}"] = max(measured)
        out[f"mc_delay_mean_{d:+d}"] = statistics.mean(measured)

    # Count read failures, the losing output and kick over mismatch at ff_cold
    fails, peak, mc_kick = 0, 0.0, 0.0
    for d in (1, -1):
        for seed in SEEDS:
            r = results[("ff_cold", d, seed, ())]
            fails += r.get("ok") != 1
            peak = max(peak, r["doutb_top" if d == 1 else "dout_top"] / vdd)
            mc_kick = max(mc_kick, r["kick_bl_mv"], r["kick_blb_mv"])
    out.update(mc_ff_cold_fails=fails, mc_ff_cold_peak=peak, mc_ff_cold_kick=mc_kick)

    # Keep the nominal figures of every corner and the two SE-high times
    for corner in CORNERS:
        for d in (1, -1):
            r = results[(corner, d, None, ())]
            out[f"{corner}_{d:+d}"] = {k: r.get(k) for k in ("delay_ps", "ok", "kick_bl_mv", "kick_blb_mv",
                                                            "i_hold_ua", "energy_fj", "dout_top", "doutb_top")}
    for d in (1, -1):
        for t in ("1.2n", "2.2n"):
            out[f"energy_{t}_{d:+d}"] = results[("tt", d, None, (("t_fall", t),))].get("energy_fj")

    # Bisect the offset at tt
    print(f"{name}: offset bisection, 40 samples", flush=True)
    out["vos_mean"], out["vos_sigma"] = offset_sigma(name)

    # Refuse the result if the bench or the load changed while it ran
    if bench_state() != state:
        sys.exit(f"{name}: benches/read.sp or bitline_load.spice changed during the runs; run again")
    out["bench"] = state

    # Save for the table
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.json").write_text(json.dumps(out, indent=1))
    return out


def table(names, folder=OUT):
    rows = {n: json.loads((Path(folder) / f"{n}.json").read_text()) for n in names}
    worst = lambda r, corner, key: max(r[f"{corner}_{d:+d}"][key] for d in (1, -1))
    lines = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|",
             "| bench state | " + " | ".join(rows[n].get("bench", "?") for n in names) + " |"]
    spec = [
        ("delay_ps ss_hot nominal, worst dir", lambda r: f"{worst(r, 'ss_hot', 'delay_ps'):.1f}"),
        ("delay_ps ss_cold nominal, worst dir", lambda r: f"{worst(r, 'ss_cold', 'delay_ps'):.1f}"),
        ("delay_ps ss_hot 40 samples, dir +1 worst / mean",
         lambda r: f"{r['mc_delay_worst_+1']:.1f} / {r['mc_delay_mean_+1']:.1f}"),
        ("delay_ps ss_hot 40 samples, dir -1 worst / mean",
         lambda r: f"{r['mc_delay_worst_-1']:.1f} / {r['mc_delay_mean_-1']:.1f}"),
    ]
    for corner in ("ff_cold", "ss_cold"):
        for d in (1, -1):
            spec.append((f"kick_bl_mv / kick_blb_mv {corner} dir {d:+d}",
                         lambda r, c=corner, d=d: f"{r[f'{c}_{d:+d}']['kick_bl_mv']:.2f} / {r[f'{c}_{d:+d}']['kick_blb_mv']:.2f}"))
    spec.append(("kick_mv ff_cold 40 samples, worst", lambda r: f"{r['mc_ff_cold_kick']:.2f}"))
    spec.append(("offset sigma mV, tt 40 samples (mean)", lambda r: f"{r['vos_sigma']:.2f} ({r['vos_mean']:+.2f})"))
    for corner in CORNERS:
        spec.append((f"i_hold_ua {corner}", lambda r, c=corner: f"{r[f'{c}_+1']['i_hold_ua']:.3g}"))
    for t, high in (("1.2n", "0.5"), ("2.2n", "1.5")):
        spec.append((f"energy_fj tt, SE high {high} ns, dir +1 / -1",
                     lambda r, t=t: f"{r[f'energy_{t}_+1']:.0f} / {r[f'energy_{t}_-1']:.0f}"))
    spec.append(("read ok ff_cold 40 samples x 2 dir, failures", lambda r: f"{r['mc_ff_cold_fails']}"))
    spec.append(("losing output peak / VDD, ff_cold 40 samples", lambda r: f"{r['mc_ff_cold_peak']:.3f}"))
    spec.append(("read ok, 7 corners nominal, both dir",
                 lambda r: "all" if all(r[f"{c}_{d:+d}"]["ok"] == 1 for c in CORNERS for d in (1, -1)) else "no"))
    for label, cell in spec:
        lines.append(f"| {label} | " + " | ".join(cell(rows[n]) for n in names) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    command, rest = sys.argv[1], sys.argv[2:]
    if command == "quick":
        for name in rest:
            r = quick(name)
            print(f"{name}: " + " ".join(f"{key} {value:.3g}" for key, value in r.items()), flush=True)
    elif command == "sweep":
        print(f"sweep of {rest[0]} over {rest[1]}", flush=True)
        rows = sweep(rest[0], ast.literal_eval(rest[1]))
        print("best kick first:")
        for change, r in rows[:5]:
            print(f"  {change}: " + " ".join(f"{k} {v:.3g}" for k, v in r.items()))
    elif command == "split":
        print(f"kick split of {rest[0]}", flush=True)
        changes = ast.literal_eval(rest[1]) if len(rest) > 1 else [None]
        split(rest[0], changes if isinstance(changes, list) else [changes],
              rest[2].split(",") if len(rest) > 2 else ["ff_cold", "tt", "ss_cold"])
    elif command == "offset":
        mm_off = rest[1].split("=", 1)[1].split(",") if len(rest) > 1 else []
        print(f"offset of {rest[0]}, mismatch off on {mm_off or 'nothing'}", flush=True)
        mean, sigma = offset_without(rest[0], mm_off)
        print(f"{rest[0]}: vos mean {mean:+.2f} mV sigma {sigma:.2f} mV ({len(SEEDS)} samples)")
    elif command == "full":
        for name in rest:
            print(f"{name}: read runs", flush=True)
            full(name)
            print(f"{name}: saved to {OUT / (name + '.json')}", flush=True)
    elif command == "table":
        folder = rest.pop(0).split("=", 1)[1] if rest and rest[0].startswith("folder=") else OUT
        print(table(rest, folder))
    else:
        sys.exit(f"unknown command {command}: quick, sweep, split, offset, full or table")
