from pathlib import Path

import pytest

from benches import stress
from glowswing import ngspice

CASES = Path(__file__).parent / "cases"
BUFFER = Path(__file__).parent.parent / "cdl" / "cml_buf_1.cdl"

# VBE of npn13G2 at 2 mA, 25 C, from the device table in glowswing.tech, which takes
# about 40 s to import because it loads ihp.tech
VBE_V = 0.908


def setup_run(tmp_path, monkeypatch, sources, vdd=3.0, temp=25):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(ngspice.model_lines()) + f"\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(Path(source).read_text() for source in sources))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return header, netlist


def figures(text):
    return ngspice.figures(text, ["vce_max_v", "vbc_max_v"])


# worst pick

def test_worst_is_independent_of_order():
    low = stress.Reading(1.21, "cml_buf_1", "xdut.xq1", "A low")
    high = stress.Reading(1.34, "cml_buf_1", "xdut.xq4", "A high")
    assert stress.worst([low, high]) == high
    assert stress.worst([high, low]) == high


def test_two_hbts_with_unequal_vce_in_both_orders():
    first = stress.Hbt("xdut.xq1", "c1", "b1", "e")
    second = stress.Hbt("xdut.xq2", "c2", "b2", "e")
    levels = [{"c1": 2.1, "b1": 1.9, "c2": 2.4, "b2": 2.0, "e": 1.0}]
    for order in ([first, second], [second, first]):
        vce, vbc = stress.junction_readings("cell", order, levels, ["static"])
        assert stress.worst(vce).value == pytest.approx(1.4)
        assert stress.worst(vce).device == "xdut.xq2"
        assert stress.worst(vbc).value == pytest.approx(-0.2)
        assert stress.worst(vbc).device == "xdut.xq1"


def test_no_readings_fail():
    with pytest.raises(ValueError):
        stress.worst([])


# netlist reading

def test_no_hbt_fails(tmp_path, monkeypatch, capsys):
    setup_run(tmp_path, monkeypatch, [CASES / "stress_no_hbt.sp", CASES / "ideal_bias.sp"])
    assert stress.main(["cml_buf_1"]) == 1
    assert "no npn13g2" in capsys.readouterr().err


def test_missing_cell_fails(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch, [BUFFER, CASES / "ideal_bias.sp"])
    assert stress.main(["cml_latch_1"]) == 1


def test_no_cells_named_fails(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch, [BUFFER, CASES / "ideal_bias.sp"])
    assert stress.main([]) == 1


def test_missing_environment_fails(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch, [BUFFER, CASES / "ideal_bias.sp"])
    monkeypatch.delenv("SIGNOFF_VDD")
    assert stress.main(["cml_buf_1"]) == 1


def test_missing_bias_cell_fails(tmp_path, monkeypatch, capsys):
    setup_run(tmp_path, monkeypatch, [BUFFER])
    assert stress.main(["cml_buf_1"]) == 1
    assert "cml_bias_1" in capsys.readouterr().err


def test_lone_input_fails():
    subckts = stress.parse_netlist((CASES / "stress_lone_input.sp").read_text())
    _, roles = stress.flatten(subckts, "cml_half_1")
    with pytest.raises(ValueError, match="partner"):
        stress.input_pairs(subckts["cml_half_1"], roles)


def test_unterminated_subckt_fails():
    with pytest.raises(ValueError):
        stress.parse_netlist(".subckt cml_buf_1 A A_N Y Y_N VB VCC VEE\nXQ1 Y_N A EP VEE npn13G2 Nx=1\n")


def test_instance_without_model_fails():
    with pytest.raises(ValueError):
        stress.parse_netlist(".subckt cell A\nXQ1\n.ends\n")


def test_inputs_and_nodes_of_a_hierarchical_cell():
    subckts = stress.parse_netlist((CASES / "stress_two_stage.sp").read_text())
    hbts, roles = stress.flatten(subckts, "cml_pair_1")
    assert len(hbts) == 6
    assert stress.input_pairs(subckts["cml_pair_1"], roles) == ["d", "ck"]
    tail = next(hbt for hbt in hbts if hbt.path == "xdut.xa.x2")
    assert (tail.c, tail.b, tail.e) == ("xdut.xa.a_n7_n90#", "vb", "xdut.xa.te")
    assert stress.is_input("vb", roles)
    assert not stress.is_input("y", roles)


