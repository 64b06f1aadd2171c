"""Candidate sizings of pk_sense_amp."""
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
# Step 2: narrower cancellers for the kick at ff_cold, a wider tail for delay over mismatch.
CANDIDATES["h1"] = variant(CANDIDATES["g4"], MTAIL=(4.4, 0.13, 4), MK=(0.9, 0.4, 1))

# Cuts of the DC path while SE is high. Once the latch resolves, the input on the high side stays on
# with a bitline near VDD on its gate and draws about 0.5 mA through the tail. Each cut below opens
# that branch. Its canceller is an NMOS with its gate on the cut input's bitline and a channel that
# forms or vanishes when that branch is cut, so that it takes back the charge the cut moves.

# Source-side cut by a switch between each input's source and the tail, gated by the opposite latch
# node. The canceller's channel is on the opposite latch node, which falls to 0 V in the reads that
# cut this branch.
SOURCE_CUT = {
    "MI_BL": ("n", "sn", "BL", "source_bl", "VSS"), "MI_BLB": ("n", "snb", "BLB", "source_blb", "VSS"),
    "MCUT_1": ("n", "source_bl", "snb", "tail", "VSS"), "MCUT_2": ("n", "source_blb", "sn", "tail", "VSS"),
    "MKC_1": ("n", "snb", "BL", "snb", "VSS"), "MKC_2": ("n", "sn", "BLB", "sn", "VSS"),
}
# Drain-side cut by a switch between each latch node and its input's drain. The cut input drops into
# triode and pulls its bitline down, so the canceller's channel sits on the output that rises in
# the reads that cut this branch (DOUTB for BL, DOUT for BLB).
DRAIN_CUT = {
    "MI_BL": ("n", "drain_bl", "BL", "tail", "VSS"), "MI_BLB": ("n", "drain_blb", "BLB", "tail", "VSS"),
    "MCUT_1": ("n", "sn", "snb", "drain_bl", "VSS"), "MCUT_2": ("n", "snb", "sn", "drain_blb", "VSS"),
    "MKC_1": ("n", "DOUTB", "BL", "DOUTB", "VSS"), "MKC_2": ("n", "DOUT", "BLB", "DOUT", "VSS"),
}
# Drain-side cut by PMOS switches gated by the opposite output, off the latch nodes.
DRAIN_CUT_P = dict(DRAIN_CUT, MCUT_1=("p", "drain_bl", "DOUTB", "sn", "VDD"),
                   MCUT_2=("p", "drain_blb", "DOUT", "snb", "VDD"))
# Input cut by the resolved outputs. Each input's source reaches the tail through its own switch,
# and both switches are gated by NOR(DOUT, DOUTB). The latch NMOS keep the tail and hold the state.
# The inputs must not share a source node, because the two inputs in series would still join the
# high latch node to the low one (NOR_CUT_COMMON shows that path).
NOR_GATE = {
    "MNOR_P1": ("p", "nor_mid", "DOUT", "VDD", "VDD"), "MNOR_P2": ("p", "enable", "DOUTB", "nor_mid", "VDD"),
    "MNOR_N1": ("n", "enable", "DOUT", "VSS", "VSS"), "MNOR_N2": ("n", "enable", "DOUTB", "VSS", "VSS"),
}
NOR_CUT = dict(NOR_GATE, MI_BL=("n", "sn", "BL", "source_bl", "VSS"), MI_BLB=("n", "snb", "BLB", "source_blb", "VSS"),
               MCUT_1=("n", "source_bl", "enable", "tail", "VSS"), MCUT_2=("n", "source_blb", "enable", "tail", "VSS"),
               MKC_1=("n", "snb", "BL", "snb", "VSS"), MKC_2=("n", "sn", "BLB", "sn", "VSS"))
NOR_CUT_COMMON = dict(NOR_GATE, MI_BL=("n", "sn", "BL", "source_in", "VSS"), MI_BLB=("n", "snb", "BLB", "source_in", "VSS"),
                      MCUT_1=("n", "source_in", "enable", "tail", "VSS"))
