from pathlib import Path

import pytest

from benches import stress
from glowswing import cdl, ngspice

CASES = Path(__file__).parent / "cases"
CDL = Path(__file__).parent.parent / "cdl"
BUFFER = CDL / "cml_buf_1.cdl"
LATCH = CDL / "cml_latch_1.cdl"
FLIP_FLOP = CDL / "cml_dff_1.cdl"

# VBE of npn13G2 at 2 mA, 25 C, from the device table in glowswing.tech, which takes
# about 40 s to import because it loads ihp.tech
VBE_V = 0.908

# latch load and tail degeneration, rppd strips in parallel by the kit's formula
LATCH_LOAD_OHM = (260 * 1.185 / (0.8 + 0.012) + 70 / 0.8) / 3
LATCH_RE_OHM = (260 * 0.565 / (0.5 + 0.012) + 70 / 0.5) / 5
IDEAL_VB_V = 1.108


def setup_run(tmp_path, monkeypatch, sources, vdd=3.0, temp=25):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(ngspice.model_lines()) + f"\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cdl.spice_text(Path(source).read_text()) for source in sources))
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


# latches and static states

def traced(text, cell):
    subckts = stress.parse_netlist(cdl.spice_text(text))
    hbts, roles = stress.flatten(subckts, cell)
    return hbts, stress.input_pairs(subckts[cell], roles)


def test_latch_is_traced_to_its_data_and_clock():
    hbts, pairs = traced(LATCH.read_text(), "cml_latch_1")
    assert pairs == ["d", "ck"]
    assert stress.find_latches(hbts) == [stress.Latch("q", "q_n", "d", "d_n", "xdut.ckf", "xdut.ckf_n")]


def test_flip_flop_latches_are_traced_to_their_data_and_clock():
    hbts, _ = traced(FLIP_FLOP.read_text(), "cml_dff_1")
    assert stress.find_latches(hbts) == [
        stress.Latch("xdut.mq", "xdut.mq_n", "d", "d_n", "xdut.ckf_n", "xdut.ckf"),
        stress.Latch("q", "q_n", "xdut.mq", "xdut.mq_n", "xdut.ckf", "xdut.ckf_n"),
    ]


def test_latch_states_hold_either_value_only_while_clock_is_low():
    hbts, pairs = traced(LATCH.read_text(), "cml_latch_1")
    labels = [state.label for state in stress.static_states(pairs, stress.find_latches(hbts), hbts)]
    assert labels == [
        "D low, CK low, Q held low",
        "D low, CK low, Q held high",
        "D low, CK high, Q low",
        "D high, CK low, Q held low",
        "D high, CK low, Q held high",
        "D high, CK high, Q high",
    ]


def test_flip_flop_states_cover_each_latch_holding_either_value():
    hbts, pairs = traced(FLIP_FLOP.read_text(), "cml_dff_1")
    labels = [state.label for state in stress.static_states(pairs, stress.find_latches(hbts), hbts)]
    assert labels == [
        "D low, CK low, MQ low, Q held low",
        "D low, CK low, MQ low, Q held high",
        "D low, CK high, MQ held low, Q low",
        "D low, CK high, MQ held high, Q high",
        "D high, CK low, MQ high, Q held low",
        "D high, CK low, MQ high, Q held high",
        "D high, CK high, MQ held low, Q low",
        "D high, CK high, MQ held high, Q high",
    ]


def test_buffer_and_bias_states():
    hbts, pairs = traced(BUFFER.read_text(), "cml_buf_1")
    assert stress.find_latches(hbts) == []
    assert [state.label for state in stress.static_states(pairs, [], hbts)] == ["A low", "A high"]
    bias = (CDL / "cml_bias_1.cdl").read_text()
    hbts, pairs = traced(bias, "cml_bias_1")
    assert [state.label for state in stress.static_states(pairs, stress.find_latches(hbts), hbts)] == ["static"]


