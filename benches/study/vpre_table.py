"""Precharge sweep of a signoff sim folder, one line per level."""
import collections
import csv
import re
import sys
from pathlib import Path

# Keep the worst of both polarities for each level and corner
worst = collections.defaultdict(dict)
with open(Path(sys.argv[1], "spec", "values.csv")) as table:
    for row in csv.DictReader(table):
        found = re.match(r"(\S+) dir=-?1 vpre_below_vdd=(\S+)$", row["where"])
        if not found:
            continue
        corner, level = found.group(1), float(found.group(2))
        figures = worst[level].setdefault(corner, {})
        figures[row["row"]] = max(figures.get(row["row"], float("-inf")), float(row["value"]))

if not worst:
    raise SystemExit(f"{sys.argv[1]}: no precharge sweep in values.csv")
for level in sorted(worst):
    at = worst[level]
    for corner, row in (("ss_hot", "delay"), ("ss_cold", "delay"), ("ff_cold", "kickback_bl"),
                        ("ff_cold", "kickback_blb"), ("ff_cold", "energy")):
        if row not in at.get(corner, {}):
            raise SystemExit(f"VDD - {level * 1e3:.0f} mV: no {row} at {corner}")
    kick = max(at["ff_cold"]["kickback_bl"], at["ff_cold"]["kickback_blb"])
    print(f"VDD - {level * 1e3:.0f} mV: delay ss_hot {at['ss_hot']['delay']:.1f} ps, "
          f"ss_cold {at['ss_cold']['delay']:.1f} ps, kick ff_cold {kick:.2f} mV, "
          f"energy ff_cold {at['ff_cold']['energy']:.0f} fJ")
