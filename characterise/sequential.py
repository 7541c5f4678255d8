"""Tables of cml_latch_1 and cml_dff_1 at one corner, run on a pool of single-threaded ngspice processes."""

import shutil
import threading
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from glowswing.ngspice import run as simulate

from . import clocked, decks, races, toggle
from .clocked import FLIP_FLOP, LATCH, Edge, Run
from .decks import Setup, ramp_s
from .flow import FANOUTS, SLEWS_S
from .search import Found, least_passing
from .waves import MeasureError, Waves, charge, read_waves, slew

# clock slews of the delay tables as shares of the clock's max_transition; the constraint
# tables take every other one, and their data slews from the data index
CLOCK_SHARES = [1 / 32, 1 / 16, 1 / 8, 1 / 4, 1 / 2, 1]
CONSTRAINT_CLOCK = [1, 3, 5]
CONSTRAINT_DATA = [1, 3, 5]

# edges that only lead up to a measurement
QUICK_SLEW_S = 8e-12

# Every timed run starts from an operating point with CK and CK_N level, so that the clock pair
# and its followers carry the heat of a running clock, and a prelude then sets the state. A state
# held from a still clock leaves one side of the clock pair hotter for nanoseconds (self-heating),
# which slows the latch's opening by 0.8 ps at a 14 ps clock edge (typical corner); signoff's
# trials, which hold each state for 2 ns, read 0.4 ps faster than a running clock.
PRELUDE_START_S = 10e-12
PRELUDE_SETTLE_S = 25e-12

# Setup and hold searches: a guess and a wide first step for the first point of a table, and
# for a point seeded from its neighbour a step near the change that the slews' gap brings.
# signoff's check runs 2 ps or more either side of an entry, so the resolution is well inside.
GUESS_S = 0.0
FIRST_STEP_S = 4e-12
SEEDED_STEP_S = 0.5e-12
SEEDED_STEP_SHARE = 0.15
RESOLUTION_S = 0.25e-12
REACH_S = 150e-12

# a latch's data edge this long after its clock edge is far from it
FAR_S = 40e-12

KINDS = ("setup", "hold")


class Runner:
    """ngspice runs from any number of threads, no more than jobs at once."""

    def __init__(self, jobs: int):
        if jobs < 1:
            raise ValueError("a runner needs at least one job")
        self.jobs = jobs
        self.gate = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.count = 0

    def waves(self, folder: Path, deck: str, vectors: list[str]) -> Waves:
        if folder.exists():
            shutil.rmtree(folder)
        with self.gate:
            simulate(deck, folder)
        with self.lock:
            self.count += 1
        return read_waves(folder / clocked.WAVES, vectors)


def together(*tasks: Callable[[], object]) -> list:
    with ThreadPoolExecutor(len(tasks)) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def when(ck: bool, d: bool, q: bool) -> str:
    terms = []
    for pin, level in (("CK", ck), ("D", d), ("Q", q)):
        terms += [pin if level else f"!{pin}", f"!{pin}_N" if level else f"{pin}_N"]
    return "&".join(terms)


@dataclass
class Static:
    supply_a: float
    q_v: float
    q_n_v: float


@dataclass
class Arc:
    """Delay and slew tables of Q and Q_N from one related pin."""
    related: str
    slews_s: list[float]
    tables: dict[str, dict[str, list[list[float]]]]


@dataclass
class Result:
    cell: str
    setup: Setup
    states: dict[str, Static] = field(default_factory=dict)
    capacitance: dict[str, dict[str, float]] = field(default_factory=dict)
    loads_f: list[float] = field(default_factory=list)
    arcs: dict[str, Arc] = field(default_factory=dict)
    data_slews_s: list[float] = field(default_factory=list)
    clock_slews_s: list[float] = field(default_factory=list)
    constraints: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)
    searches: dict[str, dict[str, list[list[Found]]]] = field(default_factory=dict)
    clock_max_transition_s: float = 0.0
    data_max_transition_s: float = 0.0
    edge_limit: Found | None = None

    def leakage_w(self, state: str) -> float:
        return self.setup.corner.vdd * self.states[state].supply_a


# operating points

