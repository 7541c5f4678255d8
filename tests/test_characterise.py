import math
from pathlib import Path

import numpy as np
import pytest

from characterise import decks, flow, gallery, liberty
from characterise.__main__ import gallery_ports, main
from characterise.corners import pick, read_corners
from characterise.decks import Setup
from characterise.flow import Job, run_all, run_job
from characterise.lef import read_area, read_pins
from characterise.netlist import NetlistError, check_subckt, joined_lines
from characterise.waves import MeasureError, Waves, crossing, levels, measure_edge, read_waves
from glowswing import cdl, tech
from glowswing.ngspice import figures, run
from glowswing.verilog import parse, read_table

ROOT = Path(__file__).parents[1]
SCHEMATIC = ROOT / "cdl" / "cml_buf_1.cdl"
BIAS_SCHEMATIC = ROOT / "cdl" / "cml_bias_1.cdl"
GALLERY_SCHEMATIC = ROOT / "cdl" / "cml_primitives.cdl"
COMMITTED = {corner: ROOT / "lib" / f"glowswing_cml_{corner}.lib" for corner in ("typ_3p00V_25C", "slow_2p85V_125C")}
IDEAL_VB = 1.11


def typical() -> decks.Corner:
    return pick(["typ_3p00V_25C"], ROOT / "signoff" / "cml.limits.toml")[0]


def slow() -> decks.Corner:
    return pick(["slow_2p85V_125C"], ROOT / "signoff" / "cml.limits.toml")[0]


@pytest.fixture(scope="module")
def spice(tmp_path_factory) -> dict[str, Path]:
    """The schematics as ngspice reads them, by cell."""
    folder = tmp_path_factory.mktemp("schematics")
    paths = {}
    for source in (SCHEMATIC, BIAS_SCHEMATIC, GALLERY_SCHEMATIC):
        paths[source.stem] = folder / f"{source.stem}.spice"
        paths[source.stem].write_text(cdl.spice_text(source.read_text()))
    return paths


def schematic_setup(spice: dict[str, Path]) -> Setup:
    return Setup(typical(), check_subckt(spice[decks.CELL], decks.CELL, decks.PORTS), ideal_vb=IDEAL_VB)


# corners

def test_corners_from_limits():
    corners = read_corners(ROOT / "signoff" / "cml.limits.toml")
    slow = corners["slow_2p85V_125C"]
    assert (slow.process, slow.vdd, slow.temp, slow.hbt, slow.res, slow.cap) == ("ss", 2.85, 125, "wcs", "wcs", "wcs")
    assert (typical().vdd, typical().hbt) == (3.0, "typ")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="typ_9p99V_25C"):
        pick(["typ_9p99V_25C"], ROOT / "signoff" / "cml.limits.toml")


def test_corner_without_voltage_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(ValueError, match="vdd"):
        read_corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_corners(tmp_path / "none.toml")


# netlists

def test_schematic_is_accepted_as_ngspice_reads_it(spice):
    assert check_subckt(spice[decks.CELL], decks.CELL, decks.PORTS) == spice[decks.CELL].resolve()


def test_schematic_in_the_kit_form_fails():
    with pytest.raises(NetlistError, match="LVS form"):
        check_subckt(SCHEMATIC, decks.CELL, decks.PORTS)


def test_kit_resistor_among_model_calls_fails(tmp_path):
    path = tmp_path / "cml_buf_1.spice"
    strip = "XRE1 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0"
    text = cdl.spice_text(SCHEMATIC.read_text())
    assert strip in text
    path.write_text(text.replace(strip, "RRE1 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1"))
    with pytest.raises(NetlistError, match="LVS form"):
        check_subckt(path, decks.CELL, decks.PORTS)
    path.write_text(text.replace(strip, strip + "\nC0 TE VEE 0.5f $ **FLOATING"))
    assert check_subckt(path, decks.CELL, decks.PORTS) == path.resolve()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        check_subckt(tmp_path / "cml_buf_1.spice", decks.CELL, decks.PORTS)


@pytest.mark.parametrize("old, new, complaint", [
    (".subckt cml_buf_1", ".subckt cml_buf_2", "0 subcircuits"),
    ("A A_N Y Y_N VB", "A_N A Y Y_N VB", "ports"),
    (".ends cml_buf_1", "", "no .ends"),
    ("XQ1 Y_N A EP VEE", "\x00\x07 Y_N A EP VEE", "unreadable"),
])
def test_garbled_netlist_fails(tmp_path, old, new, complaint):
    text = cdl.spice_text(SCHEMATIC.read_text())
    assert old in text
    path = tmp_path / "cml_buf_1.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(NetlistError, match=complaint):
        check_subckt(path, decks.CELL, decks.PORTS)


