import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from glowswing import rails, tech, template

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "rails" / "block"
EM_HEADER = rails.EM_HEADER + "\n"
VOLTAGE_HEADER = rails.VOLTAGE_HEADER + "\n"

# figures of the unchanged base case
BASE_SEGMENT_MA = 1.5
BASE_LADDER_MA = 6.0
BASE_DROP_MV = 3.0


# hand-drawn row cells

def draw_cell(folder: Path, name: str, sites: int, shapes: list[tuple], labels: list[tuple] = ()) -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    # frame and rails
    width = sites * template.SITE_WIDTH
    box(tech.PR_BOUNDARY, 0, 0, width, template.ROW_HEIGHT)
    for y in (template.VEE_Y, template.VCC_Y):
        box(tech.METAL1, 0, y - 0.5, width, y + 0.5)
        box(tech.METAL3, 0, y - 1.0, width, y + 1.0)
    bottom, top = template.VB_TRACK
    box(tech.METAL1, 0, bottom, width, top)

    # stitches
    for x in template.stitch_x(sites):
        for y, inward in ((template.VEE_Y, 1), (template.VCC_Y, -1)):
            low, high = sorted((y + inward * 0.11, y + inward * 0.46))
            box(tech.METAL2, x - 0.21, low, x + 0.21, high)
            for layer in (tech.VIA1, tech.VIA2):
                box(layer, x - 0.095, y + inward * 0.26 - 0.095, x + 0.095, y + inward * 0.26 + 0.095)

    for shape in shapes:
        box(*shape)
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(folder / f"{name}.gds"))


