"""Candidate sizings of pk_sense_amp; docs/sizing.md has their figures.

Each entry: sizes (w total um, l um, ng per instance), conn (changed or added connections) and
drop (instances left out). sa.DEVICES holds the first study's topology, with the SE buffer.
"""
from sa import DRAFT, sizes

# Canceller drive by a PMOS pass device from SE (gate on VSS) in place of the two inverters.
PPASS = {"MBP_2": ("p", "sek", "VSS", "SE", "VDD")}
NO_BUFFER = ("MBN_2", "MBP_1", "MBN_1")
# Canceller drive by an NMOS pass device from SE (gate on VDD): the rising edge slows near
# VDD - Vtn, where the cancellers' channels vanish; the falling edge is full.
NPASS = {"MBN_2": ("n", "sek", "VDD", "SE", "VSS")}
NO_BUFFER_N = ("MBP_2", "MBP_1", "MBN_1")
# Output-stage proposal: cross-coupled NMOS on the outputs; the first output to rise holds the
# other low, so the latch nodes' common-mode dip does not lift both outputs.
XOUT = {"MX_1": ("n", "DOUT", "DOUTB", "VSS", "VSS"), "MX_2": ("n", "DOUTB", "DOUT", "VSS", "VSS")}


def variant(base, conn=None, drop=(), **change):
    return dict(sizes=sizes(base["sizes"], **change), conn=dict(base["conn"], **(conn or {})),
                drop=tuple(base["drop"]) + tuple(drop))


CANDIDATES = {
    # The first study's sizes (docs/sizing.md, section 1).
    "draft": dict(sizes=sizes(), conn={}, drop=()),
    # Pass-device canceller drive, first point of the grid (tail 3 um, canceller 1.7 um).
    "ppass1": dict(sizes=sizes(MTAIL=(3, 0.13, 3), MK=(1.7, 0.4, 2), MBP_2=(2, 0.13, 2)),
                   conn=PPASS, drop=NO_BUFFER),
    # NMOS-pass drive, best kick of the grid with the real load (benches/bitline_load.spice).
    "npass1": dict(sizes=sizes(MTAIL=(3, 0.13, 3), MLN=(1, 0.3, 1), MLP=(8, 0.2, 8), MOP=(2, 0.13, 2),
                               MON=(1, 0.13, 1), MPRE=(1.5, 0.13, 2), MK=(1.5, 0.4, 2), MBN_2=(1, 0.3, 1)),
                   conn=NPASS, drop=NO_BUFFER_N),
}
CANDIDATES["npass1_x"] = variant(CANDIDATES["npass1"], conn=XOUT, MX_1=(1.2, 0.13, 1), MX_2=(1.2, 0.13, 1))
CANDIDATES["npass1_op15"] = variant(CANDIDATES["npass1"], MOP=(1.5, 0.13, 2))
CANDIDATES["npass1_t25"] = variant(CANDIDATES["npass1"], MTAIL=(2.5, 0.13, 2))
CANDIDATES["npass1_x2"] = variant(CANDIDATES["npass1_x"], MX_1=(2, 0.13, 2), MX_2=(2, 0.13, 2))
CANDIDATES["npass1_x_on05"] = variant(CANDIDATES["npass1_x"], MON=(0.5, 0.13, 1))
CANDIDATES["npass1_x2_on05"] = variant(CANDIDATES["npass1_x2"], MON=(0.5, 0.13, 1))
# Output-stage proposal, stronger: cross-coupled NOR (series PMOS gated by the other output).
XNOR = dict(XOUT, MOP_1=("p", "DOUT", "sn", "nx1", "VDD"), MOP_2=("p", "DOUTB", "snb", "nx2", "VDD"),
            MOPX_1=("p", "nx1", "DOUTB", "VDD", "VDD"), MOPX_2=("p", "nx2", "DOUT", "VDD", "VDD"))
CANDIDATES["npass1_nor"] = variant(CANDIDATES["npass1"], conn=XNOR, MOP=(3, 0.13, 3), MOPX_1=(3, 0.13, 3),
                                   MOPX_2=(3, 0.13, 3), MX_1=(0.6, 0.13, 1), MX_2=(0.6, 0.13, 1), MON=(0.5, 0.13, 1))
# Shorter PMOS latch (L 0.15): more restoring current per unit of latch-node capacitance.
CANDIDATES["c1"] = variant(CANDIDATES["npass1_x"], MLP=(12, 0.15, 12), MTAIL=(4, 0.13, 4))
CANDIDATES["c2"] = variant(CANDIDATES["npass1_x"], MLP=(8, 0.15, 8))
CANDIDATES["c3"] = variant(CANDIDATES["npass1"], MLP=(12, 0.15, 12), MTAIL=(4, 0.13, 4))
# Smaller inputs (0.64 um2) for kick margin; canceller and its pass device retuned to them.
CANDIDATES["d1"] = variant(CANDIDATES["c3"], MI=(1.6, 0.4, 2), MK=(1.1, 0.4, 1), MTAIL=(3, 0.13, 3),
                           MBN_2=(1.5, 0.4, 2))
# d1 with a 10 um PMOS latch and 3 um output PMOS: delay at ss_hot down from 256 to 217 ps.
# The dummies take the input's finger (0.8 um at L 0.4); they are shorted, so no figure moves.
CANDIDATES["e1"] = variant(CANDIDATES["d1"], MLP=(10, 0.15, 10), MOP=(3, 0.13, 3), MD=(0.8, 0.4, 1))
# e1 with precharge devices twice as wide: what the SE-low time gains and the kick loses.
CANDIDATES["e1_pre3"] = variant(CANDIDATES["e1"], MPRE=(3, 0.13, 3), MEQ=(1, 0.13, 1))
# Round f: tail 4 um for ss_hot delay, NMOS latch 2/0.3 for offset, canceller retuned.
F_BASE = variant(CANDIDATES["e1"], MTAIL=(4, 0.13, 4), MLN=(2, 0.3, 2))
CANDIDATES["f1"] = variant(F_BASE, MK=(1.3, 0.4, 2), MBN_2=(1.5, 0.4, 2), MPRE=(3, 0.13, 3))
# Acceptance faults of the architecture, applied to e1 (each must fail its row).
CANDIDATES["e1_tail_quarter"] = variant(CANDIDATES["e1"], MTAIL=(0.75, 0.13, 1))
CANDIDATES["e1_input_half"] = variant(CANDIDATES["e1"], MI_BL=(0.8, 0.4, 1))
# After extraction (docs/postlayout.md): the PMOS latch in 8 fingers (two rows in its ring), and
# shorter inputs of about the same area for more gm per fF of latch node, with a larger tail.
CANDIDATES["e1_p8"] = variant(CANDIDATES["e1"], MLP=(10, 0.15, 8))
CANDIDATES["g1"] = variant(CANDIDATES["e1_p8"], MTAIL=(4, 0.13, 4), MI=(2, 0.3, 2), MD=(1, 0.3, 1))
CANDIDATES["g2"] = variant(CANDIDATES["e1_p8"], MTAIL=(4, 0.13, 4), MI=(2.4, 0.25, 2), MD=(1.2, 0.25, 1))
# g2 with a 2.4 um output PMOS (3 fingers, as before): the losing output's peak over mismatch at
# ff_cold falls from 0.47 to about 0.4 x VDD for about 14 ps at ss_hot (extracted).
CANDIDATES["g4"] = variant(CANDIDATES["g2"], MOP=(2.4, 0.13, 3))