def test_empty_subcircuit_fails(tmp_path):
    path = tmp_path / "cml_buf_1.spice"
    path.write_text(".subckt cml_buf_1 A A_N Y Y_N VB VCC VEE\n.ends cml_buf_1\n")
    with pytest.raises(NetlistError, match="no device"):
        check_subckt(path, decks.CELL, decks.PORTS)


def test_cli_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        main(["--netlist", str(tmp_path / "none.spice"), "--ideal-vb", "1.1", "--out", str(tmp_path),
              "--limits", str(ROOT / "signoff" / "cml.limits.toml"), "typ_3p00V_25C"])


def test_setup_needs_one_bias():
    with pytest.raises(ValueError):
        Setup(typical(), SCHEMATIC)
    with pytest.raises(ValueError):
        Setup(typical(), SCHEMATIC, SCHEMATIC, IDEAL_VB)


# LEF areas

def test_area_from_lef(tmp_path):
    (tmp_path / "cml_fill_2.lef").write_text("MACRO cml_fill_2\n  SIZE 0.96 BY 22.68 ;\nEND cml_fill_2\n")
    assert read_area(tmp_path, "cml_fill_2") == pytest.approx(21.7728)


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "cml_fill_2.lef").write_text("MACRO cml_fill_2\n  CLASS CORE ;\nEND cml_fill_2\n")
    with pytest.raises(ValueError, match="SIZE"):
        read_area(tmp_path, "cml_fill_2")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_area(tmp_path, "cml_fill_2")


GALLERY_LEF = """MACRO cml_primitives
  SIZE 10 BY 10 ;
  PIN Q1_B
    DIRECTION INOUT ;
    USE SIGNAL ;
  END Q1_B
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
  END VEE
END cml_primitives
"""


def test_pins_from_lef(tmp_path):
    (tmp_path / "cml_primitives.lef").write_text(GALLERY_LEF)
    assert [(pin.name, pin.direction, pin.use) for pin in read_pins(tmp_path, "cml_primitives")] == [
        ("Q1_B", "inout", "signal"), ("VEE", "inout", "ground")]
    assert gallery_ports(tmp_path) == (["VEE"], ["Q1_B"])


def test_pin_without_use_fails(tmp_path):
    (tmp_path / "cml_primitives.lef").write_text(GALLERY_LEF.replace("    USE GROUND ;\n", ""))
    with pytest.raises(ValueError, match="USE"):
        read_pins(tmp_path, "cml_primitives")


def test_gallery_pin_of_other_use_fails(tmp_path):
    (tmp_path / "cml_primitives.lef").write_text(GALLERY_LEF.replace("USE SIGNAL", "USE CLOCK"))
    with pytest.raises(ValueError, match="Q1_B"):
        gallery_ports(tmp_path)


# step count

def test_step_limit():
    slew = 2e-12
    step = min(decks.MAX_STEP_S, decks.ramp_s(slew) / decks.STEPS_PER_RAMP)
    room = decks.STEP_LIMIT * step - decks.LEAD_S - decks.ramp_s(slew) - decks.SETTLE_S
    limit_f = room / decks.SETTLE_S_PER_F
    decks.edge_window(slew, 0.99 * limit_f)
    with pytest.raises(ValueError, match="steps"):
        decks.edge_window(slew, 1.01 * limit_f)


# waveforms

def rc_waves(tau: float = 5e-12, swing: float = 0.3, stop: float = 200e-12) -> Waves:
    """An ideal step of the input pair at 10 ps and an RC response of each output."""
    t = np.linspace(0, stop, 20001)
    step = (t >= 10e-12).astype(float)
    grow = np.where(t >= 10e-12, 1 - np.exp(-(t - 10e-12) / tau), 0.0)
    vdd = 3.0
    zeros = np.zeros_like(t)
    return Waves(t, {
        "v(a)": vdd - swing + swing * step, "v(a_n)": vdd - swing * step,
        "v(y)": vdd - swing + swing * grow, "v(y_n)": vdd - swing * grow,
        "i(vvcc)": zeros, "i(va)": zeros, "i(va_n)": zeros,
    })


