"""Offset of an extracted run folder over more seeds."""
import re
import shutil
import statistics
import subprocess
import sys
from multiprocessing import Pool
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def one(job):
    source, seed = job
    run = ROOT / "build" / "study" / "offset_seeds" / f"{source.parent.parent.parent.name}_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", run)
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", run)
    deck = (source / "run.sp").read_text()
    (run / "run.sp").write_text(re.sub(r"\.option seed=\d+", f".option seed={seed}", deck))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    found = re.search(r"^vos_mv = (\S+)", result.stdout, re.M)
    if not found:
        raise RuntimeError(f"seed {seed}: no vos_mv; see {run}")
    print(f"seed {seed}: vos_mv {float(found.group(1)):+.1f}", flush=True)
    return float(found.group(1))


# Rerun sample 1's deck of `signoff sim ... offset` with other seeds
if __name__ == "__main__":
    source = Path(sys.argv[1]) / "spec" / "offset" / "tt_sample_1"
    first, last = int(sys.argv[2]), int(sys.argv[3])
    with Pool(4) as pool:
        values = pool.map(one, [(source, seed) for seed in range(first, last + 1)])
    print(f"seeds {first} to {last}: mean {statistics.mean(values):.2f} mV, "
          f"sigma {statistics.stdev(values):.2f} mV")
