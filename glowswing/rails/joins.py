"""Where a row cell joins its VCC and VEE rails, from its GDS, and the current that its generator
records for every join, from the JSON file written beside the GDS."""

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from glowswing import tech, template
from glowswing.rails import DBU_UM, NETS, ROW_HEIGHT_NM, RailError, nm, um
from glowswing.rails.ladder import EVERY_STATE, Source, group_of

# a recorded span may miss its cuts by this much, in nm
SPAN_TOLERANCE = 5


@dataclass(frozen=True)
class Join:
    """Cuts (or a Metal1 piece, whose centre stands for its cuts) that carry current into one rail
    layer, that current in mA at the cell's nominal current by static state, and the worst current
    that the generator sized the cuts for."""
    layer: str
    cuts: tuple[int, ...]
    ma: dict[str, float] = field(default_factory=dict)
    bar: tuple[int, int, int, int] | None = None
    worst_ma: float | None = None
    piece: bool = False


@dataclass
class RailJoins:
    joins: list[Join] = field(default_factory=list)
    bars: list[tuple[int, int, int, int]] = field(default_factory=list)
    stitches: list[int] = field(default_factory=list)

    def on(self, layer: str) -> list[list[int]]:
        return [list(join.cuts) for join in self.joins if join.layer == layer]

    def totals(self) -> dict[str, dict[str, float]]:
        """Current into the rail by group and state (see ladder.group_of), leaving out the joins that
        carry current in every state."""
        found = {}
        for join in self.joins:
            for state, ma in join.ma.items():
                if state != EVERY_STATE:
                    found.setdefault(group_of(state), {}).setdefault(state, 0.0)
                    found[group_of(state)][state] += ma
        return found

    def total_ma(self) -> float:
        """Current into the rail in any static state; raises if the states of a group disagree."""
        total = sum(join.ma.get(EVERY_STATE, 0.0) for join in self.joins)
        for states in self.totals().values():
            low, high = min(states.values()), max(states.values())
            if high - low > 1e-6 * high:
                raise RailError(f"the states of one group draw different currents: {states}")
            total += high
        return total


@dataclass
class CellView:
    name: str
    width: int
    joins: dict[str, RailJoins]


def joins_path(gds: Path) -> Path:
    return gds.with_suffix(".joins.json")


def read_cell(path: Path, name: str) -> CellView:
    """A cell's joins from its GDS, each with the current that its generator recorded."""
    view = read_layout(path, name)
    records = read_records(joins_path(path), name)
    for net in NETS:
        view.joins[net] = credit(view.joins[net], records.get(net, []), f"{name} {net}")
    return view


def read_records(path: Path, name: str) -> dict[str, list[tuple[int, int, dict[str, float], float | None]]]:
    """The recorded joins of a cell by net, as (left, right, current by state, worst current) in nm and mA."""
    if not path.is_file():
        raise RailError(f"no {path}, which the cell's build writes beside its GDS")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RailError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != name or not isinstance(data.get("joins"), list):
        raise RailError(f"{path} does not record the joins of {name}")
    records = {}
    for number, entry in enumerate(data["joins"], start=1):
        try:
            net, (left, right), ma = entry["net"], entry["x"], entry["ma"]
            currents = {EVERY_STATE: float(ma)} if not isinstance(ma, dict) else {str(k): float(v) for k, v in ma.items()}
            worst = float(entry["worst_ma"]) if "worst_ma" in entry else None
            valid = (net in NETS and left <= right and EVERY_STATE not in (ma if isinstance(ma, dict) else {})
                     and all(math.isfinite(v) and v >= 0 for v in currents.values())
                     and (worst is None or (math.isfinite(worst) and worst >= 0))
                     and set(entry) <= {"net", "x", "ma", "worst_ma"})
        except (KeyError, TypeError, ValueError):
            valid = False
        if not valid:
            raise RailError(f"{path}: join {number} is garbled: {entry!r}")
        records.setdefault(net, []).append((nm(left), nm(right), currents, worst))
    return records