def draw_masters(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    cut = 0.095
    draw_cell(folder, "cml_bias_1", 8, [
        (tech.METAL1, 1.5, 0.5, 2.0, 0.65),
        (tech.METAL2, 1.3, 20.0, 1.7, 22.57),
        (tech.VIA2, 1.5 - cut, 22.42 - cut, 1.5 + cut, 22.42 + cut),
        (tech.METAL4, 0.71, 1.24, 1.21, 21.44),
        (tech.METAL4, 2.9, 1.24, 3.4, 21.44),
    ], [(tech.METAL4_TEXT, "VEE", 0.96, 11.34), (tech.METAL4_TEXT, "VCC", 3.15, 11.34)])
    draw_cell(folder, "cml_buf_1", 8, [
        (tech.METAL1, 1.5, 21.0, 2.0, 22.18),
        (tech.METAL2, 3.0, 0.11, 3.4, 3.0),
        (tech.VIA1, 3.2 - cut, 0.26 - cut, 3.2 + cut, 0.26 + cut),
        (tech.METAL2, 1.5, 0.72, 1.9, 3.0),
        (tech.VIA1, 1.7 - cut, 0.87 - cut, 1.7 + cut, 0.87 + cut),
    ])
    draw_cell(folder, "cml_fill_1", 1, [])
    return folder


def block(tmp_path: Path, **files: str | None) -> list[str]:
    """The base case in a private folder, with some report files replaced; returns the arguments."""
    folder = tmp_path / "block"
    shutil.copytree(CASE, folder)
    for name, text in files.items():
        path = folder / "rails" / name.replace("_", ".")
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
    return [str(folder), "--gds", str(draw_masters(tmp_path / "gds"))]


def run(capsys, arguments: list[str]) -> tuple[int, dict[str, float], str]:
    code = rails.main(arguments)
    captured = capsys.readouterr()
    found = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return code, found, captured.err


def vee_em(*lines: str) -> str:
    # the rail at y = 45.36 um needs a segment of its own
    upper = "Metal3,0.9600,45.3600,Metal3,7.2000,45.3600,1.000e-04\n"
    return EM_HEADER + "".join(line + "\n" for line in lines) + upper


def vee_volts(bias: tuple[float, float], buf: tuple[float, float]) -> str:
    rows = [("bias_0", bias[0]), ("bias_1", bias[1]), ("buf_0", buf[0]), ("buf_1", buf[1]),
            ("fill_0", 0.03), ("fill_1", 0.004)]
    return VOLTAGE_HEADER + "".join(f"{name},VEE,Metal1,1.0000,0.0000,{volts:.6f}\n" for name, volts in rows)


# the base case

def test_base_case_figures(tmp_path, capsys):
    code, found, err = run(capsys, block(tmp_path))
    assert code == 0, err
    assert list(found) == ["rail_segment_ma", "psm_segment_ma", "vee_drop_mv", "stitch_ma"]
    assert found["psm_segment_ma"] == pytest.approx(BASE_SEGMENT_MA)
    # both bias cells put 3 mA into Metal3 at x = 1.5 um, and all of it runs to the one VCC strap
    assert found["rail_segment_ma"] == pytest.approx(BASE_LADDER_MA)
    assert "rail_segment_ma at VCC rail at y = 22.68 um, x 1.5 to 2.64 um" in err
    assert found["vee_drop_mv"] == pytest.approx(BASE_DROP_MV)
    assert 0 < found["stitch_ma"] < 2.0
    assert "buf_1 against bias_0" in err


# rail segments

@pytest.mark.parametrize("current_ma", [2.59, 2.61])
def test_segment_near_limit_read_back(tmp_path, capsys, current_ma):
    report = vee_em(f"Metal3,0.9600,0.0000,Metal3,7.2000,0.0000,{current_ma / 1e3:.6e}")
    code, found, _ = run(capsys, block(tmp_path, VEE_em_rpt=report))
    assert code == 0
    assert found["psm_segment_ma"] == pytest.approx(current_ma)


@pytest.mark.parametrize("order", [(2.2, 1.7), (1.7, 2.2)])
def test_larger_segment_wins_in_either_order(tmp_path, capsys, order):
    first, second = order
    report = vee_em(f"Metal3,0.9600,0.0000,Metal3,4.0000,0.0000,{first / 1e3:.3e}",
                    f"Metal3,4.0000,0.0000,Metal3,7.2000,0.0000,{second / 1e3:.3e}")
    code, found, err = run(capsys, block(tmp_path, VEE_em_rpt=report))
    assert code == 0
    assert found["psm_segment_ma"] == pytest.approx(2.2)
    assert ("x 0.96 to 4.0 um" if first > second else "x 4.0 to 7.2 um") in err


def test_metal1_and_metal3_add_where_they_overlap(tmp_path, capsys):
    report = vee_em("Metal1,0.0000,0.0000,Metal1,4.0000,0.0000,8.000e-04",
                    "Metal3,2.0000,0.0000,Metal3,6.0000,0.0000,1.500e-03",
                    "Metal5,0.9600,0.0000,Metal5,7.2000,0.0000,9.000e-03",
                    "Metal3,2.0000,0.0000,Metal4,2.0000,0.0000,9.000e-03")
    code, found, err = run(capsys, block(tmp_path, VEE_em_rpt=report))
    assert code == 0
    assert found["psm_segment_ma"] == pytest.approx(2.3)
    assert "x 2.0 to 4.0 um" in err


# VEE drop

@pytest.mark.parametrize("buf_v, drop_mv", [(0.0119, 9.9), (0.0121, 10.1)])
def test_drop_near_limit(tmp_path, capsys, buf_v, drop_mv):
    code, found, _ = run(capsys, block(tmp_path, VEE_voltage_rpt=vee_volts((0.002, 0.003), (buf_v, 0.004))))
    assert code == 0
    assert found["vee_drop_mv"] == pytest.approx(drop_mv)


@pytest.mark.parametrize("bias, buf", [((0.002, 0.005), (0.0121, 0.005)), ((0.0121, 0.005), (0.002, 0.005))])
def test_drop_counts_either_sign(tmp_path, capsys, bias, buf):
    code, found, _ = run(capsys, block(tmp_path, VEE_voltage_rpt=vee_volts(bias, buf)))
    assert code == 0
    assert found["vee_drop_mv"] == pytest.approx(10.1)


def test_drop_needs_both_kinds_of_cell():
    instances = rails.read_instances(CASE / "rails" / "instances.csv")
    with pytest.raises(rails.RailError, match="no VEE terminal of a bias cell"):
        rails.worst_drop([rails.Terminal("buf_0", "VEE", 0.004)], instances)
    with pytest.raises(rails.RailError, match="no VEE terminal of a cell with a tail"):
        rails.worst_drop([rails.Terminal("bias_0", "VEE", 0.004), rails.Terminal("fill_0", "VEE", 0.0)], instances)


# inputs that must fail

# one field of each case file spoilt
GARBLED = {
    "VEE_em_rpt": ("1.300e-03", "1.3OOe-03"),
    "VCC_em_rpt": (",4.0800,22.6800,1.100e-03", ",4.0800,22.6800"),
    "VEE_voltage_rpt": ("0.004500", "nan"),
    "VCC_voltage_rpt": ("Instance,Terminal", "Instance;Terminal"),
    "instances_csv": ("3.840,0.000,3.840,MY", "3.840,0.000,MY"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "blank line"])
def test_bad_report_fails(tmp_path, capsys, name, kind):
    text = (CASE / "rails" / name.replace("_", ".")).read_text()
    old, new = GARBLED[name]
    assert old in text
    text = {"missing": None, "empty": "", "garbled": text.replace(old, new),
            "blank line": text.replace("\n", "\n\n", 2)}[kind]
    code, found, err = run(capsys, block(tmp_path, **{name: text}))
    assert code == 1 and found == {}
    assert err.startswith("rails: ")


@pytest.mark.parametrize("files, reason", [
    ({"VEE_em_rpt": EM_HEADER + "Metal3,0.9600,0.0000,Metal4,0.9600,0.0000,2.0e-03\n"}, "no rail segment"),
    ({"VEE_em_rpt": vee_em("Metal5,0.9600,0.0000,Metal5,7.2000,0.0000,2.0e-03")}, "no rail segment"),
    ({"VEE_voltage_rpt": vee_volts((0.002, 0.002), (0.004, 0.004)).replace("VEE,Metal1", "VCC,Metal1", 2)},
     "no VEE terminal"),
    ({"VEE_voltage_rpt": "".join(line + "\n" for line in vee_volts((0.002, 0.002), (0.004, 0.004)).splitlines()
                                 if not line.startswith("fill_1"))}, "fill_1"),
])
def test_incomplete_report_fails(tmp_path, capsys, files, reason):
    code, found, err = run(capsys, block(tmp_path, **files))
    assert code == 1 and found == {}
    assert reason in err


def test_missing_def_and_gds_fail(tmp_path, capsys):
    arguments = block(tmp_path)
    (Path(arguments[2]) / "cml_buf_1.gds").unlink()
    assert rails.main(arguments) == 1
    (Path(arguments[0]) / "cml_clkdiv.def").unlink()
    assert rails.main(arguments) == 1
    assert capsys.readouterr().out == ""


def test_unplaced_component_fails(tmp_path, capsys):
    arguments = block(tmp_path)
    path = Path(arguments[0]) / "cml_clkdiv.def"
    path.write_text(path.read_text().replace("+ PLACED ( 3840 0 ) FN", "+ UNPLACED"))
    code, found, err = run(capsys, arguments)
    assert code == 1 and found == {} and "buf_0 is not placed" in err


# joins read from the cells' GDS

def test_joins_of_drawn_cells(tmp_path):
    folder = draw_masters(tmp_path)
    bias = rails.read_cell(folder / "cml_bias_1.gds", "cml_bias_1")
    buf = rails.read_cell(folder / "cml_buf_1.gds", "cml_buf_1")
    assert bias.joins["VEE"].metal1 == [[1750]] and bias.joins["VEE"].metal3 == []
    assert bias.joins["VCC"].metal3 == [[1500]] and bias.joins["VCC"].metal1 == []
    assert bias.joins["VEE"].bars == [(710, 1240, 1210, 21440)]
    assert buf.joins["VEE"].metal1 == [[3200]]
    assert buf.joins["VCC"].metal1 == [[1750]]
    assert buf.joins["VEE"].stitches == [720, 2640]


def test_cell_without_its_stitch_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(draw_masters(tmp_path) / "cml_buf_1.gds"))
    cell = layout.cell("cml_buf_1")
    cell.shapes(layout.layer(*tech.VIA2)).clear()
    layout.write(str(tmp_path / "cml_buf_1.gds"))
    with pytest.raises(rails.RailError, match="stitch at x = 0.72 um"):
        rails.read_cell(tmp_path / "cml_buf_1.gds", "cml_buf_1")


