"""The schematic divider bench and the study's judgement of a point."""

import re

import numpy as np
import pytest

from benches import divider, divider_study
from benches.divider import Point
from glowswing import primitives, rate


def resistance(lines: list[str], prefix: str) -> float:
    """Parallel value of the rppd strips whose instance names start with prefix."""
    conductance = 0.0
    for line in lines:
        if line.startswith(prefix):
            width, length = (float(value) * 1e6 for value in re.findall(r"[wl]=(\S+)", line))
            conductance += 1 / primitives.strip_resistance(width, length)
    if not conductance:
        raise AssertionError(f"no strip starts with {prefix}")
    return 1 / conductance


# netlist

def test_divider_netlist_follows_the_point():
    point = Point(tail_ma=2.5, swing_mv=350.0, wiring_ff=3.0)
    lines = divider.divider_subckt(point).splitlines()
    assert sum("npn13G2" in line for line in lines) == 16
    assert resistance(lines, "XMRLP") == pytest.approx(140.0, rel=0.01)
    assert resistance(lines, "XSRLN") == pytest.approx(140.0, rel=0.01)
    # (VBE(2 mA) + 0.2 V - VBE(2.5 mA)) / 2.5 mA on the kit model's VBE table
    assert resistance(lines, "XMRE") == pytest.approx(74.1, rel=0.01)
    assert resistance(lines, "XRF1") == pytest.approx(divider.follower_pulldown_ohm(1.0), rel=0.01)
    assert sorted(line for line in lines if line.startswith("CW")) == [
        "CWMQ MQ VEE 3f", "CWMQ_N MQ_N VEE 3f", "CWQ Q VEE 3f", "CWQ_N Q_N VEE 3f"]

    # master on CK_N, slave on CK, slave driving the master crossed
    assert "XMQ1 MQ_N Q_N MED VEE npn13G2 Nx=1" in lines
    assert "XMQ5 MED CKF_N MT VEE npn13G2 Nx=1" in lines
    assert "XSQ5 SED CKF ST VEE npn13G2 Nx=1" in lines
    swapped = divider.divider_subckt(point, swap_slave_clock=True).splitlines()
    assert "XSQ5 SED CKF_N ST VEE npn13G2 Nx=1" in swapped


def wiring(point: Point) -> dict[str, str]:
    lines = divider.divider_subckt(point).splitlines()
    return {line.split()[1]: line.split()[3] for line in lines if line.startswith("CW")}


def test_wiring_per_node_and_on_the_followers():
    point = Point(output_ma=1.0, wiring_mq_ff=4.4, wiring_mq_n_ff=3.9, wiring_sq_ff=4.9, wiring_sq_n_ff=4.4,
                  follower_wiring_ff=2.4)
    assert wiring(point) == {"MQ": "4.4f", "MQ_N": "3.9f", "SQ": "4.9f", "SQ_N": "4.4f", "CKF": "2.4f",
                             "CKF_N": "2.4f"}
    # without an output stage the slave's nodes are the pins
    assert wiring(Point(wiring_sq_n_ff=4.9, follower_wiring_ff=2.4)) == {
        "MQ": "3f", "MQ_N": "3f", "Q": "3f", "Q_N": "4.9f", "CKF": "2.4f", "CKF_N": "2.4f"}
    assert wiring(Point(wiring_ff=0.0, wiring_mq_ff=1.0)) == {"MQ": "1f"}
    assert wiring(Point(wiring_ff=0.0)) == {}


@pytest.mark.parametrize("field", ["wiring_ff", "wiring_mq_ff", "wiring_mq_n_ff", "wiring_sq_ff", "wiring_sq_n_ff",
                                   "follower_wiring_ff"])
def test_negative_wiring_raises(field):
    divider.divider_subckt(Point(**{field: 0.0}))
    with pytest.raises(ValueError, match="wiring"):
        divider.divider_subckt(Point(**{field: -0.001}))
    with pytest.raises(ValueError, match="wiring"):
        divider.divider_subckt(Point(**{field: float("nan")}))


