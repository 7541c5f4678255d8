"""Whether a clocked cell stores the right value when its data and clock edges come close together."""

from dataclasses import dataclass

import numpy as np

from .waves import MeasureError, Waves

# signoff's arcs check holds a setup or hold entry to this: the cell works at the tabled value,
# and is disturbed 30 % (at least 2 ps) short of it, against a run with the data far from the
# clock, where disturbed means a failure, a later output edge or a larger glitch. We take as the
# limit the value at which the output is pushed out by PUSHOUT, or, where it must hold, moves
# towards the other state by GLITCH of its swing more than it does with the data far away. Both
# grow steeply as the edges close in, so a run 2 ps shorter is disturbed well past the 1 % of
# delay or 2 % of swing that signoff looks for.
PUSHOUT = 0.1
GLITCH = 0.1

# an output that ends nearer zero than this share of its starting level did not settle
END_SHARE = 0.5


def differential(waves: Waves) -> np.ndarray:
    return waves["v(q)"] - waves["v(q_n)"]


def level_at(waves: Waves, time_s: float) -> float:
    if not waves.time[0] <= time_s <= waves.time[-1]:
        raise MeasureError(f"{time_s * 1e12:g} ps is outside the run, which ends at {waves.time[-1] * 1e12:g} ps")
    return float(np.interp(time_s, waves.time, differential(waves)))


def switch_time(waves: Waves, since: float, rising: bool) -> float | None:
    """Last differential zero crossing of Q after since, when Q ends in the new state; None when it does not."""
    time, value = waves.time, differential(waves)
    start = level_at(waves, since)
    if (start < 0) != rising:
        raise MeasureError(f"Q starts at {start:+.3f} V, already in the state it should move to")
    sign = 1.0 if rising else -1.0
    if sign * value[-1] < END_SHARE * abs(start):
        return None
    above = value >= 0
    changes = np.nonzero((above[1:] != above[:-1]) & (time[1:] > since))[0]
    if not len(changes):
        return None
    i = changes[-1]
    v0, v1 = value[i], value[i + 1]
    return float(time[i] - v0 * (time[i + 1] - time[i]) / (v1 - v0))


def swing_v(waves: Waves, since: float) -> float:
    held = abs(level_at(waves, since))
    if held < 0.1:
        raise MeasureError(f"Q holds only {held * 1e3:.1f} mV before the edges")
    return held


def glitch(waves: Waves, since: float) -> float | None:
    """Largest move of Q towards the other state after since, as a share of its held level; None when it flips."""
    time, value = waves.time, differential(waves)
    start = level_at(waves, since)
    held = swing_v(waves, since)
    sign = 1.0 if start > 0 else -1.0
    after = value[time >= since] * sign
    if after.min() <= 0 or after[-1] < END_SHARE * held:
        return None
    return float((held - after.min()) / held)


@dataclass(frozen=True)
class Reference:
    """What a run with the data far from the clock gives: the output's delay from its event, or its glitch."""
    delay_s: float | None = None
    glitch: float | None = None

    def __post_init__(self):
        if (self.delay_s is None) == (self.glitch is None):
            raise ValueError("a reference holds a delay or a glitch, not both or neither")


def works_switching(delay_s: float | None, reference: Reference) -> bool:
    if reference.delay_s is None or not reference.delay_s > 0:
        raise MeasureError(f"the reference delay {reference.delay_s!r} is not a positive time")
    return delay_s is not None and bool(delay_s <= (1 + PUSHOUT) * reference.delay_s)


def works_holding(share: float | None, reference: Reference) -> bool:
    if reference.glitch is None:
        raise MeasureError("the reference holds no glitch")
    return share is not None and bool(share <= reference.glitch + GLITCH)