@pytest.mark.parametrize("old, new, message", [
    ("XQ6 EH CKF_N T", "XQ6 EH CKF T", "one level"),
    ("XQ1 Q_N D ED", "XQ1 Q_N D EX", "data pair"),
    ("XQ4 Q Q_N EH", "XQ4 Q Q_N EH4", "common emitter"),
    ("XQ6 EH CKF_N T", "XQ6 EH CKF_N T6", "clock pair"),
    ("XF1 VCC CK CKF", "XF1 VCC VB CKF", "CK_N has no differential partner"),
    ("XF1 VCC CK CKF", "XF1 VEE CK CKF", "does not trace"),
])
def test_garbled_latch_fails(old, new, message):
    text = cdl.spice_text(LATCH.read_text())
    assert old in text
    with pytest.raises(ValueError, match=message):
        hbts, pairs = traced(text.replace(old, new), "cml_latch_1")
        stress.static_states(pairs, stress.find_latches(hbts), hbts)


# stored state at the end of a run

LATCH_Q = stress.Latch("q", "q_n", "d", "d_n", "xdut.ckf", "xdut.ckf_n")


def held(bit):
    return stress.State((0, 0), (bit,), f"D low, CK low, Q held {'high' if bit else 'low'}")


@pytest.mark.parametrize("bit, difference, keeps", [
    (1, 0.151, True), (1, 0.149, False), (1, -0.35, False), (1, 0.0, False),
    (0, -0.151, True), (0, -0.149, False), (0, 0.35, False), (0, 0.0, False),
])
def test_state_is_kept_only_past_the_margin(bit, difference, keeps):
    levels = [{"q": 3.0 + difference / 2, "q_n": 3.0 - difference / 2}]
    if keeps:
        stress.check_states("cml_latch_1", [LATCH_Q], ["q"], [held(bit)], levels)
    else:
        with pytest.raises(ValueError, match="lost its state at Q"):
            stress.check_states("cml_latch_1", [LATCH_Q], ["q"], [held(bit)], levels)


def test_unresolved_output_fails():
    state = stress.State((1,), (), "A high")
    stress.check_states("cml_buf_1", [], ["y"], [state], [{"y": 2.70, "y_n": 2.851}])
    with pytest.raises(ValueError, match="unresolved"):
        stress.check_states("cml_buf_1", [], ["y"], [state], [{"y": 2.70, "y_n": 2.849}])


def test_worst_state_in_both_orders():
    hbt = stress.Hbt("xdut.xq7", "xdut.t", "vb", "xdut.te")
    cool = {"xdut.t": 1.10, "vb": 1.1, "xdut.te": 0.2}
    hot = {"xdut.t": 1.25, "vb": 1.1, "xdut.te": 0.2}
    for samples, labels in (([cool, hot], ["CK low", "CK high"]), ([hot, cool], ["CK high", "CK low"])):
        vce, _ = stress.junction_readings("cml_latch_1", [hbt], samples, labels)
        assert stress.worst(vce).state == "CK high"
        assert stress.worst(vce).value == pytest.approx(1.05)


# simulator output

def test_garbled_table_fails():
    probes = ["xdut.tc", "xdut.te"]
    good = "time v(xdut.tc) v(xdut.te)\n0 1.0 0.2\n3e-10 1.1 0.2\n"
    assert stress.read_final(good, probes, 3e-10) == {"xdut.tc": 1.1, "xdut.te": 0.2}
    assert stress.read_final(good.replace("3e-10", "2.991e-10"), probes, 3e-10)["xdut.tc"] == 1.1
    for text in (
        "",
        "time v(xdut.tc)\n3e-10 1.1\n",
        "time v(xdut.tc) v(xdut.te)\n3e-10 1.1 nan?\n",
        "time v(xdut.tc) v(xdut.te)\n3e-10 1.1 nan\n",
        "time v(xdut.tc) v(xdut.te)\n3e-10 1.1\n",
        "time v(xdut.tc) v(xdut.te)\n0 1.0 0.2 7\n3e-10 1.1 0.2\n",
        "v(xdut.tc) v(xdut.te)\n1.1 0.2\n",
        "time v(xdut.tc) v(xdut.te)\n",
        "time v(xdut.tc) v(xdut.te)\n0 1.0 0.2\n1.5e-10 1.1 0.2\n",
        "time v(xdut.tc) v(xdut.te)\n0 1.0 0.2\n2.989e-10 1.1 0.2\n",
    ):
        with pytest.raises(ValueError):
            stress.read_final(text, probes, 3e-10)


