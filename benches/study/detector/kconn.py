"""Cancellers driven from the inverse of the tail node"""
import try1

CONN = {}
for s in ("_bl", "_blb"):
    CONN[f"MKS{s}"] = ("n", f"u{s}", "BL" if s == "_bl" else "BLB", f"u{s}", "VSS")
    CONN[f"MKR{s}"] = ("n", f"u{s}", f"vr{s}", f"u{s}", "VSS")
    CONN[f"MUP{s}"] = ("p", f"u{s}", f"t{s}", "VDD", "VDD")
    CONN[f"MUN{s}"] = ("n", f"u{s}", f"t{s}", "VSS", "VSS")


def use(mup=(3.0, 0.13, 3), mun=(1.5, 0.13, 2)):
    try1.CONN = try1.CONN | CONN
    try1.BASE = dict(try1.BASE) | {"MUP": mup, "MUN": mun}
