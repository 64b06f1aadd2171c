"""Mismatch read runs of a signoff sim folder, per corner."""
import collections
import re
import statistics
import sys
from pathlib import Path

CORNERS = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_hot": 1.32, "ff_cold": 1.32, "sf": 1.2, "fs": 1.2}


def figure(text, name, where):
    found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SystemExit(f"{where}: no {name} printed")
    return float(found.group(1))


# Collect every read run at dir +1 and -1, the ladder runs left out
runs = collections.defaultdict(list)
for log in sorted(Path(sys.argv[1], "spec", "read").glob("*/run.log")):
    name = log.parent.name
    corner, direction = re.match(r"(\w+?)_dir_(-?\d)", name).groups()
    if direction == "0" or "ladder" in name:
        continue
    text = log.read_text()
    loser = figure(text, "doutb_top" if direction == "1" else "dout_top", log)
    runs[corner].append(dict(name=name, loser=loser / CORNERS[corner], margin=figure(text, "margin_mv", log),
                             delay=figure(text, "delay_ps", log),
                             kick=max(figure(text, "kick_bl_mv", log), figure(text, "kick_blb_mv", log)),
                             ok=figure(text, "ok", log)))

# Print one line per corner
for corner in CORNERS:
    rows = runs[corner]
    if not rows:
        raise SystemExit(f"no read runs at {corner}")
    worst = max(rows, key=lambda row: row["loser"])
    delays = [row["delay"] for row in rows]
    print(f"{corner}: {len(rows)} runs, {sum(row['ok'] != 1 for row in rows)} not ok, "
          f"losing output {worst['loser']:.2f} x VDD ({worst['name']}), "
          f"least margin {min(row['margin'] for row in rows):.0f} mV, "
          f"delay mean {statistics.mean(delays):.1f} sigma {statistics.stdev(delays):.1f} "
          f"most {max(delays):.1f} ps, most kick {max(row['kick'] for row in rows):.2f} mV")
