"""Finding 26: every parameter set's tail or pull-down as the generators draw it, simulated on cml_bias_1."""

import math

import pytest

from benches import parameter_sets, vbe_table
from glowswing import primitives, tech, worst_table
from glowswing import vbe_table as table
from glowswing.cells import buf

# cml_bias_1 sets its reference to 2.08 mA at the typical corner, 3.0 V and 25 C (the bias note)
REFERENCE_TOLERANCE = 0.05
SET_TOLERANCE = 0.03


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return parameter_sets.simulate(tmp_path_factory.mktemp("typical"))


def test_buffer_tail_follows_the_bias_reference(typical):
    assert typical["buffer"] == pytest.approx(2.0, rel=REFERENCE_TOLERANCE)


@pytest.mark.parametrize("name", ["latch", "stage"])
def test_each_tail_against_the_buffer_tail_on_the_same_vb(typical, name):
    tail = next(tail for tail in parameter_sets.TAILS if tail.name == name)
    ratio = typical[name] / typical["buffer"]
    print(f"{name}_ma = {typical[name]:.4f} ratio = {ratio:.4f} nominal = {tail.current_ma / 2.0:.4f}")
    assert ratio == pytest.approx(tail.current_ma / 2.0, rel=SET_TOLERANCE)


def test_follower_pulldown_at_its_nominal(typical):
    assert typical["clock"] == pytest.approx(0.75, rel=SET_TOLERANCE)


def test_stage_from_the_logarithm_misses(tmp_path):
    """The 1 mA stage with RE from 25.7 mV ln(I / 2 mA) off the 2 mA figure runs high, as the finding says."""
    logarithm = tech.VBE_V[(25, 2.0)] + 0.025693 * math.log(1.0 / 2.0)
    re_ohm = (primitives.vbe(2.0) + buf.TAIL_HEADROOM_V - logarithm) / 1e-3
    stage = next(tail for tail in parameter_sets.TAILS if tail.name == "stage")
    found = parameter_sets.simulate(tmp_path, (parameter_sets.TAILS[0], stage), (), {"stage": re_ohm})
    ratio = found["stage"] / found["buffer"]
    print(f"stage ratio with the logarithm's RE = {ratio:.4f}")
    assert ratio > 0.5 * (1 + SET_TOLERANCE)


# the generated tables against a fresh simulation

def test_vbe_table_is_the_models(tmp_path):
    fresh = vbe_table.simulate(tmp_path)
    assert fresh.keys() == table.VBE_25C_V.keys()
    for current, volts in fresh.items():
        assert volts == pytest.approx(table.VBE_25C_V[current], abs=5e-4), current


def test_vbe_table_against_the_device_bench():
    # the device bench's own 1 mA and 2 mA figures, taken the same way
    assert table.VBE_25C_V[1.0] == pytest.approx(tech.VBE_V[(25, 1.0)], abs=0.002)
    assert table.VBE_25C_V[2.0] == pytest.approx(tech.VBE_V[(25, 2.0)], abs=0.002)


def test_worst_table_is_the_simulations(tmp_path):
    found = parameter_sets.worst(tmp_path)
    for tail in parameter_sets.TAILS:
        assert found[tail.name][0] == pytest.approx(worst_table.TAIL_MA[(tail.nx, tail.current_ma)], rel=0.002)
    for follower in parameter_sets.FOLLOWERS:
        key = (follower.current_ma, follower.swing_mv)
        assert found[follower.name][0] == pytest.approx(worst_table.FOLLOWER_MA[key], rel=0.002)


# the generators' use of them

@pytest.mark.parametrize("current, volts", sorted(table.VBE_25C_V.items()))
def test_vbe_at_the_table_points(current, volts):
    assert primitives.vbe(current) == pytest.approx(volts)


@pytest.mark.parametrize("current", [1.1, 1.9])
def test_vbe_between_points_in_either_direction(current):
    below = max(point for point in table.VBE_25C_V if point < current)
    above = min(point for point in table.VBE_25C_V if point > current)
    assert table.VBE_25C_V[below] < primitives.vbe(current) < table.VBE_25C_V[above]


@pytest.mark.parametrize("current", [0.2499, 3.0001, float("nan"), "1.0", -1.0])
def test_vbe_outside_the_table_is_refused(current):
    with pytest.raises(ValueError):
        primitives.vbe(current)


def test_sizing_takes_the_simulated_worst():
    stage = primitives.tail_worst_ma(1, 1.0)
    assert stage == pytest.approx(worst_table.TAIL_MA[(1, 1.0)])
    assert stage > 1.2
    sizing = primitives.size_strips(238.0, 1.0, worst_ma=stage)
    assert sizing.strip_current_ma * sizing.strips == pytest.approx(stage)
    # the buffer's simulated worst sits just under 1.2 times nominal, which stays the floor
    assert primitives.tail_worst_ma(1, 2.0) == pytest.approx(2.4)


@pytest.mark.parametrize("nx, current, nearest", [(1, 0.9, (1, 1.0)), (1, 1.1, (1, 1.0)), (2, 5.0, (1, 2.5)),
                                                   (1, 2.2, (1, 2.25)), (1, 2.1, (1, 2.0))])
def test_a_set_not_simulated_takes_the_nearest_share(nx, current, nearest):
    if nearest not in worst_table.TAIL_MA:
        nearest = (1, 2.25)
    share = worst_table.TAIL_MA[nearest] / nearest[1]
    assert primitives.tail_worst_ma(nx, current) == pytest.approx(max(current * share, 1.2 * current))


def test_a_follower_not_simulated_takes_the_nearest_share():
    (key, worst), = worst_table.FOLLOWER_MA.items()
    assert primitives.follower_worst_ma(1.0, 300.0) == pytest.approx(1.0 * worst / key[0])


@pytest.mark.parametrize("worst", [0.0, -1.0])
def test_sizing_refuses_a_worst_current_that_is_not_positive(worst):
    with pytest.raises(ValueError):
        primitives.size_strips(238.0, 1.0, worst_ma=worst)
