"""Offset-storage detector forms"""
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
STEP4_NETLIST = ROOT / "netlist" / "pk_fault_detector.spice"
PINS = "BL BLB VPRE SE VDD VSS ISVALID X_BL X_BLB X_DOUT X_DOUTB X_ISVALID"
SIDES = (("_bl", "BL"), ("_blb", "BLB"))

# Kit minima of sg13_lv and cap_cmim (um)
MOS_W_MIN = 0.15
MOS_L_MIN = 0.13
CMIM_SIDE_MIN = 1.14
RPPD_W_MIN = 0.5
GRID_UM = 0.005


class FormError(ValueError):
    pass


def enables():
    """Timing shared by both comparators: (kind, d, g, s, b) by name."""
    return {
        # seb and sed
        "MSEP": ("p", "seb", "SE", "VDD", "VDD"),
        "MSEN": ("n", "seb", "SE", "VSS", "VSS"),
        "MSDP": ("p", "sed", "seb", "VDD", "VDD"),
        "MSDN": ("n", "sed", "seb", "VSS", "VSS"),
        # az = NOR(SE, sed): storage, off first at SE's rise and on last at its fall
        "MAZP1": ("p", "azo", "SE", "VDD", "VDD"),
        "MAZP2": ("p", "az", "sed", "azo", "VDD"),
        "MAZN1": ("n", "az", "SE", "VSS", "VSS"),
        "MAZN2": ("n", "az", "sed", "VSS", "VSS"),
        "MAZBP": ("p", "azb", "az", "VDD", "VDD"),
        "MAZBN": ("n", "azb", "az", "VSS", "VSS"),
        # blon_b = NAND(SE, sed): bitline switches, on after VPRE's are off
        "MBLP1": ("p", "blon_b", "SE", "VDD", "VDD"),
        "MBLP2": ("p", "blon_b", "sed", "VDD", "VDD"),
        "MBLN1": ("n", "blon_b", "SE", "blo", "VSS"),
        "MBLN2": ("n", "blo", "sed", "VSS", "VSS"),
        "MBOP": ("p", "blon", "blon_b", "VDD", "VDD"),
        "MBON": ("n", "blon", "blon_b", "VSS", "VSS"),
    }


def fire_chain():
    """Latch fire three inverters after the bitline switches close."""
    return {
        "MDL1P": ("p", "dl1", "blon_b", "VDD", "VDD"),
        "MDL1N": ("n", "dl1", "blon_b", "VSS", "VSS"),
        "MDL2P": ("p", "dl2", "dl1", "VDD", "VDD"),
        "MDL2N": ("n", "dl2", "dl1", "VSS", "VSS"),
        # dl3 = NOR(dl2, seb): the latch resets as soon as SE falls
        "MDL3P": ("p", "dlo", "dl2", "VDD", "VDD"),
        "MDL3Q": ("p", "dl3", "seb", "dlo", "VDD"),
        "MDL3N": ("n", "dl3", "dl2", "VSS", "VSS"),
        "MDL3M": ("n", "dl3", "seb", "VSS", "VSS"),
    }


def valid_gate():
    """ISVALID = F_BL.H_BLB + H_BL.F_BLB as AOI22 and inverter."""
    return {
        "MXN1": ("n", "nval", "f_bl", "x1", "VSS"),
        "MXN2": ("n", "x1", "h_blb", "VSS", "VSS"),
        "MXN3": ("n", "nval", "h_bl", "x2", "VSS"),
        "MXN4": ("n", "x2", "f_blb", "VSS", "VSS"),
        "MXP1": ("p", "y1", "f_bl", "VDD", "VDD"),
        "MXP2": ("p", "y1", "h_blb", "VDD", "VDD"),
        "MXP3": ("p", "nval", "h_bl", "y1", "VDD"),
        "MXP4": ("p", "nval", "f_blb", "y1", "VDD"),
        "MVP": ("p", "ISVALID", "nval", "VDD", "VDD"),
        "MVN": ("n", "ISVALID", "nval", "VSS", "VSS"),
    }