def test_names_of_earlier_points_unchanged():
    assert Point().name == "series_2p5ma_nx1_350mv_ef1ma_3ff_vbe"
    assert divider_study.PICK.name == "series_2p25ma_nx1_350mv_ef0p75ma_3ff_hot_out1ma_320mv"
    assert Point(follower_wiring_ff=2.4).name == "series_2p5ma_nx1_350mv_ef1ma_3ff_vbe_ckf2p4ff"
    assert Point(wiring_sq_ff=4.9).name == "series_2p5ma_nx1_350mv_ef1ma_mq3_mqn3_sq4p9_sqn3ff_vbe"


def test_degenerated_hold_pair():
    lines = divider.divider_subckt(Point(topology="degenerated", hold_re_ohm=50.0)).splitlines()
    assert "XMQ3 MQ_N MQ MEH3 VEE npn13G2 Nx=1" in lines
    assert resistance(lines, "XMRH4") == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("point, message", [
    (Point(topology="ring"), "topology"),
    (Point(bias="ideal"), "bias"),
    (Point(topology="degenerated"), "hold_re_ohm"),
    (Point(hold_re_ohm=20.0), "no hold degeneration"),
    (Point(follower_ma=0.0), "positive"),
    (Point(swing_mv=381.0), "swing_mv"),
    (Point(tail_ma=3.0), "limit"),
    (Point(output_swing_mv=320.0), "output stage"),
])
def test_bad_point_raises(point, message):
    with pytest.raises(ValueError, match=message):
        divider.divider_subckt(point)


# static figures

def reading(vce: float, vbc: float, swing: float) -> dict[str, float]:
    found = {name: 300.0 for name in divider.SWING_FIGURES}
    found["swing_q0_mv"] = swing
    return {"vce_xdiv0_xmq7_s0_v": vce, "vce_xdiv0_xsq7_s0_v": vce - 0.1, "vbc_xdiv0_xmq1_s0_v": vbc, **found}


@pytest.mark.parametrize("order", [1, -1])
def test_static_worst_in_either_order(order):
    readings = {"a": (3.15, reading(1.30, 0.25, 260.0)), "b": (3.15, reading(1.35, 0.20, 370.0)),
                "c": (2.85, reading(1.70, 0.30, 300.0))}
    found = divider.summarise(dict(list(readings.items())[::order]))
    assert found["vce_max_v"] == ("b vce_xdiv0_xmq7_s0_v", 1.35)
    assert found["vbc_max_v"] == ("c vbc_xdiv0_xmq1_s0_v", 0.30)
    assert found["swing_min_mv"] == ("a swing_q0_mv", 260.0)
    assert found["swing_max_mv"] == ("b swing_q0_mv", 370.0)


def test_static_without_a_high_supply_raises():
    with pytest.raises(ValueError, match="VCE was not read"):
        divider.summarise({"c": (2.85, reading(1.3, 0.3, 300.0))})


def test_static_without_a_figure_raises():
    found = reading(1.3, 0.3, 300.0)
    del found["swing_mq3_mv"]
    with pytest.raises(KeyError):
        divider.summarise({"a": (3.15, found)})


# the study's judgement of a point

GOOD = {"fmax_typ_ghz": 120.0, "fmax_slow_ghz": 80.0, "power_mw": 22.0, "vce_max_v": 1.6, "vbc_max_v": 0.4,
        "swing_min_mv": 250.0, "swing_max_mv": 380.0}


@pytest.mark.parametrize("change, miss", [
    ({}, None),
    ({"fmax_slow_ghz": 79.9}, "fmax"),
    ({"fmax_typ_ghz": 79.9}, "fmax"),
    ({"power_mw": 22.01}, "power"),
    ({"power_mw": None}, "power"),
    ({"vce_max_v": 1.601}, "vce"),
    ({"vbc_max_v": 0.401}, "vbc"),
    ({"swing_min_mv": 249.9}, "swing"),
    ({"swing_max_mv": 380.1}, "swing"),
])
def test_misses_just_past_each_limit(change, miss):
    assert divider_study.misses({**GOOD, **change}) == ([miss] if miss else [])


