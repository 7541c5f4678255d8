"""Probe cases for the rate rule's judge and the fmax search."""

import itertools
import math

import numpy as np
import pytest

from glowswing import rate
from test_rate import columns as run
from test_rate import toggles


# wrong division and dead outputs

@pytest.mark.parametrize("edges", [[1.3 + 1.5 * k for k in range(28)], [1.3 + 2 * k for k in range(21)]],
                         ids=["divide by 3", "divide by 4"])
def test_other_ratios_fail_on_count(edges):
    result = rate.judge(run(edges), 40e9)
    assert not result.passed and not result.count_ok


def test_common_mode_swing_without_a_differential_crossing_fails():
    # both outputs move 300 mV together, so the differential never crosses zero
    waves = run([], common=lambda time, period: 0.15 * np.sign(np.sin(np.pi * time / period)))
    result = rate.judge(waves, 40e9)
    assert not result.passed and not result.count_ok and (result.rising, result.falling) == (0, 0)


def test_common_mode_ripple_is_not_swing():
    # 150 mV of differential swing per output under 80 mV of common-mode ripple at the clock
    # rate, about what the schematic divider shows near its typical fmax
    waves = run(toggles(), differential=0.5, common=lambda time, period: 0.04 * np.sin(2 * np.pi * time / period))
    result = rate.judge(waves, 40e9)
    assert result.count_ok and result.phase_ok
    assert result.swing_mv == pytest.approx(150.0, abs=5.0)
    assert not result.passed


# broken input clock

def drop_one_clock(waves):
    period = 1 / 40e9
    quiet = (waves["time"] > 20.2 * period) & (waves["time"] < 21.2 * period)
    waves["in_p"] = np.where(quiet, 2.45, waves["in_p"])
    waves["in_n"] = np.where(quiet, 2.35, waves["in_n"])
    return waves


def add_clock_glitch(waves):
    period = 1 / 40e9
    glitch = (waves["time"] > 20.4 * period) & (waves["time"] < 20.45 * period)
    waves["in_p"] = np.where(glitch, 2.3, waves["in_p"])
    waves["in_n"] = np.where(glitch, 2.5, waves["in_n"])
    return waves


@pytest.mark.parametrize("spoil", [drop_one_clock, add_clock_glitch], ids=["missing crossing", "extra crossing"])
def test_broken_input_clock_is_refused(spoil):
    with pytest.raises(rate.WaveError, match="input"):
        rate.judge(spoil(run(toggles())), 40e9)


# phase

def test_wander_under_the_limit_per_edge_fails():
    edges = [k + 0.3 + 0.15 * math.sin(2 * math.pi * k / 40) for k in range(1, 43)]
    assert max(np.abs(np.diff(edges) - 1)) < 0.1
    result = rate.judge(run(edges), 40e9)
    assert result.count_ok and not result.phase_ok
    assert result.spread == pytest.approx(0.167, abs=0.01)


def test_edge_on_a_window_boundary_fails():
    # the window starts at 8.8 input periods, so 20.8 is a pair boundary
    edges = [20.8 if edge == 20.3 else edge for edge in toggles()]
    result = rate.judge(run(edges), 40e9)
    assert not result.passed and not result.count_ok and not result.phase_ok
    assert result.spread == pytest.approx(0.5, abs=1e-3)


def test_mean_phase_comes_from_the_window_alone():
    # an edge at 8.01 is after 200 ps but before the window, which starts near 8.8 periods;
    # inside the window every edge is within 0.096 of the window's own mean
    edges = [8.01 if edge == 8.3 else 20.399 if edge == 20.3 else edge for edge in toggles()]
    result = rate.judge(run(edges), 40e9)
    assert result.window_s[0] * 40e9 > 8.5
    assert result.passed
    assert result.spread == pytest.approx(0.0959, abs=1e-3)


# run length

def test_run_ending_exactly_at_the_window_end_is_judged():
    refused = []
    for frequency_ghz, phase in itertools.product([40.0, 47.0, 53.3, 61.0], [0.1, 0.3, 0.55, 0.83]):
        periods = int(200e-12 * frequency_ghz * 1e9) + 37
        waves = run(toggles(phase, periods), frequency_ghz, periods)
        end = rate.judge(waves, frequency_ghz * 1e9).window_s[1]
        before = waves["time"] < end
        cut = {name: np.append(values[before], np.interp(end, waves["time"], values))
               for name, values in waves.items()}
        cut["time"][-1] = end
        try:
            assert rate.judge(cut, frequency_ghz * 1e9).passed
        except rate.WaveError:
            refused.append((frequency_ghz, phase))
    assert refused == []


# fmax search

@pytest.mark.parametrize("step_ghz, resolution_ghz, bisections", [(10.0, 0.5, 5), (7.5, 0.3, 5)])
def test_bisection_stops_within_the_resolution(step_ghz, resolution_ghz, bisections):
    edge_ghz = 87.23
    result = rate.search(lambda ghz: ghz <= edge_ghz, step_ghz=step_ghz, resolution_ghz=resolution_ghz)
    assert edge_ghz - resolution_ghz <= result.fmax_ghz <= edge_ghz
    steps = math.floor((edge_ghz - 40.0) / step_ghz) + 2
    assert len(result.runs) == steps + bisections
    failed = min(ghz for ghz, passed in result.runs if not passed)
    assert failed - result.fmax_ghz <= resolution_ghz


def test_search_passes_on_an_error_from_the_run():
    tried = []

    def passes(ghz):
        tried.append(ghz)
        if ghz > 85:
            raise RuntimeError("ngspice failed")
        return ghz <= 87.2

    with pytest.raises(RuntimeError, match="ngspice failed"):
        rate.search(passes)
    assert tried == [40, 50, 60, 70, 80, 90]


def test_resolution_below_float_spacing_stops_or_is_refused():
    tried = []

    def passes(ghz):
        tried.append(ghz)
        if len(tried) > 200:
            raise RuntimeError("the search does not stop")
        return ghz <= 87.2

    try:
        rate.search(passes, resolution_ghz=1e-15)
    except ValueError:
        return
    assert len(tried) <= 200
