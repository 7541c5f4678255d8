import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from characterise import clocked, decks, flow, liberty, races, sequential, toggle
from characterise.__main__ import main
from characterise.clocked import FLIP_FLOP, LATCH, Edge, Run
from characterise.corners import pick
from characterise.decks import Setup, ramp_s
from characterise.netlist import NetlistError, check_subckt
from characterise.search import Found, SearchError, bisect, least_passing, section
from characterise.waves import MeasureError, Waves
from glowswing import cdl
from glowswing.ngspice import figures, model_lines, run
from glowswing.verilog import parse, read_table

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "cml.limits.toml"
SWING = 0.36


def typical() -> decks.Corner:
    return pick(["typ_3p00V_25C"], LIMITS)[0]


@pytest.fixture(scope="module")
def spice(tmp_path_factory) -> dict[str, Path]:
    """The schematics as ngspice reads them, by cell."""
    folder = tmp_path_factory.mktemp("schematics")
    paths = {}
    for cell in (*clocked.CELLS, decks.CELL, decks.BIAS_CELL):
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(cdl.spice_text((ROOT / "cdl" / f"{cell}.cdl").read_text()))
    return paths


def schematic(spice: dict[str, Path], cell: str, corner: decks.Corner | None = None) -> Setup:
    return Setup(corner or typical(), check_subckt(spice[cell], cell, clocked.PORTS),
                 check_subckt(spice[decks.BIAS_CELL], decks.BIAS_CELL, decks.BIAS_PORTS))


# bisection

def threshold(boundary: float, calls: list[float] | None = None):
    def passes(value: float) -> bool:
        if calls is not None:
            calls.append(value)
        return value >= boundary
    return passes


def test_bracket_just_past_resolution_is_halved_once():
    calls = []
    found = bisect(threshold(0.3, calls), 1.0, 1.0 - 1.01 * 0.25, 0.25)
    assert len(calls) == 1
    assert found.passing - found.failing <= 0.25


def test_bracket_within_resolution_runs_nothing():
    calls = []
    found = bisect(threshold(0.3, calls), 1.0, 1.0 - 0.99 * 0.25, 0.25)
    assert calls == [] and (found.passing, found.failing) == (1.0, 1.0 - 0.99 * 0.25)


@pytest.mark.parametrize("boundary, seed", [(3.1, 0.0), (3.1, 9.0), (-4.3, 0.0), (-4.3, -20.0), (0.0, 0.0)])
def test_least_passing_brackets_the_boundary(boundary, seed):
    found = least_passing(threshold(boundary), seed, 1.0, 0.25, 100.0)
    assert found.failing < boundary <= found.passing
    assert found.passing - found.failing <= 0.25
    assert all(result == (value >= boundary) for value, result in found.runs)


def test_least_passing_stops_at_its_reach():
    with pytest.raises(SearchError, match="failed"):
        least_passing(threshold(50.0), 0.0, 1.0, 0.25, 20.0)
    with pytest.raises(SearchError, match="passed"):
        least_passing(threshold(-50.0), 0.0, 1.0, 0.25, 20.0)


def test_resolution_inside_signoffs_margin():
    # signoff runs an entry again 2 ps or more either side of it
    assert sequential.RESOLUTION_S <= 2e-12 / 4


def test_search_needs_a_verdict():
    with pytest.raises(SearchError, match="verdict"):
        least_passing(lambda value: np.float64(value), 0.0, 1.0, 0.25, 10.0)


@pytest.mark.parametrize("ways", [1, 2, 5])
def test_section_brackets_a_falling_boundary(ways):
    # faster edges pass, slower fail
    def passes_all(values):
        return [value <= 41.3 for value in values]
    found = section(passes_all, 10.0, 160.0, 0.5, ways)
    assert found.passing <= 41.3 < found.failing
    assert found.failing - found.passing <= 0.5