def static_runs(cell: str, load_f: float) -> dict[str, tuple[Run, bool]]:
    """A run that ends in each state that the cell can hold, with its Q, keyed by its Liberty condition."""
    ramp = ramp_s(QUICK_SLEW_S)
    runs = {}
    for ck in (True, False):
        for d in (False, True):
            for q in (False, True):
                if cell == LATCH and ck and q != d:
                    continue
                if ck and cell == FLIP_FLOP:
                    # the slave opens on the master's value, then D moves with the master closed
                    clock = clocked.LEAD_S + ramp / 2
                    edges = [Edge("ck", clock, True, QUICK_SLEW_S)]
                    if d != q:
                        edges.append(Edge("d", clock + ramp + clocked.SETTLE_S, d, QUICK_SLEW_S))
                    stop = edges[-1].at_s + ramp / 2 + clocked.SETTLE_S
                    runs[when(ck, d, q)] = Run(cell, q, False, q, tuple(edges), load_f, stop), q
                else:
                    stop = clocked.LEAD_S + clocked.SETTLE_S
                    runs[when(ck, d, q)] = Run(cell, d, ck, None if ck else q, (), load_f, stop), q
    return runs


def read_static(waves: Waves, q: bool) -> Static:
    found = Static(-float(waves["i(vvcc)"][-1]), float(waves["v(q)"][-1]), float(waves["v(q_n)"][-1]))
    if (found.q_v > found.q_n_v) != q or abs(found.q_v - found.q_n_v) < 0.1:
        raise MeasureError(f"Q ends at {found.q_v - found.q_n_v:+.3f} V against Q_N, not in the state the run sets")
    return found


# input capacitance

@dataclass(frozen=True)
class ChargeRun:
    run: Run
    pin: str
    rising: bool
    at_s: float
    since_s: float


def charge_runs(cell: str, load_f: float) -> dict[str, ChargeRun]:
    """An edge of each pair each way: D with its data pair open and closed, CK with Q switching on the rise."""
    ramp = ramp_s(QUICK_SLEW_S)
    at = clocked.LEAD_S + ramp / 2
    stop = at + ramp / 2 + clocked.SETTLE_S
    later = at + ramp + clocked.SETTLE_S
    since_later = at + ramp / 2 + clocked.SETTLE_S / 2
    found = {}
    for rising in (True, False):
        name = "rise" if rising else "fall"
        single = (Edge("d", at, rising, QUICK_SLEW_S),)

        # D, with the latch open and closed (the flip-flop's master, open while CK is low)
        if cell == LATCH:
            found[f"d_open_{name}"] = ChargeRun(Run(cell, not rising, True, None, single, load_f, stop),
                                                "d", rising, at, clocked.LEAD_S)
            found[f"d_closed_{name}"] = ChargeRun(Run(cell, not rising, False, not rising, single, load_f, stop),
                                                  "d", rising, at, clocked.LEAD_S)
        else:
            found[f"d_open_{name}"] = ChargeRun(Run(cell, not rising, False, not rising, single, load_f, stop),
                                                "d", rising, at, clocked.LEAD_S)
            edges = (Edge("ck", at, True, QUICK_SLEW_S), Edge("d", later, rising, QUICK_SLEW_S))
            run = Run(cell, not rising, False, not rising, edges, load_f, later + ramp / 2 + clocked.SETTLE_S)
            found[f"d_closed_{name}"] = ChargeRun(run, "d", rising, later, since_later)

        # CK, rising with D away from Q so that Q switches
        if rising:
            run = Run(cell, True, False, False, (Edge("ck", at, True, QUICK_SLEW_S),), load_f, stop)
            found["ck_rise"] = ChargeRun(run, "ck", True, at, clocked.LEAD_S)
        elif cell == LATCH:
            run = Run(cell, True, True, None, (Edge("ck", at, False, QUICK_SLEW_S),), load_f, stop)
            found["ck_fall"] = ChargeRun(run, "ck", False, at, clocked.LEAD_S)
        else:
            edges = (Edge("ck", at, True, QUICK_SLEW_S), Edge("ck", later, False, QUICK_SLEW_S))
            run = Run(cell, True, False, False, edges, load_f, later + ramp / 2 + clocked.SETTLE_S)
            found["ck_fall"] = ChargeRun(run, "ck", False, later, since_later)
    return found


def read_charges(waves: Waves, job: ChargeRun) -> dict[str, float]:
    """Charge over swing of both pins of the pair that moved, each by the way it moved."""
    k = int(np.searchsorted(waves.time, job.since_s))
    time = waves.time[k:]
    found = {}
    for node, rising in ((job.pin, job.rising), (f"{job.pin}_n", not job.rising)):
        value = charge(time, waves[f"i(v{node})"][k:], job.at_s) / decks.SWING_V
        found[node.upper()] = value if rising else -value
    return found


