"""Wiring of the latch nodes after extraction"""
import collections
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "": 1.0}
# Twin nets of each comparator, west half first
TWINS = (("a", "b"), ("p", "q"), ("h", "f"))


class NetcapsError(Exception):
    pass


def net(node):
    return node.split("__")[0].lower()


def couplings(path):
    """{net: {other net: farad}} from every capacitor of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetcapsError(f"{path} is missing")
    pairs = collections.defaultdict(collections.Counter)
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)", fields[3] if len(fields) > 3 else "")
        if m is None or m.group(2).lower() not in UNITS:
            raise NetcapsError(f"{path}:{number}: no capacitance in {line.strip()!r}")
        value = float(m.group(1)) * UNITS[m.group(2).lower()]
        a, b = net(fields[1]), net(fields[2])
        pairs[a][b] += value
        pairs[b][a] += value
        count += 1
    if not count:
        raise NetcapsError(f"{path} holds no capacitor")
    return pairs


def table(pairs, sides=("bl", "blb")):
    """Markdown rows: each twin pair's totals and its coupling to each other, in fF."""
    rows = []
    for west, east in TWINS:
        for side in sides:
            w, e = f"{west}_{side}", f"{east}_{side}"
            for n in (w, e):
                if n not in pairs:
                    raise NetcapsError(f"net {n} has no wiring in the netlist")
            total = lambda n: sum(pairs[n].values()) * 1e15
            rows.append(f"| {w}, {e} | {total(w):.2f} | {total(e):.2f} | {pairs[w][e] * 1e15:.2f} |")
    return ["| nets | west (fF) | east (fF) | to each other (fF) |", "|---|---|---|---|"] + rows


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: netcaps.py EXTRACTED_NETLIST")
    print(f"netcaps: reading {sys.argv[1]}", file=sys.stderr)
    try:
        print("\n".join(table(couplings(sys.argv[1]))))
    except NetcapsError as e:
        sys.exit(f"netcaps: {e}")