def test_seeded_table_takes_neighbours_then_like():
    seeds = {}

    def search_point(i, j, seed, step):
        seeds[i, j] = (seed, step)
        return Found(10.0 * i + j, 10.0 * i + j - 0.25)

    data = [ramp_s(slew) for slew in (4e-12, 16e-12, 64e-12)]
    clock = [ramp_s(slew) for slew in (2e-12, 8e-12, 32e-12)]
    table = sequential.seeded_table(search_point, data, clock)
    assert seeds[0, 0] == (sequential.GUESS_S, sequential.FIRST_STEP_S)
    assert seeds[0, 2][0] == table[0][1].passing
    assert seeds[2, 1][0] == table[1][1].passing
    assert seeds[2, 1][1] == pytest.approx(sequential.SEEDED_STEP_SHARE * (data[2] - data[1]))
    across = max(sequential.SEEDED_STEP_S, sequential.SEEDED_STEP_SHARE * (clock[1] - clock[0]))
    assert seeds[0, 1][1] == pytest.approx(across)
    seeds.clear()
    sequential.seeded_table(search_point, data, clock, like=table)
    assert all(seeds[i, j] == (table[i][j].passing, sequential.RESOLUTION_S) for i in range(3) for j in range(3))


# races against the data far from the clock

def race_waves(switch_at: float | None, start: float = -SWING, dip: float = 0.0, stop: float = 200e-12) -> Waves:
    """Q - Q_N from start, switching to the other state at switch_at (or holding, with a dip at 100 ps)."""
    t = np.linspace(0, stop, 4001)
    value = np.full_like(t, start)
    if switch_at is not None:
        value = start * np.tanh((switch_at - t) / 2e-12)
    value = value - np.sign(start) * dip * np.exp(-((t - 100e-12) / 5e-12) ** 2)
    zeros = np.zeros_like(t)
    signals = {name: zeros for name in clocked.WAVE_VECTORS}
    signals["v(q)"] = 3.0 + value / 2
    signals["v(q_n)"] = 3.0 - value / 2
    return Waves(t, signals)


def test_pushout_limit():
    reference = races.Reference(delay_s=10e-12)
    limit = (1 + races.PUSHOUT) * 10e-12
    for delay, works in ((0.99 * limit, True), (1.01 * limit, False)):
        waves = race_waves(50e-12 + delay)
        found = races.switch_time(waves, 30e-12, True) - 50e-12
        assert found == pytest.approx(delay, abs=1e-14)
        assert races.works_switching(found, reference) is works


def test_output_that_never_switches_fails():
    waves = race_waves(None)
    assert races.switch_time(waves, 30e-12, True) is None
    assert races.works_switching(None, races.Reference(delay_s=10e-12)) is False


def test_last_crossing_is_taken():
    waves = race_waves(60e-12)
    value = waves["v(q)"] - waves["v(q_n)"]
    # back over zero and up again, 20 ps later
    bounce = (waves.time > 70e-12) & (waves.time < 80e-12)
    waves.signals["v(q)"] = np.where(bounce, waves["v(q_n)"] - 0.05, waves["v(q)"])
    assert np.any(value[bounce] > 0)
    assert races.switch_time(waves, 30e-12, True) == pytest.approx(80e-12, abs=0.1e-12)


def test_output_already_switched_is_garbled():
    with pytest.raises(MeasureError, match="already"):
        races.switch_time(race_waves(None, start=SWING), 30e-12, True)


def test_glitch_limit():
    reference = races.Reference(glitch=0.05)
    limit = reference.glitch + races.GLITCH
    for share, works in ((0.99 * limit, True), (1.01 * limit, False)):
        found = races.glitch(race_waves(None, dip=share * SWING), 30e-12)
        assert found == pytest.approx(share, rel=1e-3)
        assert races.works_holding(found, reference) is works


def test_held_output_that_flips_fails():
    assert races.glitch(race_waves(None, dip=1.5 * SWING), 30e-12) is None
    assert races.works_holding(None, races.Reference(glitch=0.0)) is False


def test_reference_holds_one_figure():
    with pytest.raises(ValueError):
        races.Reference()
    with pytest.raises(ValueError):
        races.Reference(delay_s=1e-12, glitch=0.1)
    with pytest.raises(MeasureError):
        races.works_switching(1e-12, races.Reference(glitch=0.1))


# toggle judge

