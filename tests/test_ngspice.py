import pytest

from glowswing import ngspice


def test_figures_reads_name_value_lines():
    text = "title\nswing_mv = 301.5\nnoise\ntail_ma = 2.01e+00\n"
    assert ngspice.figures(text, ["swing_mv", "tail_ma"]) == {"swing_mv": 301.5, "tail_ma": 2.01}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="tail_ma"):
        ngspice.figures("swing_mv = 300\n", ["swing_mv", "tail_ma"])


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        ngspice.figures("tail_ma = failed\n", ["tail_ma"])


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="hbt"):
        ngspice.model_lines(hbt="nokit")


def test_failing_deck_raises(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.run("* broken deck\nX1 a b nosuchmodel\n.end\n", tmp_path / "broken")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        ngspice.pdk_root()


def test_nan_figure_fails():
    with pytest.raises(ValueError, match="not finite"):
        ngspice.figures("tail_ma = nan\n", ["tail_ma"])


def test_repeated_figure_with_two_values_fails():
    with pytest.raises(ValueError, match="printed twice"):
        ngspice.figures("tail_ma = 2.0\ntail_ma = 1.9\n", ["tail_ma"])


def test_aborted_transient_raises(tmp_path):
    deck = "* reports an abort\nR1 a 0 1\nV1 a 0 1\n.control\nop\necho simulation(s) aborted\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ngspice.run(deck, tmp_path / "aborted")


def test_timestep_message_counts_as_failure():
    assert ngspice.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-10")


def test_gmin_stepping_warning_is_not_a_failure():
    assert not ngspice.FAILURE.search("Warning: singular matrix:  check node x1.n3\nTrying gmin =   1.0000E-03 Note: One successful gmin step")