# The opposite latch node is a poor gate for a cut: both latch nodes dip to about 0.5 V together
# while the latch regenerates, so the switch loses its drive just when the input needs it. The
# cuts below take their gate from an inverter on the opposite output, which sits at VDD until the
# read resolves.
CUT_GATE = {
    "MINVP_1": ("p", "cut_bl", "DOUTB", "VDD", "VDD"), "MINVN_1": ("n", "cut_bl", "DOUTB", "VSS", "VSS"),
    "MINVP_2": ("p", "cut_blb", "DOUT", "VDD", "VDD"), "MINVN_2": ("n", "cut_blb", "DOUT", "VSS", "VSS"),
}
# Source-side cut by the inverted output. The canceller's channel is on the cut gate, which falls
# from VDD to 0 V when this branch is cut, so the canceller is off while the read resolves.
SOURCE_CUT_OUT = dict(CUT_GATE, MI_BL=("n", "sn", "BL", "source_bl", "VSS"), MI_BLB=("n", "snb", "BLB", "source_blb", "VSS"),
                      MCUT_1=("n", "source_bl", "cut_bl", "tail", "VSS"), MCUT_2=("n", "source_blb", "cut_blb", "tail", "VSS"),
                      MKC_1=("n", "cut_bl", "BL", "cut_bl", "VSS"), MKC_2=("n", "cut_blb", "BLB", "cut_blb", "VSS"))
# Drain-side cut by the inverted output, with the output canceller of DRAIN_CUT.
DRAIN_CUT_OUT = dict(DRAIN_CUT, **CUT_GATE, MCUT_1=("n", "sn", "cut_bl", "drain_bl", "VSS"),
                     MCUT_2=("n", "snb", "cut_blb", "drain_blb", "VSS"))
# Cut gate as NAND(SE, output): it rises as soon as SE falls, so the cut canceller lets go of its
# charge while the SE-driven cancellers MK take theirs, instead of one output delay later.
NAND_GATE = {
    "MINVN_1": ("n", "cut_bl", "DOUTB", "nand_bl", "VSS"), "MINVN_2": ("n", "cut_blb", "DOUT", "nand_blb", "VSS"),
    "MSEP_1": ("p", "cut_bl", "SE", "VDD", "VDD"), "MSEP_2": ("p", "cut_blb", "SE", "VDD", "VDD"),
    "MSEN_1": ("n", "nand_bl", "SE", "VSS", "VSS"), "MSEN_2": ("n", "nand_blb", "SE", "VSS", "VSS"),
}
CANDIDATES["src_latch"] = variant(CANDIDATES["g4"], conn=SOURCE_CUT, MCUT_1=(3, 0.13, 2), MCUT_2=(3, 0.13, 2),
                           MKC_1=(1.6, 0.25, 1), MKC_2=(1.6, 0.25, 1))
CANDIDATES["drain_latch"] = variant(CANDIDATES["g4"], conn=DRAIN_CUT, MCUT_1=(3, 0.13, 2), MCUT_2=(3, 0.13, 2),
                           MKC_1=(1, 0.25, 1), MKC_2=(1, 0.25, 1))
CANDIDATES["drain_pmos"] = variant(CANDIDATES["g4"], conn=DRAIN_CUT_P, MCUT_1=(4, 0.13, 2), MCUT_2=(4, 0.13, 2),
                            MKC_1=(1, 0.25, 1), MKC_2=(1, 0.25, 1))
CANDIDATES["nor_cut"] = variant(CANDIDATES["g4"], conn=NOR_CUT, MCUT_1=(3, 0.13, 2), MCUT_2=(3, 0.13, 2),
                           MKC_1=(1.6, 0.25, 1), MKC_2=(1.6, 0.25, 1), MNOR_P1=(0.6, 0.13, 1),
                           MNOR_P2=(0.6, 0.13, 1), MNOR_N1=(0.3, 0.13, 1), MNOR_N2=(0.3, 0.13, 1))
CANDIDATES["nor_common"] = variant(CANDIDATES["g4"], conn=NOR_CUT_COMMON, MCUT_1=(3, 0.13, 2),
                                  MNOR_P1=(0.6, 0.13, 1), MNOR_P2=(0.6, 0.13, 1), MNOR_N1=(0.3, 0.13, 1),
                                  MNOR_N2=(0.3, 0.13, 1))
