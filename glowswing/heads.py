"""Metal1 and Via1 of every rppd strip head against the strip's current, which is its share of the
branch's worst current as the generator sized it (StripSet), and the cuts of every join to a supply
rail against the worst current that the generator recorded for it: python -m glowswing.heads GDS_DIR CELL..."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glowswing import tech

DBU_UM = 0.001
TOLERANCE = 1e-9

NSD = (7, 0)
NSD_BLOCK = (7, 21)

# turns that bring a head's outward direction to +y
OUTWARD = {"upper": db.Trans.R0, "lower": db.Trans.R180, "right": db.Trans.R90, "left": db.Trans.R270}


# cells that sit in a row and so must record their joins
ROW_CELLS = ("cml_buf_1", "cml_bias_1")


class HeadError(ValueError):
    pass


@dataclass(frozen=True)
class Head:
    cell: str
    strip: db.Box
    side: str
    width_um: float
    current_ma: float

    @property
    def needed_um(self) -> float:
        return self.current_ma / tech.EM_METAL1_MA_PER_UM

    @property
    def failing(self) -> bool:
        return self.width_um < self.needed_um - TOLERANCE

    def line(self) -> str:
        x, y = self.strip.left * DBU_UM, self.strip.bottom * DBU_UM
        return (f"{self.cell} strip at ({x:.3f}, {y:.3f}) {self.side} head: "
                f"width_um = {self.width_um:.3f} needed_um = {self.needed_um:.3f}")


@dataclass(frozen=True)
class Cuts:
    """A group of cuts and the worst current that runs through them."""
    cell: str
    what: str
    count: int
    current_ma: float

    @property
    def carried_ma(self) -> float:
        return self.count * tech.EM_VIA_MA

    @property
    def failing(self) -> bool:
        return self.carried_ma < self.current_ma - TOLERANCE

    def line(self) -> str:
        return (f"{self.cell} {self.what}: cuts = {self.count} carried_ma = {self.carried_ma:.3f} "
                f"needed_ma = {self.current_ma:.3f}")


# strips and heads in the layout

def region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def rppd_bodies(layout: db.Layout, cell: db.Cell) -> db.Region:
    """Strip bodies as the kit's LVS derives rppd."""
    def layer(pair: tuple[int, int]) -> db.Region:
        return region(layout, cell, pair)

    marked = (layer(tech.POLYRES) & layer(tech.EXTBLOCK)).interacting(layer(tech.GATPOLY))
    return marked & layer(tech.PSD) & layer(tech.SALBLOCK) - layer(NSD) - layer(NSD_BLOCK)


def side_of(head: db.Box, body: db.Box) -> str:
    if head.bottom >= body.top:
        return "upper"
    if head.top <= body.bottom:
        return "lower"
    if head.left >= body.right:
        return "right"
    if head.right <= body.left:
        return "left"
    raise HeadError(f"poly head {head} overlaps its strip body {body}")


def spans(band: db.Region) -> list[tuple[int, int]]:
    return sorted((piece.bbox().left, piece.bbox().right) for piece in band.merged().each())


def overlaps(span: tuple[int, int], others: list[tuple[int, int]]) -> bool:
    return any(span[0] < high and low < span[1] for low, high in others)


def path_width(metal1: db.Region, contacts: db.Region, via1: db.Region) -> int:
    """Narrowest Metal1 across the current's path from the contacts up (+y) to the first Via1 it reaches.

    Each band between vertex levels keeps the Metal1 that overlaps the band below it,
    so a branch that leads elsewhere is not counted.
    """
    if any(not polygon.is_rectilinear() for polygon in metal1.each()):
        raise HeadError("the head's Metal1 is not rectilinear")
    start = contacts.bbox().top
    top = metal1.bbox().top
    cuts = [cut.bbox() for cut in via1.each()]
    levels = {start, top}
    for polygon in metal1.each():
        levels.update(edge.p1.y for edge in polygon.each_edge())
    levels.update(level for cut in cuts for level in (cut.bottom, cut.top))
    levels = sorted(level for level in levels if start <= level <= top)

    kept = [(cut.bbox().left, cut.bbox().right) for cut in contacts.each()]
    left, right = metal1.bbox().left, metal1.bbox().right
    narrowest = None
    for low, high in zip(levels, levels[1:]):
        band = metal1 & db.Region(db.Box(left, low, right, high))
        kept = [span for span in spans(band) if overlaps(span, kept)]
        if not kept:
            raise HeadError("the Metal1 over the contacts ends before it reaches a Via1")
        reached = [(cut.left, cut.right) for cut in cuts if cut.bottom <= low < cut.top]
        if any(overlaps(span, reached) for span in kept):
            if narrowest is None:
                raise HeadError("a Via1 sits in the contact row, so there is no path to measure")
            return narrowest
        width = sum(high_x - low_x for low_x, high_x in kept)
        narrowest = width if narrowest is None else min(narrowest, width)
    raise HeadError("the Metal1 over the contacts reaches no Via1")