def credit(found: RailJoins, records: list[tuple[int, int, dict[str, float], float | None]], what: str) -> RailJoins:
    """Every join drawn must lie in exactly one recorded span, and every span must hold a join drawn.
    A span that holds several joins shares its current over them equally."""
    owners = []
    for join in found.joins:
        holding = [k for k, (left, right, _, _) in enumerate(records)
                   if left - SPAN_TOLERANCE <= min(join.cuts) and max(join.cuts) <= right + SPAN_TOLERANCE]
        if len(holding) != 1:
            cuts = ", ".join(str(um(x)) for x in join.cuts)
            raise RailError(f"{what}: the join with cuts at x = {cuts} um lies in {len(holding)} recorded spans")
        owners.append(holding[0])
    for k, (left, right, _, _) in enumerate(records):
        if k not in owners:
            raise RailError(f"{what}: nothing joins the rail in the recorded span x = {um(left)} to {um(right)} um")

    joins = []
    for join, k in zip(found.joins, owners):
        share = owners.count(k)
        bar = next((box for box in found.bars if box[0] < max(join.cuts) and min(join.cuts) < box[2]), None)
        worst = records[k][3] / share if records[k][3] is not None else None
        joins.append(replace(join, ma={state: ma / share for state, ma in records[k][2].items()}, bar=bar,
                             worst_ma=worst))
    return replace(found, joins=joins)


def view_to_dict(view: CellView) -> dict:
    return {"cell": view.name, "width": view.width, "joins": {
        net: {"stitches": rail.stitches, "bars": [list(bar) for bar in rail.bars],
              "joins": [{"layer": join.layer, "cuts": list(join.cuts), "ma": join.ma,
                         "bar": list(join.bar) if join.bar else None, "worst_ma": join.worst_ma,
                         "piece": join.piece} for join in rail.joins]}
        for net, rail in view.joins.items()}}


def view_from_dict(data: dict) -> CellView:
    try:
        joins = {net: RailJoins(
            [Join(join["layer"], tuple(join["cuts"]), {k: float(v) for k, v in join["ma"].items()},
                  tuple(join["bar"]) if join["bar"] else None, join.get("worst_ma"), join.get("piece", False))
             for join in rail["joins"]],
            [tuple(bar) for bar in rail["bars"]], list(rail["stitches"]))
            for net, rail in data["joins"].items()}
        view = CellView(data["cell"], int(data["width"]), joins)
    except (KeyError, TypeError, ValueError) as error:
        raise RailError(f"a cell view is garbled: {error!r}") from None
    if sorted(view.joins) != sorted(NETS):
        raise RailError(f"the view of {view.name} lacks a net")
    return view


