from pathlib import Path

import pytest

from glowswing import cdl, ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "buf.sp"
BUFFER = ROOT / "cdl" / "cml_buf_1.cdl"
BIAS = CASES / "ideal_bias.sp"
# swing_mv is printed once for each output, so it is read with swings()
NAMES = ["tail_ma", "delay_rise_ps", "delay_fall_ps", "delay_ps"]

# RL of cml_buf_1, five rppd strips of 0.5 um x 1.2 um in parallel, by the kit's formula
LOAD_OHM = (260 * 1.2 / (0.5 + 0.012) + 70 / 0.5) / 5


def run_bench(folder, cells, vdd=3.0, temp=25, params=""):
    """The bench as signoff runs it: its own lines after the models, parameters and cells."""
    title, *body = DECK.read_text().splitlines()
    head = [title, *ngspice.model_lines(), f".param vdd={vdd} {params}", f".temp {temp}"]
    for cell in map(Path, cells):
        copy = Path(folder) / f"{cell.stem}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(cdl.spice_text(cell.read_text()))
        head.append(f".include {copy}")
    return ngspice.run("\n".join(head + body) + "\n", folder)


def swings(text):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("swing_mv =")]


def test_typical_figures_against_hand_calculation(tmp_path):
    out = run_bench(tmp_path, [BUFFER, BIAS])
    found = ngspice.figures(out, NAMES)

    # both outputs print a swing, each within 3 % of the tail current in one load
    assert len(swings(out)) == 2
    for swing in swings(out):
        assert swing == pytest.approx(found["tail_ma"] * LOAD_OHM, rel=0.03)
    assert 1.7 < found["tail_ma"] < 2.1

    assert found["delay_ps"] == max(found["delay_rise_ps"], found["delay_fall_ps"])
    assert 0.5 < found["delay_ps"] < 8


@pytest.mark.parametrize("skew, slower", [(0.05, "delay_rise_ps"), (-0.05, "delay_fall_ps")])
def test_worse_edge_is_taken_in_both_orders(tmp_path, skew, slower):
    out = run_bench(tmp_path, [CASES / "buf_skewed.sp", BIAS], params=f"skew={skew}")
    found = ngspice.figures(out, NAMES)
    assert found["delay_rise_ps"] != pytest.approx(found["delay_fall_ps"], abs=0.2)
    assert found["delay_ps"] == found[slower]
    assert found["delay_ps"] == max(found["delay_rise_ps"], found["delay_fall_ps"])


def test_stuck_output_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        out = run_bench(tmp_path, [CASES / "buf_stuck.sp", BIAS])
        ngspice.figures(out, NAMES)
        assert len(swings(out)) == 2


def test_missing_bias_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, [BUFFER])


def test_delay_grows_by_the_load_time_constant(tmp_path):
    # An extra C on each output adds about ln 2 * RL * C to a differential crossing,
    # because the collector node settles through RL alone.
    bare = ngspice.figures(run_bench(tmp_path / "bare", [BUFFER, BIAS, CASES / "buf_output_load.sp"], params="cextra=1a"), NAMES)
    loaded = ngspice.figures(run_bench(tmp_path / "loaded", [BUFFER, BIAS, CASES / "buf_output_load.sp"], params="cextra=20f"), NAMES)
    expected = 0.693 * LOAD_OHM * 20e-15 * 1e12
    assert loaded["delay_ps"] - bare["delay_ps"] == pytest.approx(expected, rel=0.4)