def measure_heads(layout: db.Layout, cell_name: str) -> list[tuple[db.Box, str, int, db.Box, int]]:
    """Every rppd head of a cell as (strip body, side, narrowest Metal1 in dbu, outline of the Metal1 over
    its contacts, Via1 cuts on that Metal1). Heads whose Metal1 is merged share the outline and the cuts."""
    if abs(layout.dbu - DBU_UM) > TOLERANCE:
        raise HeadError(f"database unit is {layout.dbu} um, expected {DBU_UM}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise HeadError(f"no cell {cell_name}")
    bodies = rppd_bodies(layout, cell)
    if bodies.is_empty():
        raise HeadError(f"{cell_name} has no rppd strip")
    poly = region(layout, cell, tech.GATPOLY)
    contacts = region(layout, cell, tech.CONT)
    metal1 = region(layout, cell, tech.METAL1).merged()
    via1 = region(layout, cell, tech.VIA1)

    measured = []
    for body in bodies.each():
        box = body.bbox()
        heads = poly.interacting(db.Region(box.enlarged(5, 5))) - db.Region(box)
        if heads.count() != 2:
            raise HeadError(f"strip {box} has {heads.count()} poly heads, expected 2")
        for head in heads.each():
            side = side_of(head.bbox(), box)
            where = f"{side} head of strip {box}"
            cuts = contacts.inside(db.Region(head))
            if cuts.is_empty():
                raise HeadError(f"{where} has no contact")
            over = metal1.interacting(cuts)
            if over.is_empty():
                raise HeadError(f"{where} has no Metal1 over its contacts")
            turn = OUTWARD[side]
            reached = via1.interacting(over)
            try:
                width = path_width(over.transformed(turn), cuts.transformed(turn), reached.transformed(turn))
            except HeadError as error:
                raise HeadError(f"{where}: {error}") from None
            measured.append((box, side, width, over.bbox(), reached.count()))
    return measured


def with_currents(cell_name: str, measured: list[tuple[db.Box, str, int, db.Box, int]],
                  currents: dict[tuple[int, int, int, int], float]) -> tuple[list[Head], list[Cuts]]:
    """Measured heads with the current of each strip, looked up by its body's box in dbu, and the Via1
    of each head's Metal1 with the current of every strip that the Metal1 gathers."""
    heads, groups = [], {}
    for box, side, width, outline, count in measured:
        key = (box.left, box.bottom, box.right, box.top)
        if key not in currents:
            raise HeadError(f"strip {box} of {cell_name} is in no sizing of its generator")
        heads.append(Head(cell_name, box, side, width * DBU_UM, currents[key]))
        group = groups.setdefault((outline.left, outline.bottom, outline.right, outline.top), [box, side, count, 0.0])
        group[3] += currents[key]
    cuts = [Cuts(cell_name, f"strip at ({box.left * DBU_UM:.3f}, {box.bottom * DBU_UM:.3f}) {side} head Via1",
                 count, current) for box, side, count, current in groups.values()]
    return heads, cuts


def check_layout(layout: db.Layout, cell_name: str,
                 currents: dict[tuple[int, int, int, int], float]) -> tuple[list[Head], list[Cuts]]:
    return with_currents(cell_name, measure_heads(layout, cell_name), currents)


def worst_first(heads: list[Head]) -> list[Head]:
    return sorted(heads, key=lambda head: head.width_um / head.needed_um)


def fullest_first(groups: list[Cuts]) -> list[Cuts]:
    return sorted(groups, key=lambda group: group.carried_ma / group.current_ma if group.current_ma else math.inf)


def join_cuts(path: Path, cell_name: str) -> list[Cuts]:
    """The cuts of every join of a cell to its rails, against the worst current recorded for the join.
    A Metal1 join without cuts is held by its width instead, as a strip head is."""
    from glowswing.rails import RailError, joins

    try:
        view = joins.read_cell(path, cell_name)
    except RailError as error:
        raise HeadError(str(error)) from None
    found = []
    for net, rail in view.joins.items():
        for join in rail.joins:
            if join.piece:
                continue
            if join.worst_ma is None:
                raise HeadError(f"the {net} join of {cell_name} at x = {min(join.cuts) * DBU_UM:.3f} um "
                                "has no worst current recorded")
            cut = "Via1" if join.layer == "Metal1" else "Via2"
            where = f"{net} join {cut} at x = {min(join.cuts) * DBU_UM:.3f} to {max(join.cuts) * DBU_UM:.3f} um"
            found.append(Cuts(cell_name, where, len(join.cuts), join.worst_ma))
    return found


# currents from the generators

def occurrences(layout: db.Layout, cell: db.Cell, trans: db.DCplxTrans):
    yield cell.cell_index(), trans
    for instance in cell.each_inst():
        if instance.is_regular_array():
            raise HeadError(f"{cell.name} holds an array of {layout.cell(instance.cell_index).name}")
        yield from occurrences(layout, layout.cell(instance.cell_index), trans * instance.dcplx_trans)


def design_currents(cell_name: str) -> dict[tuple[int, int, int, int], float]:
    """Strip current of every rppd strip that the cell's generator draws, by body box in dbu."""
    from glowswing import primitives
    from glowswing.build import CELLS

    if cell_name not in CELLS:
        raise HeadError(f"no generator for {cell_name}")

    # record every call of add_strips while the cell is drawn
    drawn = []
    add_strips = primitives.add_strips

    def recording(component, x, y, sizing, *args, **kwargs):
        drawn.append((component.cell_index(), x, y, sizing))
        return add_strips(component, x, y, sizing, *args, **kwargs)

    # The undecorated generator draws the cell again even when it is cached, so that
    # its strips are recorded. Cached subcells are not drawn again and miss their sizing.
    primitives.add_strips = recording
    try:
        component = CELLS[cell_name].__wrapped__()
    finally:
        primitives.add_strips = add_strips

    # strip bodies placed in the cell
    layout = component.kcl.layout
    placed = {}
    for index, trans in occurrences(layout, layout.cell(component.cell_index()), db.DCplxTrans()):
        placed.setdefault(index, []).append(trans)
    currents = {}
    for index, x, y, sizing in drawn:
        if sizing.kind != "rppd":
            continue
        for trans in placed.get(index, []):
            for strip in range(sizing.strips):
                left = tech.snap(x + strip * sizing.pitch_um)
                body = (trans * db.DBox(left, y, left + sizing.width_um, y + sizing.length_um)).to_itype(DBU_UM)
                key = (body.left, body.bottom, body.right, body.top)
                if currents.get(key, sizing.strip_current_ma) != sizing.strip_current_ma:
                    raise HeadError(f"two sizings of {cell_name} draw a strip at {body}")
                currents[key] = sizing.strip_current_ma
    return currents


def read_gds(path: Path) -> db.Layout:
    if not path.is_file():
        raise HeadError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HeadError(f"{path} is not readable GDS: {error}") from None
    return layout


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.heads")
    parser.add_argument("gds", type=Path, help="folder of CELL.gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    heads, cuts = [], []
    for name in arguments.cells:
        try:
            path = arguments.gds / f"{name}.gds"
            layout = read_gds(path)
            measured = measure_heads(layout, name)
            found_heads, found_cuts = with_currents(name, measured, design_currents(name))
            heads += found_heads
            cuts += found_cuts
            if (arguments.gds / f"{name}.joins.json").is_file() or name in ROW_CELLS:
                cuts += join_cuts(path, name)
        except HeadError as error:
            print(f"heads: {name}: {error}", file=sys.stderr)
            return 2

    failing = worst_first([head for head in heads if head.failing])
    for head in failing:
        print(head.line())
    short = fullest_first([group for group in cuts if group.failing])
    for group in short:
        print(group.line())
    print(f"heads = {len(failing)} failing")
    print(f"cuts = {len(short)} failing")
    return 1 if failing or short else 0


if __name__ == "__main__":
    sys.exit(main())