def test_rc_edge():
    edge = measure_edge(rc_waves(), 0.2, 0.8)
    assert edge.delay_s == pytest.approx(5e-12 * math.log(2), rel=1e-3)
    assert edge.y_slew_s == pytest.approx(5e-12 * math.log(4), rel=1e-3)
    assert edge.y_n_slew_s == pytest.approx(5e-12 * math.log(4), rel=1e-3)


def test_first_crossing_is_taken():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert crossing(t, np.array([0.0, 1.0, 0.0, 1.0, 1.0]), 0.5) == pytest.approx(0.5)
    assert crossing(t, np.array([0.0, 0.0, 1.0, 0.0, 1.0]), 0.5) == pytest.approx(1.5)


def test_no_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="never"):
        crossing(t, np.zeros_like(t), 0.5)


def test_swing_limit():
    t = np.linspace(0, 100e-12, 101)
    for swing, fails in ((0.99 * 0.1, True), (1.01 * 0.1, False)):
        value = np.where(t > 10e-12, swing, 0.0)
        if fails:
            with pytest.raises(MeasureError, match="moved"):
                levels(t, value, 10e-12)
        else:
            assert levels(t, value, 10e-12) == (0.0, swing)


def test_settling_limit():
    t = np.linspace(0, 100e-12, 1001)
    # the last tenth of the run after 10 ps starts at 91 ps
    for drift, fails in ((0.0102, True), (0.0098, False)):
        value = np.where(t > 10e-12, 0.3, 0.0) + np.where(t > 95e-12, drift * 0.3, 0.0)
        if fails:
            with pytest.raises(MeasureError, match="still moves"):
                levels(t, value, 10e-12)
        else:
            levels(t, value, 10e-12)


def test_unswitched_output_fails():
    waves = rc_waves()
    waves.signals["v(y)"] = np.full_like(waves.time, 2.85)
    with pytest.raises(MeasureError):
        measure_edge(waves, 0.2, 0.8)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_waves(tmp_path / "wave.txt", decks.WAVE_VECTORS)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time " + " ".join(decks.WAVE_VECTORS) + "\n")
    with pytest.raises(MeasureError, match="no waveform"):
        read_waves(path, decks.WAVE_VECTORS)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [" ".join(["0"] * 8), " ".join(["1e-12"] * 7 + ["nan?"]), " ".join(["2e-12"] * 8)]
    path.write_text(" time " + " ".join(decks.WAVE_VECTORS) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        read_waves(path, decks.WAVE_VECTORS)


# picking the greater capacitance

def charges(rise_a, fall_a, rise_a_n, fall_a_n):
    swing = decks.SWING_V
    rise = flow.Edge(1e-12, 1e-12, 1e-12, rise_a * swing, -fall_a_n * swing)
    fall = flow.Edge(1e-12, 1e-12, 1e-12, -fall_a * swing, rise_a_n * swing)
    return flow.capacitances(rise, fall)


@pytest.mark.parametrize("rise, fall", [(8e-15, 7e-15), (7e-15, 8e-15)])
def test_capacitance_takes_greater(rise, fall):
    table = charges(rise, fall, fall, rise)
    for pin in ("A", "A_N"):
        assert table[pin]["capacitance"] == pytest.approx(8e-15)
    assert table["A"]["rise"] == pytest.approx(rise)
    assert table["A_N"]["fall"] == pytest.approx(rise)


def test_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="capacitance"):
        charges(8e-15, -1e-16, 8e-15, 8e-15)


def test_load_unit_rounds():
    assert flow.load_unit(8.053e-15) == pytest.approx(8.1e-15)
    assert flow.load_unit(8.049e-15) == pytest.approx(8.0e-15)
    assert flow.load_unit(0.01e-15) == pytest.approx(0.1e-15)


# ngspice runs that give no figure

def test_log_without_figures_fails(tmp_path):
    deck = "* nothing printed\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(ValueError, match="missing"):
        run_job(Job(tmp_path / "static", deck, "static"))


def test_run_without_waveform_fails(tmp_path):
    deck = "* no waveform written\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="missing"):
        run_job(Job(tmp_path / "edge", deck, "edge"))


# hand calculations on the schematic, at the typical corner with an ideal VB

