from pathlib import Path

import pytest

from benches import primitives
from glowswing import cdl, ngspice

ROOT = Path(__file__).parent.parent
SCHEMATIC = ROOT / "cdl" / "cml_primitives.cdl"
SPICE = cdl.spice_text(SCHEMATIC.read_text())
DESCRIPTION = ROOT / "benches" / "primitives.toml"
GALLERY_SOURCE = ROOT / "glowswing" / "cells" / "gallery.py"


def rppd_ohm(width_um, length_um):
    return 260 * length_um / (width_um + 0.012) + 70 / width_um


def setup_run(tmp_path, monkeypatch, netlist_text=None, description_text=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text if netlist_text is not None else SPICE)
    description = tmp_path / "primitives.toml"
    description.write_text(description_text if description_text is not None else DESCRIPTION.read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return description


def run_bench(tmp_path, monkeypatch, capsys, **texts):
    description = setup_run(tmp_path, monkeypatch, **texts)
    code = primitives.main([str(description)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def measured(out, name, quantity):
    line = next(line for line in out.splitlines() if line.startswith(f"# {name} {quantity} "))
    return float(line.split()[len(quantity.split()) + 2])


def replaced(text, old, new, count=1):
    assert text.count(old) == count
    return text.replace(old, new)


# worst pick

def test_worst_is_independent_of_order():
    small = primitives.Error("L1", "load N1", 151.0, 150.0, "ohm")
    large = primitives.Error("T1", "tail current", 1.9, 2.0, "mA")
    assert primitives.worst([small, large]) is large
    assert primitives.worst([large, small]) is large
    assert large.percent == pytest.approx(5.0)


def test_worst_counts_low_and_high_alike():
    low = primitives.Error("LS", "load N1", 19.0, 20.0, "ohm")
    high = primitives.Error("L2", "load N2", 2120.0, 2000.0, "ohm")
    assert primitives.worst([low, high]) is high
    assert primitives.worst([high, low]) is high


def test_nothing_measured_fails():
    with pytest.raises(ValueError):
        primitives.worst([])


def test_missing_or_garbled_reading_fails():
    with pytest.raises(ValueError):
        primitives.readings("l1_n1_a = 1e-3\n", ["l1_n1_a", "l1_n2_a"])
    with pytest.raises(ValueError):
        primitives.readings("l1_n1_a = nan\n", ["l1_n1_a"])
    with pytest.raises(ValueError, match="does not conduct"):
        primitives.readings("l1_n1_a = 0\n", ["l1_n1_a"])


# description against the gallery

def test_description_is_the_gallery():
    instances, ground, source = primitives.read_description(DESCRIPTION.read_text())
    assert source == "glowswing/cells/gallery.py"
    primitives.check_gallery(instances, ground, primitives.gallery_table(GALLERY_SOURCE.read_text()))
    assert {instance.primitive for instance in instances} == set(primitives.TERMINALS)


def test_gallery_table_is_what_the_generator_imports():
    from glowswing.cells.gallery import INSTANCES

    table = primitives.gallery_table(GALLERY_SOURCE.read_text())
    assert table == [(name, primitive.__name__, parameters) for name, primitive, parameters in INSTANCES]


@pytest.mark.parametrize("edit", [
    ('"re_ohm": 100.0', '"re_ohm": 90.0'),
    ('"strips": 5', '"strips": 4'),
    ('"kind": "rsil", "current_ma": 2.0}),\n    ("L1"', '"kind": "rppd", "current_ma": 2.0}),\n    ("L1"'),
    ('("Q10", primitives.hbt,', '("Q10", primitives.hbt_pair,'),
    ('("F10", primitives', '("F20", primitives'),
    ('    ("Q10", primitives.hbt, {"nx": 10}),\n', ''),
    ('    ("Q10", primitives.hbt, {"nx": 10}),\n', '    ("Q10", primitives.hbt, {"nx": 10}),\n    ("Q5", primitives.hbt, {"nx": 5}),\n'),
])
def test_description_and_gallery_disagreeing_fails(edit):
    instances, ground, _ = primitives.read_description(DESCRIPTION.read_text())
    source = replaced(GALLERY_SOURCE.read_text(), *edit)
    with pytest.raises(ValueError):
        primitives.check_gallery(instances, ground, primitives.gallery_table(source))


def test_bench_refuses_a_gallery_it_does_not_describe(tmp_path, monkeypatch, capsys):
    source = tmp_path / "gallery.py"
    source.write_text(replaced(GALLERY_SOURCE.read_text(), '"pulldown_ohm": 5000.0', '"pulldown_ohm": 4000.0'))
    text = replaced(DESCRIPTION.read_text(), 'gallery = "glowswing/cells/gallery.py"', f'gallery = "{source}"')
    code, _, err = run_bench(tmp_path, monkeypatch, capsys, description_text=text)
    assert code == 1
    assert "F10" in err


@pytest.mark.parametrize("source", [
    "",
    "INSTANCES = make_instances()\n",
    'INSTANCES = (("Q1", primitives.hbt),)\n',
    'INSTANCES = (("Q1", primitives.hbt, {"nx": NX}),)\n',
    'INSTANCES = (("Q1", primitives.hbt, {"nx": 1}),)\nINSTANCES = ()\n',
    "INSTANCES = ((\n",
])
def test_unreadable_gallery_table_fails(source):
    with pytest.raises((ValueError, SyntaxError)):
        primitives.gallery_table(source)


@pytest.mark.parametrize("edit", [
    ('name = "L1"\nprimitive = "load_pair"', 'name = "L1"\nprimitive = "load"'),
    ("r_ohm = 150.0", "r_ohm = -150.0"),
    ("r_ohm = 150.0", 'r_ohm = "150"'),
    ("nx = 1, pulldown_ohm = 1200.0", "pulldown_ohm = 1200.0"),
    ("nx = 10, dummies = 0", "nx = 10.0, dummies = 0"),
    ('kind = "rsil", current_ma = 2.0}\n\n# loads', 'kind = "poly", current_ma = 2.0}\n\n# loads'),
    ("strips = 5,", "strips = 5, length_um = 1.2,"),
    ('N2 = "L1_N2"', 'N3 = "L1_N2"'),
    ('name = "L2"', 'name = "L1"'),
    ('ground = ["VEE"]', 'ground = ["VEE"]\n[[instance'),
    ('ground = ["VEE"]', 'ground = ["VEE"]\ncorner = "tt"'),
])
def test_garbled_description_fails(edit):
    text = replaced(DESCRIPTION.read_text(), *edit)
    with pytest.raises(ValueError):
        primitives.read_description(text)


# description against the netlist

def test_missing_instance_fails(tmp_path, monkeypatch, capsys):
    netlist = replaced(SPICE, "T1_E T10_C T10_B T10_E TS_C", "T1_E TS_C")
    code, _, err = run_bench(tmp_path, monkeypatch, capsys, netlist_text=netlist)
    assert code == 1
    assert "T10" in err


def test_port_in_no_instance_fails(tmp_path, monkeypatch, capsys):
    text = DESCRIPTION.read_text()
    text = text[:text.index('[[instance]]\nname = "F10"')]
    code, _, err = run_bench(tmp_path, monkeypatch, capsys, description_text=text)
    assert code == 1
    assert "F10" in err


def test_missing_gallery_fails(tmp_path, monkeypatch, capsys):
    code, _, _ = run_bench(tmp_path, monkeypatch, capsys, netlist_text="* nothing here\n")
    assert code == 1


def test_missing_description_fails(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch)
    assert primitives.main([str(tmp_path / "absent.toml")]) == 1
    assert primitives.main([]) == 1


# simulated at schematic level

def test_schematic_against_kit_formula(tmp_path, monkeypatch, capsys):
    code, out, _ = run_bench(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert ngspice.figures(out, ["worst_error_pct"])["worst_error_pct"] < 2
    assert len([line for line in out.splitlines() if line.startswith("# ") and " against " in line]) == 22

    # L2 is one strip a side, L1 five in parallel, T1 four in parallel
    assert measured(out, "L2", "load N1") == pytest.approx(rppd_ohm(0.5, 3.665), rel=0.002)
    assert measured(out, "L1", "load N2") == pytest.approx(rppd_ohm(0.5, 1.2) / 5, rel=0.002)
    assert measured(out, "T1", "RE") == pytest.approx(rppd_ohm(0.6, 0.665) / 4, rel=0.002)


def test_wrong_load_is_caught(tmp_path, monkeypatch, capsys):
    netlist = replaced(SPICE, "L2_N1 VEE rppd w=0.5e-6 l=3.665e-6", "L2_N1 VEE rppd w=0.5e-6 l=4.05e-6")
    code, out, _ = run_bench(tmp_path, monkeypatch, capsys, netlist_text=netlist)
    assert code == 0
    expected = (rppd_ohm(0.5, 4.05) / 2000 - 1) * 100
    assert ngspice.figures(out, ["worst_error_pct"])["worst_error_pct"] == pytest.approx(expected, abs=0.2)
    assert "# worst_error_pct set by L2 load N1" in out


def test_wrong_tail_degeneration_is_caught(tmp_path, monkeypatch, capsys):
    # one of the four RE strips of T1 left out, so RE is a third high
    netlist = replaced(SPICE, "XT1R4 T1_E VEE VEE rppd", "* XT1R4 T1_E VEE VEE rppd")
    code, out, _ = run_bench(tmp_path, monkeypatch, capsys, netlist_text=netlist)
    assert code == 0
    assert measured(out, "T1", "RE") == pytest.approx(rppd_ohm(0.6, 0.665) / 3, rel=0.002)
    assert "# worst_error_pct set by T1 RE" in out
    tail = next(line for line in out.splitlines() if line.startswith("# T1 tail current "))
    assert tail.split(",")[-1].strip().startswith("-")


def test_wrong_emitter_count_is_caught(tmp_path, monkeypatch, capsys):
    netlist = replaced(SPICE, "XQ10 Q10_C Q10_B Q10_E VEE npn13G2 Nx=10", "XQ10 Q10_C Q10_B Q10_E VEE npn13G2 Nx=5")
    code, out, _ = run_bench(tmp_path, monkeypatch, capsys, netlist_text=netlist)
    assert code == 0
    assert ngspice.figures(out, ["worst_error_pct"])["worst_error_pct"] > 30
    assert "# worst_error_pct set by Q10 collector current" in out


def test_open_instance_fails(tmp_path, monkeypatch, capsys):
    # the follower and its pull-down drawn off the E port
    netlist = replaced(SPICE, "F1_B F1_E VEE npn13G2", "F1_B open VEE npn13G2")
    netlist = replaced(netlist, "XF1R F1_E VEE VEE", "XF1R open VEE VEE")
    code, _, err = run_bench(tmp_path, monkeypatch, capsys, netlist_text=netlist)
    assert code == 1
    assert "does not conduct" in err


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    netlist = replaced(SPICE, "XQ10 Q10_C Q10_B Q10_E VEE npn13G2", "XQ10 Q10_C Q10_B Q10_E VEE no_such_model")
    code, _, _ = run_bench(tmp_path, monkeypatch, capsys, netlist_text=netlist)
    assert code == 1
