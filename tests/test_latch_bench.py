from pathlib import Path

import pytest

from glowswing import cdl, ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = ROOT / "benches" / "latch.sp"
BUFFER = ROOT / "cdl" / "cml_buf_1.cdl"
LATCH = ROOT / "cdl" / "cml_latch_1.cdl"
BIAS = CASES / "ideal_bias.sp"
# swing_mv is printed once for each output, so it is read with swings()
NAMES = ["ck_q_rise_ps", "ck_q_fall_ps", "ck_q_ps"]

# latch load and tail degeneration, rppd strips in parallel by the kit's formula
LOAD_OHM = (260 * 1.185 / (0.8 + 0.012) + 70 / 0.8) / 3
RE_OHM = (260 * 0.565 / (0.5 + 0.012) + 70 / 0.5) / 5


def run_bench(folder, cells, vdd=3.0, temp=25, params="", probes=()):
    """The bench as signoff runs it, with extra measurements put in ahead of its figures."""
    title, *body = DECK.read_text().splitlines()
    head = [title, *ngspice.model_lines(), f".param vdd={vdd} {params}", f".temp {temp}"]
    for cell in map(Path, cells):
        copy = Path(folder) / f"{cell.stem}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(cdl.spice_text(cell.read_text()))
        head.append(f".include {copy}")
    body.insert(body.index("* figures"), "\n".join(probes))
    return ngspice.run("\n".join(head + body) + "\n", folder)


def renamed(folder, schematic, name):
    path = Path(folder) / f"{name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic.read_text().replace("cml_latch_1", name))
    return path


def swings(text):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("swing_mv =")]


def test_typical_figures_against_hand_calculation(tmp_path):
    out = run_bench(tmp_path, [BUFFER, LATCH, BIAS], probes=["meas tran tail_v find v(xdut.te) at=1390p"])
    found = ngspice.figures(out, NAMES + ["tail_v"])

    # both outputs print a swing, each within 3 % of the tail current in one load
    tail_a = found["tail_v"] / RE_OHM
    assert len(swings(out)) == 2
    for swing in swings(out):
        assert swing == pytest.approx(tail_a * LOAD_OHM * 1e3, rel=0.03)

    assert found["ck_q_ps"] == max(found["ck_q_rise_ps"], found["ck_q_fall_ps"])
    assert 0.5 < found["ck_q_ps"] < 10


@pytest.mark.parametrize("skew, slower", [(0.05, "ck_q_fall_ps"), (-0.05, "ck_q_rise_ps")])
def test_worse_edge_is_taken_in_both_orders(tmp_path, skew, slower):
    core = renamed(tmp_path, LATCH, "latch_core")
    out = run_bench(tmp_path / "run", [BUFFER, core, CASES / "latch_skewed.sp", BIAS], params=f"skew={skew}")
    found = ngspice.figures(out, NAMES)
    assert found["ck_q_rise_ps"] != pytest.approx(found["ck_q_fall_ps"], abs=0.2)
    assert found["ck_q_ps"] == found[slower]
    assert found["ck_q_ps"] == max(found["ck_q_rise_ps"], found["ck_q_fall_ps"])


def test_latch_that_never_holds_reads_negative(tmp_path):
    # Q follows D ahead of the clock edge, and signoff fails a lone max met by a negative figure
    out = run_bench(tmp_path, [BUFFER, CASES / "latch_transparent.sp", BIAS])
    assert ngspice.figures(out, NAMES)["ck_q_ps"] < 0


def test_latch_open_on_the_wrong_clock_level_reads_negative(tmp_path):
    swapped = tmp_path / "swapped.cdl"
    text = LATCH.read_text()
    for old, new in (("QQ5 ED CKF T", "QQ5 ED CKF_N T"), ("QQ6 EH CKF_N T", "QQ6 EH CKF T")):
        assert old in text
        text = text.replace(old, new)
    swapped.write_text(text)
    out = run_bench(tmp_path / "run", [BUFFER, swapped, BIAS])
    assert ngspice.figures(out, NAMES)["ck_q_ps"] < 0


def test_stuck_output_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        out = run_bench(tmp_path, [BUFFER, CASES / "latch_stuck.sp", BIAS])
        ngspice.figures(out, NAMES)
        assert len(swings(out)) == 2


def test_missing_bias_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench(tmp_path, [BUFFER, LATCH])