def test_incomplete_results_raise():
    point = Point()
    results = [{"kind": "fmax", "point": divider_study.asdict(point), "corner": "typ", "fmax_ghz": 100.0,
                "power_mw": 20.0, "runs": []}]
    with pytest.raises(ValueError, match="incomplete"):
        divider_study.collect(results, [("bias", point)])


def test_sweep_covers_the_axes():
    points = divider_study.sweep()
    axes = {axis for axis, _ in points}
    assert axes == {"probe", "bias", "tail", "swing", "follower", "wiring", "topology", "power", "output", "sketch"}
    assert len({point for _, point in points}) == len(points)
    assert {point.bias for _, point in points} == {"vbe", "hot"}
    assert ("output", divider_study.PICK) in points and ("sketch", divider_study.PICK) not in points


def test_sketch_axis_on_its_own():
    points = [point for _, point in divider_study.sweep({"sketch"})]
    assert len(points) == 5 and points[0] == divider_study.PICK
    assert {divider_study.wiring_text(point) for point in points} == {
        "3", "4.4 / 3.9 / 4.9 / 4.4 and 2.4 on CKF", "4.9 and 2.4 on CKF", "4.4 / 3.9 / 4.9 / 4.4",
        "3 and 2.4 on CKF"}
    wiring_fields = {"wiring_ff", "follower_wiring_ff", *divider.NODE_WIRING.values()}

    def rest(point):
        return {key: value for key, value in divider_study.asdict(point).items() if key not in wiring_fields}

    assert all(rest(point) == rest(divider_study.PICK) for point in points)


# one schematic run judged two ways

def plain_count(waves: dict[str, np.ndarray], periods: int) -> tuple[int, float]:
    """Rising output crossings over a whole number of input periods, and the mean input period."""
    time = waves["time"]

    def rising(value):
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
        return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])

    clock = rising(waves["in_p"] - waves["in_n"])
    clock = clock[clock > rate.SETTLE_S][: periods + 1]
    out = rising(waves["out_p"] - waves["out_n"])
    # start half a period into the clock so no output edge sits on a boundary
    start, stop = clock[0] + 0.5 * np.diff(clock).mean(), clock[-1] + 0.5 * np.diff(clock).mean()
    return int(np.count_nonzero((out >= start) & (out < stop))), float(np.diff(clock).mean())


@pytest.mark.parametrize("frequency_ghz", [50.0])
def test_judge_against_a_plain_count(tmp_path, frequency_ghz):
    point = Point(tail_ma=2.0, swing_mv=300.0, bias="vbe")
    run = divider.run_rate(point, "typ", frequency_ghz, tmp_path)
    waves = rate.read_waves(tmp_path / f"{frequency_ghz:g}ghz" / divider.WAVES)
    count, period = plain_count(waves, 2 * rate.OUTPUT_PERIODS)
    assert run.verdict.passed
    assert count == run.verdict.rising == rate.OUTPUT_PERIODS
    assert period == pytest.approx(1e-9 / frequency_ghz, rel=1e-3)
    assert run.verdict.window_s[1] - run.verdict.window_s[0] == pytest.approx(
        2 * rate.OUTPUT_PERIODS * period, rel=1e-3)
    assert 0 < run.power_mw < divider.POWER_MAX_MW


def test_swapped_slave_clock_fails(tmp_path):
    point = Point(tail_ma=2.0, swing_mv=300.0, bias="vbe")
    run = divider.run_rate(point, "typ", 40.0, tmp_path, swap_slave_clock=True)
    waves = rate.read_waves(tmp_path / "40ghz" / divider.WAVES)
    count, _ = plain_count(waves, 2 * rate.OUTPUT_PERIODS)
    assert not run.verdict.passed
    assert count != rate.OUTPUT_PERIODS or not run.verdict.phase_ok


