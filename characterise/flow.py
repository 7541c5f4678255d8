"""Runs of one corner, spread over a pool of single-threaded ngspice processes."""

import multiprocessing
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from glowswing.ngspice import figures, run

from . import decks
from .decks import Setup
from .waves import Edge, MeasureError, measure_edge, read_waves

# input slews (20 to 80 %) and loads (in cml_buf_1 inputs) of the tables
SLEWS_S = [2e-12, 4e-12, 8e-12, 16e-12, 32e-12, 64e-12]
FANOUTS = [0.5, 1, 2, 4, 8, 16]

# the input capacitance run, before the load index is known
CAPACITANCE_SLEW_S = 8e-12
CAPACITANCE_LOAD_F = 5e-15

# fan-out of one, rounded to this step
LOAD_GRID_F = 0.1e-15

STATIC_FIGURES = ["supply_a", "bias_supply_a", "vb_v", "y_v", "y_n_v"]
STATES = {"A&!A_N": True, "!A&A_N": False}


@dataclass(frozen=True)
class Job:
    folder: Path
    deck: str
    kind: str


def run_job(job: Job):
    if job.folder.exists():
        shutil.rmtree(job.folder)
    output = run(job.deck, job.folder)
    if job.kind == "static":
        found = figures(output, STATIC_FIGURES)
        return {name: found[name] for name in STATIC_FIGURES}
    try:
        waves = read_waves(job.folder / decks.WAVES, decks.WAVE_VECTORS)
        return measure_edge(waves, decks.SLEW_LOW, decks.SLEW_HIGH)
    except MeasureError as error:
        raise MeasureError(f"{job.folder}: {error}") from None


def run_all(jobs: list[Job], workers: int) -> list:
    if workers <= 1:
        return [run_job(job) for job in jobs]
    with multiprocessing.get_context("spawn").Pool(workers) as pool:
        return pool.map(run_job, jobs, chunksize=1)


def load_unit(capacitance_f: float) -> float:
    """The fan-out of one, rounded so that a small change of the netlist keeps the load index."""
    return max(1, round(capacitance_f / LOAD_GRID_F)) * LOAD_GRID_F


@dataclass
class Static:
    supply_a: float
    bias_supply_a: float
    vb_v: float
    y_v: float
    y_n_v: float


@dataclass
class Result:
    setup: Setup
    states: dict[str, Static] = field(default_factory=dict)
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)
    slews_s: list[float] = field(default_factory=list)
    loads_f: list[float] = field(default_factory=list)
    tables: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)
    runs: int = 0

    @property
    def tail_a(self) -> float:
        return sum(state.supply_a for state in self.states.values()) / len(self.states)

    @property
    def vb_v(self) -> float:
        return sum(state.vb_v for state in self.states.values()) / len(self.states)

    def leakage_w(self, state: str) -> float:
        return self.setup.corner.vdd * self.states[state].supply_a

    def bias_leakage_w(self) -> float | None:
        if self.setup.bias_netlist is None:
            return None
        return self.setup.corner.vdd * sum(s.bias_supply_a for s in self.states.values()) / len(self.states)


def capacitances(rise: Edge, fall: Edge) -> dict[str, dict[str, float]]:
    """Charge over swing of each input, from one edge each way of A (A_N moves the other way)."""
    swing = decks.SWING_V
    table = {
        "A": {"rise": rise.charge_a_c / swing, "fall": -fall.charge_a_c / swing},
        "A_N": {"rise": fall.charge_a_n_c / swing, "fall": -rise.charge_a_n_c / swing},
    }
    for pin, values in table.items():
        for direction, value in values.items():
            if not value > 0:
                raise MeasureError(f"the {direction} capacitance of {pin} came out as {value:.3g} F")
        values["capacitance"] = max(values["rise"], values["fall"])
    return table


def characterise(setup: Setup, work: Path, workers: int) -> Result:
    work = Path(work)
    result = Result(setup)

    # operating points and input capacitance
    first = [Job(work / f"static_{'high' if high else 'low'}", decks.static(setup, high), "static")
             for high in STATES.values()]
    first += [Job(work / f"capacitance_{'rise' if rising else 'fall'}",
                  decks.edge(setup, rising, CAPACITANCE_SLEW_S, CAPACITANCE_LOAD_F), "edge")
              for rising in (True, False)]
    high, low, rise, fall = run_all(first, workers)
    result.states = {name: Static(**found) for name, found in zip(STATES, (high, low))}
    result.capacitance = capacitances(rise, fall)

    # delay and slew grid
    unit = load_unit(max(pin["capacitance"] for pin in result.capacitance.values()))
    result.slews_s = list(SLEWS_S)
    result.loads_f = [fanout * unit for fanout in FANOUTS]
    points = [(rising, i, j) for rising in (True, False)
              for i in range(len(SLEWS_S)) for j in range(len(FANOUTS))]
    grid = [Job(work / f"edge_{'rise' if rising else 'fall'}_{i}_{j}",
                decks.edge(setup, rising, result.slews_s[i], result.loads_f[j]), "edge")
            for rising, i, j in points]
    edges = run_all(grid, workers)
    result.runs = len(first) + len(grid)

    # tables of Y (follows A) and Y_N (against A)
    shape = (len(SLEWS_S), len(FANOUTS))
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    result.tables = {pin: {name: [[0.0] * shape[1] for _ in range(shape[0])] for name in names}
                     for pin in ("Y", "Y_N")}
    for (rising, i, j), edge in zip(points, edges):
        y, y_n = result.tables["Y"], result.tables["Y_N"]
        if rising:
            y["cell_rise"][i][j] = y_n["cell_fall"][i][j] = edge.delay_s
            y["rise_transition"][i][j] = edge.y_slew_s
            y_n["fall_transition"][i][j] = edge.y_n_slew_s
        else:
            y["cell_fall"][i][j] = y_n["cell_rise"][i][j] = edge.delay_s
            y["fall_transition"][i][j] = edge.y_slew_s
            y_n["rise_transition"][i][j] = edge.y_n_slew_s
    return result