def strongarm(s, plus, minus):
    """StrongARM latch fired by dl3, nodes precharged high; F = not a, H = not b."""
    return {
        "MLT" + s: ("n", "t" + s, "dl3", "VSS", "VSS"),
        "MLI1" + s: ("n", "p" + s, plus, "t" + s, "VSS"),
        "MLI2" + s: ("n", "q" + s, minus, "t" + s, "VSS"),
        "MLNA" + s: ("n", "a" + s, "b" + s, "p" + s, "VSS"),
        "MLNB" + s: ("n", "b" + s, "a" + s, "q" + s, "VSS"),
        "MLPA" + s: ("p", "a" + s, "b" + s, "VDD", "VDD"),
        "MLPB" + s: ("p", "b" + s, "a" + s, "VDD", "VDD"),
        "MPA" + s: ("p", "a" + s, "dl3", "VDD", "VDD"),
        "MPB" + s: ("p", "b" + s, "dl3", "VDD", "VDD"),
        "MPP" + s: ("p", "p" + s, "dl3", "VDD", "VDD"),
        "MPQ" + s: ("p", "q" + s, "dl3", "VDD", "VDD"),
        "MOPF" + s: ("p", "f" + s, "a" + s, "VDD", "VDD"),
        "MONF" + s: ("n", "f" + s, "a" + s, "VSS", "VSS"),
        "MOPH" + s: ("p", "h" + s, "b" + s, "VDD", "VDD"),
        "MONH" + s: ("n", "h" + s, "b" + s, "VSS", "VSS"),
    }


def autozero_side(s, sig):
    """Auto-zeroed front end: capacitor input, a gain stage held at balance and its twin, StrongARM latch."""
    return {
        # input plate: VPRE while stored, bitline while sensing, VPRE again once decided
        "MXV" + s: ("p", "pl" + s, "sed", "VPRE", "VDD"),
        "MXB" + s: ("p", "pl" + s, "bg", sig, "VDD"),
        "MXR" + s: ("p", "pl" + s, "rg", "VPRE", "VDD"),
        "CIN" + s: ("c", "pl" + s, "g" + s),
        # threshold step onto the input through a divider
        "CA" + s: ("c", "sb", "m" + s),
        "CB" + s: ("c", "m" + s, "VSS"),
        "CS" + s: ("c", "m" + s, "g" + s),
        "MM" + s: ("n", "m" + s, "az2", "VSS", "VSS"),
        "CSK" + s: ("c", "VSS", "k" + s),
        # gain stages on the bias current: signal and its twin on VPRE
        "MN" + s: ("n", "d" + s, "g" + s, "VSS", "VSS"),
        "MP" + s: ("p", "d" + s, "vbp", "VDD", "VDD"),
        "MAZ" + s: ("n", "d" + s, "az2", "g" + s, "VSS"),
        "MAZP" + s: ("p", "d" + s, "azb2", "g" + s, "VDD"),
        "MXW" + s: ("p", "w" + s, "sed", "VPRE", "VDD"),
        "MXC" + s: ("p", "w" + s, "blon_b", "VPRE", "VDD"),
        "CIW" + s: ("c", "w" + s, "k" + s),
        "MNW" + s: ("n", "r" + s, "k" + s, "VSS", "VSS"),
        "MPW" + s: ("p", "r" + s, "vbp", "VDD", "VDD"),
        "MAW" + s: ("n", "r" + s, "az2", "k" + s, "VSS"),
        "MAWP" + s: ("p", "r" + s, "azb2", "k" + s, "VDD"),
        # latch inputs coupled from both stages, held at VDD while stored
        "CCD" + s: ("c", "d" + s, "ld" + s),
        "CCR" + s: ("c", "r" + s, "lr" + s),
        "MZD" + s: ("p", "ld" + s, "azb2", "VDD", "VDD"),
        "MZR" + s: ("p", "lr" + s, "azb2", "VDD", "VDD"),
    } | strongarm(s, "ld" + s, "lr" + s)


