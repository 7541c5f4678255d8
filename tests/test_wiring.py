from pathlib import Path

import pytest

from glowswing import wiring
from glowswing.wiring import WiringError

CASE = Path(__file__).parent / "cases" / "wiring_dff.spice"


def write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "cml_dff_1.spice"
    path.write_text(text)
    return path


def test_node_splits_supplies_from_signal_nets():
    found = wiring.node(CASE.read_text(), "mq")
    assert found.to_supply_f == pytest.approx(2.0e-15)
    assert found.to_signal_f == {"mq_n": pytest.approx(1.0e-15)}
    assert found.total_f == pytest.approx(3.0e-15)


def test_continuation_units_and_case():
    text = CASE.read_text()
    assert wiring.node(text, "q").total_f == pytest.approx(3.5e-15)
    assert wiring.node(text, "mq_n").total_f == pytest.approx(2.5e-15)
    assert wiring.node(text, "Q_N").to_supply_f == pytest.approx(2.5e-15)


def test_report_against_the_sketch():
    lines = wiring.report("cml_dff_1", CASE)
    assert "mq_ff = 3.00" in lines
    assert "ckf_ff = 2.25" in lines
    assert "over_sketch_ff = -0.15" in lines
    assert "# largest excess on ckf" in lines


@pytest.mark.parametrize("first, second, worst", [("3.0", "1.0", "mq"), ("1.0", "3.0", "mq_n")])
def test_largest_excess_in_both_orders(tmp_path, first, second, worst):
    text = CASE.read_text().replace("Cw0 mq VEE 2.0e-15", f"Cw0 mq VEE {first}e-14")
    text = text.replace("Cw2 mq_n VEE 1500a", f"Cw2 mq_n VEE {second}e-14")
    lines = wiring.report("cml_dff_1", write(tmp_path, text))
    assert f"# largest excess on {worst}" in lines


def test_excess_just_past_the_sketch(tmp_path):
    text = CASE.read_text().replace("Cw0 mq VEE 2.0e-15", "Cw0 mq VEE 3.41e-15")
    text = text.replace("Cw6 ckf VEE 2.0e-15", "Cw6 ckf VEE 1e-15").replace("Cw7 ckf_n VB 1.0e-15", "Cw7 ckf_n VB 1e-16")
    lines = wiring.report("cml_dff_1", write(tmp_path, text))
    assert "over_sketch_ff = 0.01" in lines


@pytest.mark.parametrize("line, message", [
    ("Cw0 mq VEE 2.0x", "unknown unit"),
    ("Cw0 mq VEE lots", "no number"),
    ("Cw0 mq VEE -1f", "negative"),
    ("Cw0 mq VEE", "short"),
])
def test_garbled_capacitor_fails(tmp_path, line, message):
    text = CASE.read_text().replace("Cw0 mq VEE 2.0e-15", line)
    with pytest.raises(WiringError, match=message):
        wiring.report("cml_dff_1", write(tmp_path, text))


def test_node_with_no_capacitor_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if "ckf_n" not in line)
    with pytest.raises(WiringError, match="no capacitor touches node ckf_n"):
        wiring.report("cml_dff_1", write(tmp_path, text))


def test_missing_netlist_and_unknown_cell_fail(tmp_path):
    with pytest.raises(WiringError, match="is missing"):
        wiring.report("cml_dff_1", tmp_path / "none.spice")
    with pytest.raises(WiringError, match="no figures for cml_buf_1"):
        wiring.report("cml_buf_1", CASE)
    assert wiring.main(["--extracted", str(tmp_path), "cml_dff_1"]) == 1