def toggle_waves(slew_s: float, extra: int | None = None, stuck: bool = False, clock_shift_s: float = 0.0) -> Waves:
    """A divide-by-2 that toggles 8 ps after each rising clock crossing, and once more in period extra."""
    period = 1 / clocked.TOGGLE_HZ
    first, stop, step = clocked.toggle_window(slew_s)
    t = np.arange(0, stop + step, step / 4)
    phase = ((t - first - clock_shift_s) / period) % 1.0
    ramp = ramp_s(slew_s) / period
    high = phase < 0.5
    clock = np.where(high, 0.5 + np.minimum(phase, 0.5 - phase) / ramp,
                     0.5 - np.minimum(phase - 0.5, 1.0 - phase) / ramp)
    clock = np.where(t < first + clock_shift_s - ramp_s(slew_s) / 2, 0.0, np.clip(clock, 0, 1))
    toggles = [first + k * period + 8e-12 for k in range(clocked.TOGGLE_PERIODS)]
    if extra is not None:
        toggles.append(first + extra * period + period / 2 + 8e-12)
    state = -np.ones_like(t)
    if not stuck:
        for at in sorted(toggles):
            state = np.where(t >= at, -state, state)
    return Waves(t, {"v(ck)": 2.7 + 0.3 * clock, "v(ck_n)": 3.0 - 0.3 * clock,
                     "v(q)": 3.0 + 0.18 * state, "v(q_n)": 3.0 - 0.18 * state})


def test_toggle_once_a_period_passes():
    verdict = toggle.judge(toggle_waves(20e-12), 20e-12)
    assert verdict.passed and verdict.counts == (1,) * clocked.TOGGLE_PERIODS


@pytest.mark.parametrize("extra", [0, clocked.TOGGLE_PERIODS - 2])
def test_extra_toggle_fails(extra):
    verdict = toggle.judge(toggle_waves(20e-12, extra=extra), 20e-12)
    assert not verdict.passed
    assert sorted(verdict.counts)[-1] == 2


def test_stuck_toggle_fails():
    verdict = toggle.judge(toggle_waves(20e-12, stuck=True), 20e-12)
    assert not verdict.passed and set(verdict.counts) == {0}


def test_toggle_run_cut_short_fails():
    waves = toggle_waves(20e-12)
    keep = waves.time < 0.9 * waves.time[-1]
    cut = Waves(waves.time[keep], {name: value[keep] for name, value in waves.signals.items()})
    with pytest.raises(MeasureError, match="ends"):
        toggle.judge(cut, 20e-12)


def test_misplaced_clock_fails():
    toggle.judge(toggle_waves(20e-12, clock_shift_s=0.4e-12), 20e-12)
    with pytest.raises(MeasureError, match="clock"):
        toggle.judge(toggle_waves(20e-12, clock_shift_s=0.6e-12), 20e-12)


def test_toggle_edge_must_fit_half_a_period():
    period = 1 / clocked.TOGGLE_HZ
    clocked.toggle_window(0.99 * period / 2 * 0.6)
    with pytest.raises(ValueError, match="half a period"):
        clocked.toggle_window(1.01 * period / 2 * 0.6)


def test_max_transition_margin():
    assert toggle.max_transition_s(41.3e-12) == pytest.approx(28e-12)
    assert toggle.max_transition_s(40.0e-12) == pytest.approx(28e-12)
    assert toggle.max_transition_s(39.99e-12) == pytest.approx(27e-12)


def test_edge_limit_needs_both_ends():
    with pytest.raises(SearchError, match="fails even"):
        toggle.edge_limit(lambda values: [False] * len(values), 2)
    with pytest.raises(SearchError, match="still works"):
        toggle.edge_limit(lambda values: [True] * len(values), 2)


# runs and decks

def test_edge_from_the_level_it_has_fails():
    with pytest.raises(ValueError, match="already"):
        Run(LATCH, True, True, None, (Edge("d", 50e-12, True, 8e-12),), 5e-15, 200e-12)


def test_overlapping_edges_fail():
    edges = (Edge("ck", 50e-12, True, 8e-12), Edge("ck", 55e-12, False, 8e-12))
    with pytest.raises(ValueError, match="before"):
        Run(FLIP_FLOP, True, False, False, edges, 5e-15, 200e-12)


def test_run_stopping_inside_an_edge_fails():
    with pytest.raises(ValueError, match="stops"):
        Run(FLIP_FLOP, True, False, False, (Edge("ck", 50e-12, True, 8e-12),), 5e-15, 52e-12)


def test_run_step_limit():
    run_ = Run(FLIP_FLOP, True, False, False, (Edge("ck", 50e-12, True, 8e-12),), 5e-15, 200e-12)
    step = clocked.step_s(run_)
    assert step == clocked.MAX_STEP_S
    for stop, fails in ((0.99 * decks.STEP_LIMIT * step, False), (1.01 * decks.STEP_LIMIT * step, True)):
        longer = Run(run_.cell, run_.d, run_.ck, run_.q, run_.edges, run_.load_f, stop)
        if fails:
            with pytest.raises(ValueError, match="steps"):
                clocked.step_s(longer)
        else:
            clocked.step_s(longer)