def autozero_return():
    """Plates and steps back to VPRE once both latches have had time to decide."""
    return {
        # retn = NAND(rt2, sed) falls three slow stages after the latch fires and rises as SE falls
        "MRT1P": ("p", "rt1", "dl3", "VDD", "VDD"),
        "MRT1N": ("n", "rt1", "dl3", "VSS", "VSS"),
        "MRT2P": ("p", "rt2", "rt1", "VDD", "VDD"),
        "MRT2N": ("n", "rt2", "rt1", "VSS", "VSS"),
        "MRT3P": ("p", "retn", "rt2", "VDD", "VDD"),
        "MRT3Q": ("p", "retn", "sed", "VDD", "VDD"),
        "MRT3N": ("n", "retn", "rt2", "rto", "VSS"),
        "MRT3M": ("n", "rto", "sed", "VSS", "VSS"),
        "MRIP": ("p", "ret", "retn", "VDD", "VDD"),
        "MRIN": ("n", "ret", "retn", "VSS", "VSS"),
        # bitline gate bg = NAND(SE, sed, retn), step drive sb = not bg
        "MBGP1": ("p", "bg", "SE", "VDD", "VDD"),
        "MBGP2": ("p", "bg", "sed", "VDD", "VDD"),
        "MBGP3": ("p", "bg", "retn", "VDD", "VDD"),
        "MBGN1": ("n", "bg", "SE", "bgo", "VSS"),
        "MBGN2": ("n", "bgo", "sed", "bgp", "VSS"),
        "MBGN3": ("n", "bgp", "retn", "VSS", "VSS"),
        "MSBP": ("p", "sb", "bg", "VDD", "VDD"),
        "MSBN": ("n", "sb", "bg", "VSS", "VSS"),
        # az2 = OAI21(SE, sed; retn): storage while SE is low and again once decided
        "MZ2P1": ("p", "z2o", "SE", "VDD", "VDD"),
        "MZ2P2": ("p", "az2", "sed", "z2o", "VDD"),
        "MZ2P3": ("p", "az2", "retn", "VDD", "VDD"),
        "MZ2N1": ("n", "az2", "SE", "z2n", "VSS"),
        "MZ2N2": ("n", "az2", "sed", "z2n", "VSS"),
        "MZ2N3": ("n", "z2n", "retn", "VSS", "VSS"),
        "MZ2BP": ("p", "azb2", "az2", "VDD", "VDD"),
        "MZ2BN": ("n", "azb2", "az2", "VSS", "VSS"),
        # return gate rg = NAND(blon, ret), a gate after the bitline opens
        "MRGP1": ("p", "rg", "blon", "VDD", "VDD"),
        "MRGP2": ("p", "rg", "ret", "VDD", "VDD"),
        "MRGN1": ("n", "rg", "blon", "rgo", "VSS"),
        "MRGN2": ("n", "rgo", "ret", "VSS", "VSS"),
    }


def autozero_bias():
    return {
        "MBP": ("p", "vbp", "vbp", "VDD", "VDD"),
        "RB": ("r", "vbp", "VSS"),
    }


def preamp_side(s, sig):
    """Preamplifier with output offset storage before a StrongARM latch."""
    return {
        # bitline input: VPRE while stored, bitline while sensing
        "MXV" + s: ("p", "i" + s, "sed", "VPRE", "VDD"),
        "MXB" + s: ("p", "i" + s, "blon_b", sig, "VDD"),
        # reference: VPRE held, stepped down through a divider
        "MSR" + s: ("p", "vr" + s, "azb", "VPRE", "VDD"),
        "CH" + s: ("c", "vr" + s, "VSS"),
        "CA" + s: ("c", "blon_b", "m" + s),
        "CB" + s: ("c", "m" + s, "VSS"),
        "CS" + s: ("c", "m" + s, "vr" + s),
        "MM" + s: ("p", "m" + s, "azb", "VDD", "VDD"),
        # preamplifier on the bias current
        "MT" + s: ("n", "tp" + s, "vbn", "VSS", "VSS"),
        "MI1" + s: ("n", "o1" + s, "i" + s, "tp" + s, "VSS"),
        "MI2" + s: ("n", "o2" + s, "vr" + s, "tp" + s, "VSS"),
        "MLD1" + s: ("p", "o1" + s, "VSS", "VDD", "VDD"),
        "MLD2" + s: ("p", "o2" + s, "VSS", "VDD", "VDD"),
        # output storage, latch inputs held at VDD
        "CO1" + s: ("c", "o1" + s, "l1" + s),
        "CO2" + s: ("c", "o2" + s, "l2" + s),
        "MQ1" + s: ("p", "l1" + s, "azb", "VDD", "VDD"),
        "MQ2" + s: ("p", "l2" + s, "azb", "VDD", "VDD"),
    } | strongarm(s, "l1" + s, "l2" + s)


def preamp_bias():
    return {
        "MBN": ("n", "vbn", "vbn", "VSS", "VSS"),
        "RB": ("r", "VDD", "vbn"),
    }


