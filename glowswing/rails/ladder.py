"""Current along every layer of a supply rail, solved as a resistor ladder between the straps."""

from dataclasses import dataclass, field
from itertools import product

import numpy as np
from scipy.sparse import csc_matrix, csr_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from glowswing import tech
from glowswing.rails import DBU_UM, RailError, um

# sheet resistance in ohm/sq (minimum, target, maximum), process specification section 2.13
SHEET_OHM = {
    "Metal1": (0.085, 0.110, 0.135),
    "Metal2": (0.073, 0.088, 0.103),
    "Metal3": (0.073, 0.088, 0.103),
    "Metal4": (0.073, 0.088, 0.103),
    "Metal5": (0.073, 0.088, 0.103),
}

# resistance of one Via1 to Via4 cut (minimum, target, maximum), section 2.14
VIA_OHM = (5.0, 9.0, 20.0)

# largest current density, section 2.15, for lines wider than 0.36 um (Metal1) and 0.3 um
DENSITY_MA_PER_UM = {"Metal1": tech.EM_METAL1_MA_PER_UM, "Metal2": tech.EM_METAL_MA_PER_UM,
                     "Metal3": tech.EM_METAL_MA_PER_UM, "Metal4": tech.EM_METAL_MA_PER_UM,
                     "Metal5": tech.EM_METAL_MA_PER_UM}

EVERY_STATE = ""


def group_of(state: str) -> str:
    """States named GROUP:STATE are alternatives within their group, and the groups of one owner are
    independent, as the master and the slave of a flip-flop are. A plain name is in the group ''."""
    return state.rsplit(":", 1)[0] if ":" in state else ""


@dataclass(frozen=True)
class Layer:
    name: str
    width: int

    @property
    def allowed_ma(self) -> float:
        return DENSITY_MA_PER_UM[self.name] * self.width * DBU_UM


@dataclass(frozen=True)
class Link:
    """Cuts from one rail layer up to another at x: levels via layers in series, cuts side by side on each."""
    x: int
    lower: str
    upper: str
    owner: str = ""
    cuts: int = 1
    levels: int = 1


@dataclass(frozen=True)
class Source:
    """Current drawn from the rail at x. A source with a state flows only while its owner is in that
    static state (see group_of)."""
    x: int
    layer: str
    current_ma: float
    owner: str = ""
    state: str = EVERY_STATE


@dataclass
class Rail:
    layers: list[Layer]
    spans: dict[str, list[tuple[int, int]]] = field(default_factory=dict)
    links: list[Link] = field(default_factory=list)
    sources: list[Source] = field(default_factory=list)
    sinks: list[int] = field(default_factory=list)
    name: str = "rail"

    @property
    def top(self) -> str:
        return self.layers[-1].name


@dataclass(frozen=True)
class Corner:
    name: str
    sheet: dict[str, float]
    via_ohm: float


def corners(layers: list[Layer]) -> list[Corner]:
    """Every layer at its lowest sheet resistance with the others at their highest, which loads it most,
    with the cuts at both their extremes."""
    found = []
    names = [layer.name for layer in layers]
    for loaded, via in product(names, (VIA_OHM[0], VIA_OHM[2])):
        sheet = {name: SHEET_OHM[name][0 if name == loaded else 2] for name in names}
        found.append(Corner(f"{loaded} low, cuts {via:g} ohm", sheet, via))
    return found


def merge_spans(spans: list[tuple[int, int]]) -> list[tuple[int, int]]:
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


@dataclass(frozen=True)
class Piece:
    """A length of one layer between two neighbouring nodes."""
    layer: str
    low: int
    high: int


@dataclass
class Solution:
    """Currents in mA, towards +x along each piece and upwards through each link, one column per
    group of sources: the sources of every state first, then one column per owner and state."""
    pieces: list[Piece]
    links: list[Link]
    along: np.ndarray
    through: np.ndarray
    columns: list[tuple[str, str]]

    def worst(self, currents: np.ndarray) -> np.ndarray:
        """Largest magnitude of each row over every choice of each owner's state."""
        if currents.size == 0:
            return np.zeros(currents.shape[0])
        high = currents[:, 0].copy()
        low = currents[:, 0].copy()
        owners = {}
        for index, (owner, state) in enumerate(self.columns[1:], start=1):
            owners.setdefault((owner, group_of(state)), []).append(index)
        for indices in owners.values():
            block = currents[:, indices]
            high += block.max(axis=1)
            low += block.min(axis=1)
        return np.maximum(high, -low)

    def signed(self) -> tuple[np.ndarray, np.ndarray]:
        """Currents with every source flowing; only for a rail without states."""
        if len(self.columns) > 1:
            raise RailError("the rail has sources with states, so its currents have no single sign")
        return self.along[:, 0], self.through[:, 0]


