"""Bisection for the boundary between passing and failing values of one figure."""

from collections.abc import Callable
from dataclasses import dataclass, field


class SearchError(RuntimeError):
    pass


@dataclass
class Found:
    """The bracket at the end of a search: the value nearest the boundary that passed, and the one that failed."""
    passing: float
    failing: float
    runs: list[tuple[float, bool]] = field(default_factory=list)


def verdict(passes: Callable[[float], bool], value: float, runs: list[tuple[float, bool]]) -> bool:
    result = passes(value)
    if not isinstance(result, bool):
        raise SearchError(f"the run at {value:g} gave {result!r}, not a verdict")
    runs.append((value, result))
    return result


def bisect(passes: Callable[[float], bool], passing: float, failing: float, resolution: float,
           runs: list[tuple[float, bool]] | None = None) -> Found:
    """Halve a bracket whose ends are known to pass and fail until it is no wider than resolution."""
    if not resolution > 0:
        raise ValueError("the resolution must be positive")
    runs = [] if runs is None else runs
    while abs(passing - failing) > resolution:
        middle = (passing + failing) / 2
        if verdict(passes, middle, runs):
            passing = middle
        else:
            failing = middle
    return Found(passing, failing, runs)


def section(passes_all: Callable[[list[float]], list[bool]], passing: float, failing: float, resolution: float,
            ways: int) -> Found:
    """Bisection with ways points run together in each round, for a search that nothing else runs beside.

    A round keeps the pair of neighbours where the verdict first turns, counted from the passing end.
    """
    if ways < 1 or not resolution > 0:
        raise ValueError("a section search needs at least one way and a positive resolution")
    runs: list[tuple[float, bool]] = []
    while abs(passing - failing) > resolution:
        points = [passing + (failing - passing) * k / (ways + 1) for k in range(1, ways + 1)]
        results = passes_all(points)
        if len(results) != len(points) or not all(isinstance(result, bool) for result in results):
            raise SearchError(f"the runs at {points} gave {results!r}, not one verdict each")
        runs += list(zip(points, results))
        for point, result in zip(points, results):
            if not result:
                failing = point
                break
            passing = point
    return Found(passing, failing, runs)


def least_passing(passes: Callable[[float], bool], seed: float, step: float, resolution: float,
                  reach: float) -> Found:
    """Smallest passing value, for a figure that passes above its boundary and fails below it.

    The search starts at seed, a neighbour's result or a guess, and steps away from it by step,
    doubled each time, until the boundary is bracketed; reach bounds how far it may go.
    """
    if not (step > 0 and reach > 0):
        raise ValueError("the step and reach must be positive")
    runs: list[tuple[float, bool]] = []
    if verdict(passes, seed, runs):
        passing, direction = seed, -1.0
    else:
        failing, direction = seed, 1.0
    distance = step
    while True:
        if distance > reach:
            side = "failed" if direction > 0 else "passed"
            raise SearchError(f"every run {side} from {seed:g} to {seed + direction * reach:g}")
        value = seed + direction * distance
        if verdict(passes, value, runs) == (direction > 0):
            break
        if direction > 0:
            failing = value
        else:
            passing = value
        distance *= 2
    if direction > 0:
        passing = value
    else:
        failing = value
    return bisect(passes, passing, failing, resolution, runs)