# Sizes: MOS (w, l, ng) in um; cap_cmim side in um; rppd (w, l) in um
AUTOZERO = {
    "MSEP": (2.0, 0.13, 2), "MSEN": (1.0, 0.13, 1), "MSDP": (3.0, 0.13, 3), "MSDN": (1.5, 0.13, 2),
    "MAZP1": (1.0, 0.13, 1), "MAZP2": (1.0, 0.13, 1), "MAZN1": (0.5, 0.13, 1), "MAZN2": (0.5, 0.13, 1),
    "MAZBP": (0.6, 0.13, 1), "MAZBN": (0.3, 0.13, 1),
    "MBLP1": (0.6, 0.13, 1), "MBLP2": (0.6, 0.13, 1), "MBLN1": (1.0, 0.13, 1), "MBLN2": (1.0, 0.13, 1),
    "MBOP": (1.0, 0.13, 1), "MBON": (0.5, 0.13, 1),
    "MDL1P": (0.8, 0.13, 1), "MDL1N": (0.4, 0.13, 1), "MDL2P": (1.5, 0.13, 1), "MDL2N": (0.6, 0.13, 1),
    "MDL3P": (8.0, 0.13, 8), "MDL3Q": (8.0, 0.13, 8), "MDL3N": (2.0, 0.13, 2), "MDL3M": (1.0, 0.13, 1),
    "MXV": (0.3, 0.13, 1), "MXB": (0.3, 0.13, 1), "MXR": (0.6, 0.13, 1),
    "MRT1P": (0.3, 0.3, 1), "MRT1N": (0.15, 0.3, 1), "MRT2P": (0.3, 0.3, 1), "MRT2N": (0.15, 0.3, 1),
    "MRT3P": (0.3, 0.3, 1), "MRT3Q": (0.6, 0.13, 1), "MRT3N": (0.3, 0.3, 1), "MRT3M": (0.6, 0.13, 1),
    "MRIP": (0.3, 0.13, 1), "MRIN": (0.15, 0.13, 1),
    "MBGP1": (0.6, 0.13, 1), "MBGP2": (0.6, 0.13, 1), "MBGP3": (0.6, 0.13, 1),
    "MBGN1": (1.0, 0.13, 1), "MBGN2": (1.0, 0.13, 1), "MBGN3": (1.0, 0.13, 1),
    "MSBP": (0.6, 0.13, 1), "MSBN": (0.3, 0.13, 1),
    "MZ2P1": (1.0, 0.13, 1), "MZ2P2": (1.0, 0.13, 1), "MZ2P3": (0.5, 0.13, 1),
    "MZ2N1": (0.5, 0.13, 1), "MZ2N2": (0.5, 0.13, 1), "MZ2N3": (1.0, 0.13, 1),
    "MZ2BP": (0.6, 0.13, 1), "MZ2BN": (0.3, 0.13, 1),
    "MRGP1": (0.3, 0.13, 1), "MRGP2": (0.3, 0.13, 1), "MRGN1": (0.3, 0.13, 1), "MRGN2": (0.3, 0.13, 1),
    "CIN": 2.7, "CA": 1.14, "CB": 2.7, "CS": 1.14,
    "MM": (0.15, 0.13, 1),
    "MN": (1.0, 0.13, 1), "MP": (0.5, 0.5, 1), "MAZ": (0.15, 0.13, 1), "MAZP": (0.15, 0.13, 1),
    "MXW": (0.3, 0.13, 1), "MXC": (0.3, 0.13, 1), "CIW": 2.7, "CSK": 1.14,
    "MNW": (1.0, 0.13, 1), "MPW": (0.5, 0.5, 1), "MAW": (0.15, 0.13, 1), "MAWP": (0.15, 0.13, 1),
    "CCD": 2.0, "CCR": 2.0, "MZD": (0.15, 0.13, 1), "MZR": (0.15, 0.13, 1),
    "MLT": (4.0, 0.13, 4), "MLI1": (1.0, 0.13, 1), "MLI2": (1.0, 0.13, 1),
    "MLNA": (2.0, 0.13, 2), "MLNB": (2.0, 0.13, 2), "MLPA": (2.0, 0.13, 2), "MLPB": (2.0, 0.13, 2),
    "MPA": (0.5, 0.13, 1), "MPB": (0.5, 0.13, 1), "MPP": (0.5, 0.13, 1), "MPQ": (0.5, 0.13, 1),
    "MOPF": (1.5, 0.13, 1), "MONF": (0.5, 0.13, 1), "MOPH": (1.5, 0.13, 1), "MONH": (0.5, 0.13, 1),
    "MBP": (1.0, 0.5, 1), "RB": (0.5, 105.0),
    "MXN1": (2.0, 0.13, 2), "MXN2": (2.0, 0.13, 2), "MXN3": (2.0, 0.13, 2), "MXN4": (2.0, 0.13, 2),
    "MXP1": (1.2, 0.13, 1), "MXP2": (1.2, 0.13, 1), "MXP3": (1.2, 0.13, 1), "MXP4": (1.2, 0.13, 1),
    "MVP": (4.0, 0.13, 4), "MVN": (1.0, 0.13, 1),
}