def test_output_stage_sits_between_slave_and_pins():
    lines = divider.divider_subckt(Point(tail_ma=2.0, output_ma=1.0)).splitlines()
    assert sum("npn13G2" in line for line in lines) == 20
    assert "XOQ1 Q_N SQ OEP VEE npn13G2 Nx=1" in lines
    assert "XMQ1 MQ_N SQ_N MED VEE npn13G2 Nx=1" in lines
    assert resistance(lines, "XORLP") == pytest.approx(350.0, rel=0.01)
    assert "CWSQ SQ VEE 3f" in lines and not any(line.startswith("CWQ ") for line in lines)


def test_uneven_latches():
    lines = divider.divider_subckt(Point(tail_ma=2.0, slave_tail_ma=2.9)).splitlines()
    assert resistance(lines, "XMRLP") == pytest.approx(175.0, rel=0.01)
    assert resistance(lines, "XSRLP") == pytest.approx(350.0 / 2.9, rel=0.01)


def test_unknown_corner_part_raises():
    with pytest.raises(ValueError, match="no corner part cap"):
        divider.rate_deck(Point(), "slow", 80.0, cap="typ")
    deck = divider.rate_deck(Point(), "slow", 80.0, hbt="typ", temp=25.0)
    assert ".lib cornerHBT.lib hbt_typ" in deck and ".lib cornerRES.lib res_wcs" in deck and ".temp 25.0" in deck


def test_incomplete_diagnostics_raise():
    results = [{"kind": "fmax", "point": divider_study.asdict(point), "corner": "slow", "fmax_ghz": 70.0}
               for point in (divider_study.BASE, divider_study.PICK)]
    with pytest.raises(ValueError, match="diagnostic"):
        divider_study.limits(results)


def test_power_against_hand_sum(tmp_path):
    # two tails at the bias cell's 2.09 mA for a 2 mA tail, and two 1 mA followers, from 3.0 V
    point = Point(tail_ma=2.0, swing_mv=300.0, bias="vbe")
    run = divider.run_rate(point, "typ", 40.0, tmp_path)
    follower_ma = (3.0 - divider.LEVEL_SWING_V / 2 - divider.primitives.vbe(1.0)) / divider.follower_pulldown_ohm(1.0) * 1e3
    assert run.power_mw == pytest.approx(3.0 * (2 * 2.09 + 2 * follower_ma), rel=0.03)


def test_static_figures_against_hand_values(tmp_path):
    found = divider.static_check(Point(), tmp_path)
    # the latch tail's VCE from the headroom table at 3.15 V and 125 C, and the on data pair's
    # forward VBC, which is the static swing itself
    assert found["vce_max_v"][1] == pytest.approx(1.328, abs=0.08)
    assert "xmq7" in found["vce_max_v"][0] or "xsq7" in found["vce_max_v"][0]
    assert found["vbc_max_v"][1] == pytest.approx(found["swing_max_mv"][1] / 1e3, abs=0.01)
    assert found["swing_min_mv"][1] < 350.0 < found["swing_max_mv"][1]


def states(**changes) -> dict[str, float]:
    # the states that the static deck's .ic sets: Q per copy, MQ as the clock level leaves it
    found = {"state_q0_v": -0.3, "state_q1_v": 0.3, "state_q2_v": -0.3, "state_q3_v": 0.3,
             "state_mq0_v": -0.3, "state_mq1_v": 0.3, "state_mq2_v": 0.3, "state_mq3_v": -0.3}
    return {**found, **changes}


@pytest.mark.parametrize("changes, lost", [
    ({}, None),
    ({"state_q1_v": 0.001}, None),
    ({"state_q1_v": -0.001}, "copy 1 lost its state at Q"),
    ({"state_mq2_v": -0.001}, "copy 2 lost its state at MQ"),
    ({"state_q0_v": 0.001}, "copy 0 lost its state at Q"),
])
def test_lost_static_state_raises(changes, lost):
    if lost is None:
        divider.check_states(states(**changes), "typ")
    else:
        with pytest.raises(ValueError, match=lost):
            divider.check_states(states(**changes), "typ")


def test_static_state_missing_raises():
    found = states()
    del found["state_mq3_v"]
    with pytest.raises(KeyError):
        divider.check_states(found, "typ")