CANDIDATES["src_inv"] = variant(CANDIDATES["g4"], conn=SOURCE_CUT_OUT, MCUT_1=(6, 0.13, 3), MCUT_2=(6, 0.13, 3),
                            MKC_1=(1, 0.25, 1), MKC_2=(1, 0.25, 1), MINVP_1=(1, 0.13, 1), MINVP_2=(1, 0.13, 1),
                            MINVN_1=(0.3, 0.13, 1), MINVN_2=(0.3, 0.13, 1))
CANDIDATES["drain_inv"] = variant(CANDIDATES["g4"], conn=DRAIN_CUT_OUT, MCUT_1=(6, 0.13, 3), MCUT_2=(6, 0.13, 3),
                            MKC_1=(1, 0.25, 1), MKC_2=(1, 0.25, 1), MINVP_1=(1, 0.13, 1), MINVP_2=(1, 0.13, 1),
                            MINVN_1=(0.3, 0.13, 1), MINVN_2=(0.3, 0.13, 1))
CANDIDATES["src_nand"] = variant(CANDIDATES["src_inv"], conn=NAND_GATE, MSEP_1=(0.5, 0.13, 1), MSEP_2=(0.5, 0.13, 1),
                            MSEN_1=(0.5, 0.13, 1), MSEN_2=(0.5, 0.13, 1), MINVN_1=(0.5, 0.13, 1),
                            MINVN_2=(0.5, 0.13, 1))
# Chosen sizing of each cut. The cut input's winning partner now ends with its source and drain at
# 0 V rather than about 0.13 V, so it holds more channel charge: the SE cancellers MK grow to
# 1.6 to 1.8 um and MKPASS (MBN_2) shrinks to 0.8 um so that sek falls no faster than that charge
# leaves.
CANDIDATES["dc1"] = variant(CANDIDATES["src_nand"], MBN_2=(0.8, 0.4, 1), MK=(1.6, 0.4, 2),
                            MKC_1=(1.9, 0.25, 2), MKC_2=(1.9, 0.25, 2))
# The drain cut's own canceller on the output only adds delay and kick in the grid, so it is left
# at the smallest device.
CANDIDATES["dc2"] = variant(CANDIDATES["drain_inv"], MBN_2=(0.8, 0.4, 1), MK=(1.8, 0.4, 2),
                            MKC_1=(0.3, 0.13, 1), MKC_2=(0.3, 0.13, 1))
CANDIDATES["dc3"] = variant(CANDIDATES["nor_cut"], MCUT_1=(4, 0.13, 2), MCUT_2=(4, 0.13, 2), MNOR_P1=(4, 0.13, 4),
                            MNOR_P2=(4, 0.13, 4), MNOR_N1=(0.5, 0.13, 1), MNOR_N2=(0.5, 0.13, 1),
                            MBN_2=(0.8, 0.4, 1), MK=(1.6, 0.4, 2), MKC_1=(1.2, 0.25, 1), MKC_2=(1.2, 0.25, 1))
# dc1 with a tail three times as wide: how much of the cut's delay a larger tail buys back.
CANDIDATES["dc1_t12"] = variant(CANDIDATES["dc1"], MTAIL=(12, 0.13, 12), MINVP_1=(2, 0.13, 2), MINVP_2=(2, 0.13, 2),
                                MK=(2, 0.4, 2), MKC_1=(2.5, 0.25, 2), MKC_2=(2.5, 0.25, 2))
# Diagnostics, never cut: the switches of dc1 and dc2 with their gates on VDD show what the series
# switch alone costs, and g4 with the tail of dc1_t12 shows what that tail alone gains.
CANDIDATES["dc1_vdd"] = variant(CANDIDATES["dc1"], conn={"MCUT_1": ("n", "source_bl", "VDD", "tail", "VSS"),
                                                         "MCUT_2": ("n", "source_blb", "VDD", "tail", "VSS")})
CANDIDATES["dc2_vdd"] = variant(CANDIDATES["dc2"], conn={"MCUT_1": ("n", "sn", "VDD", "drain_bl", "VSS"),
                                                         "MCUT_2": ("n", "snb", "VDD", "drain_blb", "VSS")})
CANDIDATES["g4_t12"] = variant(CANDIDATES["g4"], MTAIL=(12, 0.13, 12))
