"""Wiring of the latch nodes after extraction"""
import collections
import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "": 1.0}
# Twin nets of each comparator, west half first
TWINS = (("a", "b"), ("p", "q"), ("h", "f"))
# Twin nets of the amplifier: latch nodes and outputs
AMP_TWINS = (("sn", "snb"), ("dout", "doutb"))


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


def table(pairs, sides=("bl", "blb"), twins=TWINS):
    """Markdown rows: each twin pair's totals and its coupling to each other, in fF."""
    rows = []
    for west, east in twins:
        for side in sides:
            w, e = (f"{west}_{side}", f"{east}_{side}") if side else (west, east)
            for n in (w, e):
                if n not in pairs:
                    raise NetcapsError(f"net {n} has no wiring in the netlist")
            total = lambda n: sum(pairs[n].values()) * 1e15
            rows.append(f"| {w}, {e} | {total(w):.2f} | {total(e):.2f} | {pairs[w][e] * 1e15:.2f} |")
    return ["| nets | west (fF) | east (fF) | to each other (fF) |", "|---|---|---|---|"] + rows


if __name__ == "__main__":
    args = sys.argv[1:]
    amplifier = args[:1] == ["--amplifier"]
    if amplifier:
        args = args[1:]
    if len(args) != 1:
        sys.exit("usage: netcaps.py [--amplifier] EXTRACTED_NETLIST")
    print(f"netcaps: reading {args[0]}", file=sys.stderr)
    try:
        rows = table(couplings(args[0]), ("",), AMP_TWINS) if amplifier else table(couplings(args[0]))
        print("\n".join(rows))
    except NetcapsError as e:
        sys.exit(f"netcaps: {e}")
