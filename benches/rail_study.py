"""Rail study: two facing rows of one cell on a shared rail, over candidate rail builds, strap pitches and
every strap offset, judged by the per-layer density rule and the per-cut rule.

python -m benches.rail_study [--gds DIR] [--jobs N] [--loads NAME ...] [--builds NAME ...] [--pitch UM ...]
"""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from glowswing import floorplan, template
from glowswing.rails import RailError, nm, um
from glowswing.rails import joins as cell_joins
from glowswing.rails.ladder import EVERY_STATE, Layer, Link, Rail, judge, worst_totals

NET_OF_LOAD = ("VCC", "VEE")
OFFSET_STEP_UM = template.SITE_WIDTH
ROW_LENGTH_UM = 8 * 13.44
PITCHES_UM = (13.44, 10.08, 6.72)

# Metal1 of a short rail stops this far inside each cell edge, so that abutted cells keep the
# Metal1 spacing of 0.18 um plus margin and no current crosses between them in Metal1
SHORT_METAL1_GAP_UM = 0.24

# Via2 columns of a join into the top layer, as the primitives draw their via arrays, two rows of them
# in the cell's own half of the rail
CUT_UM = template.VIA_SIZE
CUT_PITCH_UM = 0.41
CUT_ENCLOSURE_UM = 0.05
JOIN_CUT_ROWS = 2


