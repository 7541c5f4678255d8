"""Space beside wide metal lines (M1.e, M1.f, Mn.e and Mn.f) in cells, abutted rows and the routed block:
python -m glowswing.wide_space [--rows CELL...] [--block GDS] GDS_DIR CELL..."""

import argparse
import itertools
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from glowswing import template

DBU_UM = 0.001

# The kit's deck checks these rules as a separation between the metal and its wide part. KLayout
# finds nothing between shapes that are in both layers, so two wide lines too close pass the deck.
# We check every metal edge against every wide edge instead.
RULE_VALUES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# every cell also sits mirrored in its row
FLIPS = ("R0", "MY")
# room between the tiles of a row check, well over any rule's space
TILE_GAP = 5000


class WideSpaceError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple[int, int]
    space_um: float
    width_um: float
    run_um: float


@dataclass(frozen=True)
class Violation:
    where: str
    rule: str
    x_um: float
    y_um: float
    space_um: float
    run_um: float
    needed_um: float

    def line(self) -> str:
        return (f"{self.where} {self.rule} at ({self.x_um:.3f}, {self.y_um:.3f}): space_um = {self.space_um:.3f} "
                f"run_um = {self.run_um:.3f} needed_um = {self.needed_um:.3f}")


def read_rules(path: Path) -> list[Rule]:
    """The e and f rules of Metal1 to Metal5 from the kit's rule values."""
    if not path.is_file():
        raise WideSpaceError(f"no rule values {path}")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise WideSpaceError(f"{path} holds no drc_rules: {error}") from None
    rules = []
    for metal, layer in METALS.items():
        key = "M1" if metal == "Metal1" else "Mn"
        number = metal[-1]
        for letter in ("e", "f"):
            try:
                space, width, run = (float(values[f"{key}_{letter}{suffix}"]) for suffix in ("", "_w", "_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise WideSpaceError(f"{path} has no usable {key}_{letter}: {error}") from None
            if not (space > 0 and width > 0 and run > 0):
                raise WideSpaceError(f"{path} gives {key}_{letter} as {space}, {width}, {run}")
            rules.append(Rule(f"M{number}.{letter}", layer, space, width, run))
    return rules


def kit_rules() -> list[Rule]:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WideSpaceError("PDK_ROOT is not set")
    return read_rules(Path(root) / RULE_VALUES)


# the check on one region

def to_dbu(value_um: float) -> int:
    return round(value_um / DBU_UM)


def wide_part(metal: db.Region, rule: Rule) -> db.Region:
    """Parts of lines wider than the rule's width, as the kit's deck takes them."""
    half = to_dbu(rule.width_um) // 2
    return metal.sized(-half).sized(half)


def pairs(metal: db.Region, rule: Rule) -> db.EdgePairs:
    """Edge pairs closer than the rule's space, one edge on a wide part, facing over more than its run.

    Two wide lines give each gap twice, once from either side.
    """
    metal = metal.merged()
    wide = wide_part(metal, rule)
    return metal.edges().separation_check(wide.edges(), to_dbu(rule.space_um), False, db.Metrics.Euclidian,
                                          None, to_dbu(rule.run_um) + 1, None)


def projection_um(pair: db.EdgePair) -> float:
    """Length over which the two edges face each other."""
    first, second = pair.first, pair.second
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
    elif first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
    else:
        return min(first.length(), second.length()) * DBU_UM
    return max(0, high - low) * DBU_UM


def violations(metal: db.Region, rule: Rule, where: str) -> list[Violation]:
    """One violation for each gap, where the markers of its edge pairs join."""
    found = pairs(metal, rule)
    markers = list(found.polygons().merged().each())
    groups = [[] for _ in markers]
    for pair in found.each():
        own = pair.polygon(0)
        index = next(index for index, marker in enumerate(markers)
                     if not (db.Region(marker) & db.Region(own)).is_empty())
        groups[index].append(pair)
    violations = []
    for marker, members in zip(markers, groups):
        centre = marker.bbox().center()
        violations.append(Violation(where, rule.name, centre.x * DBU_UM, centre.y * DBU_UM,
                                    min(pair.distance() for pair in members) * DBU_UM,
                                    max(projection_um(pair) for pair in members), rule.space_um))
    return violations


def worst_first(found: list[Violation]) -> list[Violation]:
    return sorted(found, key=lambda violation: (violation.space_um / violation.needed_um, violation.where,
                                                violation.rule, violation.x_um, violation.y_um))


# layouts

def read_gds(path: Path) -> db.Layout:
    if not path.is_file():
        raise WideSpaceError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WideSpaceError(f"{path} is not readable GDS: {error}") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise WideSpaceError(f"{path} has a database unit of {layout.dbu} um, not {DBU_UM}")
    return layout


def top_cell(layout: db.Layout, name: str, path: Path) -> db.Cell:
    cell = layout.cell(name)
    if cell is None:
        raise WideSpaceError(f"{path} holds no cell {name}")
    return cell


def metal(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def metals(layout: db.Layout, cell: db.Cell, rules: list[Rule]) -> dict[tuple[int, int], db.Region]:
    """Each layer that a rule names, read once for its e and f rules."""
    return {layer: metal(layout, cell, layer) for layer in dict.fromkeys(rule.layer for rule in rules)}


def check_cell(layout: db.Layout, cell: db.Cell, rules: list[Rule], where: str) -> list[Violation]:
    regions = metals(layout, cell, rules)
    found = []
    for rule in rules:
        found += violations(regions[rule.layer], rule, where)
    return found


# abutted rows

@dataclass(frozen=True)
class RowCell:
    name: str
    width: int
    height: int
    metals: dict[tuple[int, int], db.Region]


def row_cell(layout: db.Layout, cell: db.Cell, rules: list[Rule]) -> RowCell:
    boundary = layout.find_layer(189, 0)
    outline = db.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    if outline.empty() or outline.left != 0 or outline.bottom != 0:
        raise WideSpaceError(f"{cell.name} has no prBoundary from the origin")
    return RowCell(cell.name, outline.width(), outline.height(), metals(layout, cell, rules))


def upright(cell: RowCell, flip: str) -> db.Trans:
    """The cell in its own outline, as drawn or mirrored about its vertical centre line."""
    if flip == "MY":
        return db.Trans(db.Trans.M90, db.Vector(cell.width, 0))
    return db.Trans()


def joined_violations(parts: list[db.Region], rule: Rule, where: str) -> list[Violation]:
    """Violations of the abutted cells that neither cell has alone."""
    alone = set()
    for part in parts:
        alone |= {(violation.x_um, violation.y_um) for violation in violations(part, rule, where)}
    joined = db.Region()
    for part in parts:
        joined += part
    return [violation for violation in violations(joined, rule, where)
            if (violation.x_um, violation.y_um) not in alone]


def side_by_side(left: RowCell, right: RowCell, rules: list[Rule]) -> list[Violation]:
    """Right abutted on the right of left, each as drawn and mirrored."""
    found = []
    for left_flip, right_flip in itertools.product(FLIPS, repeat=2):
        left_trans = upright(left, left_flip)
        right_trans = db.Trans(left.width, 0) * upright(right, right_flip)
        where = f"row {left.name} ({left_flip}) beside {right.name} ({right_flip})"
        for rule in rules:
            parts = [left.metals[rule.layer].transformed(left_trans),
                     right.metals[rule.layer].transformed(right_trans)]
            if not parts[0].is_empty() and not parts[1].is_empty():
                found += joined_violations(parts, rule, where)
    return found


def stacked(lower: RowCell, upper: RowCell, rules: list[Rule], step: int) -> list[Violation]:
    """Upper in the next row, flipped about the rail that the two share, at every site offset.

    Both cells are turned so that the shared edge lies on y = 0. Only a band along that edge takes
    part, as deep as the rule's space and width together, so that a line which can face the other
    cell keeps its full width in the band. Each offset is a tile of its own along x, and all tiles
    are checked at once.
    """
    if lower.height != upper.height:
        raise WideSpaceError(f"{lower.name} and {upper.name} are not one row high")
    height = lower.height
    offsets = list(range(-upper.width + step, lower.width, step))
    pitch = lower.width + 2 * upper.width + TILE_GAP
    found = []
    for edge in ("top", "bottom"):
        if edge == "top":
            lower_trans = db.Trans(0, -height)
            upper_trans = db.Trans(db.Trans.M0, db.Vector(0, height))
        else:
            lower_trans = db.Trans(db.Trans.M0, db.Vector(0, 0))
            upper_trans = db.Trans()
        for rule in rules:
            reach = to_dbu(rule.space_um + rule.width_um) + 10
            below = lower.metals[rule.layer].transformed(lower_trans) & db.Region(
                db.Box(-1, -reach, lower.width + 1, 0))
            if below.is_empty():
                continue
            for flip in FLIPS:
                above = upper.metals[rule.layer].transformed(upper_trans * upright(upper, flip)) & db.Region(
                    db.Box(-1, 0, upper.width + 1, reach))
                if above.is_empty() or not (may_join_wide(below, rule) or may_join_wide(above, rule)):
                    continue
                lowers, uppers = db.Region(), db.Region()
                for index, offset in enumerate(offsets):
                    origin = upper.width + index * pitch
                    lowers += below.moved(origin, 0)
                    uppers += above.moved(origin + offset, 0)
                for violation in joined_violations([lowers, uppers], rule, ""):
                    index = int(violation.x_um / DBU_UM // pitch)
                    origin = upper.width + index * pitch
                    where = (f"rows {lower.name} (R0) under {upper.name} ({flip}, mirrored) at {edge} edges, "
                             f"x = {offsets[index] * DBU_UM:.2f}")
                    found.append(Violation(where, violation.rule, violation.x_um - origin * DBU_UM, violation.y_um,
                                           violation.space_um, violation.run_um, violation.needed_um))
    return found


def may_join_wide(band: db.Region, rule: Rule) -> bool:
    """Whether a band on one side of the shared edge could make half of a wide line.

    A square of the rule's width across the edge leaves a rectangle of that width and at least half
    its height on one side, so a band without one can add no wide part to the joined cells.
    """
    across = to_dbu(rule.width_um) // 2 - 2
    deep = to_dbu(rule.width_um) // 4 - 2
    return across <= 0 or deep <= 0 or not band.sized(-across, -deep, 2).is_empty()


def check_rows(cells: list[RowCell], rules: list[Rule], step: int) -> list[Violation]:
    found = []
    for first, second in itertools.product(cells, repeat=2):
        found += side_by_side(first, second, rules)
        found += stacked(first, second, rules, step)
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.wide_space")
    parser.add_argument("gds", type=Path, help="folder of CELL.gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--rows", nargs="+", default=[], metavar="CELL", help="row cells to abut in pairs")
    parser.add_argument("--block", type=Path, help="GDS of a routed block, whose top cell is its file's name")
    arguments = parser.parse_args(argv)

    found = []
    try:
        rules = kit_rules()
        layouts = {}
        for name in dict.fromkeys(arguments.cells + arguments.rows):
            path = arguments.gds / f"{name}.gds"
            layout = read_gds(path)
            layouts[name] = (layout, top_cell(layout, name, path))
        for name in arguments.cells:
            found += check_cell(*layouts[name], rules, name)
        if arguments.rows:
            cells = [row_cell(*layouts[name], rules) for name in arguments.rows]
            found += check_rows(cells, rules, to_dbu(template.SITE_WIDTH))
        if arguments.block:
            layout = read_gds(arguments.block)
            name = arguments.block.stem
            found += check_cell(layout, top_cell(layout, name, arguments.block), rules, name)
    except WideSpaceError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2

    failing = worst_first(found)
    for violation in failing:
        print(violation.line())
    print(f"wide_space = {len(failing)} failing")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
