from pathlib import Path

import pytest

from benches import primitives
from glowswing import ngspice

CASES = Path(__file__).parent / "cases"
GALLERY = CASES / "cml_primitives_mock.cdl"
DESCRIPTION = CASES / "primitives_gallery.toml"

# one 0.5 um x 1.2 um rppd strip by the kit's formula; a 150 ohm load is five of them
STRIP_OHM = 260 * 1.2 / (0.5 + 0.012) + 70 / 0.5


def setup_run(tmp_path, monkeypatch, gallery_text=None, description_text=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(gallery_text if gallery_text is not None else GALLERY.read_text())
    description = tmp_path / "gallery.toml"
    description.write_text(description_text if description_text is not None else DESCRIPTION.read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return description


def comment(out, name, quantity):
    return next(line for line in out.splitlines() if line.startswith(f"# {name} {quantity} "))


# worst pick

def test_worst_is_independent_of_order():
    small = primitives.Error("load_150", "load N1", 151.0, 150.0, "ohm")
    large = primitives.Error("tail_nx1", "tail current", 1.9, 2.0, "mA")
    assert primitives.worst([small, large]) is large
    assert primitives.worst([large, small]) is large
    assert large.percent == pytest.approx(5.0)


def test_nothing_measured_fails():
    with pytest.raises(ValueError):
        primitives.worst([])


# description and ports

def test_missing_instance_fails(tmp_path, monkeypatch, capsys):
    gallery = GALLERY.read_text().replace(" TAIL_NX4_C TAIL_NX4_B TAIL_NX4_E", "")
    description = setup_run(tmp_path, monkeypatch, gallery_text=gallery)
    assert primitives.main([str(description)]) == 1
    assert "TAIL_NX4" in capsys.readouterr().err


def test_port_in_no_instance_fails(tmp_path, monkeypatch, capsys):
    text = DESCRIPTION.read_text()
    start = text.index("[[instance]]\nname = \"pair_nx10\"")
    description = setup_run(tmp_path, monkeypatch, description_text=text[:start])
    assert primitives.main([str(description)]) == 1
    assert "PAIR_NX10_C1" in capsys.readouterr().err


def test_missing_gallery_fails(tmp_path, monkeypatch):
    description = setup_run(tmp_path, monkeypatch, gallery_text="* nothing here\n")
    assert primitives.main([str(description)]) == 1


def test_missing_description_fails(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch)
    assert primitives.main([str(tmp_path / "absent.toml")]) == 1
    assert primitives.main([]) == 1


@pytest.mark.parametrize("edit", [
    ("kind = \"load_pair\"", "kind = \"load\""),
    ("r_ohm = 150", "r_ohm = -150"),
    ("r_ohm = 150", "r_ohm = \"150\""),
    ("nx = 1\npulldown_ohm = 1200", "nx = 1"),
    ("N2 = \"LOAD_150_N2\"", "N3 = \"LOAD_150_N2\""),
    ("name = \"load_2k\"", "name = \"load_150\""),
    ("ground = [\"VEE\"]", "ground = [\"VEE\"]\n[[instance"),
])
def test_garbled_description_fails(edit):
    text = DESCRIPTION.read_text()
    assert edit[0] in text
    with pytest.raises(ValueError):
        primitives.read_description(text.replace(edit[0], edit[1], 1))


# simulated

def test_mock_gallery_against_kit_formula(tmp_path, monkeypatch, capsys):
    description = setup_run(tmp_path, monkeypatch)
    assert primitives.main([str(description)]) == 0
    out = capsys.readouterr().out
    assert ngspice.figures(out, ["worst_error_pct"])["worst_error_pct"] < 0.5
    assert len([line for line in out.splitlines() if line.startswith("# ")]) == 15

    # the load as simulated is five kit strips in parallel
    measured = float(comment(out, "load_150", "load N1").split()[4])
    assert measured == pytest.approx(STRIP_OHM / 5, rel=0.005)


def test_wrong_load_is_caught(tmp_path, monkeypatch, capsys):
    # every N1 strip of the 150 ohm load 1.35 um long, about 10 % high
    gallery = GALLERY.read_text().replace("LOAD_150_N1 VEE rppd w=0.5e-6 l=1.2e-6", "LOAD_150_N1 VEE rppd w=0.5e-6 l=1.35e-6")
    description = setup_run(tmp_path, monkeypatch, gallery_text=gallery)
    assert primitives.main([str(description)]) == 0
    out = capsys.readouterr().out
    assert ngspice.figures(out, ["worst_error_pct"])["worst_error_pct"] == pytest.approx(10.2, abs=0.5)
    assert "# worst_error_pct set by load_150 load N1" in out


def test_wrong_tail_degeneration_is_caught(tmp_path, monkeypatch, capsys):
    text = DESCRIPTION.read_text().replace("re_ohm = 100", "re_ohm = 90")
    description = setup_run(tmp_path, monkeypatch, description_text=text)
    assert primitives.main([str(description)]) == 0
    out = capsys.readouterr().out
    assert "+10.9" in comment(out, "tail_nx1", "RE")
    assert "-" in comment(out, "tail_nx1", "tail current").split(",")[-1]


def test_open_instance_fails(tmp_path, monkeypatch, capsys):
    # the follower and its pull-down drawn off the E port
    gallery = GALLERY.read_text().replace("FOLLOWER_NX1_B FOLLOWER_NX1_E VEE", "FOLLOWER_NX1_B open VEE")
    gallery = gallery.replace("FOLLOWER_NX1_E VEE VEE", "open VEE VEE")
    assert gallery.count(" open VEE") == 2
    description = setup_run(tmp_path, monkeypatch, gallery_text=gallery)
    assert primitives.main([str(description)]) == 1
    assert "does not conduct" in capsys.readouterr().err


def test_failed_simulation_fails(tmp_path, monkeypatch):
    gallery = GALLERY.read_text().replace("npn13G2 Nx=10", "no_such_model Nx=10")
    description = setup_run(tmp_path, monkeypatch, gallery_text=gallery)
    assert primitives.main([str(description)]) == 1