PREAMP = {
    **{k: v for k, v in AUTOZERO.items() if k.startswith(("MSE", "MSD", "MAZ", "MBL", "MBO", "MDL", "MX", "MV"))},
    "MXV": (0.3, 0.13, 1), "MXB": (0.3, 0.13, 1),
    "MSR": (0.15, 0.13, 1), "CH": 2.7, "CA": 1.14, "CB": 1.6, "CS": 1.14, "MM": (0.15, 0.13, 1),
    "MT": (1.0, 0.5, 1), "MI1": (1.0, 0.13, 1), "MI2": (1.0, 0.13, 1),
    "MLD1": (0.3, 0.5, 1), "MLD2": (0.3, 0.5, 1),
    "CO1": 1.6, "CO2": 1.6, "MQ1": (0.15, 0.13, 1), "MQ2": (0.15, 0.13, 1),
    "MLT": (2.0, 0.13, 2), "MLI1": (1.0, 0.13, 1), "MLI2": (1.0, 0.13, 1),
    "MLNA": (1.0, 0.13, 1), "MLNB": (1.0, 0.13, 1), "MLPA": (1.0, 0.13, 1), "MLPB": (1.0, 0.13, 1),
    "MPA": (0.3, 0.13, 1), "MPB": (0.3, 0.13, 1), "MPP": (0.3, 0.13, 1), "MPQ": (0.3, 0.13, 1),
    "MOPF": (1.0, 0.13, 1), "MONF": (0.5, 0.13, 1), "MOPH": (1.0, 0.13, 1), "MONH": (0.5, 0.13, 1),
    "MBN": (1.0, 0.5, 1), "RB": (0.5, 150.0),
}

# The auto-zeroed form at three times the bias current
AUTOZERO_HIGH = {
    **AUTOZERO, "RB": (0.5, 35.0),
}

FORMS = {
    "autozero": (autozero_side, autozero_bias, AUTOZERO),
    "autozero_high": (autozero_side, autozero_bias, AUTOZERO_HIGH),
    "preamp": (preamp_side, preamp_bias, PREAMP),
}
FIRE = {"autozero": fire_chain, "autozero_high": fire_chain, "preamp": fire_chain}


def devices(form):
    side, bias, _ = FORMS[form]
    dev = enables() | FIRE[form]() | (autozero_return() if form.startswith("autozero") else {})
    for s, sig in SIDES:
        dev |= side(s, sig)
    dev |= bias()
    dev |= valid_gate()
    return dev


def base(name):
    return re.sub(r"_blb?$", "", name)


def size_of(table, name):
    for key in (name, base(name)):
        if key in table:
            return table[key]
    raise FormError(f"no size for {name} (nor {base(name)}) in the size table")


def on_grid(x):
    return abs(x / GRID_UM - round(x / GRID_UM)) < 1e-6


def checked(name, kind, size):
    """A size the kit can draw, else FormError."""
    if kind in "np":
        try:
            w, l, ng = size
        except (TypeError, ValueError):
            raise FormError(f"{name}: MOS size must be (w, l, ng), got {size!r}")
        if int(ng) != ng or ng < 1:
            raise FormError(f"{name}: ng {ng} is not a whole number of fingers")
        if w / ng < MOS_W_MIN - 1e-9 or l < MOS_L_MIN - 1e-9:
            raise FormError(f"{name}: w {w} um over {ng} fingers or l {l} um under the kit's minimum")
        if not (on_grid(w) and on_grid(l)):
            raise FormError(f"{name}: w {w} or l {l} um off the {GRID_UM} um grid")
    elif kind == "c":
        if not isinstance(size, (int, float)) or size < CMIM_SIDE_MIN - 1e-9 or not on_grid(size):
            raise FormError(f"{name}: cap_cmim side {size!r} um under {CMIM_SIDE_MIN} um or off grid")
    elif kind == "r":
        try:
            w, l = size
        except (TypeError, ValueError):
            raise FormError(f"{name}: rppd size must be (w, l), got {size!r}")
        if w < RPPD_W_MIN - 1e-9 or l <= 0 or not (on_grid(w) and on_grid(l)):
            raise FormError(f"{name}: rppd w {w} l {l} um under the kit's minimum width or off grid")
    return size