def strip_ohm(width_um: float, length_um: float) -> float:
    return tech.RPPD_SHEET_OHM * length_um / (width_um + tech.RPPD_WIDTH_BIAS_UM) + 2 * tech.RPPD_HEAD_OHM_UM / width_um


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory, spice):
    work = tmp_path_factory.mktemp("characterise")
    setup = schematic_setup(spice)
    loads = [32e-15, 128e-15]
    jobs = [Job(work / "static", decks.static(setup, True), "static"),
            Job(work / "rise", decks.edge(setup, True, 8e-12, 5e-15), "edge"),
            Job(work / "fall", decks.edge(setup, False, 8e-12, 5e-15), "edge")]
    jobs += [Job(work / f"load_{k}", decks.edge(setup, True, 2e-12, load), "edge") for k, load in enumerate(loads)]
    static, rise, fall, *edges = run_all(jobs, 2)
    return {"static": static, "capacitance": flow.capacitances(rise, fall), "loads": loads, "edges": edges}


def test_tail_current_by_hand(schematic_runs):
    # RE is four strips of 0.6 x 0.665 um in parallel, VBE is taken at 2 mA and 25 C
    emitter_ohm = strip_ohm(0.6, 0.665) / 4
    hand_a = (IDEAL_VB - tech.VBE_V[(25, 2.0)]) / emitter_ohm
    assert schematic_runs["static"]["supply_a"] == pytest.approx(hand_a, rel=0.12)


def test_input_capacitance_by_hand(schematic_runs):
    # npn13G2 at Nx = 1 from the kit's VBIC card: base-emitter depletion (cje, cbeo), the diffusion charge
    # tf * I over the swing, and the base-collector capacitances (cjc, cbco, cjep) seen across twice the swing
    # because the collector falls as the base rises
    quarter = 0.25
    base_emitter = 8.418e-15 * quarter ** 0.975 + 8.0e-16 * quarter ** 0.975
    diffusion = 2.08e-13 * schematic_runs["static"]["supply_a"] / decks.SWING_V
    base_collector = 1.53e-15 * quarter + 2.36e-15 * quarter + 3.56e-15 * quarter
    hand_f = base_emitter + diffusion + 2 * base_collector
    measured = schematic_runs["capacitance"]["A"]["capacitance"]
    assert 0.6 < measured / hand_f < 1.6


def test_delay_slope_by_hand(schematic_runs):
    # each output is RL against its load, and the pair crosses at half swing, so delay grows by ln 2 RL C
    load_ohm = strip_ohm(0.5, 1.2) / 5
    near, far = schematic_runs["edges"]
    slope = (far.delay_s - near.delay_s) / (schematic_runs["loads"][1] - schematic_runs["loads"][0])
    assert slope == pytest.approx(math.log(2) * load_ohm, rel=0.3)


# the written Liberty

def test_liberty_tables_in_nanoseconds(tmp_path, spice):
    setup = schematic_setup(spice)
    result = flow.Result(setup)
    result.states = {state: flow.Static(1.9e-3, 0.0, IDEAL_VB, 3.0, 2.7) for state in flow.STATES}
    result.capacitance = {pin: {"rise": 8e-15, "fall": 7e-15, "capacitance": 8e-15} for pin in ("A", "A_N")}
    result.slews_s = [2e-12, 8e-12]
    result.loads_f = [4e-15, 16e-15]
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    result.tables = {pin: {name: [[1e-12, 2e-12], [3e-12, 4e-12]] for name in names} for pin in ("Y", "Y_N")}
    text = liberty.write(result, 108.864, [liberty.Plain("cml_fill_1", 10.8864)])
    assert text.startswith("/* Generated by the characteriser")
    library = parse(text)
    buffer = library.child("cell", "cml_buf_1")
    arc = buffer.child("pin", "Y").child("timing")
    table = read_table(arc, "cell_rise")
    assert table.index_1 == [0.002, 0.008]
    assert table.index_2 == [0.004, 0.016]
    assert table.values == [[0.001, 0.002], [0.003, 0.004]]
    assert float(buffer.child("pin", "A").attributes["capacitance"]) == pytest.approx(0.008)
    assert float(buffer.attributes["cell_leakage_power"]) == pytest.approx(5700)
    assert library.child("cell", "cml_fill_1").attributes["area"] == "10.8864"


def test_liberty_gallery_cell():
    cell = liberty.Plain("cml_primitives", 100.0, rails=("VEE",), terminals=(("Q1_B", 4.5e-15),))
    text = "\n".join(["library (case) {", *liberty.plain(cell), "}"])
    parsed = parse(text).child("cell", "cml_primitives")
    assert [pin.name for pin in parsed.children("pg_pin")] == ["VEE"]
    pin = parsed.child("pin", "Q1_B")
    assert pin.attributes["direction"] == "inout"
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0045)


