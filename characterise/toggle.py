"""The slowest clock edge at which cml_dff_1 still divides by two, wired as a toggle."""

from dataclasses import dataclass

import numpy as np

from . import clocked
from .decks import ramp_s
from .search import Found, SearchError, section
from .waves import MeasureError, Waves

# A slow edge leaves master and slave transparent together, and the loop then runs round
# more than once; the edge is searched between these ends to this resolution.
FASTEST_S = 10e-12
SLOWEST_S = 160e-12
RESOLUTION_S = 1e-12

# max_transition of CK and CK_N as a share of the failing edge, on a 1 ps grid
MARGIN = 0.7
GRID_S = 1e-12

# a toggle is counted when Q - Q_N passes this share of its held level, the other way from the last
HYSTERESIS = 0.2

# the clock source's crossings against where the deck puts them
CLOCK_TOLERANCE_S = 0.5e-12


@dataclass(frozen=True)
class Verdict:
    passed: bool
    counts: tuple[int, ...]


def toggle_times(time: np.ndarray, value: np.ndarray, threshold: float) -> np.ndarray:
    """Times at which value reaches threshold on the other side from where it last was."""
    side = np.where(value > threshold, 1, np.where(value < -threshold, -1, 0))
    marked = np.nonzero(side)[0]
    if not len(marked):
        return np.array([])
    turns = marked[1:][side[marked[1:]] != side[marked[:-1]]]
    return time[turns]


def zero_crossings(time: np.ndarray, value: np.ndarray) -> np.ndarray:
    above = value >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def judge(waves: Waves, slew_s: float) -> Verdict:
    """One output toggle in every clock period, each period centred on its rising clock crossing."""
    period = 1 / clocked.TOGGLE_HZ
    first, stop, step = clocked.toggle_window(slew_s)
    if waves.time[-1] < stop - step:
        raise MeasureError(f"the toggle run ends at {waves.time[-1] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")

    # the clock where the deck put it
    clock = waves["v(ck)"] - waves["v(ck_n)"]
    rising = first + period * np.arange(clocked.TOGGLE_PERIODS)
    crossings = zero_crossings(waves.time, clock)
    for at in rising:
        if not len(crossings) or np.min(np.abs(crossings - at)) > CLOCK_TOLERANCE_S:
            raise MeasureError(f"the clock does not cross near {at * 1e12:.1f} ps")

    # toggles of Q per period
    output = waves["v(q)"] - waves["v(q_n)"]
    held = abs(float(np.interp(first - ramp_s(slew_s) / 2, waves.time, output)))
    if held < 0.1:
        raise MeasureError(f"Q holds only {held * 1e3:.1f} mV before the first clock edge")
    times = toggle_times(waves.time, output, HYSTERESIS * held)
    counts = tuple(int(np.sum((times >= at - period / 2) & (times < at + period / 2))) for at in rising)
    return Verdict(all(count == 1 for count in counts), counts)


def max_transition_s(failing_s: float) -> float:
    return np.floor(MARGIN * failing_s / GRID_S + 1e-9) * GRID_S


def edge_limit(passes_all, ways: int) -> Found:
    """Bracket of the slowest passing and fastest failing edge, both ends checked first."""
    fastest, slowest = passes_all([FASTEST_S, SLOWEST_S])
    if not fastest:
        raise SearchError(f"the toggle fails even with {FASTEST_S * 1e12:g} ps clock edges")
    if slowest:
        raise SearchError(f"the toggle still works with {SLOWEST_S * 1e12:g} ps clock edges")
    found = section(passes_all, FASTEST_S, SLOWEST_S, RESOLUTION_S, ways)
    found.runs[:0] = [(FASTEST_S, True), (SLOWEST_S, False)]
    return found