def line(name, conn, size):
    kind, *nodes = conn
    size = checked(name, kind, size)
    if kind in "np":
        w, l, ng = size
        d, g, s, b = nodes
        return f"X{name} {d} {g} {s} {b} sg13_lv_{'nmos' if kind == 'n' else 'pmos'} w={w:g}u l={l:g}u ng={int(ng)}"
    if kind == "c":
        plus, minus = nodes
        return f"X{name} {plus} {minus} cap_cmim w={size:g}u l={size:g}u"
    w, l = size
    a, b = nodes
    return f"X{name} {a} {b} VSS rppd w={w:g}u l={l:g}u"


def netlist(form, table=None):
    """pk_fault_detector of one form as a subcircuit; 'step4' is the signed-off netlist."""
    if form == "step4":
        if not STEP4_NETLIST.is_file():
            raise FormError(f"{STEP4_NETLIST} is missing: run `make netlist`")
        return STEP4_NETLIST.read_text()
    if form not in FORMS:
        raise FormError(f"unknown form {form!r}; forms are step4, {', '.join(FORMS)}")
    table = FORMS[form][2] if table is None else table
    lines = [f".subckt pk_fault_detector {PINS}"]
    lines += [line(name, conn, size_of(table, name)) for name, conn in devices(form).items()]
    lines.append(".ends pk_fault_detector")
    return "\n".join(lines) + "\n"


def caps(form, table=None):
    """Drawn value of each cap_cmim by name (fF), from the kit's area and edge figures."""
    table = FORMS[form][2] if table is None else table
    out = {}
    for name, (kind, *_) in devices(form).items():
        if kind == "c":
            side = size_of(table, name)
            out[name] = cmim_ff(side)
    return out


def cmim_ff(side_um, area_ff_um2=1.5, edge_ff_um=0.04):
    return area_ff_um2 * side_um ** 2 + edge_ff_um * 4 * side_um


KIND = {"n": "nmos", "p": "pmos", "c": "cap_cmim", "r": "rppd"}


def sizes_toml(form, table=None):
    """Sizes of every instance in the form of sizes.toml, one table per instance."""
    table = FORMS[form][2] if table is None else table
    out = [f"# Generated by `python3 forms.py write {form}` (benches/study/detector); do not edit by hand.", ""]
    for name, (kind, *nodes) in devices(form).items():
        size = checked(name, kind, size_of(table, name))
        inst = name.upper() if name.endswith(("_bl", "_blb")) else name
        out.append(f"[pk_fault_detector.{inst}]")
        out.append(f'kind = "{KIND[kind]}"')
        if kind in "np":
            out += [f"w_um = {size[0]:g}", f"l_um = {size[1]:g}", f"ng = {int(size[2])}"]
        elif kind == "c":
            out += [f"w_um = {size:g}", f"l_um = {size:g}", f"c_ff = {cmim_ff(size):.3f}"]
        else:
            out += [f"w_um = {size[0]:g}", f"l_um = {size[1]:g}"]
        out.append(f"pins = {list(nodes)!r}".replace("'", '"'))
        out.append("")
    return "\n".join(out)


def write(form, folder=HERE / "chosen"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    net = netlist(form)
    sizes = sizes_toml(form)
    (folder / "pk_fault_detector.spice").write_text(
        f"* pk_fault_detector, {form} form: generated by `python3 forms.py write {form}`; do not edit by hand\n" + net)
    (folder / "sizes.toml").write_text(sizes)
    print(f"forms: wrote {folder.name}/pk_fault_detector.spice and {folder.name}/sizes.toml for {form}")


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3 or sys.argv[1] != "write":
        raise SystemExit("usage: python3 forms.py write FORM")
    write(sys.argv[2])
