"""The placed block as its DEF gives it: rows, components and the special nets' wiring."""

from dataclasses import dataclass, field
from pathlib import Path

from glowswing import template
from glowswing.rails import DBU_UM, ROW_HEIGHT_NM, RailError, um

# DEF orientation to odb name, mirror in x and VEE on top
ORIENTATIONS = {
    "N": ("R0", False, False),
    "FN": ("MY", True, False),
    "FS": ("MX", False, True),
    "S": ("R180", True, True),
}

@dataclass(frozen=True)
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass(frozen=True)
class Wire:
    layer: str
    width: int
    shape: str
    start: tuple[int, int]
    end: tuple[int, int]


@dataclass(frozen=True)
class Via:
    layer: str
    name: str
    x: int
    y: int


@dataclass
class Design:
    rows: list[Row] = field(default_factory=list)
    components: dict[str, Component] = field(default_factory=dict)
    wires: dict[str, list[Wire]] = field(default_factory=dict)
    vias: dict[str, list[Via]] = field(default_factory=dict)


SECTIONS = {
    "VIAS", "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES", "SPECIALNETS", "NETS", "SCANCHAINS",
    "GROUPS", "REGIONS", "NONDEFAULTRULES", "FILLS", "PROPERTYDEFINITIONS", "STYLES", "COMPONENTMASKSHIFT",
}
ROUTING = {"ROUTED", "FIXED", "COVER", "SHIELD"}


def items(tokens: list[str]) -> list[list[str]]:
    """Statements of a section body, each without its closing semicolon."""
    found, current = [], []
    for token in tokens:
        if token == ";":
            if current:
                found.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise RailError(f"a DEF statement has no closing semicolon: {' '.join(current[:8])}")
    return found


def read_point(tokens: list[str], at: int, last: tuple[int, int] | None,
               scale: float) -> tuple[tuple[int, int], int]:
    """A DEF point ( x y [ext] ) at tokens[at]; '*' repeats the last point's value."""
    close = tokens.index(")", at)
    values = tokens[at + 1:close]
    if len(values) not in (2, 3):
        raise RailError(f"DEF point {' '.join(tokens[at:close + 1])} is garbled")
    point = []
    for axis, text in enumerate(values[:2]):
        if text == "*":
            if last is None:
                raise RailError("a DEF path begins with '*'")
            point.append(last[axis])
        else:
            point.append(round(float(text) * scale))
    return (point[0], point[1]), close + 1


def read_wiring(net: str, tokens: list[str], scale: float, design: Design) -> None:
    wires = design.wires.setdefault(net, [])
    vias = design.vias.setdefault(net, [])
    at = 0
    while at < len(tokens):
        starts = tokens[at] == "NEW" or (tokens[at] == "+" and at + 1 < len(tokens) and tokens[at + 1] in ROUTING)
        if not starts:
            at += 1
            continue
        if tokens[at] == "NEW":
            at += 1
        else:
            at += 3 if tokens[at + 1] == "SHIELD" else 2
        layer, width = tokens[at], round(float(tokens[at + 1]) * scale)
        at += 2
        shape, last = "", None
        while at < len(tokens) and tokens[at] != "NEW":
            token = tokens[at]
            if token == "+":
                key = tokens[at + 1]
                if key == "SHAPE":
                    shape = tokens[at + 2]
                    at += 3
                elif key in ("STYLE", "MASK"):
                    at += 3
                else:
                    break
            elif token == "(":
                point, at = read_point(tokens, at, last, scale)
                if last is not None:
                    wires.append(Wire(layer, width, shape, last, point))
                last = point
            elif token in ("DO", "BY", "STEP"):
                raise RailError(f"via arrays (DO BY STEP) in the wiring of {net} are not read")
            else:
                if last is None:
                    raise RailError(f"via {token} of {net} has no location")
                vias.append(Via(layer, token, last[0], last[1]))
                at += 1


