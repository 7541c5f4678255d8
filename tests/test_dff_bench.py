from pathlib import Path

import pytest

from glowswing import cdl, ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "dff.sp"
LATCH_DECK = ROOT / "benches" / "latch.sp"
BUFFER = ROOT / "cdl" / "cml_buf_1.cdl"
LATCH = ROOT / "cdl" / "cml_latch_1.cdl"
FLIP_FLOP = ROOT / "cdl" / "cml_dff_1.cdl"
BIAS = CASES / "ideal_bias.sp"
NAMES = ["ck_q_rise_ps", "ck_q_fall_ps", "ck_q_ps"]


def run_bench(folder, cells, vdd=3.0, temp=25, params="", deck=DECK):
    """The bench as signoff runs it: its own lines after the models, parameters and cells."""
    title, *body = deck.read_text().splitlines()
    head = [title, *ngspice.model_lines(), f".param vdd={vdd} {params}", f".temp {temp}"]
    for cell in map(Path, cells):
        copy = Path(folder) / f"{cell.stem}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(cdl.spice_text(cell.read_text()))
        head.append(f".include {copy}")
    return ngspice.run("\n".join(head + body) + "\n", folder)


def edited(folder, edits, name="cml_dff_1"):
    """The flip-flop's schematic with lines changed and the cell renamed."""
    text = FLIP_FLOP.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = Path(folder) / f"{name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("cml_dff_1", name))
    return path


def test_typical_figures(tmp_path):
    found = ngspice.figures(run_bench(tmp_path, [BUFFER, FLIP_FLOP, BIAS]), NAMES)
    assert found["ck_q_ps"] == max(found["ck_q_rise_ps"], found["ck_q_fall_ps"])
    assert 0.5 < found["ck_q_ps"] < 12


def test_clock_to_output_against_the_latch_bench(tmp_path):
    # At the edge the slave latch opens on data its master set long before, so the flip-flop
    # answers as cml_latch_1 does, slowed a little by the second clock pair on its followers.
    flip_flop = ngspice.figures(run_bench(tmp_path / "dff", [BUFFER, FLIP_FLOP, BIAS]), NAMES)
    latch = ngspice.figures(run_bench(tmp_path / "latch", [BUFFER, LATCH, BIAS], deck=LATCH_DECK), NAMES)
    assert latch["ck_q_ps"] < flip_flop["ck_q_ps"] < latch["ck_q_ps"] + 2


@pytest.mark.parametrize("skew, slower", [(0.05, "ck_q_fall_ps"), (-0.05, "ck_q_rise_ps")])
def test_worse_edge_is_taken_in_both_orders(tmp_path, skew, slower):
    core = edited(tmp_path, [], "dff_core")
    out = run_bench(tmp_path / "run", [BUFFER, core, CASES / "dff_skewed.sp", BIAS], params=f"skew={skew}")
    found = ngspice.figures(out, NAMES)
    assert found["ck_q_rise_ps"] != pytest.approx(found["ck_q_fall_ps"], abs=0.2)
    assert found["ck_q_ps"] == found[slower]
    assert found["ck_q_ps"] == max(found["ck_q_rise_ps"], found["ck_q_fall_ps"])


def test_transparent_latch_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, [BUFFER, LATCH, CASES / "dff_as_latch.sp", BIAS])


def test_falling_edge_flip_flop_fails(tmp_path):
    swapped = edited(tmp_path, [
        ("QMQ5 MED CKF_N MT", "QMQ5 MED CKF MT"), ("QMQ6 MEH CKF MT", "QMQ6 MEH CKF_N MT"),
        ("QSQ5 SED CKF ST", "QSQ5 SED CKF_N ST"), ("QSQ6 SEH CKF_N ST", "QSQ6 SEH CKF ST"),
    ])
    with pytest.raises(RuntimeError):
        run_bench(tmp_path / "run", [BUFFER, swapped, BIAS])


def test_stuck_output_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        ngspice.figures(run_bench(tmp_path, [BUFFER, CASES / "dff_stuck.sp", BIAS]), NAMES)


def test_missing_bias_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, [BUFFER, FLIP_FLOP])