def test_built_cells_join_their_rails(tmp_path):
    from glowswing.cells.bias import cml_bias_1
    from glowswing.cells.buf import cml_buf_1

    for name, generator in (("cml_buf_1", cml_buf_1), ("cml_bias_1", cml_bias_1)):
        generator().write_gds(str(tmp_path / f"{name}.gds"))
        view = rails.read_cell(tmp_path / f"{name}.gds", name)
        for net, joins in view.joins.items():
            assert joins.metal1 or joins.metal3, f"{name} {net}"
            assert len(joins.bars) == (1 if name == "cml_bias_1" else 0), f"{name} {net}"


def test_placement_mirrors_and_credits_bars(tmp_path):
    folder = draw_masters(tmp_path / "gds")
    design = rails.read_def(CASE / "cml_clkdiv.def")
    instances = rails.read_instances(CASE / "rails" / "instances.csv")
    masters = ("cml_bias_1", "cml_buf_1", "cml_fill_1")
    views = {name: rails.read_cell(folder / f"{name}.gds", name) for name in masters}
    vee = rails.build_rails(design, instances, views)[0]
    assert vee.y == 0 and vee.sinks == [960, 7200]
    assert sorted(s.x for s in vee.stitches if s.owner == "buf_0") == [5040, 6960]
    # bias_0 halves its 3 mA with the bar on the VEE strap, buf_0 puts 2 mA in at 7.68 - 3.2 um
    sources = sorted((source.x, source.layer, source.current_ma) for source in vee.sources)
    assert sources == [(1750, "Metal1", 1.5), (4480, "Metal1", 2.0)]


