"""OpenROAD's power-grid reports and the instance list that rails.tcl writes."""

import math
from dataclasses import dataclass
from pathlib import Path

from glowswing.rails import RailError, has_tail, is_bias, nm, um
from glowswing.rails.placed import ORIENTATIONS, Design

# PSM's rail segments are read on the layers of the first rail build
PSM_RAIL_LAYERS = ("Metal1", "Metal3")

EM_HEADER = "Node0 Layer,Node0 X location,Node0 Y location,Node1 Layer,Node1 X location,Node1 Y location,Current"
VOLTAGE_HEADER = "Instance,Terminal,Layer,X location,Y location,Voltage"
INSTANCE_HEADER = "instance,master,x_um,y_um,width_um,orient,current_ma"

# report tables

def read_table(path: Path, header: str) -> list[tuple[int, list[str]]]:
    """Rows of a comma-separated report as (line number, fields); raises on anything unexpected."""
    if not path.is_file():
        raise RailError(f"no {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RailError(f"{path} is not readable: {error}") from None
    if not lines:
        raise RailError(f"{path} is empty")
    if lines[0].strip() != header:
        raise RailError(f"{path} does not begin with the header {header}")
    columns = header.count(",") + 1
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [part.strip() for part in line.split(",")]
        if len(fields) != columns or not all(fields):
            raise RailError(f"{path} line {number} is garbled: {line!r}")
        rows.append((number, fields))
    if not rows:
        raise RailError(f"{path} has a header and nothing else")
    return rows


def number(text: str, path: Path, line: int) -> float:
    try:
        value = float(text)
    except ValueError:
        raise RailError(f"{path} line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RailError(f"{path} line {line}: {text!r} is not a finite number")
    return value


@dataclass(frozen=True)
class Segment:
    layer0: str
    x0: int
    y0: int
    layer1: str
    x1: int
    y1: int
    current_ma: float

    @property
    def low(self) -> int:
        return min(self.x0, self.x1)

    @property
    def high(self) -> int:
        return max(self.x0, self.x1)


def read_segments(path: Path) -> list[Segment]:
    segments = []
    for line, fields in read_table(path, EM_HEADER):
        layer0, x0, y0, layer1, x1, y1, current = fields
        coordinates = [nm(number(text, path, line)) for text in (x0, y0, x1, y1)]
        amperes = number(current, path, line)
        segments.append(Segment(layer0, coordinates[0], coordinates[1], layer1, coordinates[2], coordinates[3],
                                amperes * 1e3))
    return segments


@dataclass(frozen=True)
class Terminal:
    instance: str
    terminal: str
    volts: float


def read_voltages(path: Path) -> list[Terminal]:
    terminals = []
    for line, fields in read_table(path, VOLTAGE_HEADER):
        instance, terminal, _layer, x, y, volts = fields
        number(x, path, line)
        number(y, path, line)
        terminals.append(Terminal(instance, terminal, number(volts, path, line)))
    return terminals


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x: int
    y: int
    width: int
    orient: str
    current_ma: float


def read_instances(path: Path) -> dict[str, Instance]:
    instances = {}
    for line, fields in read_table(path, INSTANCE_HEADER):
        name, master, x, y, width, orient, current = fields
        instance = Instance(name, master, nm(number(x, path, line)), nm(number(y, path, line)),
                            nm(number(width, path, line)), orient, number(current, path, line))
        if instance.current_ma < 0 or instance.width <= 0:
            raise RailError(f"{path} line {line}: {name} has a negative current or no width")
        if name in instances:
            raise RailError(f"{path} line {line}: {name} is listed twice")
        instances[name] = instance
    return instances

def check_instances(design: Design, instances: dict[str, Instance]) -> None:
    """instances.csv and the DEF must list the same cells in the same places."""
    for name in sorted(set(design.components) ^ set(instances)):
        where = "instances.csv" if name in instances else "the DEF"
        raise RailError(f"{name} is only in {where}")
    for name, component in design.components.items():
        instance = instances[name]
        same = (instance.master == component.master and abs(instance.x - component.x) <= 1
                and abs(instance.y - component.y) <= 1 and instance.orient == ORIENTATIONS[component.orient][0])
        if not same:
            raise RailError(f"{name} differs between the DEF and instances.csv")


# rail segment current

def interval_currents(segments: list[Segment]) -> list[tuple[int, int, float]]:
    """Summed current of the segments over every elementary x interval of one rail."""
    edges = sorted({x for segment in segments for x in (segment.x0, segment.x1)})
    found = []
    for low, high in zip(edges, edges[1:]):
        total = sum(abs(segment.current_ma) for segment in segments if segment.low <= low and high <= segment.high)
        found.append((low, high, total))
    return found


def rail_segments(segments: list[Segment], net: str, nets: dict[int, str]) -> dict[int, list[Segment]]:
    """Metal1 and Metal3 segments of a net's report on each of its rails, by rail y."""
    lines = {y: [] for y, owner in nets.items() if owner == net}
    if not lines:
        raise RailError(f"no row boundary carries {net}")
    for segment in segments:
        along = segment.layer0 == segment.layer1 and segment.y0 == segment.y1 and segment.x0 != segment.x1
        if not along or segment.layer0 not in PSM_RAIL_LAYERS or segment.y0 not in nets:
            continue
        if segment.y0 not in lines:
            raise RailError(f"the {net} report has {segment.layer0} on the {nets[segment.y0]} rail "
                            f"at y = {um(segment.y0)} um")
        lines[segment.y0].append(segment)
    for y, found in lines.items():
        if not found:
            raise RailError(f"the {net} report has no rail segment on the rail at y = {um(y)} um")
    return lines


def worst_segment(reports: dict[str, list[Segment]], nets: dict[int, str]) -> tuple[float, str]:
    worst = None
    for net, segments in reports.items():
        for y, on_rail in rail_segments(segments, net, nets).items():
            for low, high, total in interval_currents(on_rail):
                if worst is None or total > worst[0]:
                    worst = (total, f"{net} rail at y = {um(y)} um, x {um(low)} to {um(high)} um")
    if worst is None:
        raise RailError("no rail segment in the reports")
    return worst


# VEE drop

def check_terminals(terminals: list[Terminal], net: str, instances: dict[str, Instance], path: Path) -> None:
    for terminal in terminals:
        if terminal.instance not in instances:
            raise RailError(f"{path} names {terminal.instance}, which is not in instances.csv")
    seen = {terminal.instance for terminal in terminals if terminal.terminal == net}
    missing = sorted(set(instances) - seen)
    if missing:
        shown = ", ".join(missing[:4]) + (", ..." if len(missing) > 4 else "")
        raise RailError(f"{len(missing)} instances of instances.csv have no {net} terminal in {path}: {shown}")


def worst_drop(terminals: list[Terminal], instances: dict[str, Instance]) -> tuple[float, str]:
    """Largest |V(VEE of a tail cell) - V(VEE of a bias cell)| in mV, over every pair."""
    def volts(wanted) -> list[tuple[float, str]]:
        return sorted((terminal.volts, terminal.instance) for terminal in terminals
                      if terminal.terminal == "VEE" and wanted(instances[terminal.instance].master))

    tails, biases = volts(has_tail), volts(is_bias)
    if not tails:
        raise RailError("the VEE report has no VEE terminal of a cell with a tail")
    if not biases:
        raise RailError("the VEE report has no VEE terminal of a bias cell")
    pairs = [(tails[-1], biases[0]), (biases[-1], tails[0])]
    (high, high_name), (low, low_name) = max(pairs, key=lambda pair: pair[0][0] - pair[1][0])
    return (high - low) * 1e3, f"VEE of {high_name} against {low_name}"

