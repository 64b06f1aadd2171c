"""Rerun of an extracted read with netlist edits"""
import sys, os, re, shutil, subprocess
src, tag, filt = sys.argv[1:4]
over = sys.argv[4:]
dst = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "build", "study", "xrun", tag)
shutil.rmtree(dst, ignore_errors=True); os.makedirs(dst)
shutil.copy(os.path.join(src, "run.sp"), dst)
spi = os.path.join(src, "../../../spice/.spiceinit")
shutil.copy(spi, dst)
open(os.path.join(dst, ".spiceinit"), "a").write("set num_threads=1\n")
lines = open(os.path.join(src, "cells.spice")).read().split("\n")
net = lambda n: n.split("__")[0]
out = []
for l in lines:
    t = l.split()
    if t and t[0].startswith("Cw"):
        a, b = net(t[1]), net(t[2])
        for f in filt.split(","):
            if f == "noC": l = None; break
            if f.startswith("scaleC:"):
                _, n, k = f.split(":")
                if n in (a, b): t[3] = str(float(t[3]) * float(k)); l = " ".join(t)
            if f.startswith("dropCC:"):
                _, x, y = f.split(":")
                if {a, b} == {x, y}: l = None; break
    if t and t[0].startswith("Rw") and "noR" in filt:
        t[3] = "1e-3"; l = " ".join(t)
    if t and t[0].startswith("X") and len(t) > 5 and l is not None:
        d, g, s_ = net(t[1]), net(t[2]), net(t[3])
        for f in filt.split(","):
            if f.startswith("dev:"):
                # dev:D:G:S:wscale[:l]
                _, D, G, S, k, *L = f.split(":")
                if {d, s_} == {D, S} and g == G:
                    for i, tok in enumerate(t):
                        if tok.startswith("w="):
                            t[i] = "w=%gu" % (float(tok[2:-1]) * float(k))
                        if tok.startswith("l=") and L:
                            t[i] = "l=%su" % L[0]
                    l = " ".join(t)
    if l is not None: out.append(l)
for f in filt.split(","):
    if f.startswith("mx:"):
        w = f.split(":")[1]
        i = max(k for k, l in enumerate(out) if l.strip().lower().startswith(".ends"))
        out[i:i] = ["XMX_1 DOUT DOUTB VSS VSS sg13_lv_nmos w=%su l=0.13u ng=1" % w,
                    "XMX_2 DOUTB DOUT VSS VSS sg13_lv_nmos w=%su l=0.13u ng=1" % w]
open(os.path.join(dst, "cells.spice"), "w").write("\n".join(out))
sp = open(os.path.join(dst, "run.sp")).read()
if over:
    sp = sp.replace("\n.control", "\n" + "".join(f".param {o}\n" for o in over) + ".control", 1)
open(os.path.join(dst, "run.sp"), "w").write(sp)
r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=dst, capture_output=True, text=True)
res = dict(re.findall(r"^(delay_ps|kick_bl_mv|kick_blb_mv|ok|dout_top|doutb_top|dout_rd)\s*=\s*(\S+)", r.stdout, re.M))
if r.returncode != 0 or "delay_ps" not in res and "ok" not in res:
    sys.exit(f"{tag}: ngspice failed or printed no figure; see {dst}")
print(tag, " ".join("%s=%.4g" % (k, float(v)) for k, v in res.items()))
