"""ngspice decks for cml_latch_1 and cml_dff_1 beside their cml_bias_1."""

from dataclasses import dataclass

from . import decks
from .decks import Setup, header, ramp_s, supplies

LATCH = "cml_latch_1"
FLIP_FLOP = "cml_dff_1"
CELLS = (LATCH, FLIP_FLOP)
PORTS = ["D", "D_N", "CK", "CK_N", "Q", "Q_N", "VB", "VCC", "VEE"]
PAIRS = ("d", "ck")

WAVES = "wave.txt"
WAVE_VECTORS = ["v(d)", "v(d_n)", "v(ck)", "v(ck_n)", "v(q)", "v(q_n)",
                "i(vvcc)", "i(vd)", "i(vd_n)", "i(vck)", "i(vck_n)"]
TOGGLE_VECTORS = ["v(ck)", "v(ck_n)", "v(q)", "v(q_n)"]

# time for the state that .ic sets to settle before the first edge
LEAD_S = 30e-12

# ngspice breaks its steps at every corner of a PWL source, so a ramp needs only a few steps
# of its own; against 0.25 ps and 20 steps a ramp, as the buffer's runs take, delays move by
# 0.2 % (0.75 % on a 2 ps data edge) and slews by 1.2 % at most, at half the steps
MAX_STEP_S = 0.5e-12
STEPS_PER_RAMP = 4

# settling after the last edge, and 6.5 RL C or more after an output edge
SETTLE_S = 40e-12
SETTLE_S_PER_F = 1.0e3

# Output levels that .ic holds a stored state at during the operating point. They are the
# latch's own swing, because the operating point sets each HBT's temperature, which then takes
# nanoseconds to follow; at 0.2 V the toggle failed 1 ps early in its first period.
IC_SWING_V = 0.35

# Toggle runs at the clock rate where a slow edge fails. A run starts from a still clock, and
# every period is judged, the first too, because self-heating (a thermal time constant near
# 5 ns) leaves the first periods after a still clock worse than the later ones: every failure
# seen near the limit showed by the second period, and 30-period runs just under it passed.
TOGGLE_HZ = 1e9
TOGGLE_MAX_STEP_S = 0.5e-12
TOGGLE_PERIODS = 3
TOGGLE_STEP_LIMIT = 12000


@dataclass(frozen=True)
class Edge:
    """One edge of a pair, placed by its differential zero crossing."""
    pair: str
    at_s: float
    rising: bool
    slew_s: float


@dataclass(frozen=True)
class Run:
    """A transient from a held state: levels of D and CK, the stored Q (None leaves it to the cell), edges and load.

    A clock level of None starts CK and CK_N level with each other, half way.
    """
    cell: str
    d: bool
    ck: bool | None
    q: bool | None
    edges: tuple[Edge, ...]
    load_f: float
    stop_s: float

    def __post_init__(self):
        if self.cell not in CELLS:
            raise ValueError(f"{self.cell} is none of {', '.join(CELLS)}")
        for pair in PAIRS:
            level = getattr(self, pair)
            ends = 0.0
            if level is None and pair == "d":
                raise ValueError("D starts at a level")
            for edge in sorted((edge for edge in self.edges if edge.pair == pair), key=lambda edge: edge.at_s):
                if edge.rising == level:
                    raise ValueError(f"{pair.upper()} {'rises' if edge.rising else 'falls'} at "
                                     f"{edge.at_s * 1e12:g} ps from the level it already has")
                begins = edge.at_s - ramp_s(edge.slew_s) / 2
                if begins < ends:
                    raise ValueError(f"the {pair.upper()} edge at {edge.at_s * 1e12:g} ps starts before the one ahead "
                                     f"of it ends, or before the run starts")
                ends = edge.at_s + ramp_s(edge.slew_s) / 2
                level = edge.rising
            if ends > self.stop_s:
                raise ValueError(f"the run stops at {self.stop_s * 1e12:g} ps, inside a {pair.upper()} edge")


def step_s(run: Run) -> float:
    """Largest step of a run, with its step count held to the characteriser's limit."""
    step = min([MAX_STEP_S] + [ramp_s(edge.slew_s) / STEPS_PER_RAMP for edge in run.edges])
    if run.stop_s / step > decks.STEP_LIMIT:
        raise ValueError(f"a run of {run.stop_s * 1e12:g} ps at {step * 1e12:g} ps steps needs "
                         f"{run.stop_s / step:.0f} steps, over {decks.STEP_LIMIT}")
    return step


