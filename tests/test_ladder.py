import itertools

import numpy as np
import pytest

from glowswing.rails import RailError
from glowswing.rails import ladder
from glowswing.rails.ladder import Layer, Link, Rail, Source

LENGTH = 100_000
METAL1 = Layer("Metal1", 1000)
METAL3 = Layer("Metal3", 2000)

# cuts enough that a link is a short
SHORT = 10**6


def rail(layers, links=(), sources=(), sinks=(0, LENGTH), spans=None) -> Rail:
    spans = spans or {layer.name: [(0, LENGTH)] for layer in layers}
    return Rail(list(layers), spans, list(links), list(sources), list(sinks), name="test rail")


def stitches(*xs, cuts=1, levels=2):
    return [Link(x, "Metal1", "Metal3", f"cell{k}", cuts=cuts, levels=levels) for k, x in enumerate(xs)]


# a single injection on two layers against a hand calculation

def test_layers_share_by_conductance():
    """Metal1 and Metal3 shorted at both straps and at the source carry the current between them in
    the ratio of their conductance. At the corner that loads Metal1 most (Metal1 at 85, Metal3 at
    103 mohm/sq), 1 um of Metal1 against 2 um of Metal3 takes 11.76 / (11.76 + 19.42) = 37.7 % of it.
    Of 2 mA injected a quarter of the way along, 1.5 mA goes left: 0.566 mA in Metal1 (56.6 % of its
    1 mA) and 0.934 mA in Metal3 (23.3 % of its 4 mA)."""
    quarter = LENGTH // 4
    under = rail([METAL1, METAL3], stitches(0, quarter, LENGTH, cuts=SHORT), [Source(quarter, "Metal3", 2.0)])
    corner = next(corner for corner in ladder.corners(under.layers) if corner.name.startswith("Metal1 low"))
    solution = ladder.solve(under, corner)
    along, _ = solution.signed()
    current = {(piece.layer, piece.low): value for piece, value in zip(solution.pieces, along)}

    metal1 = (1 / 0.085) / (1 / 0.085 + 2 / 0.103)
    assert -current[("Metal1", 0)] == pytest.approx(1.5 * metal1, rel=1e-4)
    assert -current[("Metal3", 0)] == pytest.approx(1.5 * (1 - metal1), rel=1e-4)
    assert current[("Metal1", quarter)] == pytest.approx(0.5 * metal1, rel=1e-4)

    worst = ladder.density(under, corner)
    assert worst.value == pytest.approx(100 * 1.5 * metal1 / 1.0, rel=1e-4)
    assert worst.where.startswith("Metal1 of test rail, x 0.0 to 25.0 um")


def test_each_corner_loads_one_layer_least_resistive():
    corners = ladder.corners([METAL1, Layer("Metal2", 1000), METAL3])
    assert len(corners) == 6
    for corner in corners:
        low = [name for name, ohm in corner.sheet.items() if ohm == ladder.SHEET_OHM[name][0]]
        assert len(low) == 1 and corner.name.startswith(low[0])
        assert all(ohm == ladder.SHEET_OHM[name][2] for name, ohm in corner.sheet.items() if name != low[0])
    assert {corner.via_ohm for corner in corners} == {ladder.VIA_OHM[0], ladder.VIA_OHM[2]}


def test_density_is_the_worst_over_corners():
    quarter = LENGTH // 4
    under = rail([METAL1, METAL3], stitches(0, quarter, LENGTH, cuts=SHORT), [Source(quarter, "Metal3", 2.0)])
    each = [ladder.density(under, corner).value for corner in ladder.corners(under.layers)]
    assert ladder.density(under).value == pytest.approx(max(each))
    assert min(each) < max(each)


# the rule, just past each layer's limit

@pytest.mark.parametrize("layer, allowed", [(Layer("Metal1", 1000), 1.0), (Layer("Metal2", 500), 1.0),
                                            (Layer("Metal3", 2000), 4.0), (Layer("Metal5", 3000), 6.0)])