def test_race_puts_data_before_the_clock_for_setup():
    race = sequential.race_run(FLIP_FLOP, "setup", True, 3e-12, 16e-12, 8e-12, 5e-15)
    assert race.clock_s - race.data_s == pytest.approx(3e-12)
    race = sequential.race_run(LATCH, "hold", False, -2e-12, 16e-12, 8e-12, 5e-15)
    assert race.data_s - race.clock_s == pytest.approx(-2e-12)
    # after the prelude the latch closes on a falling clock, and D falls
    measured = [edge for edge in race.run.edges if edge.at_s > race.since_s]
    order = [(edge.pair, edge.rising) for edge in sorted(measured, key=lambda edge: edge.at_s)]
    assert order == [("d", False), ("ck", False)]


@pytest.mark.parametrize("kind, rising, stored", [("setup", True, True), ("hold", True, False), ("hold", False, True)])
def test_flip_flop_race_starts_away_from_the_stored_value(kind, rising, stored):
    race = sequential.race_run(FLIP_FLOP, kind, rising, 5e-12, 4e-12, 4e-12, 5e-15)
    assert race.run.ck is None and race.run.d == (not stored)
    prelude = [edge for edge in race.run.edges if edge.at_s < race.since_s]
    d_before = ([edge.rising for edge in prelude if edge.pair == "d"] or [race.run.d])[-1]
    assert d_before == (not rising)


def test_when_names_both_pins_of_each_pair():
    assert sequential.when(True, False, True) == "CK&!CK_N&!D&D_N&Q&!Q_N"


def test_static_state_lost_fails():
    t = np.linspace(0, 1e-10, 11)
    signals = {name: np.zeros_like(t) for name in clocked.WAVE_VECTORS}
    signals["v(q)"], signals["v(q_n)"] = np.full_like(t, 2.64), np.full_like(t, 3.0)
    assert sequential.read_static(Waves(t, signals), False).q_v == pytest.approx(2.64)
    with pytest.raises(MeasureError, match="state"):
        sequential.read_static(Waves(t, signals), True)


# picking the greatest capacitance and the slowest edge

@pytest.mark.parametrize("open_f, closed_f", [(9e-15, 5e-15), (5e-15, 9e-15)])
def test_capacitance_takes_the_greater_state(open_f, closed_f):
    found = sequential.capacitances({
        "d_open_rise": {"D": open_f, "D_N": 0.8 * open_f}, "d_open_fall": {"D": 0.9 * open_f, "D_N": open_f},
        "d_closed_rise": {"D": closed_f, "D_N": closed_f}, "d_closed_fall": {"D": closed_f, "D_N": closed_f},
    })
    assert found["D"]["rise"] == pytest.approx(9e-15)
    assert found["D"]["capacitance"] == pytest.approx(9e-15)
    # D_N falls as D rises
    assert found["D_N"]["fall"] == pytest.approx(max(0.8 * open_f, closed_f))


@pytest.mark.parametrize("rise_f, fall_f", [(2.1e-15, 2.0e-15), (2.0e-15, 2.1e-15)])
def test_capacitance_takes_the_greater_edge(rise_f, fall_f):
    found = sequential.capacitances({"ck_rise": {"CK": rise_f, "CK_N": fall_f},
                                     "ck_fall": {"CK": fall_f, "CK_N": rise_f}})
    assert found["CK"]["capacitance"] == found["CK_N"]["capacitance"] == pytest.approx(2.1e-15)


def test_negative_capacitance_fails():
    with pytest.raises(MeasureError, match="capacitance"):
        sequential.capacitances({"ck_rise": {"CK": -1e-16, "CK_N": 2e-15}, "ck_fall": {"CK": 2e-15, "CK_N": 2e-15}})


def test_missing_edge_capacitance_fails():
    with pytest.raises(MeasureError, match="no fall"):
        sequential.capacitances({"ck_rise": {"CK": 2e-15}})


def arc(rise: float, fall: float) -> sequential.Arc:
    slews = [2e-12, 16e-12]
    tables = {"Q": {"cell_rise": [[rise, rise], [rise + 1e-12, rise + 1e-12]],
                    "cell_fall": [[fall, fall], [fall + 1e-12, fall + 1e-12]]}}
    return sequential.Arc("CK", slews, tables)