def test_bar_on_the_other_net_fails(tmp_path, capsys):
    arguments = block(tmp_path)
    path = Path(arguments[0]) / "cml_clkdiv.def"
    strap = "NEW Metal4 500 + SHAPE STRIPE ( 7200 0 ) ( 7200 45360 )"
    across = "\n      NEW Metal4 500 + SHAPE STRIPE ( 3150 0 ) ( 3150 45360 )"
    path.write_text(path.read_text().replace(strap, strap + across))
    code, found, err = run(capsys, arguments)
    assert code == 1 and found == {} and "the VCC bar of bias_0 lies under a VEE strap" in err


# the stitch ladder

def ladder(stitches, sources, sinks, length=100_000):
    return rails.solve_ladder([(0, length)], [(0, length)], [rails.Stitch(x, "cell") for x in stitches],
                              [rails.Source(x, layer, ma) for x, layer, ma in sources], sinks)


def test_single_stitch_carries_the_whole_current():
    assert ladder([50_000], [(0, "Metal1", 1.3)], [100_000]) == [pytest.approx(1.3)]


def test_centred_source_splits_evenly():
    currents = ladder([40_000, 60_000], [(50_000, "Metal1", 2.0)], [0, 100_000])
    assert currents == [pytest.approx(1.0), pytest.approx(1.0)]


def test_current_divides_by_path_resistance():
    # one stitch beside the sink, the other 100 um away and back on Metal3
    far = rails.STITCH_OHM + 100 * (rails.METAL1_OHM_PER_UM + rails.METAL3_OHM_PER_UM)
    near = far / (far + rails.STITCH_OHM)
    assert ladder([0, 100_000], [(0, "Metal1", 1.0)], [0]) == [pytest.approx(near), pytest.approx(1 - near)]


def test_metal3_source_spares_the_stitches():
    assert ladder([50_000], [(20_000, "Metal3", 1.0)], [0, 100_000]) == [pytest.approx(0.0, abs=1e-12)]


@pytest.mark.parametrize("mirrored", [False, True])
def test_worst_stitch_in_either_order(mirrored):
    def at(x):
        return 100_000 - x if mirrored else x

    stitches = [rails.Stitch(at(0), "near"), rails.Stitch(at(100_000), "far")]
    rail = rails.Rail("VEE", 0, [(0, 100_000)], [(0, 100_000)], stitches[::-1] if mirrored else stitches,
                      [rails.Source(at(0), "Metal1", 1.0)], [at(0)])
    value, where = rails.worst_stitch([rail], {"near": "cml_buf_1", "far": "cml_buf_1"})
    assert value > 0.5 and where.startswith("near ")


def test_current_without_a_stitch_fails():
    with pytest.raises(rails.RailError, match="no path to a strap"):
        rails.solve_ladder([(0, 1000)], [(0, 100_000)], [], [rails.Source(500, "Metal1", 1.0)], [50_000])


# rail currents of the ladder

def rail_currents(stitches, sources, sinks, metal1=((0, 100_000),)):
    return rails.solve_rail(list(metal1), [(0, 100_000)], [rails.Stitch(x, "cell") for x in stitches],
                            [rails.Source(x, layer, ma) for x, layer, ma in sources], sinks)


@pytest.mark.parametrize("x", [30_000, 70_000])
def test_source_between_two_sinks_splits_by_lever_rule(x):
    _, along = rail_currents([], [(x, "Metal3", 2.0)], [0, 100_000])
    assert along == [(0, x, pytest.approx(-2.0 * (100_000 - x) / 100_000)),
                     (x, 100_000, pytest.approx(2.0 * x / 100_000))]


