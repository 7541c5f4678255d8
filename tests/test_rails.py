import json
import math
import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from glowswing import rails, tech, template
from glowswing.rails import block as rails_block
from glowswing.rails import joins, ladder, placed, reports

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "rails" / "block"
EM_HEADER = reports.EM_HEADER + "\n"
VOLTAGE_HEADER = reports.VOLTAGE_HEADER + "\n"

# figures of the unchanged base case
BASE_SEGMENT_MA = 1.5
BASE_LADDER_MA = 6.0
BASE_DROP_MV = 3.0


# hand-drawn row cells

def draw_cell(folder: Path, name: str, sites: int, shapes: list[tuple], labels: list[tuple] = (),
              records: list[dict] = ()) -> None:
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
    (folder / f"{name}.joins.json").write_text(json.dumps({"cell": name, "joins": list(records)}))


def draw_masters(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    cut = 0.095
    draw_cell(folder, "cml_bias_1", 8, [
        (tech.METAL1, 1.5, 0.5, 2.0, 0.65),
        (tech.METAL2, 0.86, 0.11, 1.06, 3.0),
        (tech.VIA1, 0.96 - cut, 0.26 - cut, 0.96 + cut, 0.26 + cut),
        (tech.METAL2, 1.3, 20.0, 1.7, 22.57),
        (tech.VIA2, 1.5 - cut, 22.42 - cut, 1.5 + cut, 22.42 + cut),
        (tech.METAL4, 0.71, 1.24, 1.21, 21.44),
        (tech.METAL4, 2.9, 1.24, 3.4, 21.44),
    ], [(tech.METAL4_TEXT, "VEE", 0.96, 11.34), (tech.METAL4_TEXT, "VCC", 3.15, 11.34)], [
        {"net": "VEE", "x": [0.51, 1.06], "ma": 1.5},
        {"net": "VEE", "x": [1.5, 2.0], "ma": 1.5},
        {"net": "VCC", "x": [1.3, 1.7], "ma": 3.0},
    ])
    draw_cell(folder, "cml_buf_1", 8, [
        (tech.METAL1, 1.5, 21.0, 2.0, 22.18),
        (tech.METAL2, 3.0, 0.11, 3.4, 3.0),
        (tech.VIA1, 3.2 - cut, 0.26 - cut, 3.2 + cut, 0.26 + cut),
        (tech.METAL1, 2.2, 21.0, 2.7, 22.18),
        (tech.METAL2, 1.1, 0.11, 1.3, 3.0),
        (tech.VIA1, 1.2 - cut, 0.26 - cut, 1.2 + cut, 0.26 + cut),
        (tech.METAL2, 1.5, 0.72, 1.9, 3.0),
        (tech.VIA1, 1.7 - cut, 0.87 - cut, 1.7 + cut, 0.87 + cut),
    ], records=[
        {"net": "VEE", "x": [1.1, 1.3], "ma": 0.0},
        {"net": "VEE", "x": [3.0, 3.4], "ma": 2.0},
        {"net": "VCC", "x": [1.5, 2.0], "ma": {"A": 2.0}},
        {"net": "VCC", "x": [2.2, 2.7], "ma": {"A_N": 2.0}},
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
    code = rails_block.main(arguments)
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
    assert list(found) == ["rail_density_pct", "stitch_ma", "rail_segment_ma", "psm_segment_ma", "vee_drop_mv"]
    assert found["psm_segment_ma"] == pytest.approx(BASE_SEGMENT_MA)
    # both bias cells put 3 mA into Metal3 at x = 1.5 um, and all of it runs to the one VCC strap
    assert found["rail_segment_ma"] == pytest.approx(BASE_LADDER_MA)
    assert "rail_segment_ma at VCC rail at y = 22.68 um, x 1.5 to 2.64 um" in err
    assert found["vee_drop_mv"] == pytest.approx(BASE_DROP_MV)
    assert 0 < found["stitch_ma"] < 2.0
    assert "buf_1 against bias_0" in err
    # the two buffers' 4 mA enters the 1 um Metal1 of the shared VCC rail at their load joins
    assert found["rail_density_pct"] > 100
    assert "rail_density_pct at Metal1 of VCC rail at y = 22.68 um" in err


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
    instances = reports.read_instances(CASE / "rails" / "instances.csv")
    with pytest.raises(rails.RailError, match="no VEE terminal of a bias cell"):
        reports.worst_drop([reports.Terminal("buf_0", "VEE", 0.004)], instances)
    with pytest.raises(rails.RailError, match="no VEE terminal of a cell with a tail"):
        reports.worst_drop([reports.Terminal("bias_0", "VEE", 0.004), reports.Terminal("fill_0", "VEE", 0.0)], instances)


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
    assert rails_block.main(arguments) == 1
    (Path(arguments[0]) / "cml_clkdiv.def").unlink()
    assert rails_block.main(arguments) == 1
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
    bias = joins.read_cell(folder / "cml_bias_1.gds", "cml_bias_1")
    buf = joins.read_cell(folder / "cml_buf_1.gds", "cml_buf_1")
    assert sorted(bias.joins["VEE"].on("Metal1")) == [[720, 960], [1750]] and bias.joins["VEE"].on("Metal3") == []
    assert bias.joins["VCC"].on("Metal3") == [[1500]] and bias.joins["VCC"].on("Metal1") == []
    assert bias.joins["VEE"].bars == [(710, 1240, 1210, 21440)]
    assert {join.cuts: join.bar for join in bias.joins["VEE"].joins} == {(720, 960): (710, 1240, 1210, 21440),
                                                                           (1750,): None}
    assert buf.joins["VEE"].on("Metal1") == [[1200], [3200]]
    assert [join.ma for join in buf.joins["VEE"].joins] == [{"": 0.0}, {"": 2.0}]
    assert buf.joins["VCC"].on("Metal1") == [[1750], [2450]]
    assert [join.ma for join in buf.joins["VCC"].joins] == [{"A": 2.0}, {"A_N": 2.0}]
    assert buf.joins["VEE"].stitches == [720, 2640]


@pytest.mark.parametrize("records, reason", [
    ([{"net": "VEE", "x": [3.0, 3.4], "ma": 2.0}, {"net": "VCC", "x": [1.5, 2.0], "ma": {"A": 2.0}},
      {"net": "VCC", "x": [2.2, 2.7], "ma": {"A_N": 2.0}}], "lies in 0 recorded spans"),
    ([{"net": "VEE", "x": [1.0, 3.5], "ma": 2.0}, {"net": "VEE", "x": [1.1, 1.3], "ma": 0.0},
      {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "lies in 2 recorded spans"),
    ([{"net": "VEE", "x": [1.1, 1.3], "ma": 0.0}, {"net": "VEE", "x": [3.0, 3.4], "ma": 2.0},
      {"net": "VEE", "x": [5.0, 5.4], "ma": 1.0}, {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "nothing joins"),
    ([{"net": "VEE", "x": [1.1, 3.4], "ma": -2.0}, {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "garbled"),
    ([{"net": "VSS", "x": [1.1, 3.4], "ma": 2.0}, {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "garbled"),
    ([{"net": "VEE", "x": [3.4, 1.1], "ma": 2.0}, {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "garbled"),
    ([{"net": "VEE", "x": [1.1, 3.4], "ma": {"": 2.0}}, {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "garbled"),
    ([{"net": "VEE", "x": [1.1, 3.4]}, {"net": "VCC", "x": [1.5, 2.7], "ma": 2.0}], "garbled"),
])
def test_joins_against_wrong_records_fail(tmp_path, records, reason):
    folder = draw_masters(tmp_path)
    path = folder / "cml_buf_1.joins.json"
    path.write_text(json.dumps({"cell": "cml_buf_1", "joins": records}))
    with pytest.raises(rails.RailError, match=reason):
        joins.read_cell(folder / "cml_buf_1.gds", "cml_buf_1")


@pytest.mark.parametrize("text", [None, "", "{", '{"cell": "cml_bias_1", "joins": []}', '{"cell": "cml_buf_1"}'])
def test_missing_or_garbled_records_fail(tmp_path, text):
    folder = draw_masters(tmp_path)
    path = folder / "cml_buf_1.joins.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(rails.RailError):
        joins.read_cell(folder / "cml_buf_1.gds", "cml_buf_1")


def test_cell_without_its_stitch_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(draw_masters(tmp_path) / "cml_buf_1.gds"))
    cell = layout.cell("cml_buf_1")
    cell.shapes(layout.layer(*tech.VIA2)).clear()
    layout.write(str(tmp_path / "cml_buf_1.gds"))
    with pytest.raises(rails.RailError, match="stitch at x = 0.72 um"):
        joins.read_cell(tmp_path / "cml_buf_1.gds", "cml_buf_1")


def test_built_cells_join_their_rails(tmp_path):
    from glowswing.build import main as build

    assert build(["--gds", str(tmp_path), "cml_buf_1", "cml_bias_1"]) == 0
    for name in ("cml_buf_1", "cml_bias_1"):
        view = joins.read_cell(tmp_path / f"{name}.gds", name)
        for net, rail in view.joins.items():
            assert rail.joins and rail.total_ma() > 0, f"{name} {net}"
            assert len(rail.bars) == (1 if name == "cml_bias_1" else 0), f"{name} {net}"


def test_buffer_ties_carry_no_current(tmp_path):
    """Finding 25: of the buffer's three VEE joins only RE's carries current, the two substrate ties none,
    and each load carries the whole tail in the state that turns its side on."""
    from glowswing.build import main as build

    assert build(["--gds", str(tmp_path), "cml_buf_1"]) == 0
    view = joins.read_cell(tmp_path / "cml_buf_1.gds", "cml_buf_1")
    vee = view.joins["VEE"]
    assert len(vee.joins) == 3
    assert sorted(join.ma[""] for join in vee.joins) == [0.0, 0.0, 2.0]
    carrying = next(join for join in vee.joins if join.ma[""])
    assert len(carrying.cuts) >= math.ceil(2.0 * tech.WORST_CURRENT_FACTOR / tech.EM_VIA_MA)
    vcc = view.joins["VCC"]
    assert vcc.totals() == {"": {"A": pytest.approx(2.0), "A_N": pytest.approx(2.0)}}
    for state, side in (("A", lambda x: x < view.width / 2), ("A_N", lambda x: x > view.width / 2)):
        assert all(side(x) for join in vcc.joins if state in join.ma for x in join.cuts)


def test_placement_mirrors_and_credits_bars(tmp_path):
    folder = draw_masters(tmp_path / "gds")
    design = placed.read_def(CASE / "cml_clkdiv.def")
    instances = reports.read_instances(CASE / "rails" / "instances.csv")
    masters = ("cml_bias_1", "cml_buf_1", "cml_fill_1")
    views = {name: joins.read_cell(folder / f"{name}.gds", name) for name in masters}
    net, y, vee = rails_block.build_rails(design, instances, views)[0]
    assert (net, y) == ("VEE", 0) and vee.sinks == [960, 7200]
    assert sorted(link.x for link in vee.links if link.owner == "buf_0") == [5040, 6960]
    # bias_0's join under its bar sends half its 3 mA straight to the VEE strap, and buf_0 puts its 2 mA
    # in at 7.68 - 3.2 um and none at its tie
    sources = sorted((source.x, source.layer, source.current_ma, source.owner) for source in vee.sources)
    assert sources == [(1750, "Metal1", 1.5, "bias_0"), (4480, "Metal1", 2.0, "buf_0")]


def test_bar_on_the_other_net_fails(tmp_path, capsys):
    arguments = block(tmp_path)
    path = Path(arguments[0]) / "cml_clkdiv.def"
    strap = "NEW Metal4 500 + SHAPE STRIPE ( 7200 0 ) ( 7200 45360 )"
    across = "\n      NEW Metal4 500 + SHAPE STRIPE ( 3150 0 ) ( 3150 45360 )"
    path.write_text(path.read_text().replace(strap, strap + across))
    code, found, err = run(capsys, arguments)
    assert code == 1 and found == {} and "the VCC bar of bias_0 lies under a VEE strap" in err


# the built block against second methods

def built_block() -> Path:
    """The block that make block builds; RAILS_BLOCK names another build folder for a check by hand."""
    folder = Path(os.environ.get("RAILS_BLOCK", ROOT / "build" / "block" / "cml_clkdiv"))
    if not (folder / "rails").is_dir():
        pytest.fail(f"{folder}/rails is missing, make block builds it")
    return folder


def read_block(folder: Path):
    design = placed.read_def(folder / "cml_clkdiv.def")
    instances = reports.read_instances(folder / "rails" / "instances.csv")
    views = {master: joins.read_cell(ROOT / "build" / "gds" / f"{master}.gds", master)
             for master in sorted({instance.master for instance in instances.values()})}
    return design, instances, views


def one_state(rail: ladder.Rail) -> ladder.Rail:
    """The rail with every owner in the first of its states, so that its currents have one sign."""
    chosen = {}
    for source in rail.sources:
        if source.state != ladder.EVERY_STATE:
            key = (source.owner, ladder.group_of(source.state))
            chosen[key] = min(chosen.get(key, source.state), source.state)
    kept = [replace(source, state=ladder.EVERY_STATE) for source in rail.sources
            if source.state in (ladder.EVERY_STATE, chosen.get((source.owner, ladder.group_of(source.state))))]
    return replace(rail, sources=kept)


def along(rail: ladder.Rail) -> list[tuple[int, int, float]]:
    return ladder.totals(ladder.solve(rail, ladder.target(rail.layers)))


def busiest_bay(design, instances, views):
    """The rail, straps and ladder currents of the two neighbouring straps with only buffers and fill
    between them where the ladder reads most, with every buffer in its first state."""
    views_of = {name: views[component.master] for name, component in design.components.items()}
    best = None
    for net, y, rail in rails_block.build_rails(design, instances, views):
        rail = one_state(rail)
        currents = along(rail)
        cells = [c for c in design.components.values() if placed.rail_y(c, net) == y]
        for left, right in zip(rail.sinks, rail.sinks[1:]):
            between = [c.master for c in cells if c.x < right and left < c.x + views_of[c.name].width]
            if rails.BUFFER not in between or any(m != rails.BUFFER and not rails.is_fill(m) for m in between):
                continue
            peak = max(abs(current) for low, high, current in currents if left <= low and high <= right)
            if best is None or peak > best[0]:
                best = (peak, (net, y, rail), left, right, currents)
    assert best, "no two straps of one rail have only buffers and fill between them"
    return best[1:]


def lever_rule(loads: list[tuple[float, float]], left: int, right: int) -> tuple[float, float]:
    """Current into the left and the right strap from (mA, x) loads between them."""
    inside = [(ma, x) for ma, x in loads if left <= x <= right]
    return (sum(ma * (right - x) / (right - left) for ma, x in inside),
            sum(ma * (x - left) / (right - left) for ma, x in inside))


def bay_name(rail, left: int, right: int) -> str:
    net, y, _ = rail
    return f"{net} rail at y = {rails.um(y)} um between straps at x = {rails.um(left)} and {rails.um(right)} um"


def strap_currents(along, left: int, right: int) -> tuple[float, float]:
    """The ladder's current into the left and the right strap; it flows left as negative current."""
    return (-next(current for low, _, current in along if low == left),
            next(current for _, high, current in along if high == right))


def report(rail, left: int, right: int, by_hand, ladder) -> None:
    print(bay_name(rail, left, right))
    for side, hand, model in zip(("left", "right"), by_hand, ladder):
        print(f"{side} strap: hand_ma = {hand:.3f} ladder_ma = {model:.3f}")


@pytest.mark.xfail(strict=True, reason="listed miss: in the block with the latch and flip-flop the busiest buffer bay "
                   "(VCC, y = 45.36 um, straps at 80.16 and 93.6 um) loads both straps within 0.3 %, 2.489 and 2.497 mA "
                   "by hand against 2.500 and 2.485 mA on the ladder, so the side that carries more flips")
def test_ladder_against_hand_sum():
    design, instances, views = read_block(built_block())
    rail, left, right, currents = busiest_bay(design, instances, views)

    # every source of the rail where it enters, as the cells record them
    by_hand = lever_rule([(source.current_ma, source.x) for source in rail[2].sources], left, right)

    model = strap_currents(currents, left, right)
    report(rail, left, right, by_hand, model)

    # The lever rule takes Metal1 and Metal3 as one conductor, but Metal1 reaches Metal3 only
    # through 40 ohm stitches every 1.92 um and so spreads its current over about 20 um, past the
    # straps. The two sides then differ from the hand sum by up to a third, while their total and
    # the side that carries more do not. The worst side is held to 30 %, which a factor of two fails.
    name = bay_name(rail, left, right)
    assert sum(model) == pytest.approx(sum(by_hand), rel=0.02), name
    assert model.index(max(model)) == by_hand.index(max(by_hand)), name
    assert max(model) == pytest.approx(max(by_hand), rel=0.30), name


def test_ladder_against_hand_sum_on_the_same_loads():
    design, instances, views = read_block(built_block())
    rail, left, right, _ = busiest_bay(design, instances, views)

    # only this bay's own sources, so no current of a neighbouring bay passes under the straps
    inside = [source for source in rail[2].sources if left <= source.x <= right]
    model = strap_currents(along(replace(rail[2], sources=inside)), left, right)
    by_hand = lever_rule([(source.current_ma, source.x) for source in inside], left, right)
    report(rail, left, right, by_hand, model)

    # Metal1 still reaches Metal3 only through the stitches, so each side may move by a few percent
    name = bay_name(rail, left, right)
    assert sum(model) == pytest.approx(sum(by_hand), rel=0.01), name
    assert model.index(max(model)) == by_hand.index(max(by_hand)), name
    for hand, ladder_ma in zip(by_hand, model):
        assert ladder_ma == pytest.approx(hand, rel=0.10), name


def node_x(path: Path, net: str) -> dict[str, int]:
    """x of every instance's node of a net, as PSM's voltage report places it."""
    return {fields[0]: rails.nm(float(fields[3]))
            for _, fields in reports.read_table(path, reports.VOLTAGE_HEADER) if fields[1] == net}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="PSM puts each instance's whole current on one node at its centre and ties Metal1 to "
                          "Metal3 only at those nodes, so its rail currents beside a strap do not follow the "
                          "lever rule")
def test_segment_against_hand_sum():
    folder = built_block()
    design, instances, views = read_block(folder)
    rail, left, right, _ = busiest_bay(design, instances, views)
    net, y, _ = rail

    # whole instance current at PSM's node
    nodes = node_x(folder / "rails" / f"{net}.voltage.rpt", net)
    loads = [(instances[name].current_ma, nodes[name]) for name, component in design.components.items()
             if placed.rail_y(component, net) == y]
    by_hand = lever_rule(loads, left, right)

    # PSM's Metal1 and Metal3 summed
    segments = reports.read_segments(folder / "rails" / f"{net}.em.rpt")
    on_rail = reports.rail_segments(segments, net, placed.rail_nets(design.rows))[y]
    intervals = reports.interval_currents(on_rail)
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
        y = placed.rail_y(component, net)
        middle = component.x + view.width // 2
        shapes = [("Metal1", middle, y), ("Metal3", middle, y)]
        for bar in view.joins[net].bars:
            left, bottom, right, top = rails_block.placed_box(component, view, bar)
            shapes.append(("Metal4", (left + right) // 2, (bottom + top) // 2))
        edges += [(("node", name), shape, TIE_OHM) for shape in shapes]
        points |= set(shapes)
        sources[("node", name)] = instances[name].current_ma
        metal1.setdefault(y, []).append((component.x, component.x + view.width))
    for y, spans in metal1.items():
        wires += [placed.Wire("Metal1", rails.nm(template.RAIL_METAL1_WIDTH), "", (low, y), (high, y))
                  for low, high in ladder.merge_spans(spans)]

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
    drop_mv, where = reports.worst_drop(reports.read_voltages(folder / "rails" / "VEE.voltage.rpt"), instances)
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
    return {name: value for name, value, _ in rails_block.figures(folder, ROOT / "build" / "gds")}


CONFIG = ROOT / "signoff" / "cml.toml"


def test_spec_limits_read():
    assert rails_block.spec_limits(CONFIG) == {"rail_density_pct": 100, "vee_drop_mv": 10, "stitch_ma": 0.4}


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'a'\nfigure = 'buf.delay_ps'\nmax = 8\n", "[[spec\n"])
def test_spec_limits_need_rows(tmp_path, text):
    config = tmp_path / "cml.toml"
    config.write_text(text)
    with pytest.raises(rails.RailError):
        rails_block.spec_limits(config)
    with pytest.raises(rails.RailError):
        rails_block.spec_limits(tmp_path / "missing.toml")


LIMITS = {"rail_density_pct": 100.0, "vee_drop_mv": 10.0, "stitch_ma": 0.4}


@pytest.mark.parametrize("name, under, over", [("rail_density_pct", 99.99, 100.01), ("vee_drop_mv", 9.99, 10.01),
                                               ("stitch_ma", 0.399, 0.401)])
def test_judge_just_past_each_limit(name, under, over):
    found = {"rail_density_pct": 50.0, "vee_drop_mv": 1.0, "stitch_ma": 0.1}
    assert rails_block.judge({**found, name: under}, LIMITS) == []
    (fault,) = rails_block.judge({**found, name: over}, LIMITS)
    assert fault.startswith(name)


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -1.0])
def test_judge_refuses_a_missing_or_empty_figure(value):
    found = {"rail_density_pct": 50.0, "vee_drop_mv": value, "stitch_ma": 0.1}
    if value is None:
        del found["vee_drop_mv"]
    (fault,) = rails_block.judge(found, LIMITS)
    assert "vee_drop_mv has no value" in fault


def test_block_vee_drop_row(block_figures):
    print(f"vee_drop_mv = {block_figures['vee_drop_mv']:.4f}")
    limits = rails_block.spec_limits(CONFIG)
    assert rails_block.judge(block_figures, {"vee_drop_mv": limits["vee_drop_mv"]}) == []


@pytest.mark.parametrize("figure", ["rail_density_pct", "stitch_ma"])
def test_block_rail_rows(block_figures, figure):
    print(f"{figure} = {block_figures[figure]:.4f}")
    limits = rails_block.spec_limits(CONFIG)
    assert rails_block.judge(block_figures, {figure: limits[figure]}) == []


# the block as it stood before the rule, which the rule must fail

FROZEN = ROOT / "tests" / "fixtures" / "rails" / "block_d365c0e"

# the rail that block was drawn on, 1.0 um Metal1 under 2.0 um Metal3
FROZEN_LAYERS = [ladder.Layer("Metal1", 1000), ladder.Layer("Metal3", 2000)]


def frozen_block():
    design = placed.read_def(FROZEN / "cml_clkdiv.def")
    instances = reports.read_instances(FROZEN / "rails" / "instances.csv")
    record = json.loads((FROZEN / "views.json").read_text())
    views = {data["cell"]: joins.view_from_dict(data) for data in record["views"]}
    return design, instances, views


def test_block_before_the_rule_fails_it():
    """The block of commit d365c0e read 3.59 mA beside the VCC strap at x = 53.28 um, under the 2.6 mA
    total of the first rule. The per-layer rule fails it, both beside that strap and in the worst piece."""
    design, instances, views = frozen_block()
    found = {name: value for name, value, _ in rails_block.ladder_figures(design, instances, views, FROZEN_LAYERS)}
    print({name: round(value, 3) for name, value in found.items()})
    faults = rails_block.judge(found, rails_block.spec_limits(CONFIG))
    assert any(fault.startswith("rail_density_pct") for fault in faults), faults

    net, y, rail = next(rail for rail in rails_block.build_rails(design, instances, views, FROZEN_LAYERS)
                        if rail[1] == 45360)
    beside = ladder.density(rail, within=(53280, 53280 + 2400))
    print(beside.where)
    assert net == "VCC" and beside.value > 100