def read_layout(path: Path, name: str) -> CellView:
    """Where a cell's own layout joins its VCC and VEE rails, in nm of the cell, with no currents yet."""
    if not path.is_file():
        raise RailError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailError(f"{path} is not readable GDS: {error}") from None
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise RailError(f"{path}: database unit is {layout.dbu} um, expected {DBU_UM}")
    cell = layout.cell(name)
    if cell is None:
        raise RailError(f"{path} has no cell {name}")

    def region(layer: tuple[int, int]) -> db.Region:
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    def labels(layer: tuple[int, int]) -> list[tuple[str, db.Point]]:
        index = layout.find_layer(*layer)
        if index is None:
            return []
        found = []
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, shapes.trans() * shape.text_pos))
            shapes.next()
        return found

    # boundary
    boundary = region(tech.PR_BOUNDARY)
    if boundary.count() != 1 or not boundary.is_box():
        raise RailError(f"{name}: the prBoundary is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.top != ROW_HEIGHT_NM:
        raise RailError(f"{name}: the prBoundary {box} is not a row cell's")
    width = box.right
    sites = template.sites_for(round(width * DBU_UM, 6))

    metal1, metal2, metal4 = region(tech.METAL1), region(tech.METAL2), region(tech.METAL4)
    via1, via2 = region(tech.VIA1), region(tech.VIA2)
    bar_labels = labels(tech.METAL4_TEXT) + labels(tech.METAL4_PIN)
    half1 = nm(template.RAIL_METAL1_WIDTH / 2)
    half3 = nm(template.RAIL_METAL3_WIDTH / 2)

    joins = {}
    for net, y, inward in (("VEE", nm(template.VEE_Y), 1), ("VCC", nm(template.VCC_Y), -1)):
        found = RailJoins()
        rail1 = db.Region(db.Box(0, y - half1, width, y + half1))
        rail3 = db.Region(db.Box(0, y - half3, width, y + half3))

        # Metal1 leaving the rail towards the core
        edge = y + inward * half1
        strip = db.Region(db.Box(0, min(edge, edge + inward * 5), width, max(edge, edge + inward * 5)))
        for piece in (metal1 & strip).each():
            found.joins.append(Join("Metal1", (piece.bbox().center().x,), piece=True))

        # Metal2 from the core onto the rail, anything but a stitch's own pad. A drop with cuts into
        # both metals counts as a Metal1 join, the worse case for the stitches.
        stitch_y = y + inward * nm(template.STITCH_VIA1_Y)
        stitch_cuts = {(nm(x), stitch_y) for x in template.stitch_x(sites)}
        for drop in metal2.interacting(rail3).each():
            shape = db.Region(drop)
            cuts1 = sorted(cut.bbox().center().x for cut in via1.inside(shape).inside(rail1).each())
            cuts3 = sorted(cut.bbox().center().x for cut in via2.inside(shape).inside(rail3).each())
            own = [cut for cut in (via1.inside(shape) + via2.inside(shape)).each()
                   if (cut.bbox().center().x, cut.bbox().center().y) not in stitch_cuts]
            if not own:
                continue
            if cuts1:
                found.joins.append(Join("Metal1", tuple(cuts1)))
            elif cuts3:
                found.joins.append(Join("Metal3", tuple(cuts3)))

        # Metal4 bars of the net
        for bar in metal4.each():
            if any(text == net and bar.inside(point) for text, point in bar_labels):
                outline = bar.bbox()
                found.bars.append((outline.left, outline.bottom, outline.right, outline.top))

        # Stitches where the template places them. The frame leaves out a stitch that would meet a
        # current-carrying join, so a place holds either every cut of a stitch or none.
        for x_um in template.stitch_x(sites):
            x = nm(x_um)
            places = [(cuts, db.Point(x, y + inward * nm(offset)))
                      for cuts, offsets in ((via1, (template.STITCH_VIA1_Y,)), (via2, template.STITCH_VIA2_Y))
                      for offset in offsets]
            drawn = [any(cut.bbox().center() == centre for cut in cuts.each()) for cuts, centre in places]
            if any(drawn) and not all(drawn):
                missing = next(centre for (_, centre), present in zip(places, drawn) if not present)
                raise RailError(f"{name}: the {net} stitch at x = {x_um} um has no cut at y = {um(missing.y)} um")
            if all(drawn):
                found.stitches.append(x)
        joins[net] = found
    return CellView(name, width, joins)




def sources(view: CellView, net: str, current_ma: float, place, owner: str,
            to_strap=lambda join: False) -> list[Source]:
    """The ladder's sources of one placed cell on one rail: its current shared over its joins as recorded,
    each join's share equally over its cuts. place maps x in the cell to x on the rail. A join that
    to_strap names sends its share straight to a strap and draws nothing from the rail."""
    rail = view.joins[net]
    try:
        total = rail.total_ma()
    except RailError as error:
        raise RailError(f"{view.name} {net}: {error}") from None
    if current_ma > 0 and not total > 0:
        raise RailError(f"{owner} draws {current_ma} mA but {view.name} records no current into its {net} rail")
    found = []
    for join in rail.joins:
        if to_strap(join):
            continue
        for state, ma in join.ma.items():
            if not ma:
                continue
            share = current_ma * ma / total / len(join.cuts)
            found += [Source(place(x), join.layer, share, owner, state) for x in join.cuts]
    return found