def test_metal1_and_metal3_add_with_sign():
    # out along Metal1 and back along Metal3 to a sink beside the source
    stitch_ma, along = rail_currents([0, 100_000], [(0, "Metal1", 1.0)], [0])
    assert stitch_ma[1] > 0.3
    assert along == [(0, 100_000, pytest.approx(0.0, abs=1e-12))]

    # both metals the same way to a sink at the far end
    stitch_ma, along = rail_currents([0, 100_000], [(0, "Metal1", 1.0)], [100_000])
    assert 0.3 < stitch_ma[1] < 0.7
    assert along == [(0, 100_000, pytest.approx(1.0))]


def test_metal1_island_without_a_stitch_fails():
    with pytest.raises(rails.RailError, match="no path to a strap"):
        rail_currents([50_000], [(500, "Metal1", 1.0)], [0], metal1=[(0, 1000), (2000, 100_000)])


@pytest.mark.parametrize("mirrored", [False, True])
def test_worst_ladder_segment_in_either_order(mirrored):
    def at(x):
        return 100_000 - x if mirrored else x

    rail = rails.Rail("VEE", 0, [], [(0, 100_000)], [], [rails.Source(at(30_000), "Metal3", 1.0)], [0, 100_000])
    value, where = rails.worst_ladder_segment([rail])
    assert value == pytest.approx(0.7)
    assert where.endswith("x 70.0 to 100.0 um" if mirrored else "x 0.0 to 30.0 um")


def test_worst_ladder_segment_needs_a_rail():
    with pytest.raises(rails.RailError, match="no rail segment"):
        rails.worst_ladder_segment([])


# the built block against second methods

def built_block() -> Path:
    """The block that make block builds; RAILS_BLOCK names another build folder for a check by hand."""
    folder = Path(os.environ.get("RAILS_BLOCK", ROOT / "build" / "block" / "cml_clkdiv"))
    if not (folder / "rails").is_dir():
        pytest.fail(f"{folder}/rails is missing, make block builds it")
    return folder


def read_block(folder: Path):
    design = rails.read_def(folder / "cml_clkdiv.def")
    instances = rails.read_instances(folder / "rails" / "instances.csv")
    views = {master: rails.read_cell(ROOT / "build" / "gds" / f"{master}.gds", master)
             for master in sorted({instance.master for instance in instances.values()})}
    return design, instances, views


def busiest_bay(design, instances, views):
    """The rail, straps and ladder currents of the two neighbouring straps with only buffers and fill
    between them where the ladder reads most."""
    views_of = {name: views[component.master] for name, component in design.components.items()}
    best = None
    for rail in rails.build_rails(design, instances, views):
        _, along = rails.solve_rail(rail.metal1, rail.metal3, rail.stitches, rail.sources, rail.sinks)
        cells = [c for c in design.components.values() if rails.rail_y(c, rail.net) == rail.y]
        for left, right in zip(rail.sinks, rail.sinks[1:]):
            between = [c.master for c in cells if c.x < right and left < c.x + views_of[c.name].width]
            if rails.BUFFER not in between or any(m != rails.BUFFER and not rails.is_fill(m) for m in between):
                continue
            peak = max(abs(current) for low, high, current in along if left <= low and high <= right)
            if best is None or peak > best[0]:
                best = (peak, rail, left, right, along)
    assert best, "no two straps of one rail have only buffers and fill between them"
    return best[1:]


def lever_rule(loads: list[tuple[float, float]], left: int, right: int) -> tuple[float, float]:
    """Current into the left and the right strap from (mA, x) loads between them."""
    inside = [(ma, x) for ma, x in loads if left <= x <= right]
    return (sum(ma * (right - x) / (right - left) for ma, x in inside),
            sum(ma * (x - left) / (right - left) for ma, x in inside))


def bay_name(rail, left: int, right: int) -> str:
    return (f"{rail.net} rail at y = {rails.um(rail.y)} um between straps at x = {rails.um(left)} "
            f"and {rails.um(right)} um")


def strap_currents(along, left: int, right: int) -> tuple[float, float]:
    """The ladder's current into the left and the right strap; it flows left as negative current."""
    return (-next(current for low, _, current in along if low == left),
            next(current for _, high, current in along if high == right))


