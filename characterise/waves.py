"""Delays, slews and charges read from the waveforms of an edge run."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

# an output that moves less than this did not switch
MIN_SWING_V = 0.1

# share of the swing that an output may still move over the last tenth of a run
SETTLED = 0.01


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Waves:
    time: np.ndarray
    signals: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.signals[name]


def read_waves(path: Path, names: list[str]) -> Waves:
    """Columns that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    heading = lines[0].split()
    if heading[1:] != names:
        raise MeasureError(f"{path} has columns {' '.join(heading)}, expected time and {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(heading):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, expected {len(heading)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return Waves(data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)})


def crossing(time: np.ndarray, value: np.ndarray, level: float, after: float = -np.inf) -> float:
    """First time after a given time that value passes level, linearly interpolated."""
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for i in changes:
        if time[i + 1] < after:
            continue
        v0, v1 = value[i], value[i + 1]
        return float(time[i] + (level - v0) * (time[i + 1] - time[i]) / (v1 - v0))
    raise MeasureError(f"the signal never passes {level:.6g}")


def levels(time: np.ndarray, value: np.ndarray, since: float) -> tuple[float, float]:
    """Start and end level of a signal that switched once after a given time, checked as settled."""
    start, end = float(value[0]), float(value[-1])
    swing = abs(end - start)
    if swing < MIN_SWING_V:
        raise MeasureError(f"the output moved {swing * 1e3:.1f} mV, under {MIN_SWING_V * 1e3:.0f} mV")
    tail = time[-1] - 0.1 * (time[-1] - since)
    drift = abs(end - float(np.interp(tail, time, value)))
    if drift > SETTLED * swing:
        raise MeasureError(f"the output still moves {drift * 1e3:.2f} mV at the end of the run")
    return start, end


def slew(time: np.ndarray, value: np.ndarray, since: float, low: float, high: float) -> float:
    """Time between the low and high shares of a signal's own swing."""
    start, end = levels(time, value, since)
    first = crossing(time, value, start + low * (end - start))
    second = crossing(time, value, start + high * (end - start))
    return second - first


@dataclass(frozen=True)
class Edge:
    delay_s: float
    y_slew_s: float
    y_n_slew_s: float
    charge_a_c: float
    charge_a_n_c: float


def charge(time: np.ndarray, current: np.ndarray, at: float) -> float:
    """Charge into a pin over an edge, less the static base current before and after it.

    ngspice gives a source's current as flowing into its positive node, so the
    pin's current is its negative.
    """
    into = -current
    base = np.where(time < at, into[0], into[-1])
    excess = into - base
    return float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time)))


def measure_edge(waves: Waves, low: float, high: float) -> Edge:
    """Differential zero crossings for the delay, single-ended shares of each output's swing for the slews."""
    t = waves.time
    t_in = crossing(t, waves["v(a)"] - waves["v(a_n)"], 0.0)
    t_out = crossing(t, waves["v(y)"] - waves["v(y_n)"], 0.0, after=t_in)
    return Edge(
        delay_s=t_out - t_in,
        y_slew_s=slew(t, waves["v(y)"], t_in, low, high),
        y_n_slew_s=slew(t, waves["v(y_n)"], t_in, low, high),
        charge_a_c=charge(t, waves["i(va)"], t_in),
        charge_a_n_c=charge(t, waves["i(va_n)"], t_in),
    )