def solve(rail: Rail, corner: Corner) -> Solution:
    names = [layer.name for layer in rail.layers]
    if len(set(names)) != len(names):
        raise RailError(f"{rail.name} names a layer twice")
    spans = {name: merge_spans(rail.spans.get(name, [])) for name in names}

    # nodes of every layer
    points = {name: set() for name in names}
    for link in rail.links:
        for name in (link.lower, link.upper):
            if name not in points:
                raise RailError(f"a link at x = {um(link.x)} um of {rail.name} reaches {name}, not a rail layer")
            points[name].add(link.x)
        if names.index(link.upper) <= names.index(link.lower) or link.cuts < 1 or link.levels < 1:
            raise RailError(f"the link at x = {um(link.x)} um of {rail.name} is garbled")
    for source in rail.sources:
        if source.layer not in points:
            raise RailError(f"a current source on {source.layer} is not on a rail layer of {rail.name}")
        points[source.layer].add(source.x)
    points[rail.top].update(rail.sinks)

    index, edges, pieces = {}, [], []
    for name in names:
        for x in points[name]:
            if not any(low <= x <= high for low, high in spans[name]):
                raise RailError(f"x = {um(x)} um is off the {name} of {rail.name}")
        width = next(layer.width for layer in rail.layers if layer.name == name)
        ohm_per_nm = corner.sheet[name] / width
        for low, high in spans[name]:
            along = sorted(x for x in points[name] if low <= x <= high)
            for x in along:
                index[(name, x)] = len(index)
            for left, right in zip(along, along[1:]):
                edges.append((index[(name, left)], index[(name, right)], 1 / (ohm_per_nm * (right - left))))
                pieces.append(Piece(name, left, right))
    for link in rail.links:
        ohm = corner.via_ohm * link.levels / link.cuts
        edges.append((index[(link.lower, link.x)], index[(link.upper, link.x)], 1 / ohm))

    # sources in columns
    columns = [("", EVERY_STATE)]
    for source in rail.sources:
        if source.state != EVERY_STATE and (source.owner, source.state) not in columns:
            columns.append((source.owner, source.state))
    size = len(index)
    injected = np.zeros((size, len(columns)))
    for source in rail.sources:
        column = 0 if source.state == EVERY_STATE else columns.index((source.owner, source.state))
        injected[index[(source.layer, source.x)], column] += source.current_ma
    grounded = np.zeros(size, dtype=bool)
    for x in rail.sinks:
        grounded[index[(rail.top, x)]] = True

    # every current must reach a sink
    rows = [a for a, b, _ in edges] + [b for a, b, _ in edges]
    others = [b for a, b, _ in edges] + [a for a, b, _ in edges]
    graph = csr_matrix((np.ones(len(rows)), (rows, others)), shape=(size, size))
    _, part = connected_components(graph, directed=False)
    fed = {part[i] for i in range(size) if grounded[i]}
    for (name, x), i in index.items():
        if injected[i].any() and part[i] not in fed:
            raise RailError(f"current into {name} at x = {um(x)} um of {rail.name} has no path to a strap")

    # nodal solution, in mA and ohm, so volts come out in mV
    free = [i for i in range(size) if part[i] in fed and not grounded[i]]
    volts = np.zeros((size, len(columns)))
    if free:
        position = {node: k for k, node in enumerate(free)}
        entries = {}
        for a, b, siemens in edges:
            for node, other in ((a, b), (b, a)):
                if node in position:
                    key = (position[node], position[node])
                    entries[key] = entries.get(key, 0.0) + siemens
                    if other in position:
                        key = (position[node], position[other])
                        entries[key] = entries.get(key, 0.0) - siemens
        keys = list(entries)
        matrix = csc_matrix(([entries[key] for key in keys], ([key[0] for key in keys], [key[1] for key in keys])),
                            shape=(len(free), len(free)))
        volts[free] = splu(matrix).solve(injected[free])

    currents = np.zeros((len(edges), len(columns)))
    for k, (a, b, siemens) in enumerate(edges):
        currents[k] = (volts[a] - volts[b]) * siemens
    count = len(pieces)
    return Solution(pieces, list(rail.links), currents[:count], currents[count:], columns)


@dataclass(frozen=True)
class Worst:
    value: float
    where: str


def inside(low: int, high: int, within: tuple[int, int] | None) -> bool:
    return within is None or (within[0] <= low and high <= within[1])


