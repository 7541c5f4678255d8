"""Rail figures of a placed block: the ladder of every rail with the cells' own joins and stitches,
OpenROAD's VEE drop and its own rail segments: python -m glowswing.rails BLOCK_DIR [--gds DIR]"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from glowswing import template
from glowswing.rails import NETS, ROW_HEIGHT_NM, RailError, nm, um
from glowswing.rails import joins as cell_joins
from glowswing.rails.joins import CellView
from glowswing.rails.ladder import Layer, Link, Rail, Worst, worst_totals
from glowswing.rails.ladder import judge as judge_rail
from glowswing.rails.placed import ORIENTATIONS, Component, Design, rail_nets, rail_y, read_def
from glowswing.rails.reports import (Instance, check_instances, check_terminals, read_instances, read_segments,
                                     read_voltages, worst_drop, worst_segment)

# the template's rail: Metal1 under Metal3, one Via1 and one Via2 in series at every stitch
LAYERS = [Layer("Metal1", nm(template.RAIL_METAL1_WIDTH)), Layer("Metal3", nm(template.RAIL_METAL3_WIDTH))]
STITCH = {"lower": "Metal1", "upper": "Metal3", "cuts": 1, "levels": 2}


def strap_sinks(design: Design, net: str, y: int) -> list[int]:
    """x of every Via3 array on this rail where a Metal4 strap of the net crosses it."""
    straps = [wire for wire in design.wires.get(net, [])
              if wire.layer == "Metal4" and wire.start[0] == wire.end[0]]
    sinks = set()
    for via in design.vias.get(net, []):
        if via.layer != "Metal3" or via.y != y:
            continue
        for strap in straps:
            bottom, top = sorted((strap.start[1], strap.end[1]))
            if abs(via.x - strap.start[0]) <= strap.width // 2 and bottom <= y <= top:
                sinks.add(via.x)
    return sorted(sinks)


def strap_over(design: Design, net: str, box: tuple[int, int, int, int]) -> bool:
    left, bottom, right, top = box
    for wire in design.wires.get(net, []):
        if wire.layer != "Metal4" or wire.start[0] != wire.end[0]:
            continue
        low, high = sorted((wire.start[1], wire.end[1]))
        x = wire.start[0]
        if x - wire.width // 2 < right and left < x + wire.width // 2 and low <= bottom and top <= high:
            return True
    return False


def placed_box(component: Component, view: CellView, box: tuple[int, int, int, int]) -> tuple[int, int, int, int]:
    _, mirrored, flipped = ORIENTATIONS[component.orient]
    left, bottom, right, top = box
    if mirrored:
        left, right = view.width - right, view.width - left
    if flipped:
        bottom, top = ROW_HEIGHT_NM - top, ROW_HEIGHT_NM - bottom
    return (component.x + left, component.y + bottom, component.x + right, component.y + top)


def build_rails(design: Design, instances: dict[str, Instance], views: dict[str, CellView],
                layers: list[Layer] = LAYERS) -> list[tuple[str, int, Rail]]:
    """Every rail of the block as (net, y, ladder), from the bottom up."""
    nets = rail_nets(design.rows)
    rails = {y: Rail(list(layers), {layer.name: [] for layer in layers}, name=f"{net} rail at y = {um(y)} um")
             for y, net in nets.items()}

    # followpins and other Metal3 along a rail
    for net in NETS:
        for wire in design.wires.get(net, []):
            y = wire.start[1]
            if wire.layer == "Metal3" and wire.end[1] == y and y in rails:
                if nets[y] != net:
                    raise RailError(f"{net} has Metal3 along the {nets[y]} rail at y = {um(y)} um")
                rails[y].spans["Metal3"].append(tuple(sorted((wire.start[0], wire.end[0]))))

    for name, component in sorted(design.components.items()):
        view = views[component.master]
        if view.width != instances[name].width:
            raise RailError(f"{name} is {um(instances[name].width)} um wide in instances.csv "
                            f"and {um(view.width)} um in its GDS")
        mirrored = ORIENTATIONS[component.orient][1]

        def placed(x: int) -> int:
            return component.x + (view.width - x if mirrored else x)

        for net in NETS:
            y = rail_y(component, net)
            if nets.get(y) != net:
                raise RailError(f"{name} puts its {net} on a row boundary that carries {nets.get(y, 'no rail')}")
            rail, joins = rails[y], view.joins[net]
            for layer in layers:
                rail.spans[layer.name].append((component.x, component.x + view.width))
            rail.links += [Link(placed(x), owner=name, **STITCH) for x in joins.stitches]

            # Metal4 bars, none of them under a strap of the other net
            other = NETS[1 - NETS.index(net)]
            for bar in joins.bars:
                if strap_over(design, other, placed_box(component, view, bar)):
                    raise RailError(f"the {net} bar of {name} lies under a {other} strap")

            # a join under a bar that a strap lands on sends its current straight to the strap
            def landed(join: cell_joins.Join) -> bool:
                return join.bar is not None and strap_over(design, net, placed_box(component, view, join.bar))

            rail.sources += cell_joins.sources(view, net, instances[name].current_ma, placed, name, landed)

    for y, rail in rails.items():
        rail.sinks = strap_sinks(design, nets[y], y)
        if not rail.sinks:
            raise RailError(f"no strap of {nets[y]} lands on the rail at y = {um(y)} um")
    return [(nets[y], y, rails[y]) for y in sorted(rails)]


def worst_of(found: list[Worst]) -> tuple[float, str]:
    if not found:
        raise RailError("no rail in the block")
    worst = max(found, key=lambda each: each.value)
    return worst.value, worst.where


# the block

def figures(block: Path, gds: Path) -> list[tuple[str, float, str]]:
    """The figures of a block folder as (name, value, where); raises RailError on any gap."""
    design = read_def(block / "cml_clkdiv.def")
    reports = block / "rails"
    instances = read_instances(reports / "instances.csv")
    check_instances(design, instances)
    nets = rail_nets(design.rows)

    segments = {net: read_segments(reports / f"{net}.em.rpt") for net in NETS}
    terminals = {}
    for net in NETS:
        path = reports / f"{net}.voltage.rpt"
        terminals[net] = read_voltages(path)
        check_terminals(terminals[net], net, instances, path)

    views = {master: cell_joins.read_cell(gds / f"{master}.gds", master)
             for master in sorted({instance.master for instance in instances.values()})}
    return ladder_figures(design, instances, views) + [
        ("psm_segment_ma", *worst_segment(segments, nets)),
        ("vee_drop_mv", *worst_drop(terminals["VEE"], instances)),
    ]


def ladder_figures(design: Design, instances: dict[str, Instance], views: dict[str, CellView],
                   layers: list[Layer] = LAYERS) -> list[tuple[str, float, str]]:
    rails = [rail for _, _, rail in build_rails(design, instances, views, layers)]
    judged = [judge_rail(rail) for rail in rails]
    for rail, (pieces, cuts) in zip(rails, judged):
        if pieces is None or cuts is None:
            raise RailError(f"{rail.name} has no piece of rail or no stitch")
    return [
        ("rail_density_pct", *worst_of([pieces for pieces, _ in judged])),
        ("stitch_ma", *worst_of([cuts for _, cuts in judged])),
        ("rail_segment_ma", *worst_of([worst_totals(rail) for rail in rails])),
    ]


def spec_limits(config: Path) -> dict[str, float]:
    """Upper limit of every rails figure that a [[spec]] row of the configuration holds."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RailError(f"cannot read {config}: {error}") from None
    limits = {row["figure"].split(".", 1)[1]: float(row["max"]) for row in rows
              if str(row.get("figure", "")).startswith("rails.") and "max" in row}
    if not limits:
        raise RailError(f"{config} holds no rails figure to a maximum")
    return limits


def judge(found: dict[str, float], limits: dict[str, float]) -> list[str]:
    """One line for every figure over its limit, missing, or not a positive number."""
    faults = []
    for name, limit in sorted(limits.items()):
        value = found.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            faults.append(f"{name} has no value ({value!r})")
        elif value > limit:
            faults.append(f"{name} = {value:.4f} over its {limit:g}")
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.rails")
    parser.add_argument("block", type=Path, help="folder holding cml_clkdiv.def and rails/")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of MASTER.gds")
    arguments = parser.parse_args(argv)

    try:
        found = figures(arguments.block, arguments.gds)
    except RailError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    for name, value, where in found:
        print(f"{name} = {value:.4f}")
        print(f"rails: {name} at {where}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
