import math

import numpy as np
import pytest

from glowswing import rate

STEP_S = 0.5e-12
EDGE_S = 1e-12


# synthetic runs in the wrdata layout

def write(path, columns: dict[str, np.ndarray]) -> None:
    rows = np.column_stack(list(columns.values())).tolist()
    fields = " ".join(["% .8e"] * len(columns))
    lines = [" " + "".join(f"{name:<16}" for name in columns)] + [fields % tuple(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def toggles(phase: float = 0.3, periods: int = 44) -> list[float]:
    """One output edge per input period, in input periods from time zero."""
    return [k + phase for k in range(1, periods - 1)]


def moved(index: int, shift: float) -> list[float]:
    edges = toggles()
    edges[index] += shift
    return edges


def columns(edges, frequency_ghz=40.0, periods=44, swing_mv=300.0, swing_n_mv=None, differential=1.0, common=None):
    """A sine clock and a divider output that toggles at the given edges, in input periods from time zero.

    differential scales the output's differential part, and common(time, period) adds the
    same voltage to both outputs.
    """
    period = 1 / (frequency_ghz * 1e9)
    time = np.arange(0, periods * period, STEP_S)
    clock = 0.15 * np.sin(2 * np.pi * time / period)
    level = np.ones_like(time)
    for edge in edges:
        level *= np.tanh((time - edge * period) / EDGE_S)
    swing_n_mv = swing_mv if swing_n_mv is None else swing_n_mv
    shared = np.zeros_like(time) if common is None else common(time, period)
    return {"time": time, "in_p": 2.4 + clock, "in_n": 2.4 - clock,
            "out_p": 2.6 + shared + level * differential * swing_mv / 2e3,
            "out_n": 2.6 + shared - level * differential * swing_n_mv / 2e3}


def record(folder, edges, frequency_ghz=40.0, swing_mv=300.0, swing_n_mv=None, periods=44):
    path = folder / "waves.txt"
    write(path, columns(edges, frequency_ghz, periods, swing_mv, swing_n_mv))
    return path


@pytest.fixture(scope="module")
def clean(tmp_path_factory) -> dict[str, np.ndarray]:
    return rate.read_waves(record(tmp_path_factory.mktemp("clean"), toggles()))


def verdict(folder, edges, frequency_ghz=40.0, **options) -> rate.Verdict:
    path = record(folder, edges, frequency_ghz, **options)
    return rate.judge(rate.read_waves(path), frequency_ghz * 1e9)


# count

def test_clean_divider_passes(clean):
    result = rate.judge(clean, 40e9)
    assert result.passed and result.reasons == []
    assert (result.rising, result.falling) == (16, 16)
    assert result.mean_phase == pytest.approx(0.3, abs=1e-3)
    # half a period after the edges, at 8.8 input periods
    assert result.window_s[0] == pytest.approx(220e-12, abs=0.05e-12)
    assert result.swing_mv == pytest.approx(300.0, abs=0.5)
    assert result.spread < 1e-3


# the late and early edges cross a pair boundary, one of them rising and the other falling
@pytest.mark.parametrize("edges", [
    [edge for edge in toggles() if not 20 < edge < 22],
    sorted(toggles() + [20.6, 20.7]),
    [k + phase for k in range(1, 43) for phase in (0.3, 0.8)],
    moved(21, 0.6),
    moved(20, -0.6),
], ids=["missing period", "glitch", "no division", "late edge", "early edge"])
def test_wrong_count_fails(tmp_path, edges):
    result = verdict(tmp_path, edges)
    assert not result.passed and not result.count_ok
    assert result.reasons[0].startswith("count:")


def test_dead_divider_fails(tmp_path):
    result = verdict(tmp_path, [])
    assert not result.passed and not result.count_ok and not result.phase_ok
    assert (result.rising, result.falling) == (0, 0)
    assert math.isnan(result.mean_phase)
    assert rate.SETTLE_S <= result.window_s[0] <= 225.1e-12


# swing

@pytest.mark.parametrize("swing_mv, swing_n_mv, passed", [
    (201.0, 201.0, True), (199.0, 199.0, False), (199.0, 250.0, False), (250.0, 199.0, False)])
def test_swing_limit(tmp_path, swing_mv, swing_n_mv, passed):
    result = verdict(tmp_path, toggles(), swing_mv=swing_mv, swing_n_mv=swing_n_mv)
    assert result.passed is passed and result.count_ok
    assert result.swing_mv == pytest.approx(min(swing_mv, swing_n_mv), abs=0.05)


# phase

@pytest.mark.parametrize("shift, passed", [(0.095, True), (-0.095, True), (0.105, False), (-0.105, False)])
def test_spread_limit(tmp_path, shift, passed):
    result = verdict(tmp_path, moved(20, shift))
    assert result.passed is passed and result.count_ok
    assert result.spread == pytest.approx(abs(shift), abs=0.005)


def test_edges_across_the_wrap_point(tmp_path):
    # a plain min and max of these phases would read 0.96
    edges = [k + (0.02 if k % 2 else -0.02) for k in range(1, 43)]
    result = verdict(tmp_path, edges)
    assert result.passed
    assert result.spread == pytest.approx(0.02, abs=1e-3)

    edges[24] = 25.5
    result = verdict(tmp_path, edges)
    assert not result.passed and not result.phase_ok
    assert result.spread == pytest.approx(0.5, abs=0.01)


def test_swapped_clock_pair_fails_on_phase(tmp_path):
    # one edge per input period at 78 GHz, wandering, with 245 mV of swing, so only the phase rule catches it
    edges = [k + 0.5 + 0.3 * math.sin(2 * math.pi * k / 12) for k in range(1, 58)]
    result = verdict(tmp_path, edges, frequency_ghz=78.0, swing_mv=245.0, periods=60)
    assert result.count_ok and result.swing_ok
    assert not result.passed and not result.phase_ok


# inputs that must fail

def spoil_row(text: str, row: int, column: int, new: str) -> str:
    lines = text.splitlines()
    fields = lines[row].split()
    fields[column] = new
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("spoil, message", [
    (lambda text: "", "empty"),
    (lambda text: text.split("\n", 1)[1], "no header"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "too few"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "fields"),
    (lambda text: spoil_row(text, 100, 3, "nan"), "not a finite number"),
    (lambda text: spoil_row(text, 100, 2, "abc"), "not a number"),
    (lambda text: spoil_row(text, 100, 0, text.splitlines()[99].split()[0]), "time does not increase"),
], ids=["empty", "no header", "one row", "truncated row", "nan", "garbled", "time"])
def test_bad_file_raises(tmp_path, spoil, message):
    path = record(tmp_path, toggles())
    path.write_text(spoil(path.read_text()))
    with pytest.raises(rate.WaveError, match=message):
        rate.read_waves(path)


def test_missing_file_or_column_raises(tmp_path):
    with pytest.raises(rate.WaveError, match="missing"):
        rate.read_waves(tmp_path / "none.txt")
    time = np.arange(4.0)
    write(tmp_path / "short.txt", {"time": time, "in_p": time, "in_n": time, "out_p": time})
    with pytest.raises(rate.WaveError, match="no column out_n"):
        rate.read_waves(tmp_path / "short.txt")


def test_judge_refuses_bad_columns(clean):
    for spoil in ({"out_n": None}, {"out_p": clean["out_p"][:-1]}, {"time": clean["time"][::-1]}):
        spoilt = {name: values for name, values in {**clean, **spoil}.items() if values is not None}
        with pytest.raises(rate.WaveError):
            rate.judge(spoilt, 40e9)


def test_run_ending_inside_the_window_raises(tmp_path):
    path = record(tmp_path, toggles(periods=30), periods=30)
    with pytest.raises(rate.WaveError, match="before the window ends"):
        rate.judge(rate.read_waves(path), 40e9)


@pytest.mark.parametrize("judged_ghz", [39.3, 40.0, 40.7])
def test_input_period_within_tolerance(clean, judged_ghz):
    assert rate.judge(clean, judged_ghz * 1e9).passed


@pytest.mark.parametrize("judged_ghz", [39.1, 40.9])
def test_wrong_input_frequency_raises(clean, judged_ghz):
    with pytest.raises(rate.WaveError, match="input period"):
        rate.judge(clean, judged_ghz * 1e9)


def test_file_at_50_ghz_judged_as_40_raises(tmp_path):
    waves = rate.read_waves(record(tmp_path, toggles(periods=60), frequency_ghz=50.0, periods=60))
    with pytest.raises(rate.WaveError, match="input period"):
        rate.judge(waves, 40e9)


# fmax search

def test_search_steps_then_bisects():
    result = rate.search(lambda ghz: ghz <= 87.2)
    assert 87.2 - 0.5 <= result.fmax_ghz <= 87.2
    tried = [ghz for ghz, _ in result.runs]
    assert tried == [40, 50, 60, 70, 80, 90, 85, 87.5, 86.25, 86.875, 87.1875]
    assert [passed for _, passed in result.runs] == [True] * 5 + [False, True, False, True, True, True]


def test_failure_at_the_first_step_gives_zero():
    result = rate.search(lambda ghz: False)
    assert result.fmax_ghz == 0.0 and result.runs == [(40.0, False)]


@pytest.mark.parametrize("passes, fmax_ghz", [
    (lambda ghz: ghz < 45 or ghz >= 60, 44.6875),
    (lambda ghz: 45 <= ghz < 60, 0.0),
], ids=["pass fail pass", "fail pass fail"])
def test_search_stops_at_the_first_failure(passes, fmax_ghz):
    result = rate.search(passes)
    assert result.fmax_ghz == fmax_ghz
    assert all(ghz < 50 for ghz, _ in result.runs[2:])


def test_search_that_never_fails_raises():
    tried = []
    with pytest.raises(rate.SearchError, match="no failure"):
        rate.search(lambda ghz: tried.append(ghz) or True)
    assert len(tried) == 37 and tried[-1] == 400


def test_run_without_a_verdict_raises():
    with pytest.raises(rate.SearchError, match="not a verdict"):
        rate.search(lambda ghz: None)