def capacitances(charges: dict[str, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Greatest charge over swing of each pin per direction, over the runs; the greater direction as the pin's."""
    table: dict[str, dict[str, float]] = {}
    for name, found in charges.items():
        direction = name.rsplit("_", 1)[1]
        for pin, value in found.items():
            moved = direction if not pin.endswith("_N") else ("fall" if direction == "rise" else "rise")
            if not value > 0:
                raise MeasureError(f"the {moved} capacitance of {pin} came out as {value:.3g} F in the {name} run")
            entry = table.setdefault(pin, {})
            entry[moved] = max(entry.get(moved, 0.0), value)
    for pin, entry in table.items():
        if set(entry) != {"rise", "fall"}:
            raise MeasureError(f"{pin} has no {'rise' if 'rise' not in entry else 'fall'} capacitance")
        entry["capacitance"] = max(entry["rise"], entry["fall"])
    return table


# delays and slews

def prelude(ck: bool, start: bool, d: bool) -> tuple[list[Edge], float]:
    """From a balanced clock (storing D's start) to the clock level ck, then D to d; and when all is settled."""
    ramp = ramp_s(QUICK_SLEW_S)
    at = PRELUDE_START_S + ramp / 2
    edges = [Edge("ck", at, ck, QUICK_SLEW_S)]
    if d != start:
        at += ramp + PRELUDE_SETTLE_S
        edges.append(Edge("d", at, d, QUICK_SLEW_S))
    return edges, at + ramp / 2 + PRELUDE_SETTLE_S


@dataclass(frozen=True)
class Timed:
    """A run, the time of the edge it measures and a time before that edge when Q is settled."""
    run: Run
    at_s: float
    since_s: float


def switch_run(cell: str, related: str, rising: bool, slew_s: float, load_f: float) -> Timed:
    """Q moves to the rising (or falling) state on a clock or data edge, from a balanced clock."""
    if related == "CK":
        edges, since = prelude(False, not rising, rising)
    elif cell == LATCH:
        edges, since = prelude(True, not rising, not rising)
    else:
        raise ValueError(f"{cell} has no arc from D to Q")
    at = since + ramp_s(slew_s) / 2
    edges.append(Edge(related.lower(), at, True if related == "CK" else rising, slew_s))
    stop = at + ramp_s(slew_s) / 2 + clocked.SETTLE_S + clocked.SETTLE_S_PER_F * load_f
    return Timed(Run(cell, not rising, None, None, tuple(edges), load_f, stop), at, since)


@dataclass(frozen=True)
class Switch:
    delay_s: float
    q_slew_s: float
    q_n_slew_s: float


def read_switch(waves: Waves, timed: Timed, rising: bool) -> Switch:
    since = timed.since_s
    switched = races.switch_time(waves, since, rising)
    if switched is None:
        raise MeasureError(f"Q does not {'rise' if rising else 'fall'} after the edge at {timed.at_s * 1e12:.2f} ps")
    k = int(np.searchsorted(waves.time, since))
    time = waves.time[k:]
    return Switch(switched - timed.at_s,
                  slew(time, waves["v(q)"][k:], since, decks.SLEW_LOW, decks.SLEW_HIGH),
                  slew(time, waves["v(q_n)"][k:], since, decks.SLEW_LOW, decks.SLEW_HIGH))


def arc_tables(points: list[tuple[bool, int, int]], switches: list[Switch], shape: tuple[int, int]):
    """Q and Q_N tables from the runs that make Q rise and fall."""
    names = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    tables = {pin: {name: [[0.0] * shape[1] for _ in range(shape[0])] for name in names} for pin in ("Q", "Q_N")}
    q, q_n = tables["Q"], tables["Q_N"]
    for (rising, i, j), found in zip(points, switches):
        if rising:
            q["cell_rise"][i][j] = q_n["cell_fall"][i][j] = found.delay_s
            q["rise_transition"][i][j] = found.q_slew_s
            q_n["fall_transition"][i][j] = found.q_n_slew_s
        else:
            q["cell_fall"][i][j] = q_n["cell_rise"][i][j] = found.delay_s
            q["fall_transition"][i][j] = found.q_slew_s
            q_n["rise_transition"][i][j] = found.q_n_slew_s
    return tables


# setup and hold

@dataclass(frozen=True)
class Race:
    run: Run
    clock_s: float
    data_s: float
    since_s: float


def race_run(cell: str, kind: str, rising: bool, gap_s: float, data_slew_s: float, clock_slew_s: float,
             load_f: float) -> Race:
    """D moves (rising or falling) gap_s before the active clock edge for setup, after it for hold.

    The active edge is the rising one of the flip-flop and the closing, falling one of the
    latch. The flip-flop's Q starts away from the value that the clock should store, so it switches.
    """
    if cell == FLIP_FLOP:
        stored = rising if kind == "setup" else not rising
        edges, since = prelude(False, not stored, not rising)
        start = not stored
    else:
        edges, since = prelude(True, not rising, not rising)
        start = not rising
    offset = -gap_s if kind == "setup" else gap_s
    clock = since + max(ramp_s(clock_slew_s) / 2, ramp_s(data_slew_s) / 2 - offset)
    data = clock + offset
    stop = max(clock + ramp_s(clock_slew_s) / 2, data + ramp_s(data_slew_s) / 2)
    stop += clocked.SETTLE_S + clocked.SETTLE_S_PER_F * load_f
    edges += [Edge("ck", clock, cell == FLIP_FLOP, clock_slew_s), Edge("d", data, rising, data_slew_s)]
    return Race(Run(cell, start, None, None, tuple(edges), load_f, stop), clock, data, since)


def race_works(cell: str, kind: str, rising: bool, waves: Waves, race: Race, reference: races.Reference) -> bool:
    if cell == LATCH and kind == "hold":
        return races.works_holding(races.glitch(waves, race.since_s), reference)
    stored = rising if kind == "setup" else not rising
    switched = races.switch_time(waves, race.since_s, stored)
    event = race.data_s if cell == LATCH else race.clock_s
    return races.works_switching(None if switched is None else switched - event, reference)


def seeded_steps(ramps: list[float]) -> list[float]:
    """First step of a search seeded from the point before it on an axis, from the gap between their ramps."""
    return [max(SEEDED_STEP_S, SEEDED_STEP_SHARE * (ramps[k] - ramps[k - 1])) for k in range(1, len(ramps))]


def seeded_table(search_point: Callable[[int, int, float, float], Found], data_ramps: list[float],
                 clock_ramps: list[float], like: list[list[Found]] | None = None) -> list[list[Found]]:
    """Each point's search seeded from a neighbour: along the first row, then down each column side by side.

    A table for the other data edge takes each point's seed from like, the same point of the
    first edge's table, and runs every point side by side.
    """
    rows, columns = len(data_ramps), len(clock_ramps)
    if like is not None:
        points = [(i, j) for i in range(rows) for j in range(columns)]
        found = together(*[lambda i=i, j=j: search_point(i, j, like[i][j].passing, RESOLUTION_S) for i, j in points])
        return [found[i * columns:(i + 1) * columns] for i in range(rows)]
    across, down = seeded_steps(clock_ramps), seeded_steps(data_ramps)
    table: list[list[Found | None]] = [[None] * columns for _ in range(rows)]
    table[0][0] = search_point(0, 0, GUESS_S, FIRST_STEP_S)
    for j in range(1, columns):
        table[0][j] = search_point(0, j, table[0][j - 1].passing, across[j - 1])

    def column(j: int) -> None:
        for i in range(1, rows):
            table[i][j] = search_point(i, j, table[i - 1][j].passing, down[i - 1])

    together(*[lambda j=j: column(j) for j in range(columns)])
    return table


# the whole corner

@dataclass
class Context:
    setups: dict[str, Setup]
    work: Path
    runner: Runner

    def waves(self, cell: str, name: str, run: Run, title: str) -> Waves:
        folder = self.work / cell / name
        try:
            return self.runner.waves(folder, clocked.transient(self.setups[cell], run, title), clocked.WAVE_VECTORS)
        except MeasureError as error:
            raise MeasureError(f"{folder}: {error}") from None


def characterise(setups: dict[str, Setup], work: Path, jobs: int, load_unit_f: float) -> tuple[dict[str, Result], int]:
    """Both cells at one corner; the flip-flop's toggle limit sets the clock's max_transition of both."""
    if set(setups) != set(clocked.CELLS):
        raise ValueError(f"the clocked cells are {', '.join(clocked.CELLS)}")
    context = Context(setups, Path(work), Runner(jobs))
    results = {cell: Result(cell, setup) for cell, setup in setups.items()}
    loads = [fanout * load_unit_f for fanout in FANOUTS]
    light = loads[0]
    for result in results.values():
        result.loads_f = loads
        result.data_slews_s = [SLEWS_S[k] for k in CONSTRAINT_DATA]
        result.data_max_transition_s = SLEWS_S[-1]

    # first the toggle limit, operating points, capacitance and the latch's data arc
    def limit() -> Found:
        flip_flop = setups[FLIP_FLOP]

        def passes_all(slews: list[float]) -> list[bool]:
            def one(slew_s: float) -> bool:
                folder = context.work / FLIP_FLOP / f"toggle_{slew_s * 1e12:.3f}ps"
                try:
                    waves = context.runner.waves(folder, clocked.toggle(flip_flop, slew_s), clocked.TOGGLE_VECTORS)
                    return toggle.judge(waves, slew_s).passed
                except MeasureError as error:
                    raise MeasureError(f"{folder}: {error}") from None
            return together(*[lambda slew_s=slew_s: one(slew_s) for slew_s in slews])

        return toggle.edge_limit(passes_all, jobs)

    def statics(cell: str) -> None:
        runs = static_runs(cell, light)

        def one(k: int, name: str) -> Static:
            run, stored = runs[name]
            return read_static(context.waves(cell, f"static_{k}", run, f"static {name}"), stored)

        found = together(*[lambda k=k, name=name: one(k, name) for k, name in enumerate(runs)])
        results[cell].states = dict(zip(runs, found))

    def charges(cell: str) -> None:
        runs = charge_runs(cell, light)

        def one(name: str, job: ChargeRun) -> dict[str, float]:
            return read_charges(context.waves(cell, f"capacitance_{name}", job.run, f"capacitance, {name}"), job)

        found = together(*[lambda name=name, job=job: one(name, job) for name, job in runs.items()])
        results[cell].capacitance = capacitances(dict(zip(runs, found)))

    def table(cell: str, related: str, slews: list[float]) -> Arc:
        points = [(rising, i, j) for rising in (True, False) for i in range(len(slews)) for j in range(len(loads))]

        def one(point: tuple[bool, int, int]) -> Switch:
            rising, i, j = point
            timed = switch_run(cell, related, rising, slews[i], loads[j])
            name = f"{related.lower()}_{'rise' if rising else 'fall'}_{i}_{j}"
            return read_switch(context.waves(cell, name, timed.run, f"{related} to Q, {name}"), timed, rising)

        switches = together(*[lambda point=point: one(point) for point in points])
        return Arc(related, list(slews), arc_tables(points, switches, (len(slews), len(loads))))

    found_limit, results[LATCH].arcs["D"], *_ = together(
        limit, lambda: table(LATCH, "D", SLEWS_S), lambda: statics(LATCH), lambda: statics(FLIP_FLOP),
        lambda: charges(LATCH), lambda: charges(FLIP_FLOP))

    # clock index, ending at the clock's max_transition
    clock_end = float(toggle.max_transition_s(found_limit.failing))
    clock_slews = [share * clock_end for share in CLOCK_SHARES]
    for result in results.values():
        result.edge_limit = found_limit
        result.clock_max_transition_s = clock_end
        result.clock_slews_s = [clock_slews[k] for k in CONSTRAINT_CLOCK]

    # clock to Q
    arcs = together(*[lambda cell=cell: table(cell, "CK", clock_slews) for cell in clocked.CELLS])
    for cell, arc in zip(clocked.CELLS, arcs):
        results[cell].arcs["CK"] = arc

    # setup and hold against the active clock edge
    def reference(cell: str, kind: str, rising: bool, i: int, j: int) -> races.Reference:
        if cell == FLIP_FLOP:
            q_rises = rising if kind == "setup" else not rising
            delays = results[cell].arcs["CK"].tables["Q"]["cell_rise" if q_rises else "cell_fall"]
            return races.Reference(delay_s=delays[CONSTRAINT_CLOCK[j]][0])
        if kind == "setup":
            delays = results[cell].arcs["D"].tables["Q"]["cell_rise" if rising else "cell_fall"]
            return races.Reference(delay_s=delays[CONSTRAINT_DATA[i]][0])
        far = ramp_s(results[cell].data_slews_s[i]) / 2 + ramp_s(results[cell].clock_slews_s[j]) / 2 + FAR_S
        race = race_run(cell, kind, rising, far, results[cell].data_slews_s[i], results[cell].clock_slews_s[j], light)
        name = f"{kind}_{'rise' if rising else 'fall'}_{i}_{j}_far"
        waves = context.waves(cell, name, race.run, f"{kind} {name}")
        share = races.glitch(waves, race.since_s)
        if share is None:
            raise MeasureError(f"{cell} loses its state with the data {far * 1e12:.1f} ps after the clock")
        return races.Reference(glitch=share)

    def constraint(cell: str, kind: str, rising: bool, like: list[list[Found]] | None) -> list[list[Found]]:
        result = results[cell]
        direction = "rise" if rising else "fall"

        def search_point(i: int, j: int, seed: float, step: float) -> Found:
            expected = reference(cell, kind, rising, i, j)
            data_slew, clock_slew = result.data_slews_s[i], result.clock_slews_s[j]

            def passes(gap_s: float) -> bool:
                race = race_run(cell, kind, rising, gap_s, data_slew, clock_slew, light)
                name = f"{kind}_{direction}_{i}_{j}_{gap_s * 1e12:+.4f}ps"
                waves = context.waves(cell, name, race.run, f"{kind} {name}")
                try:
                    return race_works(cell, kind, rising, waves, race, expected)
                except MeasureError as error:
                    raise MeasureError(f"{context.work / cell / name}: {error}") from None

            return least_passing(passes, seed, step, RESOLUTION_S, REACH_S)

        data_ramps = [ramp_s(slew_s) for slew_s in result.data_slews_s]
        clock_ramps = [ramp_s(slew_s) for slew_s in result.clock_slews_s]
        return seeded_table(search_point, data_ramps, clock_ramps, like)

    def both_edges(cell: str, kind: str) -> None:
        rise = constraint(cell, kind, True, None)
        fall = constraint(cell, kind, False, rise)
        results[cell].searches[kind] = {"rise": rise, "fall": fall}
        results[cell].constraints[kind] = {direction: [[point.passing for point in row] for row in found]
                                           for direction, found in (("rise", rise), ("fall", fall))}

    together(*[lambda cell=cell, kind=kind: both_edges(cell, kind) for cell in clocked.CELLS for kind in KINDS])
    return results, context.runner.count


# figures

PREFIXES = {LATCH: "latch", FLIP_FLOP: "dff"}
FIGURE_SLEW_S = 8e-12


def at_slew(arc: Arc, name: str, slew_s: float, column: int) -> float:
    """One table entry at a slew between index points, interpolated along the slew."""
    values = [row[column] for row in arc.tables["Q"][name]]
    if not arc.slews_s[0] <= slew_s <= arc.slews_s[-1]:
        raise ValueError(f"{slew_s * 1e12:g} ps lies outside the index of {arc.related}")
    return float(np.interp(slew_s, arc.slews_s, values))


def slowest(arc: Arc, slew_s: float, column: int) -> float:
    return max(at_slew(arc, name, slew_s, column) for name in ("cell_rise", "cell_fall"))


def least_swing_v(states: dict[str, Static]) -> float:
    return min(abs(state.q_v - state.q_n_v) for state in states.values())


def figures(results: dict[str, Result]) -> list[str]:
    """name = value lines: each cell's swing, pin capacitance, delays at an 8 ps edge into one fan-out,
    setup and hold at the middle of their tables (the greater of rise and fall), and the clock edge limit."""
    lines = []
    fan_out_of_one = FANOUTS.index(1)
    for cell, result in results.items():
        prefix = PREFIXES[cell]
        lines.append(f"{prefix}_swing_mv = {least_swing_v(result.states) * 1e3:.1f}")
        for pin in ("D", "CK"):
            lines.append(f"{prefix}_capacitance_{pin.lower()}_ff = {result.capacitance[pin]['capacitance'] * 1e15:.3f}")
        lines.append(f"{prefix}_ck_q_fo1_ps = {slowest(result.arcs['CK'], FIGURE_SLEW_S, fan_out_of_one) * 1e12:.3f}")
        if "D" in result.arcs:
            lines.append(f"{prefix}_d_q_fo1_ps = {slowest(result.arcs['D'], FIGURE_SLEW_S, fan_out_of_one) * 1e12:.3f}")
        middle = len(CONSTRAINT_DATA) // 2, len(CONSTRAINT_CLOCK) // 2
        for kind in KINDS:
            value = max(result.constraints[kind][direction][middle[0]][middle[1]] for direction in ("rise", "fall"))
            lines.append(f"{prefix}_{kind}_ps = {value * 1e12:.2f}")
        lines.append(f"{prefix}_ck_max_transition_ps = {result.clock_max_transition_s * 1e12:.1f}")
    if results:
        limit = next(iter(results.values())).edge_limit
        lines.append(f"clock_edge_limit_ps = {limit.failing * 1e12:.2f}")
    return lines