def report(rail, left: int, right: int, by_hand, ladder) -> None:
    print(bay_name(rail, left, right))
    for side, hand, model in zip(("left", "right"), by_hand, ladder):
        print(f"{side} strap: hand_ma = {hand:.3f} ladder_ma = {model:.3f}")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the ladder's currents beside the straps carry the neighbouring bays' Metal1 current "
                          "that passes under the straps, which the hand sum of this bay's loads leaves out; on the "
                          "block with the 37.92 um endcap that is 3.59 against 2.10 mA (plan:block:rail_hand_sum)")
def test_ladder_against_hand_sum():
    design, instances, views = read_block(built_block())
    rail, left, right, along = busiest_bay(design, instances, views)

    # each buffer's current split equally over its joins
    loads = []
    for component in design.components.values():
        if component.master != rails.BUFFER or rails.rail_y(component, rail.net) != rail.y:
            continue
        view = views[component.master]
        joins = view.joins[rail.net].metal1 + view.joins[rail.net].metal3
        mirrored = rails.ORIENTATIONS[component.orient][1]
        for cuts in joins:
            x = sum(cuts) / len(cuts)
            loads.append((instances[component.name].current_ma / len(joins),
                          component.x + (view.width - x if mirrored else x)))
    by_hand = lever_rule(loads, left, right)

    ladder = strap_currents(along, left, right)
    report(rail, left, right, by_hand, ladder)

    # The lever rule takes Metal1 and Metal3 as one conductor, but Metal1 reaches Metal3 only
    # through 40 ohm stitches every 1.92 um and so spreads its current over about 20 um, past the
    # straps. The two sides then differ from the hand sum by up to a third, while their total and
    # the side that carries more do not. The worst side is held to 30 %, which a factor of two fails.
    name = bay_name(rail, left, right)
    assert sum(ladder) == pytest.approx(sum(by_hand), rel=0.02), name
    assert ladder.index(max(ladder)) == by_hand.index(max(by_hand)), name
    assert max(ladder) == pytest.approx(max(by_hand), rel=0.30), name


def test_ladder_against_hand_sum_on_the_same_loads():
    design, instances, views = read_block(built_block())
    rail, left, right, _ = busiest_bay(design, instances, views)

    # only this bay's own sources, so no current of a neighbouring bay passes under the straps
    inside = [source for source in rail.sources if left <= source.x <= right]
    _, along = rails.solve_rail(rail.metal1, rail.metal3, rail.stitches, inside, rail.sinks)
    ladder = strap_currents(along, left, right)
    by_hand = lever_rule([(source.current_ma, source.x) for source in inside], left, right)
    report(rail, left, right, by_hand, ladder)

    # Metal1 still reaches Metal3 only through the stitches, so each side may move by a few percent
    name = bay_name(rail, left, right)
    assert sum(ladder) == pytest.approx(sum(by_hand), rel=0.01), name
    assert ladder.index(max(ladder)) == by_hand.index(max(by_hand)), name
    for hand, model in zip(by_hand, ladder):
        assert model == pytest.approx(hand, rel=0.10), name


def node_x(path: Path, net: str) -> dict[str, int]:
    """x of every instance's node of a net, as PSM's voltage report places it."""
    return {fields[0]: rails.nm(float(fields[3]))
            for _, fields in rails.read_table(path, rails.VOLTAGE_HEADER) if fields[1] == net}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="PSM puts each instance's whole current on one node at its centre and ties Metal1 to "
                          "Metal3 only at those nodes, so its rail currents beside a strap do not follow the "
                          "lever rule")
def test_segment_against_hand_sum():
    folder = built_block()
    design, instances, views = read_block(folder)
    rail, left, right, _ = busiest_bay(design, instances, views)

    # whole instance current at PSM's node
    nodes = node_x(folder / "rails" / f"{rail.net}.voltage.rpt", rail.net)
    loads = [(instances[name].current_ma, nodes[name]) for name, component in design.components.items()
             if rails.rail_y(component, rail.net) == rail.y]
    by_hand = lever_rule(loads, left, right)

    # PSM's Metal1 and Metal3 summed
    segments = rails.read_segments(folder / "rails" / f"{rail.net}.em.rpt")
    on_rail = rails.rail_segments(segments, rail.net, rails.rail_nets(design.rows))[rail.y]
    intervals = rails.interval_currents(on_rail)
    read = (next(total for low, high, total in intervals if low <= left < high),
            next(total for low, high, total in intervals if low < right <= high))
    print(bay_name(rail, left, right))
    for side, hand, psm in zip(("left", "right"), by_hand, read):
        print(f"{side} strap: hand_ma = {hand:.3f} psm_ma = {psm:.3f}")
    for hand, psm in zip(by_hand, read):
        assert psm == pytest.approx(hand, rel=0.25), bay_name(rail, left, right)