def densest_piece(solution: Solution, allowed: dict[str, float], within, where: tuple[str, str]) -> Worst | None:
    """Largest worst-state current of a piece in percent of its layer's allowance."""
    judged = [k for k, piece in enumerate(solution.pieces) if inside(piece.low, piece.high, within)]
    if not judged:
        return None
    worst = solution.worst(solution.along)
    k = max(judged, key=lambda index: worst[index] / allowed[solution.pieces[index].layer])
    piece = solution.pieces[k]
    return Worst(100 * float(worst[k] / allowed[piece.layer]),
                 f"{piece.layer} of {where[0]}, x {um(piece.low)} to {um(piece.high)} um, "
                 f"{worst[k]:.3f} mA of {allowed[piece.layer]:.3f} mA, {where[1]}")


def busiest_cut(solution: Solution, within, where: tuple[str, str]) -> Worst | None:
    """Largest worst-state current through one cut of a link, in mA."""
    judged = [k for k, link in enumerate(solution.links) if inside(link.x, link.x, within)]
    if not judged:
        return None
    worst = solution.worst(solution.through)
    k = max(judged, key=lambda index: worst[index] / solution.links[index].cuts)
    link = solution.links[k]
    owner = f"{link.owner} " if link.owner else ""
    return Worst(float(worst[k] / link.cuts),
                 f"{owner}at x = {um(link.x)} um of {where[0]}, {link.lower} to {link.upper}, {where[1]}")


def judge(rail: Rail, corner: Corner | None = None,
          within: tuple[int, int] | None = None) -> tuple[Worst | None, Worst | None]:
    """The densest piece, in percent of its layer's allowed current, and the busiest cut, in mA, over
    every corner unless one is named, and over the pieces and links within an x span if one is given.
    Either is None where the rail has no piece or no link there."""
    allowed = {layer.name: layer.allowed_ma for layer in rail.layers}
    pieces = cuts = None
    for each in [corner] if corner else corners(rail.layers):
        solution = solve(rail, each)
        found = densest_piece(solution, allowed, within, (rail.name, each.name))
        if found and (pieces is None or found.value > pieces.value):
            pieces = found
        found = busiest_cut(solution, within, (rail.name, each.name))
        if found and (cuts is None or found.value > cuts.value):
            cuts = found
    return pieces, cuts


def density(rail: Rail, corner: Corner | None = None, within: tuple[int, int] | None = None) -> Worst:
    """Largest current of any piece of any layer as a percentage of that layer's allowed current."""
    found, _ = judge(rail, corner, within)
    if found is None:
        raise RailError(f"{rail.name} has no piece of rail between two nodes")
    return found


def cut_current(rail: Rail, corner: Corner | None = None, within: tuple[int, int] | None = None) -> Worst:
    """Largest current through one cut of any link."""
    _, found = judge(rail, corner, within)
    if found is None:
        raise RailError(f"{rail.name} has no link between its layers")
    return found


def intervals(solution: Solution) -> tuple[list[tuple[int, int]], np.ndarray]:
    """Every x interval between nodes, and the current of all layers together over it, by column."""
    breaks = sorted({x for piece in solution.pieces for x in (piece.low, piece.high)})
    spans = list(zip(breaks, breaks[1:]))
    summed = np.zeros((len(spans), len(solution.columns)))
    for k, (low, high) in enumerate(spans):
        for piece, currents in zip(solution.pieces, solution.along):
            if piece.low <= low and high <= piece.high:
                summed[k] += currents
    return spans, summed


def totals(solution: Solution) -> list[tuple[int, int, float]]:
    """Signed current of all layers together over each x interval, for a rail without states."""
    solution.signed()
    spans, summed = intervals(solution)
    return [(low, high, float(current)) for (low, high), current in zip(spans, summed[:, 0])]


def target(layers: list[Layer]) -> Corner:
    return Corner("target", {layer.name: SHEET_OHM[layer.name][1] for layer in layers}, VIA_OHM[1])


def worst_totals(rail: Rail, within: tuple[int, int] | None = None) -> Worst:
    """Largest current of all layers together over any x interval, at the target resistances."""
    solution = solve(rail, target(rail.layers))
    spans, summed = intervals(solution)
    judged = [k for k, (low, high) in enumerate(spans) if inside(low, high, within)]
    if not judged:
        raise RailError(f"{rail.name} has no piece of rail between two nodes")
    worst = solution.worst(summed)
    k = max(judged, key=lambda index: worst[index])
    return Worst(float(worst[k]), f"{rail.name}, x {um(spans[k][0])} to {um(spans[k][1])} um")