@pytest.mark.parametrize("share, over", [(0.999, False), (1.001, True)])
def test_one_layer_just_either_side_of_its_limit(layer, allowed, share, over):
    alone = rail([layer], sources=[Source(LENGTH // 2, layer.name, allowed * share)], sinks=[0])
    worst = ladder.density(alone)
    assert worst.value == pytest.approx(100 * share)
    assert (worst.value > 100) is over


@pytest.mark.parametrize("mirrored", [False, True])
def test_larger_side_wins_in_either_order(mirrored):
    def at(x):
        return LENGTH - x if mirrored else x

    alone = rail([METAL3], sources=[Source(at(30_000), "Metal3", 1.0)], sinks=[0, LENGTH])
    worst = ladder.density(alone)
    assert worst.value == pytest.approx(100 * 0.7 / 4.0)
    assert worst.where.startswith("Metal3 of test rail, " + ("x 70.0 to 100.0 um" if mirrored else "x 0.0 to 30.0 um"))


@pytest.mark.parametrize("metal1, loaded", [((0, LENGTH), "Metal1"), ((LENGTH // 4, LENGTH), "Metal3")])
def test_denser_layer_wins_in_either_order(metal1, loaded):
    """Where Metal1 runs beside Metal3 it is always the denser of the two, 2.4 times at its own corner.
    Without Metal1 on the left, Metal3 carries the larger side alone. At the corner that loads Metal3
    most (73 against 135 mohm/sq), the left quarter is 0.0365 units of resistance and the right three
    quarters 0.1095 in parallel with 0.405, so the left takes 2 mA * 0.0862 / 0.1227 = 1.405 mA, 35.1 %
    of Metal3's 4 mA."""
    quarter = LENGTH // 4
    links = stitches(*(x for x in (0, quarter, LENGTH) if metal1[0] <= x), cuts=SHORT)
    under = rail([METAL1, METAL3], links, [Source(quarter, "Metal3", 2.0)],
                 spans={"Metal1": [metal1], "Metal3": [(0, LENGTH)]})
    worst = ladder.density(under)
    assert worst.where.startswith(loaded)
    if loaded == "Metal3":
        right = 1 / (1 / (3 * 0.073 / 2) + 1 / (3 * 0.135 / 1))
        assert worst.value == pytest.approx(100 * 2.0 * right / (0.073 / 2 + right) / 4.0, rel=1e-4)


# cuts

def test_single_stitch_carries_the_whole_current():
    under = rail([METAL1, METAL3], stitches(50_000), [Source(0, "Metal1", 1.3)], sinks=[LENGTH])
    assert ladder.cut_current(under).value == pytest.approx(1.3)


@pytest.mark.parametrize("cuts", [1, 4])
def test_link_current_shares_over_its_cuts(cuts):
    under = rail([METAL1, METAL3], stitches(50_000, cuts=cuts), [Source(0, "Metal1", 1.6)], sinks=[LENGTH])
    assert ladder.cut_current(under).value == pytest.approx(1.6 / cuts)


def test_current_divides_by_path_resistance():
    # one stitch beside the sink, the other 100 um away and back on Metal3, at the target values
    corner = ladder.target([METAL1, METAL3])
    under = rail([METAL1, METAL3], stitches(0, LENGTH), [Source(0, "Metal1", 1.0)], sinks=[0])
    _, through = ladder.solve(under, corner).signed()
    stitch = 2 * ladder.VIA_OHM[1]
    far = stitch + 100 * (0.110 / 1.0 + 0.088 / 2.0)
    assert list(through) == [pytest.approx(far / (far + stitch)), pytest.approx(stitch / (far + stitch))]


@pytest.mark.parametrize("mirrored", [False, True])
def test_worst_cut_in_either_order(mirrored):
    def at(x):
        return LENGTH - x if mirrored else x

    links = [Link(at(0), "Metal1", "Metal3", "near", levels=2), Link(at(LENGTH), "Metal1", "Metal3", "far", levels=2)]
    under = rail([METAL1, METAL3], links[::-1] if mirrored else links, [Source(at(0), "Metal1", 1.0)], [at(0)])
    worst = ladder.cut_current(under)
    assert worst.value > 0.5 and worst.where.startswith("near ")


def test_metal3_source_spares_the_stitches():
    under = rail([METAL1, METAL3], stitches(50_000), [Source(20_000, "Metal3", 1.0)])
    assert ladder.cut_current(under).value == pytest.approx(0.0, abs=1e-12)


# static states

def test_worst_state_against_every_assignment():
    """Three owners with a load on either side in two states: the superposed worst of each piece must
    equal the worst over all eight assignments, solved one by one."""
    sources = []
    for k, (left, right) in enumerate(((20_000, 35_000), (45_000, 52_000), (60_000, 90_000))):
        sources += [Source(left, "Metal3", 1.0 + k, f"cell{k}", "A"), Source(right, "Metal3", 1.0 + k, f"cell{k}", "A_N")]
    sources.append(Source(70_000, "Metal3", 0.5))
    under = rail([METAL1, METAL3], stitches(*range(0, LENGTH + 1, 10_000)), sources)
    corner = ladder.target(under.layers)
    solution = ladder.solve(under, corner)
    worst = solution.worst(solution.along)

    by_hand = np.zeros(len(solution.pieces))
    for states in itertools.product("AB", repeat=3):
        flowing = [not source.state or source.state == ("A" if states[int(source.owner[-1])] == "A" else "A_N")
                   for source in sources]
        fixed = rail(under.layers, under.links,
                     [Source(s.x, s.layer, s.current_ma if on else 0.0) for s, on in zip(sources, flowing)])
        along, _ = ladder.solve(fixed, corner).signed()
        by_hand = np.maximum(by_hand, np.abs(along))
    assert worst == pytest.approx(by_hand)


def test_groups_of_one_owner_are_independent():
    sources = [Source(20_000, "Metal3", 1.0, "dff", "M:Q"), Source(80_000, "Metal3", 1.0, "dff", "M:Q_N"),
               Source(20_000, "Metal3", 1.0, "dff", "S:Q"), Source(80_000, "Metal3", 1.0, "dff", "S:Q_N")]
    under = rail([METAL3], sources=sources, sinks=[0, LENGTH])
    # both latches on the left side put 1.6 mA into the left strap
    assert ladder.worst_totals(under).value == pytest.approx(1.6)


def test_signed_currents_need_a_rail_without_states():
    under = rail([METAL3], sources=[Source(20_000, "Metal3", 1.0, "cell", "A")])
    with pytest.raises(RailError, match="states"):
        ladder.solve(under, ladder.target(under.layers)).signed()


# rails that must be refused

@pytest.mark.parametrize("under, reason", [
    (rail([METAL1, METAL3], [Link(500, "Metal1", "Metal2")], [Source(500, "Metal1", 1.0)]), "not a rail layer"),
    (rail([METAL1, METAL3], [Link(500, "Metal3", "Metal1")]), "garbled"),
    (rail([METAL1, METAL3], [Link(500, "Metal1", "Metal3", cuts=0)]), "garbled"),
    (rail([METAL3], sources=[Source(500, "Metal2", 1.0)]), "not on a rail layer"),
    (rail([METAL3], sources=[Source(LENGTH + 1, "Metal3", 1.0)]), "off the Metal3"),
    (rail([METAL1, METAL3], stitches(50_000), [Source(500, "Metal1", 1.0)],
          spans={"Metal1": [(0, 1000), (2000, LENGTH)], "Metal3": [(0, LENGTH)]}), "no path to a strap"),
    (rail([METAL1, METAL3], sources=[Source(500, "Metal1", 1.0)]), "no path to a strap"),
    (rail([METAL3, METAL3]), "names a layer twice"),
])
def test_garbled_rail_fails(under, reason):
    with pytest.raises(RailError, match=reason):
        ladder.density(under)


def test_rail_without_pieces_fails():
    with pytest.raises(RailError, match="no piece"):
        ladder.density(rail([METAL3], sinks=[0]))
    with pytest.raises(RailError, match="no link"):
        ladder.cut_current(rail([METAL3]))
