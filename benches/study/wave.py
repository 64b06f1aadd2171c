"""Waveforms of one read"""
import sys
import numpy as np
import sa
from candidates import CANDIDATES

name, corner, d = sys.argv[1], sys.argv[2], int(sys.argv[3])
c = CANDIDATES[name]
extra, drop = (sys.argv[7], tuple(sys.argv[8].split(",")) + tuple(c["drop"])) if len(sys.argv) > 8 else ("", c["drop"])
t0, t1, step = (float(x) for x in (sys.argv[4:7] if len(sys.argv) > 6 else (0.69, 1.1, 10)))
nodes = ["bl", "blb", "xdut.tail", "xdut.sn", "xdut.snb", "xdut.sek", "dout", "doutb"]
body = sa.bench_body().replace(".endc", "wrdata wave.txt " + " ".join(f"v({n})" for n in nodes) + "\n.endc")
text = f"* wave\n{sa.header(corner)}{sa.cell(c['sizes'], (), extra, drop, c['conn'])}{body}\n.param vdd={sa.CORNERS[corner]['vdd']}\n.param dir={d}\n.end\n"
r = sa.run_deck(text, keep=True)
w = np.loadtxt(r["_dir"] + "/wave.txt")
t = w[:, 0]
print("t_ns  " + " ".join(f"{n.split('.')[-1]:>7}" for n in nodes))
for tt in np.arange(t0, t1 + 1e-9, step / 1000):
    i = np.argmin(abs(t - tt * 1e-9))
    print(f"{tt:.3f} " + " ".join(f"{w[i, 2 * k + 1]:7.4f}" for k in range(len(nodes))))
for n, k in (("bl", 1), ("blb", 3)):
    i, j = np.argmax(w[:, k]), np.argmin(w[:, k])
    print(f"{n}: max {w[i, k]:.4f} at {t[i]*1e9:.3f} ns, min {w[j, k]:.4f} at {t[j]*1e9:.3f} ns")
print({k: v for k, v in r.items() if k in ("ok", "delay_ps", "kick_bl_mv", "kick_blb_mv", "doutb_top", "dout_top")})