def fake_run(table):
    """An ngspice stand-in that writes the given table, or none."""
    def run(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if table is not None:
            (folder / stress.DATA_FILE).write_text(table)
        return ""
    return run


@pytest.mark.parametrize("table", [None, "", "time v(y) v(y_n)\n3e-10 3.0 2.7\n"])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, capsys, table):
    setup_run(tmp_path, monkeypatch, [BUFFER, CASES / "ideal_bias.sp"])
    monkeypatch.setattr(stress.ngspice, "run", fake_run(table))
    assert stress.main(["cml_buf_1"]) == 1
    assert "stress:" in capsys.readouterr().err


def test_stale_output_is_not_read(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch, [BUFFER, CASES / "ideal_bias.sp"])
    assert stress.main(["cml_buf_1"]) == 0
    monkeypatch.setattr(stress.ngspice, "run", fake_run(None))
    assert stress.main(["cml_buf_1"]) == 1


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
    assert len(tail) == 2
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


# latch and flip-flop on the kit models

def test_lost_state_fails(tmp_path, monkeypatch, capsys):
    setup_run(tmp_path, monkeypatch, [CASES / "stress_latch_weak_hold.sp", CASES / "ideal_bias.sp"])
    assert stress.main(["cml_latch_1"]) == 1
    error = capsys.readouterr().err
    assert "cml_latch_1 lost its state at Q" in error
    assert "held" in error


def latch_readings(tmp_path, monkeypatch):
    setup_run(tmp_path, monkeypatch, [LATCH, CASES / "ideal_bias.sp"])
    subckts = stress.parse_netlist((tmp_path / "cells.spice").read_text())
    return stress.stress_cell(subckts, "cml_latch_1", tmp_path / "header.spice",
                              tmp_path / "cells.spice", 3.0, tmp_path / "run")


def test_every_latch_hbt_is_read_in_every_state(tmp_path, monkeypatch):
    vce, vbc = latch_readings(tmp_path, monkeypatch)
    devices = {f"xdut.x{name}" for name in ("f1", "f2", "q1", "q2", "q3", "q4", "q5", "q6", "q7")}
    assert {reading.device for reading in vce} == devices
    assert len(vce) == len(vbc) == 6 * len(devices)

    # The tail collector sits a follower VBE and a clock-pair VBE below VCC.
    tail = max(reading.value for reading in vce if reading.device == "xdut.xq7")
    assert tail == pytest.approx(3.0 - 2 * VBE_V - (IDEAL_VB_V - VBE_V), abs=0.05)


def swing_by_hand(vbe_v):
    """Either data device sees the full swing across its base and collector, one in each direction of D."""
    return (IDEAL_VB_V - vbe_v) / LATCH_RE_OHM * LATCH_LOAD_OHM


@pytest.mark.xfail(strict=True, reason="the table's VBE is taken with the collector 1.0 V above the base, 19 mV "
                                       "below the tail's own at VCE = 1.0 V, so the hand swing is 38 mV high")
def test_latch_vbc_against_swing_with_table_vbe(tmp_path, monkeypatch):
    _, vbc = latch_readings(tmp_path, monkeypatch)
    assert stress.worst(vbc).value == pytest.approx(swing_by_hand(VBE_V), abs=0.03)


def test_latch_vbc_against_swing(tmp_path, monkeypatch):
    # the tail runs at VCE = 1.0 V, where VBE is 8 to 16 mV above the table's
    _, vbc = latch_readings(tmp_path, monkeypatch)
    assert stress.worst(vbc).value == pytest.approx(swing_by_hand(VBE_V + 0.012), abs=0.03)


def test_latch_and_flip_flop_print_both_figures(tmp_path, monkeypatch, capsys):
    setup_run(tmp_path, monkeypatch, [BUFFER, LATCH, FLIP_FLOP, CASES / "ideal_bias.sp"])
    assert stress.main(["cml_buf_1", "cml_latch_1", "cml_dff_1"]) == 0
    out = capsys.readouterr().out
    assert set(figures(out)) == {"vce_max_v", "vbc_max_v"}
    assert "# cml_dff_1 vce" in out
    assert len(list((tmp_path / "cml_dff_1").glob("state*/levels.txt"))) == 8