def test_liberty_unknown_rail_fails():
    with pytest.raises(ValueError, match="VDD"):
        liberty.rails(("VDD",))


# gallery terminals at zero bias

GALLERY_TERMINALS = ["Q1_C", "Q1_B", "Q1_E", "Q10_B"]


def test_gallery_figure_missing_fails():
    output = "cap_q1_c_f = 4.2e-15\ncap_q1_b_f = 4.5e-15\ncap_q1_e_f = 3.3e-15\n"
    with pytest.raises(ValueError, match="cap_q10_b_f"):
        gallery.read(output, GALLERY_TERMINALS)


def test_gallery_capacitance_not_positive_fails():
    output = "cap_q1_c_f = 4.2e-15\ncap_q1_b_f = -4.5e-15\ncap_q1_e_f = 3.3e-15\ncap_q10_b_f = 4e-14\n"
    with pytest.raises(ValueError, match="Q1_B"):
        gallery.read(output, GALLERY_TERMINALS)


def gallery_schematic_ports() -> list[str]:
    header = next(line for line in joined_lines(GALLERY_SCHEMATIC.read_text()) if line.lower().startswith(".subckt"))
    return header.split()[2:]


def zero_bias_hand_f(nx: int) -> dict[str, float]:
    # npn13G2 junction and overlap capacitances at zero bias from the kit's VBIC card, hbt_typ:
    # cje and cbeo between base and emitter, cjc, cbco and cjep between base and collector,
    # cjcp from collector to substrate
    area = nx * 0.25
    base_emitter = (8.418e-15 + 8.0e-16) * area ** 0.975
    base_collector = (1.53e-15 + 2.36e-15 + 3.56e-15) * area
    substrate = 4.56e-15 * area ** 0.8
    return {"B": base_emitter + base_collector, "E": base_emitter, "C": base_collector + substrate}


def test_gallery_terminals_by_hand(tmp_path, spice):
    ports = gallery_schematic_ports()
    found = gallery.capacitances(typical(), spice[gallery.CELL], ports, ["VEE"], tmp_path / "gallery")
    for nx, prefix in ((1, "Q1"), (10, "Q10")):
        hand = zero_bias_hand_f(nx)
        for terminal in ("B", "E", "C"):
            assert found[f"{prefix}_{terminal}"] == pytest.approx(hand[terminal], rel=0.1), f"{prefix}_{terminal}"


def test_gallery_runs_hot(tmp_path, spice):
    # the zero-bias point at 125 C is where the kit's model needs every node started at 0 V
    ports = gallery_schematic_ports()
    found = gallery.capacitances(slow(), spice[gallery.CELL], ports, ["VEE"], tmp_path / "gallery")
    assert found["Q1_B"] > zero_bias_hand_f(1)["B"]


# input capacitance against a second, small-signal method, at the slow corner on the real bias cell

QUASI_STATIC_STEPS = 30
QUASI_STATIC_HZ = 1e9