def source(pair: str, run: Run, vdd: float) -> list[str]:
    """PWL sources of one pair, its complement moving the other way."""
    high, low = vdd, vdd - decks.SWING_V
    start = getattr(run, pair)
    points = [(0.0, start)]
    for edge in sorted((edge for edge in run.edges if edge.pair == pair), key=lambda edge: edge.at_s):
        half = ramp_s(edge.slew_s) / 2
        points += [(edge.at_s - half, start), (edge.at_s + half, edge.rising)]
        start = edge.rising

    def volts(level: bool | None, true: bool) -> float:
        return (high + low) / 2 if level is None else high if level == true else low

    lines = []
    for node, true in ((pair, True), (f"{pair}_n", False)):
        pwl = " ".join(f"{time:.6g} {volts(level, true):g}" for time, level in points)
        lines.append(f"v{node} {node} 0 pwl({pwl})")
    return lines


def stored(q: bool, vdd: float) -> str:
    high, low = vdd, vdd - IC_SWING_V
    return f".ic v(q)={high if q else low:g} v(q_n)={low if q else high:g}"


def transient(setup: Setup, run: Run, title: str) -> str:
    vdd = setup.corner.vdd
    step = step_s(run)
    lines = header(f"{run.cell} {title} at {setup.corner.name}", setup) + supplies(setup) + [
        "",
        "* input pairs",
        *source("d", run, vdd),
        *source("ck", run, vdd),
        "",
        "* cell under test",
        f"xdut d d_n ck ck_n q q_n vb vcc vee {run.cell}",
        f"cq q vee {run.load_f:g}",
        f"cq_n q_n vee {run.load_f:g}",
    ]
    if run.q is not None:
        lines += ["", "* stored state", stored(run.q, vdd)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {run.stop_s:.9g} 0 {step:.6g}",
        f"wrdata {WAVES} {' '.join(WAVE_VECTORS)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def toggle_window(slew_s: float) -> tuple[float, float, float]:
    """First rising clock crossing, stop time and largest step of a toggle run."""
    period = 1 / TOGGLE_HZ
    ramp = ramp_s(slew_s)
    if ramp >= period / 2:
        raise ValueError(f"a clock edge of {slew_s * 1e12:g} ps does not fit in half a period at "
                         f"{TOGGLE_HZ / 1e9:g} GHz")
    first = LEAD_S + ramp / 2
    stop = first + (TOGGLE_PERIODS - 0.5) * period + LEAD_S
    step = min(TOGGLE_MAX_STEP_S, ramp / STEPS_PER_RAMP)
    if stop / step > TOGGLE_STEP_LIMIT:
        raise ValueError(f"a toggle run with {slew_s * 1e12:g} ps edges needs {stop / step:.0f} steps, "
                         f"over {TOGGLE_STEP_LIMIT}")
    return first, stop, step


def toggle(setup: Setup, slew_s: float) -> str:
    """cml_dff_1 dividing by two (Q_N to D, Q to D_N), clocked by a trapezoid of the given 20 to 80 % edge."""
    vdd = setup.corner.vdd
    high, low = vdd, vdd - decks.SWING_V
    period = 1 / TOGGLE_HZ
    ramp = ramp_s(slew_s)
    first, stop, step = toggle_window(slew_s)
    delay = first - ramp / 2
    width = period / 2 - ramp
    title = f"{FLIP_FLOP} toggle at {setup.corner.name}, {TOGGLE_HZ / 1e9:g} GHz clock with {slew_s * 1e12:g} ps edges"
    lines = header(title, setup) + supplies(setup) + [
        "",
        "* clock pair",
        f"vck ck 0 pulse({low:g} {high:g} {delay:g} {ramp:g} {ramp:g} {width:g} {period:g})",
        f"vck_n ck_n 0 pulse({high:g} {low:g} {delay:g} {ramp:g} {ramp:g} {width:g} {period:g})",
        "",
        "* divide-by-2",
        f"xdut q_n q ck ck_n q q_n vb vcc vee {FLIP_FLOP}",
        "",
        "* power-up state",
        stored(False, vdd),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
        f"wrdata {WAVES} {' '.join(TOGGLE_VECTORS)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