# VEE grid of the block, solved on its own

# sheet (ohm/sq) and cut (ohm) values of the platform's technology LEF
SHEET_OHM = {"Metal1": 0.135, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
CUT_OHM = {"Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}

# PSM's tie from an instance's node to each of its pin shapes
TIE_OHM = 0.001


def via_arrays(text: str) -> dict[str, tuple[str, str, str, int]]:
    """Bottom layer, cut layer, top layer and number of cuts of every via of the DEF's VIAS."""
    found = {}
    for match in re.finditer(r"- (\S+) \+ VIARULE [^;]*?LAYERS (\S+) (\S+) (\S+) [^;]*?ROWCOL (\d+) (\d+)", text):
        name, bottom, cut, top, rows, columns = match.groups()
        found[name] = (bottom, cut, top, int(rows) * int(columns))
    assert found, "the DEF has no via arrays"
    return found


def pin_boxes(text: str, net: str) -> list[tuple[str, int, int, int, int]]:
    pins = text[text.index("\nPINS"):text.index("\nEND PINS")]
    item = re.search(rf"- {net} \+ NET {net} ([^;]*);", pins)
    assert item, f"the DEF has no pin {net}"
    placed = re.search(r"\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) N\b", item.group(1))
    assert placed, f"pin {net} is not placed in orientation N"
    x, y = map(int, placed.groups())
    boxes = re.findall(r"LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", item.group(1))
    return [(layer, x + int(x0), y + int(y0), x + int(x1), y + int(y1)) for layer, x0, y0, x1, y1 in boxes]


def solve_grid(folder: Path, design, instances, views, net: str) -> dict[str, float]:
    """Voltage in mV of every instance's node of a net, with its block pins held at 0 V."""
    text = (folder / "cml_clkdiv.def").read_text()
    edges, points, sources = [], set(), {}

    # via stacks
    arrays = via_arrays(text)
    for via in design.vias[net]:
        bottom, cut, top, cuts = arrays[via.name]
        edges.append(((bottom, via.x, via.y), (top, via.x, via.y), CUT_OHM[cut] / cuts))
        points |= {(bottom, via.x, via.y), (top, via.x, via.y)}

    # instances, each tied to the centre of every pin shape
    wires = [wire for wire in design.wires[net] if wire.layer in SHEET_OHM]
    metal1 = {}
    for name, component in design.components.items():
        view = views[component.master]
        y = rails.rail_y(component, net)
        middle = component.x + view.width // 2
        shapes = [("Metal1", middle, y), ("Metal3", middle, y)]
        for bar in view.joins[net].bars:
            left, bottom, right, top = rails.placed_box(component, view, bar)
            shapes.append(("Metal4", (left + right) // 2, (bottom + top) // 2))
        edges += [(("node", name), shape, TIE_OHM) for shape in shapes]
        points |= set(shapes)
        sources[("node", name)] = instances[name].current_ma
        metal1.setdefault(y, []).append((component.x, component.x + view.width))
    for y, spans in metal1.items():
        wires += [rails.Wire("Metal1", rails.nm(template.RAIL_METAL1_WIDTH), "", (low, y), (high, y))
                  for low, high in rails.merge_spans(spans)]

    # block pins at 0 V
    grounded = set()
    for layer, x0, y0, x1, y1 in pin_boxes(text, net):
        centre = (layer, (x0 + x1) // 2, (y0 + y1) // 2)
        points.add(centre)
        grounded |= {point for point in points if point[0] == layer and x0 <= point[1] <= x1 and y0 <= point[2] <= y1}

    # metal between neighbouring points on each wire
    for wire in wires:
        (xa, ya), (xb, yb) = wire.start, wire.end
        half = wire.width // 2
        along = sorted((x if ya == yb else y, (layer, x, y)) for layer, x, y in points if layer == wire.layer
                       and (ya == yb and min(xa, xb) <= x <= max(xa, xb) and abs(y - ya) <= half
                            or xa == xb and min(ya, yb) <= y <= max(ya, yb) and abs(x - xa) <= half))
        for (low, first), (high, second) in zip(along, along[1:]):
            if high > low:
                edges.append((first, second, SHEET_OHM[wire.layer] * (high - low) / wire.width))

    # nodal solution, in mA and ohm
    free = sorted({point for a, b, _ in edges for point in (a, b)} - grounded, key=str)
    index = {point: i for i, point in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    injected = np.zeros(len(free))
    for a, b, ohm in edges:
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohm
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohm
    for node, current in sources.items():
        injected[index[node]] += current
    volts = np.linalg.solve(conductance, injected)
    return {name: float(volts[index[("node", name)]]) for name in design.components}


def test_vee_drop_against_hand_calculation():
    """The worst pair sits on two different VEE rails, and most of its drop is in the via stacks and
    straps, whose currents depend on the whole grid, so the drop from the nearest strap crossing alone
    cannot give it. We solve the VEE grid with numpy instead, from the DEF (rails, straps, Metal5, the
    cuts of its via arrays and the block pins at 0 V), the technology LEF's sheet and cut values and
    the currents of instances.csv, with each instance's current entering a node tied to the centres of
    its pin shapes as in PSM."""
    folder = built_block()
    design, instances, views = read_block(folder)
    drop_mv, where = rails.worst_drop(rails.read_voltages(folder / "rails" / "VEE.voltage.rpt"), instances)
    pair = re.fullmatch(r"VEE of (\S+) against (\S+)", where)
    assert pair, where
    high, low = pair.groups()

    volts = solve_grid(folder, design, instances, views, "VEE")
    solved_mv = volts[high] - volts[low]
    print(where)
    print(f"vee_drop_mv = {drop_mv:.3f} solved_mv = {solved_mv:.3f}")
    assert drop_mv == pytest.approx(solved_mv, rel=0.25), where


# The block's rail rows, while signoff takes no figure from a command that reads no cell netlist

@pytest.fixture(scope="module")
def block_figures() -> dict[str, float]:
    folder = built_block()
    return {name: value for name, value, _ in rails.figures(folder, ROOT / "build" / "gds")}


CONFIG = ROOT / "signoff" / "cml.toml"


def test_spec_limits_read():
    assert rails.spec_limits(CONFIG) == {"rail_segment_ma": 2.6, "vee_drop_mv": 10, "stitch_ma": 0.4}


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'a'\nfigure = 'buf.delay_ps'\nmax = 8\n", "[[spec\n"])
def test_spec_limits_need_rows(tmp_path, text):
    config = tmp_path / "cml.toml"
    config.write_text(text)
    with pytest.raises(rails.RailError):
        rails.spec_limits(config)
    with pytest.raises(rails.RailError):
        rails.spec_limits(tmp_path / "missing.toml")


LIMITS = {"rail_segment_ma": 2.6, "vee_drop_mv": 10.0, "stitch_ma": 0.4}


@pytest.mark.parametrize("name, under, over", [("rail_segment_ma", 2.59, 2.61), ("vee_drop_mv", 9.99, 10.01),
                                               ("stitch_ma", 0.399, 0.401)])
def test_judge_just_past_each_limit(name, under, over):
    found = {"rail_segment_ma": 1.0, "vee_drop_mv": 1.0, "stitch_ma": 0.1}
    assert rails.judge({**found, name: under}, LIMITS) == []
    (fault,) = rails.judge({**found, name: over}, LIMITS)
    assert fault.startswith(name)


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -1.0])
def test_judge_refuses_a_missing_or_empty_figure(value):
    found = {"rail_segment_ma": 1.0, "vee_drop_mv": value, "stitch_ma": 0.1}
    if value is None:
        del found["vee_drop_mv"]
    (fault,) = rails.judge(found, LIMITS)
    assert "vee_drop_mv has no value" in fault


@pytest.mark.parametrize("figure", ["vee_drop_mv", "stitch_ma"])
def test_block_rail_rows(block_figures, figure):
    print(f"{figure} = {block_figures[figure]:.4f}")
    limits = rails.spec_limits(CONFIG)
    assert rails.judge({figure: block_figures[figure]}, {figure: limits[figure]}) == []


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="two facing buffers put 3.59 mA into the shared VCC rail beside a strap; listed in "
                          "signoff/pending as cml:spec:rail_segment")
def test_block_rail_segment_row(block_figures):
    print(f"rail_segment_ma = {block_figures['rail_segment_ma']:.4f}")
    limits = rails.spec_limits(CONFIG)
    assert rails.judge(block_figures, {"rail_segment_ma": limits["rail_segment_ma"]}) == []
