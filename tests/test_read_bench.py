"""Read bench."""
import sys
import tomllib
from pathlib import Path

import pytest

from decks import assert_plain_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import sa  # noqa: E402

FIGURES = ("ok", "margin_mv", "kick_bl_mv", "kick_blb_mv", "dv_se_mv", "energy_fj", "i_hold_ua")
NETLIST = ROOT / "netlist" / "pk_sense_amp.spice"
VPRE_BELOW_VDD = tomllib.loads((ROOT / "sizes.toml").read_text())["vpre_below_vdd_v"]

# A missing ngspice fails these tests (tests/conftest.py); it never skips them.
pytestmark = pytest.mark.usefixtures("ngspice")


@pytest.fixture(scope="module")
def runs():
    return {d: sa.read(None, "tt", d, netlist=NETLIST) for d in (1, -1, 0)}


def test_deck_has_title_and_control():
    assert_plain_deck(sa.BENCH)


@pytest.mark.parametrize("d", (1, -1, 0))
def test_prints_every_figure(runs, d):
    for name in FIGURES:
        assert name in runs[d], f"dir {d}: {name} not printed"


def test_delay_only_where_an_output_must_rise(runs):
    assert 0 < runs[1]["delay_ps"] < 1000
    assert 0 < runs[-1]["delay_ps"] < 1000
    assert "delay_ps" not in runs[0]


def test_differential_at_se_is_50_mv(runs):
    for d in (1, -1):
        assert abs(runs[d]["dv_se_mv"] - 50.0) <= 0.5
    assert abs(runs[0]["dv_se_mv"]) <= 0.5


def test_each_polarity_reads_its_data(runs):
    # dir +1: BLB fell, DOUT reads 1; dir -1: BL fell, DOUT reads 0.
    assert runs[1]["ok"] == 1 and runs[1]["dout_rd"] > runs[1]["doutb_rd"]
    assert runs[-1]["ok"] == 1 and runs[-1]["dout_rd"] < runs[-1]["doutb_rd"]


def test_kick_is_measured_from_the_level_before_se(runs):
    # The level just before SE rises is the precharge level less the set fall, within 1 mV.
    r = runs[1]
    assert abs(r["bl_pre"] - (1.2 - VPRE_BELOW_VDD)) < 1e-3
    assert abs(r["blb_pre"] - (1.2 - VPRE_BELOW_VDD - 0.05)) < 1e-3
    expect = 1e3 * max(abs(r["bl_max"] - r["bl_pre"]), abs(r["bl_min"] - r["bl_pre"]))
    assert abs(r["kick_bl_mv"] - expect) < 1e-3


def test_energy_is_positive_and_bounded(runs):
    # One sense and precharge of a few-fF latch and 20 fF of outputs: tens of fJ to a few pJ.
    for d in (1, -1):
        assert 10 < runs[d]["energy_fj"] < 5000


def test_precharge_level_comes_from_sizes():
    load = (ROOT / "benches" / "bitline_load.spice").read_text()
    assert f".param vpre_below_vdd={VPRE_BELOW_VDD:g}\n" in load
    for bench in ("read.sp", "backtoback.sp", "offset.sp"):
        assert ".param vpre={vdd-vpre_below_vdd}" in (ROOT / "benches" / bench).read_text(), bench


def test_hold_current_against_the_input_and_tail_alone(runs):
    # Hand path: the high side's input, gate and drain at VDD, over the tail switch.
    sizes = tomllib.loads((ROOT / "sizes.toml").read_text())["pk_sense_amp"]
    device = {name: sizes[name] for name in ("MI_BL", "MTAIL")}
    deck = ("* hold path\n" + sa.header("tt") +
            "Vdd vdd 0 1.2\n"
            "Xi vdd vdd x 0 sg13_lv_nmos w={w_um}u l={l_um}u ng={ng}\n".format(**device["MI_BL"]) +
            "Xt x vdd 0 0 sg13_lv_nmos w={w_um}u l={l_um}u ng={ng}\n".format(**device["MTAIL"]) +
            ".control\nop\nlet i_path_ua = -1e6 * i(Vdd)\nprint i_path_ua\n.endc\n.end\n")
    hand = sa.run_deck(deck)["i_path_ua"]
    print(f"hold current: bench {runs[1]['i_hold_ua']:.0f} uA, input and tail alone {hand:.0f} uA", flush=True)
    for d in (1, -1):
        assert 0.75 * hand < runs[d]["i_hold_ua"] < 1.1 * hand


def _pi_only(tmp_path):
    """The read bench with its load block replaced by the plain pi the locked header names."""
    text = sa.BENCH.read_text()
    start = text.index(".param ladder=0")
    end = text.index("Cblb_far blb_far 0 {c_end}") + len("Cblb_far blb_far 0 {c_end}")
    pi = ("Cbl_near bl 0 {cbl_min/2}\nRbl bl bl_far {rbl}\nCbl_far bl_far 0 {cbl_min/2}\n"
          "Cblb_near blb 0 {cbl_min/2}\nRblb blb blb_far {rbl}\nCblb_far blb_far 0 {cbl_min/2}")
    deck = tmp_path / "read_pi.sp"
    deck.write_text(text[:start] + pi + text[end:])
    return deck


def test_default_load_is_the_pi(runs, tmp_path):
    pi = sa.read(None, "tt", 1, bench=_pi_only(tmp_path), netlist=NETLIST)
    for name in ("kick_bl_mv", "kick_blb_mv", "delay_ps"):
        assert abs(pi[name] - runs[1][name]) <= 0.01 * abs(pi[name]), name


def test_ladder_reads_more_kick_than_the_pi(runs):
    # The 4-section ladder puts C/8, not C/2, at the pin: a fast kick meets less capacitance.
    ladder = sa.read(None, "tt", 1, params={"ladder": 1}, netlist=NETLIST)
    assert ladder["kick_bl_mv"] > 1.1 * runs[1]["kick_bl_mv"]
    assert ladder["kick_bl_mv"] < 2.5 * runs[1]["kick_bl_mv"]
