"""Rate rule of the static divide-by-2 at one input frequency, and the fmax search over it."""

import math
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

COLUMNS = ("time", "in_p", "in_n", "out_p", "out_n")

SETTLE_S = 200e-12
OUTPUT_PERIODS = 16
SWING_MIN_MV = 200.0
SPREAD_MAX = 0.1

# measured input period against the one the bench asked for
PERIOD_TOLERANCE = 0.02

# a run may end this share of an input period short of the window's end, for rounding
END_TOLERANCE = 1e-3


class WaveError(ValueError):
    pass


class SearchError(RuntimeError):
    pass


# waveform file

def is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waves(path: Path | str) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"waveform file {path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path} is not readable: {error}") from None
    if not "".join(lines).strip():
        raise WaveError(f"{path} is empty")

    # header
    names = [name.lower() for name in lines[0].split()]
    if not names or any(is_number(name) for name in names):
        raise WaveError(f"{path} has no header line of column names")
    if len(set(names)) != len(names):
        raise WaveError(f"{path} names a column twice: {lines[0].strip()}")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)}")

    # rows
    rows = [line.split() for line in lines[1:]]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
    if len(rows) < 2:
        raise WaveError(f"{path} holds {len(rows)} time points, too few for a waveform")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        where = next(((number, text) for number, fields in enumerate(rows, start=2)
                      for text in fields if not is_number(text)), (0, "a field"))
        raise WaveError(f"{path} line {where[0]}: {where[1]!r} is not a number") from None
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise WaveError(f"{path} line {row + 2}: {rows[row][column]!r} is not a finite number")

    steps = np.diff(data[:, names.index("time")])
    if np.any(steps <= 0):
        line = int(np.argmax(steps <= 0)) + 3
        raise WaveError(f"{path} line {line}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


# crossings and the input clock

def crossings(time: np.ndarray, value: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Zero crossings, linearly interpolated, and whether each one rises."""
    above = value >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), above[index + 1]


@dataclass(frozen=True)
class Clock:
    """Input rising crossings after the settle time, counted from 0."""

    edges: np.ndarray
    period: float

    def periods(self, time: np.ndarray | float) -> np.ndarray:
        """Input periods since the first crossing, linear between crossings.

        Outside the crossings the measured period is carried on, because the
        run begins and ends part way through an input period.
        """
        time = np.asarray(time, dtype=float)
        last = len(self.edges) - 1
        inside = np.interp(time, self.edges, np.arange(last + 1))
        before = (time - self.edges[0]) / self.period
        after = last + (time - self.edges[-1]) / self.period
        return np.where(time < self.edges[0], before, np.where(time > self.edges[-1], after, inside))

    def time(self, periods: np.ndarray | float) -> np.ndarray:
        periods = np.asarray(periods, dtype=float)
        last = len(self.edges) - 1
        inside = np.interp(periods, np.arange(last + 1), self.edges)
        before = self.edges[0] + periods * self.period
        after = self.edges[-1] + (periods - last) * self.period
        return np.where(periods < 0, before, np.where(periods > last, after, inside))


def input_clock(time: np.ndarray, clock: np.ndarray, frequency_hz: float) -> Clock:
    at, rising = crossings(time, clock)
    edges = at[rising & (at > SETTLE_S)]
    if len(edges) < 2:
        raise WaveError(f"the input clock rises {len(edges)} times after {SETTLE_S * 1e12:.0f} ps")
    periods = np.diff(edges)
    period = float(np.median(periods))
    if abs(period * frequency_hz - 1) > PERIOD_TOLERANCE:
        raise WaveError(f"the input period is {period * 1e12:.3f} ps, not {1e12 / frequency_hz:.3f} ps "
                        f"within {PERIOD_TOLERANCE:.0%}")

    # a lost or extra clock crossing is the bench's fault, not the divider's
    stray = np.nonzero(np.abs(periods * frequency_hz - 1) > PERIOD_TOLERANCE)[0]
    if len(stray):
        first = stray[0]
        raise WaveError(f"input period {first} after the settle time is {periods[first] * 1e12:.3f} ps, not "
                        f"{1e12 / frequency_hz:.3f} ps within {PERIOD_TOLERANCE:.0%}")
    return Clock(edges, period)


def circular_mean(phase: np.ndarray) -> float:
    """Mean of phases in [0, 1) on the circle, nan for none."""
    if not len(phase):
        return math.nan
    angle = 2 * np.pi * phase
    return math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) / (2 * np.pi) % 1.0


def wrap(deviation: np.ndarray) -> np.ndarray:
    """Phase differences folded into (-0.5, 0.5]."""
    return deviation - np.ceil(deviation - 0.5)


# verdict at one frequency

@dataclass
class Verdict:
    passed: bool
    count_ok: bool
    swing_ok: bool
    phase_ok: bool
    swing_mv: float
    spread: float
    mean_phase: float
    rising: int
    falling: int
    input_period_s: float
    window_s: tuple[float, float]
    reasons: list[str] = field(default_factory=list)


def judge(waves: dict[str, np.ndarray], frequency_hz: float) -> Verdict:
    """Whether the divider passes at this input frequency, from columns as read_waves gives them."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise WaveError(f"input frequency {frequency_hz!r} Hz is not a positive number")
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise WaveError(f"the waveforms have no {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float)
    if any(np.shape(waves[name]) != time.shape for name in COLUMNS) or time.ndim != 1 or len(time) < 2:
        raise WaveError("the waveform columns differ in length or hold fewer than two points")
    out_p = np.asarray(waves["out_p"], dtype=float)
    out_n = np.asarray(waves["out_n"], dtype=float)
    if not all(np.all(np.isfinite(waves[name])) for name in COLUMNS) or np.any(np.diff(time) <= 0):
        raise WaveError("the waveforms hold a value that is not finite, or time does not increase")

    # input clock
    clock = input_clock(time, np.asarray(waves["in_p"]) - np.asarray(waves["in_n"]), frequency_hz)

    # output edges and their phase
    at, rising = crossings(time, out_p - out_n)
    keep = at > SETTLE_S
    at, rising = at[keep], rising[keep]
    position = clock.periods(at)
    phase = np.mod(position, 1.0)

    # window, half a period away from the edges; the edges after the settle time place it
    # and only the window's own edges are judged
    placing = circular_mean(phase)
    if math.isnan(placing):
        start = 0.0
    else:
        settle = float(clock.periods(SETTLE_S))
        start = settle + (placing + 0.5 - settle) % 1.0
    bounds = clock.time(start + 2 * np.arange(OUTPUT_PERIODS + 1))
    if bounds[-1] > time[-1] + END_TOLERANCE * clock.period:
        raise WaveError(f"the run ends at {time[-1] * 1e12:.1f} ps, before the window ends at "
                        f"{bounds[-1] * 1e12:.1f} ps")

    # count per pair of input periods
    pair = np.floor((position - start) / 2).astype(int)
    inside = (pair >= 0) & (pair < OUTPUT_PERIODS)
    ups = np.bincount(pair[inside & rising], minlength=OUTPUT_PERIODS)
    downs = np.bincount(pair[inside & ~rising], minlength=OUTPUT_PERIODS)
    bad = np.nonzero((ups != 1) | (downs != 1))[0]
    count_ok = len(bad) == 0

    # least swing over the pairs: each output's span, and half the differential span, so that
    # a movement of the outputs' common level never counts as swing
    spans = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        between = (time > low) & (time < high)
        for value, scale in ((out_p, 1.0), (out_n, 1.0), (out_p - out_n, 0.5)):
            samples = np.concatenate((np.interp([low, high], time, value), value[between]))
            spans.append(scale * (samples.max() - samples.min()))
    swing_mv = float(min(spans)) * 1e3
    swing_ok = swing_mv >= SWING_MIN_MV

    # phase spread on the circle, about the window's own mean
    mean = circular_mean(phase[inside])
    deviation = wrap(phase[inside] - mean)
    spread = float(np.max(np.abs(deviation))) if len(deviation) else math.nan
    phase_ok = spread <= SPREAD_MAX

    reasons = []
    if not count_ok:
        first = bad[0]
        reasons.append(f"count: {len(bad)} of {OUTPUT_PERIODS} pairs of input periods lack exactly one rising "
                       f"and one falling output crossing, the first holds {ups[first]} and {downs[first]}")
    if not swing_ok:
        reasons.append(f"swing: {swing_mv:.1f} mV is under {SWING_MIN_MV:.0f} mV")
    if not phase_ok:
        reasons.append("phase: no output crossing in the window" if math.isnan(spread) else
                       f"phase: an edge lies {spread:.3f} input period from the mean, over {SPREAD_MAX}")
    return Verdict(
        passed=count_ok and swing_ok and phase_ok,
        count_ok=count_ok,
        swing_ok=swing_ok,
        phase_ok=phase_ok,
        swing_mv=swing_mv,
        spread=spread,
        mean_phase=mean,
        rising=int(ups.sum()),
        falling=int(downs.sum()),
        input_period_s=clock.period,
        window_s=(float(bounds[0]), float(bounds[-1])),
        reasons=reasons,
    )


# fmax search

@dataclass
class Search:
    fmax_ghz: float
    runs: list[tuple[float, bool]]


def search(passes: Callable[[float], bool], start_ghz: float = 40.0, step_ghz: float = 10.0,
           resolution_ghz: float = 0.5, top_ghz: float = 400.0) -> Search:
    """Step up to the first failure, then bisect; fmax is the highest frequency that passed, 0 if none did."""
    if not (0 < start_ghz <= top_ghz and step_ghz > 0 and resolution_ghz > 0):
        raise ValueError("the search needs 0 < start <= top and positive step and resolution")
    runs: list[tuple[float, bool]] = []

    def run(frequency_ghz: float) -> bool:
        result = passes(frequency_ghz)
        if not isinstance(result, (bool, np.bool_)):
            raise SearchError(f"the run at {frequency_ghz} GHz gave {result!r}, not a verdict")
        runs.append((frequency_ghz, bool(result)))
        return bool(result)

    # steps
    low = None
    step = 0
    while True:
        frequency = start_ghz + step * step_ghz
        if frequency > top_ghz:
            raise SearchError(f"the divider passed every step from {start_ghz} to {top_ghz} GHz, "
                              f"so the search found no failure")
        if not run(frequency):
            high = frequency
            break
        low = frequency
        step += 1
    if low is None:
        return Search(0.0, runs)

    # bisection
    while high - low > resolution_ghz:
        middle = (low + high) / 2
        if not low < middle < high:
            break
        if run(middle):
            low = middle
        else:
            high = middle
    return Search(low, runs)