@dataclass(frozen=True)
class Build:
    """A rail build: its layers bottom up with their widths in um, Metal1 stopping short of each cell edge
    or not, and Via2 columns between a Metal2 and a Metal3 layer of the rail every so many um of a cell,
    one cut in each row's own half."""
    name: str
    layers: tuple[tuple[str, float], ...]
    short_metal1: bool = False
    via2_pitch: float | None = None

    def rail_layers(self) -> list[Layer]:
        return [Layer(name, nm(width)) for name, width in self.layers]

    def stitch_links(self, x: int, owner: str) -> list[Link]:
        """A stitch joins each rail layer to the next one up; a Metal2 pad stands in for a missing Metal2."""
        names = [name for name, _ in self.layers]
        if names == ["Metal1", "Metal3"]:
            return [Link(x, "Metal1", "Metal3", owner, cuts=1, levels=2)]
        return [Link(x, lower, upper, owner) for lower, upper in zip(names, names[1:])]

    def array_links(self, width: int, x0: int, owner: str) -> list[Link]:
        if self.via2_pitch is None:
            return []
        pitch = nm(self.via2_pitch)
        return [Link(x0 + x, "Metal2", "Metal3", owner, cuts=2) for x in range(pitch // 2, width, pitch)]


BUILDS = {
    "first": Build("first", (("Metal1", 1.0), ("Metal3", 2.0))),
    "metal3_2p6": Build("metal3_2p6", (("Metal1", 1.0), ("Metal3", 2.6))),
    "wide_metal3": Build("wide_metal3", (("Metal1", 1.0), ("Metal3", 3.0))),
    "metal3_3p4": Build("metal3_3p4", (("Metal1", 1.0), ("Metal3", 3.4))),
    "short_metal1": Build("short_metal1", (("Metal1", 1.0), ("Metal3", 2.0)), short_metal1=True),
    "metal2": Build("metal2", (("Metal1", 1.0), ("Metal2", 1.0), ("Metal3", 2.0))),
    "metal2_arrays": Build("metal2_arrays", (("Metal1", 1.0), ("Metal2", 1.0), ("Metal3", 2.0)), via2_pitch=0.96),
    "metal2_short_metal1": Build("metal2_short_metal1", (("Metal1", 1.0), ("Metal2", 1.0), ("Metal3", 2.0)),
                                 short_metal1=True, via2_pitch=0.96),
    "wide_metal3_short_metal1": Build("wide_metal3_short_metal1", (("Metal1", 1.0), ("Metal3", 3.0)),
                                      short_metal1=True),
    "wide_metal3_metal2": Build("wide_metal3_metal2", (("Metal1", 1.0), ("Metal2", 1.0), ("Metal3", 3.0)),
                                via2_pitch=0.96),
}


@dataclass(frozen=True)
class Group:
    """A cluster of joins of a synthetic cell: centre and width in um, current in mA at 1.2 times nominal."""
    net: str
    centre: float
    width: float
    current_ma: float
    state: str = EVERY_STATE


# Floorplan sketches of the cells to come, at the divider study's design point (2.25 mA latch tails,
# 0.75 mA clock followers, 1 mA output stage), with each tail, load and follower where its devices will
# stand. Loads follow the latch's state, and the followers' collectors join VCC directly.
TAIL_MA = 1.2 * 2.25
FOLLOWER_MA = 1.2 * 0.75
STAGE_MA = 1.2 * 1.0


def latch_core(left: float, group: str) -> list[Group]:
    return [
        Group("VCC", left + 3.36, 2.4, TAIL_MA, f"{group}:Q"),
        Group("VCC", left + 16.80, 2.4, TAIL_MA, f"{group}:Q_N"),
        Group("VEE", left + 10.08, 4.1, TAIL_MA),
    ]


def followers(*centres: float) -> list[Group]:
    return [Group(net, centre, 1.5, FOLLOWER_MA) for centre in centres for net in NET_OF_LOAD]


SYNTHETIC = {
    "cml_latch_1": (33.60, latch_core(6.72, "L") + followers(3.36, 30.24)),
    "cml_dff_1": (57.60, latch_core(6.72, "M") + latch_core(30.24, "S") + followers(3.36, 54.24)),
    "cml_div2_1": (73.92, latch_core(6.72, "M") + latch_core(30.24, "S") + followers(3.36, 54.24) + [
        Group("VCC", 60.48 + 3.36, 2.4, STAGE_MA, "O:Q"),
        Group("VCC", 60.48 + 10.08, 2.4, STAGE_MA, "O:Q_N"),
        Group("VEE", 60.48 + 3.36, 4.1, STAGE_MA),
    ]),
}


def synthetic_view(name: str) -> tuple[cell_joins.CellView, float]:
    """A cell view of a sketched cell, every group entering the rail's top layer, and its current."""
    width, groups = SYNTHETIC[name]
    joins = {}
    for net in NET_OF_LOAD:
        found = cell_joins.RailJoins(stitches=[nm(x) for x in template.stitch_x(template.sites_for(width))])
        for group in groups:
            if group.net == net:
                columns = cut_columns(group.centre - group.width / 2, group.centre + group.width / 2)
                cuts = tuple(nm(x) for x in columns for _ in range(JOIN_CUT_ROWS))
                found.joins.append(cell_joins.Join("Metal3", cuts, {group.state: group.current_ma}))
        joins[net] = found
    return cell_joins.CellView(name, nm(width), joins), joins["VEE"].total_ma()


def cut_columns(left: float, right: float) -> list[float]:
    """Centres of the Via2 columns that fit over a join's width."""
    span = right - left - 2 * CUT_ENCLOSURE_UM
    count = max(1, math.floor((span - CUT_UM) / CUT_PITCH_UM + 1e-9) + 1)
    start = (left + right) / 2 - (count - 1) * CUT_PITCH_UM / 2
    return [round(start + k * CUT_PITCH_UM, 3) for k in range(count)]


def lifted(view: cell_joins.CellView, top: str) -> cell_joins.CellView:
    """The same cell with every join taken straight into the top layer, through as many Via2 columns
    as its own width holds, 0.35 um past its outer cuts or its Metal1 head's centre."""
    joins = {}
    for net, rail in view.joins.items():
        moved = []
        for join in rail.joins:
            left, right = min(join.cuts) - nm(0.35), max(join.cuts) + nm(0.35)
            cuts = tuple(nm(x) for x in cut_columns(um(left), um(right)) for _ in range(JOIN_CUT_ROWS))
            moved.append(replace(join, layer=top, cuts=cuts))
        joins[net] = replace(rail, joins=moved)
    return replace(view, joins=joins)


@dataclass(frozen=True)
class Case:
    build: str
    load: str
    pitch_um: float
    offset_um: float


def facing_rows(build: Build, view: cell_joins.CellView, current_ma: float, net: str, pitch: int,
                offset: int) -> tuple[Rail, tuple[int, int]]:
    """Two rows of the cell abutted along a shared rail, both rows' cells in line, and straps of the net
    every pitch from offset; returns the rail and the span between the end cells, where a block has
    neighbours."""
    cells = max(3, math.ceil(nm(ROW_LENGTH_UM) / view.width))
    length = cells * view.width
    layers = build.rail_layers()
    gap = nm(SHORT_METAL1_GAP_UM)
    spans = {layer.name: [(0, length)] for layer in layers}
    if build.short_metal1:
        spans["Metal1"] = [(k * view.width + gap, (k + 1) * view.width - gap) for k in range(cells)]
    rail = Rail(layers, spans, name=f"{net} rail, {build.name}")
    for row in range(2):
        for index in range(cells):
            x0 = index * view.width
            owner = f"{row}.{index}"
            for x in view.joins[net].stitches:
                rail.links += build.stitch_links(x0 + x, owner)
            rail.links += build.array_links(view.width, x0, owner)
            rail.sources += cell_joins.sources(view, net, current_ma, lambda x, x0=x0: x0 + x, owner)
    rail.sinks = list(range(offset, length, pitch))
    return rail, (view.width, length - view.width)


@dataclass(frozen=True)
class Result:
    case: Case
    density_pct: float
    density_at: str
    cut_ma: float
    cut_at: str
    total_ma: float
    join_cut_ma: float


def judged(rail: Rail, span: tuple[int, int]):
    """Density, cut current and total, over the pieces and links between the end cells."""
    pieces, cuts = judge(rail, within=span)
    if pieces is None or cuts is None:
        raise RailError(f"{rail.name} has no piece or no link between its end cells")
    return pieces, cuts, worst_totals(rail, within=span)


def run(case: Case, gds: Path) -> Result:
    build = BUILDS[case.build]
    view, current_ma = load_view(case.load, gds, build)
    found = [judged(*facing_rows(build, view, current_ma, net, nm(case.pitch_um), nm(case.offset_um)))
             for net in NET_OF_LOAD]
    density, cut, total = (max((each[k] for each in found), key=lambda worst: worst.value) for k in range(3))
    return Result(case, density.value, density.where, cut.value, cut.where, total.value, join_cut_ma(view, current_ma))


def join_cut_ma(view: cell_joins.CellView, current_ma: float) -> float:
    """Largest current through one cut of a join, in the state that loads it most."""
    found = 0.0
    for rail in view.joins.values():
        total = rail.total_ma()
        for join in rail.joins:
            if total > 0 and join.ma:
                found = max(found, current_ma * max(join.ma.values()) / total / len(join.cuts))
    return found


LOADS = ("cml_buf_1", "cml_buf_1_lifted", "cml_latch_1", "cml_dff_1", "cml_div2_1")

# the build and same-net strap pitch that the rows are drawn on
PICKED_BUILD = "metal3_3p4"
PICKED_PITCH_UM = 13.44

# cml_buf_1 at 1.2 times its current in the committed typical Liberty, as the block's rail check takes it
LIBERTY = Path(__file__).resolve().parents[1] / "lib" / "glowswing_cml_typ_3p00V_25C.lib"
BUFFER_MA = floorplan.worst_currents_ma(LIBERTY)["cml_buf_1"]


def load_view(load: str, gds: Path, build: Build) -> tuple[cell_joins.CellView, float]:
    top = build.layers[-1][0]
    if load in SYNTHETIC:
        return synthetic_view(load)
    view = cell_joins.read_cell(gds / "cml_buf_1.gds", "cml_buf_1")
    return (lifted(view, top) if load.endswith("_lifted") else view), BUFFER_MA


def cases(builds: list[str], loads: list[str], pitches: list[float]) -> list[Case]:
    found = []
    for build in builds:
        for load in loads:
            for pitch in pitches:
                steps = round(pitch / OFFSET_STEP_UM)
                found += [Case(build, load, pitch, round(k * OFFSET_STEP_UM, 2)) for k in range(steps)]
    return found


def table(results: list[Result]) -> list[str]:
    """The worst offset of every build, load and pitch, and the best, as rows of text."""
    groups = {}
    for result in results:
        key = (result.case.build, result.case.load, result.case.pitch_um)
        groups.setdefault(key, []).append(result)
    lines = ["build load pitch_um density_pct best_density_pct stitch_ma segment_ma join_cut_ma"]
    for (build, load, pitch), found in groups.items():
        worst = max(found, key=lambda result: result.density_pct)
        best = min(found, key=lambda result: result.density_pct)
        lines.append(f"{build} {load} {pitch:.2f} {worst.density_pct:.0f} {best.density_pct:.0f} "
                     f"{max(r.cut_ma for r in found):.3f} {max(r.total_ma for r in found):.2f} "
                     f"{worst.join_cut_ma:.3f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m benches.rail_study")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--builds", nargs="+", default=list(BUILDS), choices=list(BUILDS))
    parser.add_argument("--loads", nargs="+", default=list(LOADS), choices=list(LOADS))
    parser.add_argument("--pitch", type=float, nargs="+", default=list(PITCHES_UM), help="same-net strap pitch, um")
    arguments = parser.parse_args(argv)

    todo = cases(arguments.builds, arguments.loads, arguments.pitch)
    try:
        if arguments.jobs > 1:
            with ProcessPoolExecutor(arguments.jobs) as pool:
                results = list(pool.map(run, todo, [arguments.gds] * len(todo), chunksize=8))
        else:
            results = [run(case, arguments.gds) for case in todo]
    except RailError as error:
        print(f"rail_study: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