def read_def(path: Path) -> Design:
    if not path.is_file():
        raise RailError(f"no {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RailError(f"{path} is not readable: {error}") from None
    text = "\n".join(line.split("#", 1)[0] for line in text.splitlines())
    tokens = text.replace("(", " ( ").replace(")", " ) ").replace(";", " ; ").split()
    if not tokens:
        raise RailError(f"{path} is empty")

    design = Design()
    scale = None
    at = 0
    try:
        while at < len(tokens):
            word = tokens[at]
            if word in SECTIONS:
                ends = (i for i in range(at, len(tokens) - 1) if tokens[i] == "END" and tokens[i + 1] == word)
                end = next(ends, None)
                if end is None:
                    raise RailError(f"{path}: section {word} has no END")
                if word == "COMPONENTS":
                    read_components(items(tokens[at:end])[1:], scale, design)
                elif word == "SPECIALNETS":
                    for item in items(tokens[at:end])[1:]:
                        if item[0] != "-" or scale is None:
                            raise RailError(f"{path}: SPECIALNETS item {' '.join(item[:4])} is garbled")
                        read_wiring(item[1], item[2:], scale, design)
                at = end + 2
            elif word == "UNITS":
                statement = tokens[at:tokens.index(";", at)]
                if statement[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(statement) != 4:
                    raise RailError(f"{path}: UNITS statement {' '.join(statement)} is garbled")
                scale = 1 / (float(statement[3]) * DBU_UM)
                at += len(statement) + 1
            elif word == "ROW":
                statement = tokens[at:tokens.index(";", at)]
                if scale is None or len(statement) < 6:
                    raise RailError(f"{path}: ROW statement {' '.join(statement)} is garbled")
                design.rows.append(Row(statement[1], statement[2], round(float(statement[3]) * scale),
                                       round(float(statement[4]) * scale), statement[5]))
                at += len(statement) + 1
            elif word == "END":
                at += 2
            else:
                at = tokens.index(";", at) + 1
    except RailError:
        raise
    except (ValueError, IndexError) as error:
        raise RailError(f"{path} is garbled near token {at}: {error}") from None

    if scale is None:
        raise RailError(f"{path} has no UNITS DISTANCE MICRONS")
    if not design.rows:
        raise RailError(f"{path} has no ROW")
    if not design.components:
        raise RailError(f"{path} has no placed component")
    return design


def read_components(body: list[list[str]], scale: float | None, design: Design) -> None:
    if scale is None:
        raise RailError("DEF COMPONENTS come before UNITS")
    for item in body:
        if item[0] != "-" or len(item) < 3:
            raise RailError(f"DEF component {' '.join(item[:4])} is garbled")
        name, master = item[1], item[2]
        placed = [i for i in range(3, len(item) - 1)
                  if item[i] == "+" and item[i + 1] in ("PLACED", "FIXED", "COVER")]
        if not placed:
            raise RailError(f"component {name} is not placed")
        at = placed[0] + 2
        (x, y), at = read_point(item, at, None, scale)
        if at >= len(item) or item[at] not in ORIENTATIONS:
            raise RailError(f"component {name} has an orientation other than N, FN, FS or S")
        if name in design.components:
            raise RailError(f"component {name} is placed twice")
        design.components[name] = Component(name, master, x, y, item[at])


def rail_nets(rows: list[Row]) -> dict[int, str]:
    """Net of the rail on every row boundary, by y in nm."""
    nets = {}
    for row in rows:
        if row.site != template.SITE_NAME:
            raise RailError(f"row {row.name} is of site {row.site}, not {template.SITE_NAME}")
        if row.orient not in ORIENTATIONS:
            raise RailError(f"row {row.name} has orientation {row.orient}")
        flipped = ORIENTATIONS[row.orient][2]
        bottom, top = ("VCC", "VEE") if flipped else ("VEE", "VCC")
        for y, net in ((row.y, bottom), (row.y + ROW_HEIGHT_NM, top)):
            if nets.setdefault(y, net) != net:
                raise RailError(f"rows put VCC and VEE on one rail at y = {um(y)} um")
    return nets


def rail_y(component: Component, net: str) -> int:
    """The y of the rail that carries a placed cell's own rail of this net."""
    vee_on_top = ORIENTATIONS[component.orient][2]
    on_top = vee_on_top if net == "VEE" else not vee_on_top
    return component.y + (ROW_HEIGHT_NM if on_top else 0)

