"""Doubled tracks and doubled Via2 cuts"""
import pytest

from picketcells.primitives.geom import Drawing
from picketcells.primitives.mos import LayoutError, MosUnit, Row, Track
from picketcells.primitives.route import CUT_PITCH, M2_SPACE, Router
from picketcells.primitives.tech import Tech


@pytest.fixture(scope="module")
def tech():
    return Tech()


def switch_row(tech, **options):
    """Four fingers of 1.1 um: three source strips (VSS) and two drain strips (tail)."""
    unit = MosUnit(tech, "nmos", 1100, 130, 4, "tail", "SE", "VSS", "MTAIL")
    return Row(tech, [unit], **options)


def vias(dw, layer, y=None):
    return sorted((b[1] + b[3]) // 2 for b in dw.boxes if b[0] == layer and (y is None or (b[2] + b[4]) // 2 == y))


def test_a_doubled_net_gets_two_tracks_and_a_via1_on_each(tech):
    print("rows: a switch row with VSS doubled", flush=True)
    plain, doubled = switch_row(tech), switch_row(tech, double=("VSS",))
    assert len(plain.sd_tracks(0, "VSS")) == 1 and len(plain.sd_tracks(0, "tail")) == 1
    ys = doubled.sd_tracks(0, "VSS")
    assert len(ys) == 2 and ys[0] != ys[1]
    assert doubled.sd_tracks(0, "tail") == plain.sd_tracks(0, "tail")
    dw = Drawing("row")
    tracks = {(t.net, t.y): t.xs for t in doubled.draw(dw, 0, 0)}
    assert tracks[("VSS", ys[0])] == tracks[("VSS", ys[1])] and len(tracks[("VSS", ys[0])]) == 3
    assert len(vias(dw, "Via1.drawing")) == 3 * 2 + 2 + 1


def test_a_track_past_the_diffusion_makes_the_row_taller(tech):
    # A 1.1 um finger holds two tracks over its diffusion, so a doubled net's second goes below it.
    plain = switch_row(tech)
    one = switch_row(tech, double=("VSS",))
    two = switch_row(tech, double=("VSS", "tail"))
    assert plain.n_inside == 2 and min(plain.sd_tracks(0, "VSS") + plain.sd_tracks(0, "tail")) > 0
    assert one.height > plain.height and min(one.sd_tracks(0, "VSS")) < 0
    assert two.height - one.height == tech.m2_pitch


def test_a_double_net_that_the_row_does_not_hold_changes_nothing(tech):
    assert switch_row(tech, double=("sn",)).sd_nets == switch_row(tech).sd_nets


def route(tech, tail_ys, others=(), rail=None, double=True):
    """Tracks of tail at tail_ys on the column at x 0.32 um, with another net's tracks at others and
    a VDD rail with its bottom at rail; returns the Via2 centres on tail's column."""
    router = Router(tech, 8000, 8000)
    x = tech.column_x(0)
    router.add_tracks([Track("tail", y, [2000]) for y in tail_ys])
    router.prefer("tail", [x])
    if others:
        router.add_tracks([Track("other", y, [x + 80]) for y in others])
        router.prefer("other", [tech.column_x(3)])
    if rail is not None:
        router.add_rail("VDD", rail, rail + 380)
        router.add_tracks([Track("VDD", 7000, [5000])])
        router.prefer("VDD", [tech.column_x(5)], full=True)
    if double:
        router.double_cuts("tail")
    dw = Drawing("routed")
    router.route(dw)
    return sorted((b[2] + b[4]) // 2 for b in dw.boxes if b[0] == "Via2.drawing" and (b[1] + b[3]) // 2 == x), dw


def test_a_second_cut_goes_above_the_first_or_below_it(tech):
    print("router: second Via2 cuts on a free column", flush=True)
    # The column ends 0.145 um past its end tracks, so the lower one's cut goes above, the upper one's below.
    ys, _ = route(tech, [2000, 5000])
    assert ys == [2000, 2000 + CUT_PITCH, 5000 - CUT_PITCH, 5000]


def test_without_the_option_each_track_keeps_one_cut(tech):
    assert route(tech, [2000, 5000], double=False)[0] == [2000, 5000]


def test_a_column_too_short_for_a_second_cut_keeps_one(tech):
    assert route(tech, [2000, 2300])[0] == [2000, 2300]


@pytest.mark.parametrize("gap, doubled", [(M2_SPACE - 10, False), (M2_SPACE, True)])
def test_another_net_just_inside_or_at_the_metal2_spacing(tech, gap, doubled):
    print(f"router: another net's track {gap} nm from the stub", flush=True)
    stub_top = 2000 + CUT_PITCH + 145
    ys, _ = route(tech, [2000, 5000], others=[stub_top + gap + 100, 6000])
    assert (2000 + CUT_PITCH in ys) == doubled
    assert 5000 - CUT_PITCH in ys


@pytest.mark.parametrize("order", ["above blocked", "below blocked"])
def test_the_free_side_is_taken_in_either_order(tech, order):
    # A middle track has room both ways; another net blocks one side.
    above, below = 3500 + CUT_PITCH, 3500 - CUT_PITCH
    other = above + 145 + 150 + 100 if order == "above blocked" else below - 145 - 150 - 100
    ys, _ = route(tech, [2000, 3500, 5500], others=[other, 7000])
    assert (above in ys, below in ys) == ((False, True) if order == "above blocked" else (True, False))


@pytest.mark.parametrize("gap, doubled", [(M2_SPACE - 10, False), (M2_SPACE, True)])
def test_a_rail_counts_as_metal2(tech, gap, doubled):
    rail = 1000 + CUT_PITCH + 145 + gap
    ys, _ = route(tech, [1000, 3000], rail=rail)
    assert (1000 + CUT_PITCH in ys) == doubled


def test_the_stub_and_its_cut_keep_the_cut_rules(tech):
    ys, dw = route(tech, [2000, 5000])
    assert all(b - a >= 190 + 220 for a, b in zip(ys, ys[1:]))
    x = tech.column_x(0)
    stubs = [b for b in dw.boxes if b[0] == "Metal2.drawing" and b[3] - b[1] == 200 and b[4] - b[2] > 200]
    assert len(stubs) == 2 and all((s[1], s[3]) == (x - 100, x + 100) for s in stubs)
    for cut in (2000 + CUT_PITCH, 5000 - CUT_PITCH):
        assert any(s[2] <= cut - 95 - 50 and cut + 95 + 50 <= s[4] for s in stubs), cut


def test_an_unknown_column_still_fails(tech):
    router = Router(tech, 8000, 6000)
    with pytest.raises(LayoutError):
        router.reserve(123)


def precharge_row(tech, **options):
    """MPRE_1, MEQ and MPRE_2 of 0.75 um fingers: VDD, sn and snb, two of them over the diffusion."""
    units = [MosUnit(tech, "pmos", 750, 130, 2, "sn", "SE", "VDD", "MPRE_1"),
             MosUnit(tech, "pmos", 500, 130, 1, "sn", "SE", "snb", "MEQ"),
             MosUnit(tech, "pmos", 750, 130, 2, "snb", "SE", "VDD", "MPRE_2")]
    return Row(tech, units, **options)


@pytest.mark.parametrize("net", ["VDD", "sn", "snb"])
def test_a_top_net_takes_the_highest_track_over_the_diffusion(tech, net):
    print(f"rows: {net} between the other tracks and the gate track", flush=True)
    row = precharge_row(tech, top=(net,))
    inside = sorted(y for other in ("VDD", "sn", "snb") for y in row.sd_tracks(0, other) if y > 0)
    assert row.n_inside == 2 and len(inside) == 2
    assert row.sd_tracks(0, net) == [inside[-1]]
    assert row.height == precharge_row(tech).height


def test_a_top_net_that_the_row_does_not_hold_changes_nothing(tech):
    assert precharge_row(tech, top=("DOUT",)).sd_nets == precharge_row(tech).sd_nets


def test_matched_nets_span_the_same_heights(tech):
    print("router: twin columns over the union of their tracks", flush=True)
    router = Router(tech, 8000, 8000)
    router.add_tracks([Track("sn", 3000, [3700]), Track("sn", 6000, [3700]),
                       Track("snb", 2000, [4300]), Track("snb", 5000, [4300])])
    router.prefer("sn", [tech.column_x(8)])
    router.prefer("snb", [tech.column_x(9)])
    router.match("sn", "snb")
    placed, _ = router.route(Drawing("twins"))
    assert placed["sn"][0][1:] == placed["snb"][0][1:] == (2000 - 145, 6000 + 145)


def test_unmatched_nets_keep_their_own_spans(tech):
    router = Router(tech, 8000, 8000)
    router.add_tracks([Track("sn", 3000, [3700]), Track("sn", 6000, [3700]),
                       Track("snb", 2000, [4300]), Track("snb", 5000, [4300])])
    router.prefer("sn", [tech.column_x(8)])
    router.prefer("snb", [tech.column_x(9)])
    placed, _ = router.route(Drawing("apart"))
    assert placed["sn"][0][1:] == (3000 - 145, 6000 + 145) and placed["snb"][0][1:] == (2000 - 145, 5000 + 145)


def test_a_metal4_column_keeps_one_cut_on_its_pad(tech):
    print("router: Via2 under a Metal4 column's pad", flush=True)
    router = Router(tech, 8000, 8000, upper=[tech.column_x(0)])
    router.add_tracks([Track("tail", 2000, [2000]), Track("tail", 5000, [2000])])
    router.lift("tail", [tech.column_x(0)])
    router.double_cuts("tail")
    dw = Drawing("lifted")
    router.route(dw)
    assert ("tail", tech.column_x(0)) in router.metal4
    assert sorted((b[2] + b[4]) // 2 for b in dw.boxes if b[0] == "Via2.drawing") == [2000, 5000]