# input states

@pytest.mark.parametrize("pairs", [["a"], ["d", "ck"]])
def test_walk_makes_every_transition(pairs):
    walk = stress.state_walk(pairs)
    count = 2 ** len(pairs)
    transitions = set(zip(walk, walk[1:]))
    assert len(transitions) == count * count
    assert walk[0] == walk[-1]


def test_cell_without_inputs_has_one_state():
    assert stress.state_walk([]) == [()]


# simulator output

def test_garbled_table_fails():
    probes = ["xdut.tc", "xdut.te"]
    times = [2e-9]
    good = "time v(xdut.tc) v(xdut.te)\n0 1.0 0.2\n2e-9 1.1 0.2\n"
    assert stress.read_levels(good, probes, times) == [{"xdut.tc": 1.1, "xdut.te": 0.2}]
    for text in (
        "",
        "time v(xdut.tc)\n2e-9 1.1\n",
        "time v(xdut.tc) v(xdut.te)\n2e-9 1.1 nan?\n",
        "time v(xdut.tc) v(xdut.te)\n2e-9 1.1\n",
        "v(xdut.tc) v(xdut.te)\n1.1 0.2\n",
        "time v(xdut.tc) v(xdut.te)\n0 1.0 0.2\n",
    ):
        with pytest.raises(ValueError):
            stress.read_levels(text, probes, times)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_bias.sp"
    broken.write_text(".subckt cml_bias_1 VB VCC VEE\nXB VB VCC VEE no_such_model\n.ends\n")
    setup_run(tmp_path, monkeypatch, [BUFFER, broken])
    assert stress.main(["cml_buf_1"]) == 1


# simulated against hand calculation

def test_buffer_tail_vce_against_hand_calculation(tmp_path, monkeypatch, capsys):
    setup_run(tmp_path, monkeypatch, [BUFFER, CASES / "ideal_bias.sp"])
    subckts = stress.parse_netlist((tmp_path / "cells.spice").read_text())
    vce, vbc = stress.stress_cell(subckts, "cml_buf_1", tmp_path / "header.spice",
                                  tmp_path / "cells.spice", 3.0, tmp_path / "run")

    # The tail collector sits two VBE below VCC (on-side pair device and level shift), its emitter at I RE.
    hand = 3.0 - 2 * VBE_V - 0.2
    tail = [reading.value for reading in vce if reading.device == "xdut.xq4"]
    assert len(tail) == len(stress.state_walk(["a"]))
    assert max(tail) == pytest.approx(hand, abs=0.05)
    assert stress.worst(vbc).value == pytest.approx(0.3, abs=0.05)


def test_main_prints_both_figures_and_their_devices(tmp_path, monkeypatch, capsys):
    setup_run(tmp_path, monkeypatch, [CASES / "stress_two_stage.sp", BUFFER, CASES / "ideal_bias.sp"])
    assert stress.main(["cml_buf_1", "cml_pair_1"]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert set(found) == {"vce_max_v", "vbc_max_v"}

    # The two-stage cell has no level shift, so its tails sit one VBE below VCC and set the maximum.
    assert found["vce_max_v"] == pytest.approx(3.0 - VBE_V - 0.2, abs=0.05)
    assert "# vce_max_v set by cml_pair_1 xdut.x" in out
    assert 0.0 < found["vbc_max_v"] < 0.4


def test_parameters_with_spaces_are_not_nodes():
    text = ".subckt cell A A_N VCC VEE params: k=1\nXQ1 VCC A VEE VEE npn13G2 Nx = 2\n+ le = 0.9u\n.ends\n"
    subckts = stress.parse_netlist(text)
    assert subckts["cell"].ports == ["a", "a_n", "vcc", "vee"]
    assert subckts["cell"].elements[0].nodes == ["vcc", "a", "vee", "vee"]
    assert subckts["cell"].elements[0].model == "npn13g2"
