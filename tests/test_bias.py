"""cml_bias_1 on the kit models: tail window, start-up, and the bench's own reading."""

from pathlib import Path

import pytest

from benches import bias_startup as bias
from glowswing import ngspice

DEAD_CELL = Path(__file__).resolve().parent / "cases" / "cml_bias_1_dead.cdl"

# the lowest and highest tail points of the design, and the typical one
POINTS = [("typ", 3.0, 25), ("slow", 2.85, 125), ("typ", 3.15, -40)]


@pytest.mark.parametrize("corner,vdd,celsius", POINTS)
def test_tail_in_window_and_starts(corner, vdd, celsius, tmp_path):
    found = bias.bench(corner, vdd, celsius, tmp_path)
    assert bias.TAIL_MIN_MA <= found["tail_ma"] <= bias.TAIL_MAX_MA
    assert found["startup_ok"] == 1


def test_dead_cell_fails_startup(tmp_path):
    found = bias.bench("typ", 3.0, 25, tmp_path, DEAD_CELL)
    assert found["startup_ok"] == 0
    assert found["startup_1ns_ma"] < bias.TAIL_MIN_MA


def test_buffer_static_levels(tmp_path):
    found = bias.static_check("slow", 2.85, -40, tmp_path)
    assert bias.TAIL_MIN_MA <= found["tail_high_ma"] <= bias.TAIL_MAX_MA
    assert bias.worst(found, "vbc_")[1] <= bias.VBC_MAX_V


@pytest.mark.parametrize("value,inside", [(1.6, True), (1.599, False), (2.4, True), (2.401, False)])
def test_window_edges(value, inside):
    assert bias.in_window(value, bias.TAIL_MIN_MA, bias.TAIL_MAX_MA) is inside


def test_worst_picks_largest_in_either_order():
    assert bias.worst({"vce_a_v": 1.2, "vce_b_v": 1.5, "vbc_a_v": 2.0}, "vce_") == ("vce_b_v", 1.5)
    assert bias.worst({"vce_b_v": 1.5, "vce_a_v": 1.2}, "vce_") == ("vce_b_v", 1.5)


def test_worst_without_figures_raises():
    with pytest.raises(ValueError, match="vce_"):
        bias.worst({"vbc_a_v": 0.1}, "vce_")


def test_missing_startup_figure_raises():
    text = "tail_ma = 2.09\nvb_v = 1.13\nstartup_1ns_ma = 2.1\nstartup_10us_ma = 2.1\n"
    with pytest.raises(ValueError, match="startup_ok"):
        ngspice.figures(text, ["tail_ma", "startup_ok"])


def test_garbled_tail_figure_raises():
    with pytest.raises(ValueError, match="not a number"):
        ngspice.figures("tail_ma = 2.09mA\nstartup_ok = 1\n", ["tail_ma", "startup_ok"])


def test_deck_without_title_raises():
    with pytest.raises(ValueError, match="title"):
        bias.compose(".param x=1\nvcc VCC 0 1\n", "typ", 3.0, 25, [])


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="nokit"):
        bias.compose(bias.BENCH.read_text(), "nokit", 3.0, 25, [])


def test_cell_without_hbt_raises():
    with pytest.raises(ValueError, match="npn13G2"):
        bias.hbt_terminals(".subckt cml_bias_1 VB VCC VEE\nR1 VB VEE 1k\n.ends\n", "cml_bias_1")


def test_hbt_terminals_of_the_cell():
    hbts = bias.hbt_terminals(bias.BIAS_CDL.read_text(), "cml_bias_1")
    assert set(hbts) == set(bias.BIAS_HBTS)
    assert hbts["xq4"] == ("fc", "ref", "vb")
    assert hbts["xq5"] == ("sense", "sense", "we")



def test_aborted_run_raises(monkeypatch, tmp_path):
    text = "tail_ma = 0.0001\ndoAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\nstartup_ok = 0\n"
    monkeypatch.setattr(bias.ngspice, "run", lambda deck, folder: text)
    with pytest.raises(RuntimeError, match="aborted"):
        bias.bench("typ", 3.0, 25, tmp_path)