@pytest.mark.parametrize("rise, fall", [(6e-12, 5e-12), (5e-12, 6e-12)])
def test_figure_takes_the_slower_edge(rise, fall):
    assert sequential.slowest(arc(rise, fall), 9e-12, 1) == pytest.approx(6.5e-12)


def test_figure_slew_outside_the_index_fails():
    with pytest.raises(ValueError, match="outside"):
        sequential.slowest(arc(6e-12, 5e-12), 17e-12, 1)


@pytest.mark.parametrize("first, second", [(0.36, 0.34), (0.34, 0.36)])
def test_least_swing_in_both_orders(first, second):
    states = {"a": sequential.Static(1e-3, 3.0, 3.0 - first), "b": sequential.Static(1e-3, 3.0 - second, 3.0)}
    assert sequential.least_swing_v(states) == pytest.approx(0.34)


# ngspice runs that give nothing to read

def test_run_without_waveform_fails(tmp_path):
    deck = "* no waveform written\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="missing"):
        sequential.Runner(1).waves(tmp_path / "none", deck, clocked.WAVE_VECTORS)


def test_garbled_waveform_fails(tmp_path):
    deck = ("* a waveform with the wrong columns\nr1 a 0 1k\nv1 a 0 pwl(0 0 1n 1)\n.control\nset wr_singlescale\n"
            "set wr_vecnames\ntran 10p 1n\nwrdata wave.txt v(a)\nquit\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="columns"):
        sequential.Runner(1).waves(tmp_path / "garbled", deck, clocked.WAVE_VECTORS)


def test_failed_ngspice_run_fails(tmp_path):
    deck = ('* a deck ngspice refuses\n.include "/nonexistent/cml_dff_1.spice"\nr1 a 0 1k\nv1 a 0 1\n'
            ".control\ntran 1p 1n\nquit\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        sequential.Runner(1).waves(tmp_path / "refused", deck, clocked.WAVE_VECTORS)


def test_runner_needs_a_job():
    with pytest.raises(ValueError):
        sequential.Runner(0)


def test_cli_missing_latch_netlist_fails(tmp_path, spice):
    with pytest.raises(NetlistError, match="missing"):
        main(["--sequential", "--latch-netlist", str(tmp_path / "none.spice"),
              "--netlist", str(spice[decks.CELL]), "--ideal-vb", "1.1",
              "--out", str(tmp_path), "--limits", str(LIMITS), "typ_3p00V_25C"])


# the written Liberty

def synthetic(cell: str, setup: Setup) -> sequential.Result:
    result = sequential.Result(cell, setup)
    states = [(True, False, False), (True, True, True), (False, False, True)]
    result.states = {sequential.when(*state): sequential.Static(3.8e-3, 3.0, 2.64) for state in states}
    result.capacitance = {pin: {"rise": 9e-15, "fall": 8e-15, "capacitance": 9e-15} for pin in ("D", "D_N")}
    result.capacitance |= {pin: {"rise": 2e-15, "fall": 2.1e-15, "capacitance": 2.1e-15} for pin in ("CK", "CK_N")}
    result.loads_f = [4.65e-15 * 2 ** k for k in range(6)]
    clock = [0.875e-12 * 2 ** k for k in range(6)]
    distinct = {"cell_rise": 1e-12, "cell_fall": 2e-12, "rise_transition": 3e-12, "fall_transition": 4e-12}
    tables = {pin: {name: [[offset + (pin == "Q_N") * 10e-12] * 6 for _ in range(6)]
                    for name, offset in distinct.items()} for pin in ("Q", "Q_N")}
    result.arcs["CK"] = sequential.Arc("CK", clock, tables)
    if cell == LATCH:
        result.arcs["D"] = sequential.Arc("D", list(sequential.SLEWS_S), tables)
    result.data_slews_s = [4e-12, 16e-12, 64e-12]
    result.clock_slews_s = [clock[k] for k in sequential.CONSTRAINT_CLOCK]
    values = {("setup", "rise"): 1e-12, ("setup", "fall"): 1.5e-12, ("hold", "rise"): -2e-12, ("hold", "fall"): 2.5e-12}
    result.constraints = {kind: {direction: [[values[kind, direction]] * 3 for _ in range(3)]
                                 for direction in ("rise", "fall")} for kind in sequential.KINDS}
    result.clock_max_transition_s = clock[-1]
    result.data_max_transition_s = 64e-12
    return result


def library_text() -> str:
    setup = Setup(typical(), ROOT / "cdl" / "cml_buf_1.cdl", ideal_vb=1.1)
    buffer = flow.Result(setup)
    buffer.states = {state: flow.Static(1.9e-3, 0.0, 1.1, 3.0, 2.7) for state in flow.STATES}
    buffer.capacitance = {pin: {"rise": 9e-15, "fall": 9e-15, "capacitance": 9e-15} for pin in ("A", "A_N")}
    buffer.slews_s = list(flow.SLEWS_S)
    buffer.loads_f = [4.65e-15 * 2 ** k for k in range(6)]
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    buffer.tables = {pin: {name: [[3e-12] * 6 for _ in range(6)] for name in names} for pin in ("Y", "Y_N")}
    pairs = [(synthetic(cell, setup), 300.0 + k) for k, cell in enumerate(clocked.CELLS)]
    return liberty.write(buffer, 304.8, [liberty.Plain("cml_bias_1", 860.0, True, 8e-3)], pairs)


def test_liberty_groups():
    library = parse(library_text())
    template = library.child("lu_table_template", liberty.CONSTRAINT_TEMPLATE)
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.attributes["variable_2"] == "related_pin_transition"

    flip_flop = library.child("cell", FLIP_FLOP)
    storage = flip_flop.child("ff")
    assert storage.args == ["IQ", "IQN"]
    assert (storage.attributes["clocked_on"], storage.attributes["next_state"]) == ("CK", "D")
    kinds = {timing.attributes["timing_type"]: timing for timing in flip_flop.child("pin", "D").children("timing")}
    assert set(kinds) == {"setup_rising", "hold_rising"}
    assert read_table(kinds["hold_rising"], "rise_constraint").values[0][0] == pytest.approx(-0.002)
    assert read_table(kinds["hold_rising"], "fall_constraint").values[0][0] == pytest.approx(0.0025)
    assert flip_flop.child("pin", "CK").attributes["clock"] == "true"
    assert float(flip_flop.child("pin", "CK_N").attributes["max_transition"]) == pytest.approx(0.028)
    q = flip_flop.child("pin", "Q").child("timing")
    assert (q.attributes["timing_type"], q.attributes["timing_sense"]) == ("rising_edge", "non_unate")
    assert read_table(q, "cell_fall").values[0][0] == pytest.approx(0.002)
    assert read_table(flip_flop.child("pin", "Q_N").child("timing"), "cell_rise").values[0][0] == pytest.approx(0.011)
    assert read_table(q, "cell_rise").index_1[-1] == pytest.approx(0.028)

    latch = library.child("cell", LATCH)
    assert (latch.child("latch").attributes["enable"], latch.child("latch").attributes["data_in"]) == ("CK", "D")
    kinds = {timing.attributes["timing_type"] for timing in latch.child("pin", "D").children("timing")}
    assert kinds == {"setup_falling", "hold_falling"}
    arcs = {timing.attributes["related_pin"]: timing for timing in latch.child("pin", "Q_N").children("timing")}
    assert arcs["D"].attributes["timing_sense"] == "negative_unate"
    assert arcs["CK"].attributes["timing_type"] == "rising_edge"
    assert len(latch.children("leakage_power")) == 3


def test_liberty_read_by_opensta_and_yosys(tmp_path):
    path = tmp_path / "clocked.lib"
    path.write_text(library_text())
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not installed"
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "CELLS 4" in said
    assert not [line for line in said.splitlines() if line.lower().lstrip("[").startswith(("warning", "error"))]
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stderr


def test_liberty_tables_of_another_shape_fail():
    setup = Setup(typical(), ROOT / "cdl" / "cml_buf_1.cdl", ideal_vb=1.1)
    odd = synthetic(FLIP_FLOP, setup)
    odd.loads_f = odd.loads_f[:5]
    buffer = flow.Result(setup)
    buffer.slews_s, buffer.loads_f = list(flow.SLEWS_S), [1e-15 * k for k in range(1, 7)]
    with pytest.raises(ValueError, match="6 by 6"):
        liberty.write(buffer, 1.0, [], [(odd, 1.0)])


# clock to Q against a second simulation, on the schematic at the typical corner

CK_Q_SLEW_S = 7e-12
CK_Q_LOAD_F = 9.3e-15


def second_deck(setup: Setup) -> str:
    """From a balanced clock, Q stored low, then raised and lowered by two clock rises, measured by ngspice itself."""
    vdd = setup.corner.vdd
    low = vdd - decks.SWING_V
    ramp = ramp_s(CK_Q_SLEW_S) * 1e12
    ck = [(0, None), (20, None), (30, 0), (150 - ramp / 2, 0), (150 + ramp / 2, 1), (250, 1), (260, 0),
          (400 - ramp / 2, 0), (400 + ramp / 2, 1)]
    d = [(0, 0), (80, 0), (90, 1), (300, 1), (310, 0)]

    def pwl(points, true):
        levels = {None: (vdd + low) / 2, true: vdd, 1 - true: low}
        return " ".join(f"{time:.4f}p {levels[level]:g}" for time, level in points)

    lines = [f"* {FLIP_FLOP} clock to Q, second method", *model_lines(), f'.include "{setup.netlist}"',
             f'.include "{setup.bias_netlist}"', ".temp 25",
             f"vvcc vcc 0 {vdd:g}", "vvee vee 0 0", f"vvcc_bias vcc_bias 0 {vdd:g}", "xbias vb vcc_bias vee cml_bias_1",
             f"vck ck 0 pwl({pwl(ck, 1)})", f"vck_n ck_n 0 pwl({pwl(ck, 0)})",
             f"vd d 0 pwl({pwl(d, 1)})", f"vd_n d_n 0 pwl({pwl(d, 0)})",
             f"xdut d d_n ck ck_n q q_n vb vcc vee {FLIP_FLOP}",
             f"cq q vee {CK_Q_LOAD_F:g}", f"cq_n q_n vee {CK_Q_LOAD_F:g}",
             ".control", "set num_threads=1", "tran 0.1p 500p 0 0.1p",
             "let clock = v(ck) - v(ck_n)", "let out = v(q) - v(q_n)",
             "meas tran ck_rise when clock=0 rise=1 td=100p", "meas tran q_rise when out=0 rise=1 td=100p",
             "meas tran ck_again when clock=0 rise=1 td=350p", "meas tran q_fall when out=0 fall=1 td=350p",
             "let ck_q_rise_ps = (q_rise - ck_rise) * 1e12", "let ck_q_fall_ps = (q_fall - ck_again) * 1e12",
             "print ck_q_rise_ps ck_q_fall_ps", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_clock_to_q_against_a_second_simulation(tmp_path, spice):
    setup = schematic(spice, FLIP_FLOP)
    runner = sequential.Runner(2)
    switches = []
    for rising in (True, False):
        timed = sequential.switch_run(FLIP_FLOP, "CK", rising, CK_Q_SLEW_S, CK_Q_LOAD_F)
        waves = runner.waves(tmp_path / f"ck_{rising}", clocked.transient(setup, timed.run, "clock to Q"),
                             clocked.WAVE_VECTORS)
        switches.append(sequential.read_switch(waves, timed, rising))
    tables = sequential.arc_tables([(True, 0, 0), (False, 0, 0)], switches, (1, 1))

    # through the Liberty writer and back
    result = synthetic(FLIP_FLOP, setup)
    result.arcs["CK"] = sequential.Arc("CK", [CK_Q_SLEW_S], tables)
    result.loads_f = [CK_Q_LOAD_F]
    text = "\n".join(["library (case) {", *liberty.clocked(result, 1.0, "delay", "constraint"), "}"])
    timing = parse(text).child("cell", FLIP_FLOP).child("pin", "Q").child("timing")
    stated_ps = {edge: read_table(timing, f"cell_{edge}").values[0][0] * 1e3 for edge in ("rise", "fall")}

    found = figures(run(second_deck(setup), tmp_path / "second"), ["ck_q_rise_ps", "ck_q_fall_ps"])
    for edge in ("rise", "fall"):
        assert stated_ps[edge] == pytest.approx(found[f"ck_q_{edge}_ps"], rel=0.02), edge


# the clock edge limit on the schematic, typical corner: a run either side of it, the limit as
# python -m characterise --sequential found it on the schematics (the fastest failing edge)

SCHEMATIC_LIMIT_S = 41.05e-12


@pytest.mark.slow
@pytest.mark.parametrize("share, passes", [(0.97, True), (1.03, False)])
def test_toggle_either_side_of_the_limit(tmp_path, spice, share, passes):
    slew = share * SCHEMATIC_LIMIT_S
    waves = sequential.Runner(1).waves(tmp_path / "toggle", clocked.toggle(schematic(spice, FLIP_FLOP), slew),
                                       clocked.TOGGLE_VECTORS)
    verdict = toggle.judge(waves, slew)
    assert verdict.passed is passes
    if not passes:
        assert max(verdict.counts) >= 2, verdict.counts


# input capacitance of D against a second, small-signal method, at the slow corner with the latch open

QUASI_STATIC_STEPS = 30
QUASI_STATIC_HZ = 1e9


def slow() -> decks.Corner:
    return pick(["slow_2p85V_125C"], LIMITS)[0]


def quasi_static_deck(setup: Setup) -> str:
    """Charge into D as the pair moves through its swing with CK high, summed from small-signal capacitance."""
    vdd = setup.corner.vdd
    low = vdd - decks.SWING_V
    step = decks.SWING_V / QUASI_STATIC_STEPS
    lines = decks.header(f"{LATCH} quasi-static input charge at {setup.corner.name}", setup) + decks.supplies(setup)
    lines += [
        f"vd d 0 dc {low:g} ac 1",
        f"vd_n d_n 0 dc {vdd:g} ac -1",
        f"vck ck 0 {vdd:g}",
        f"vck_n ck_n 0 {low:g}",
        f"xdut d d_n ck ck_n q q_n vb vcc vee {LATCH}",
        f"cq q vee {CK_Q_LOAD_F:g}",
        f"cq_n q_n vee {CK_Q_LOAD_F:g}",
        ".control",
        "set num_threads=1",
        f"let c = vector({QUASI_STATIC_STEPS + 1})",
        "let k = 0",
        f"while k <= {QUASI_STATIC_STEPS}",
        f"  alter vd dc = {low:g} + {step:g} * k",
        f"  alter vd_n dc = {vdd:g} - {step:g} * k",
        f"  ac lin 1 {QUASI_STATIC_HZ:g} {QUASI_STATIC_HZ:g}",
        f"  let c[k] = -imag(i(vd)) / (2 * pi * {QUASI_STATIC_HZ:g})",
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


def test_data_capacitance_second_method(tmp_path, spice):
    setup = schematic(spice, LATCH, slow())
    runner = sequential.Runner(2)
    charges = {}
    for name, job in sequential.charge_runs(LATCH, CK_Q_LOAD_F).items():
        if name.startswith("d_open"):
            waves = runner.waves(tmp_path / name, clocked.transient(setup, job.run, name), clocked.WAVE_VECTORS)
            charges[name] = sequential.read_charges(waves, job)
    table = sequential.capacitances(charges)["D"]
    charge = figures(run(quasi_static_deck(setup), tmp_path / "quasi_static"), ["charge_c"])["charge_c"]
    small_signal_f = charge / decks.SWING_V
    for kind in ("rise", "fall"):
        assert table[kind] == pytest.approx(small_signal_f, rel=0.1), kind


# the committed max_transition against the flip-flop that signoff extracts, typical corner

EXTRACTED = ROOT / "build" / "extracted"
COMMITTED = ROOT / "lib" / "glowswing_cml_typ_3p00V_25C.lib"


@pytest.mark.slow
def test_committed_clock_limit_on_the_extracted_flip_flop(tmp_path):
    cell = parse(COMMITTED.read_text()).child("cell", FLIP_FLOP)
    limit_s = float(cell.child("pin", "CK").attributes["max_transition"]) * 1e-9
    setup = Setup(typical(), check_subckt(EXTRACTED / f"{FLIP_FLOP}.spice", FLIP_FLOP, clocked.PORTS),
                  check_subckt(EXTRACTED / f"{decks.BIAS_CELL}.spice", decks.BIAS_CELL, decks.BIAS_PORTS))
    # the failing edge lies under max_transition / margin plus the grid that rounded it down
    past_s = 1.03 * (limit_s + toggle.GRID_S) / toggle.MARGIN
    runner = sequential.Runner(2)

    def verdict(name: str, slew_s: float) -> toggle.Verdict:
        waves = runner.waves(tmp_path / name, clocked.toggle(setup, slew_s), clocked.TOGGLE_VECTORS)
        return toggle.judge(waves, slew_s)

    found = sequential.together(lambda: verdict("limit", limit_s), lambda: verdict("past", past_s))
    verdicts = dict(zip(("limit", "past"), found))
    assert verdicts["limit"].passed, verdicts["limit"].counts
    assert not verdicts["past"].passed and max(verdicts["past"].counts) >= 2, verdicts["past"].counts