def quasi_static_deck(setup: Setup) -> str:
    """Input charge of A as the pair moves through its swing, summed from small-signal capacitance at each step."""
    vdd = setup.corner.vdd
    low = vdd - decks.SWING_V
    step = decks.SWING_V / QUASI_STATIC_STEPS
    lines = decks.header(f"{decks.CELL} quasi-static input charge at {setup.corner.name}", setup) + decks.supplies(setup)
    lines += [
        f"va a 0 dc {low:g} ac 1",
        f"va_n a_n 0 dc {vdd:g} ac -1",
        *decks.dut(),
        f"cy y vee {flow.CAPACITANCE_LOAD_F:g}",
        f"cy_n y_n vee {flow.CAPACITANCE_LOAD_F:g}",
        ".control",
        "set num_threads=1",
        f"let c = vector({QUASI_STATIC_STEPS + 1})",
        "let k = 0",
        f"while k <= {QUASI_STATIC_STEPS}",
        f"  alter va dc = {low:g} + {step:g} * k",
        f"  alter va_n dc = {vdd:g} - {step:g} * k",
        f"  ac lin 1 {QUASI_STATIC_HZ:g} {QUASI_STATIC_HZ:g}",
        f"  let c[k] = -imag(i(va)) / (2 * pi * {QUASI_STATIC_HZ:g})",
        "  let k = k + 1",
        "end",
        "let charge_c = 0",
        "let k = 1",
        f"while k <= {QUASI_STATIC_STEPS}",
        f"  let charge_c = charge_c + 0.5 * (c[k] + c[k - 1]) * {step:g}",
        "  let k = k + 1",
        "end",
        "print charge_c",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_input_capacitance_second_method(tmp_path, spice):
    setup = Setup(slow(), check_subckt(spice[decks.CELL], decks.CELL, decks.PORTS),
                  check_subckt(spice[decks.BIAS_CELL], decks.BIAS_CELL, decks.BIAS_PORTS))
    jobs = [Job(tmp_path / name, decks.edge(setup, rising, flow.CAPACITANCE_SLEW_S, flow.CAPACITANCE_LOAD_F), "edge")
            for name, rising in (("rise", True), ("fall", False))]
    rise, fall = run_all(jobs, 2)
    table = flow.capacitances(rise, fall)["A"]
    charge = figures(run(quasi_static_deck(setup), tmp_path / "quasi_static"), ["charge_c"])["charge_c"]
    small_signal_f = charge / decks.SWING_V
    for kind in ("rise", "fall", "capacitance"):
        assert table[kind] == pytest.approx(small_signal_f, rel=0.1), kind


# the bias cell's supply current and VB by hand

@pytest.fixture(scope="module")
def biased_static(tmp_path_factory, spice):
    setup = Setup(typical(), check_subckt(spice[decks.CELL], decks.CELL, decks.PORTS),
                  check_subckt(spice[decks.BIAS_CELL], decks.BIAS_CELL, decks.BIAS_PORTS))
    return setup, run_job(Job(tmp_path_factory.mktemp("biased") / "static", decks.static(setup, True), "static"))


def test_vb_by_hand(biased_static):
    # VB is the tail's VBE at its own current plus that current through RE
    _, static = biased_static
    tail_a = static["supply_a"]
    emitter_ohm = strip_ohm(0.6, 0.665) / 4
    hand_v = tech.VBE_V[(25, 2.0)] + 0.0257 * math.log(tail_a / 2e-3) + tail_a * emitter_ohm
    assert static["vb_v"] == pytest.approx(hand_v, rel=0.05)


def test_bias_supply_by_hand(biased_static):
    setup, static = biased_static
    # Q2 carries a tail's current, RP feeds REF one follower VBE (0.3 mA) above VB, and RB bleeds VB to VEE
    follower_vbe = tech.VBE_V[(25, 1.0)] - 0.0257 * math.log(1.0 / 0.3)
    reference_v = static["vb_v"] + follower_vbe
    feed_a = (setup.corner.vdd - reference_v) / strip_ohm(0.5, 6.68)
    bleed_a = static["vb_v"] / strip_ohm(0.5, 7.15)
    hand_a = static["supply_a"] + feed_a + bleed_a
    assert static["bias_supply_a"] == pytest.approx(hand_a, rel=0.1)


# limits and the largest load of the committed tables

@pytest.mark.parametrize("corner", sorted(COMMITTED))
def test_committed_limits_are_table_ends(corner):
    cell = parse(COMMITTED[corner].read_text()).child("cell", "cml_buf_1")
    for name in ("Y", "Y_N"):
        pin = cell.child("pin", name)
        table = read_table(pin.child("timing"), "cell_rise")
        assert float(pin.attributes["max_capacitance"]) == pytest.approx(table.index_2[-1])
        for input_pin in ("A", "A_N"):
            assert float(cell.child("pin", input_pin).attributes["max_transition"]) == pytest.approx(table.index_1[-1])


def test_committed_slew_at_largest_load_by_hand():
    # at the largest load each output is RL against that load, so its 20 to 80 % slew is ln 4 RL C;
    # the cell's own collector capacitance adds a few percent
    cell = parse(COMMITTED["typ_3p00V_25C"].read_text()).child("cell", "cml_buf_1")
    load_ohm = strip_ohm(0.5, 1.2) / 5
    for name in ("Y", "Y_N"):
        timing = cell.child("pin", name).child("timing")
        for kind in ("rise_transition", "fall_transition"):
            table = read_table(timing, kind)
            hand_ns = math.log(4) * load_ohm * table.index_2[-1] * 1e-12 / 1e-9
            assert table.values[0][-1] == pytest.approx(hand_ns, rel=0.15), f"{name} {kind}"
