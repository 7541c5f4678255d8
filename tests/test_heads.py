import json
from pathlib import Path

import klayout.db as db
import pytest

from glowswing import heads, tech

NSD = (7, 0)
CURRENT_MA = 0.63


def um(value: float) -> int:
    return round(value * 1000)


class Strips:
    """Hand-drawn rppd strips, 0.6 um wide, whose lower head narrows on its way to Via1."""

    def __init__(self, name: str = "cml_test_1"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.currents = {}

    def box(self, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> None:
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def strip(self, x: float, necks: tuple[float, ...] = (0.8,), current_ma: float = CURRENT_MA,
              cuts: int = 2) -> "Strips":
        # body and its marks
        for layer in (tech.POLYRES, tech.EXTBLOCK, tech.SALBLOCK):
            self.box(layer, x, 0, x + 0.6, 2.0)
        self.box(tech.PSD, x - 0.2, -1.5, x + 0.8, 3.5)
        self.currents[(um(x), 0, um(x + 0.6), 2000)] = current_ma

        # heads and contacts
        self.box(tech.GATPOLY, x, -0.43, x + 0.6, 0)
        self.box(tech.GATPOLY, x, 2.0, x + 0.6, 2.43)
        self.box(tech.CONT, x + 0.07, -0.36, x + 0.53, -0.2)
        self.box(tech.CONT, x + 0.07, 2.2, x + 0.53, 2.36)

        # lower head, one 0.14 um step of Metal1 for each neck, then the Via1 pad
        self.box(tech.METAL1, x - 0.1, -0.36, x + 0.7, -0.13)
        y = -0.36
        for width in necks:
            self.box(tech.METAL1, x - 0.1, y - 0.14, x - 0.1 + width, y)
            y -= 0.14
        self.box(tech.METAL1, x - 0.1, y - 0.4, x + 0.7, y)
        for left in (x - 0.05, x + 0.36)[:cuts]:
            self.box(tech.VIA1, left, y - 0.3, left + 0.19, y - 0.11)

        # upper head
        self.box(tech.METAL1, x - 0.1, 2.13, x + 0.7, 2.9)
        for left in (x - 0.05, x + 0.36):
            self.box(tech.VIA1, left, 2.6, left + 0.19, 2.79)
        return self

    def check(self) -> list[heads.Head]:
        return heads.check_layout(self.layout, self.cell.name, self.currents)[0]

    def cuts(self) -> list[heads.Cuts]:
        return heads.check_layout(self.layout, self.cell.name, self.currents)[1]

    def write(self, folder: Path) -> Path:
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def lower(found: list[heads.Head]) -> heads.Head:
    (head,) = [head for head in found if head.side == "lower"]
    return head


# the built cell

def test_clean_bias_cell_passes(tmp_path, capsys):
    from glowswing.build import main as build

    assert build(["--gds", str(tmp_path), "cml_bias_1"]) == 0
    capsys.readouterr()
    assert heads.main([str(tmp_path), "cml_bias_1"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["heads = 0 failing", "cuts = 0 failing"]


# the limit

@pytest.mark.parametrize("width, failing", [(0.625, True), (0.63, False), (0.635, False)])
def test_neck_at_the_needed_width(width, failing):
    head = lower(Strips().strip(0.0, (width,)).check())
    assert head.width_um == pytest.approx(width)
    assert head.needed_um == pytest.approx(CURRENT_MA)
    assert head.failing is failing


@pytest.mark.parametrize("necks", [(0.7, 0.6), (0.6, 0.7)])
def test_narrowest_neck_along_the_path(necks):
    assert lower(Strips().strip(0.0, necks).check()).width_um == pytest.approx(0.6)


@pytest.mark.parametrize("order", [(0.5, 0.6), (0.6, 0.5)])
def test_narrower_failing_head_is_worst(tmp_path, capsys, monkeypatch, order):
    strips = Strips()
    for index, width in enumerate(order):
        strips.strip(2.0 * index, (width,))
    failing = heads.worst_first([head for head in strips.check() if head.failing])
    assert [head.width_um for head in failing] == pytest.approx([0.5, 0.6])

    # the command prints the worst first, with the drawn currents standing in for a generator's
    strips.write(tmp_path)
    monkeypatch.setattr(heads, "design_currents", lambda name: strips.currents)
    assert heads.main([str(tmp_path), strips.cell.name]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "width_um = 0.500" in lines[0] and "width_um = 0.600" in lines[1]
    assert lines[-2:] == ["heads = 2 failing", "cuts = 0 failing"]


# cuts of a head

def lower_cuts(found: list[heads.Cuts]) -> heads.Cuts:
    (group,) = [group for group in found if "lower head" in group.what]
    return group


@pytest.mark.parametrize("current_ma, failing", [(0.8, False), (0.805, True)])
def test_head_cuts_at_their_limit(current_ma, failing):
    group = lower_cuts(Strips().strip(0.0, current_ma=current_ma).cuts())
    assert (group.count, group.carried_ma, group.current_ma) == (2, pytest.approx(0.8), pytest.approx(current_ma))
    assert group.failing is failing


def test_head_with_one_cut_fails():
    group = lower_cuts(Strips().strip(0.0, cuts=1).cuts())
    assert group.count == 1 and group.failing
    assert group.line() == ("cml_test_1 strip at (0.000, 0.000) lower head Via1: cuts = 1 carried_ma = 0.400 "
                            "needed_ma = 0.630")


def test_merged_heads_share_their_cuts():
    # two strips whose lower heads' Metal1 is one piece: their Via1 carry both currents
    strips = Strips().strip(0.0).strip(0.8)
    groups = [group for group in strips.cuts() if "lower head" in group.what]
    assert len(groups) == 1
    assert (groups[0].count, groups[0].current_ma) == (4, pytest.approx(2 * CURRENT_MA))


@pytest.mark.parametrize("order", [(0.63, 0.5), (0.5, 0.63)])
def test_fullest_cut_fails_first_in_either_order(tmp_path, capsys, monkeypatch, order):
    strips = Strips()
    for index, current in enumerate(order):
        strips.strip(2.0 * index, current_ma=current, cuts=1)
    strips.write(tmp_path)
    monkeypatch.setattr(heads, "design_currents", lambda name: strips.currents)
    assert heads.main([str(tmp_path), strips.cell.name]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "needed_ma = 0.630" in lines[0] and "needed_ma = 0.500" in lines[1]
    assert lines[-2:] == ["heads = 0 failing", "cuts = 2 failing"]


# cuts of the joins to the rails

def write_joins(folder: Path, name: str, records: list[dict]) -> None:
    (folder / f"{name}.joins.json").write_text(json.dumps({"cell": name, "joins": records}))


@pytest.fixture
def buffer(tmp_path):
    from glowswing.build import main as build

    assert build(["--gds", str(tmp_path), "cml_buf_1"]) == 0
    return tmp_path


def test_built_buffer_joins_hold_their_current(buffer):
    found = heads.join_cuts(buffer / "cml_buf_1.gds", "cml_buf_1")
    re_join = next(group for group in found if group.what.startswith("VEE join Via2"))
    assert re_join.count == 20 and re_join.current_ma == pytest.approx(2.4)
    assert not any(group.failing for group in found)


@pytest.mark.parametrize("worst_ma, failing", [(8.0, False), (8.01, True)])
def test_join_cuts_at_their_limit(buffer, worst_ma, failing):
    path = buffer / "cml_buf_1.joins.json"
    record = json.loads(path.read_text())
    for entry in record["joins"]:
        if entry["net"] == "VEE" and entry["ma"]:
            entry["worst_ma"] = worst_ma
    path.write_text(json.dumps(record))
    (re_join,) = [group for group in heads.join_cuts(buffer / "cml_buf_1.gds", "cml_buf_1")
                  if group.what.startswith("VEE join Via2")]
    assert re_join.failing is failing


@pytest.mark.parametrize("garble", ["missing", "no worst", "garbled"])
def test_joins_that_cannot_be_read_fail(buffer, capsys, monkeypatch, garble):
    path = buffer / "cml_buf_1.joins.json"
    record = json.loads(path.read_text())
    if garble == "missing":
        path.unlink()
    elif garble == "no worst":
        for entry in record["joins"]:
            del entry["worst_ma"]
        path.write_text(json.dumps(record))
    else:
        path.write_text(path.read_text()[:40])
    with pytest.raises(heads.HeadError):
        heads.join_cuts(buffer / "cml_buf_1.gds", "cml_buf_1")
    assert heads.main([str(buffer), "cml_buf_1"]) == 2


# what cannot be measured

def test_strip_outside_the_sizing_fails():
    strips = Strips().strip(0.0)
    strips.currents.clear()
    with pytest.raises(heads.HeadError, match="no sizing"):
        strips.check()


def test_head_without_via1_fails():
    strips = Strips().strip(0.0)
    strips.layout.clear_layer(strips.layout.layer(*tech.VIA1))
    with pytest.raises(heads.HeadError, match="reaches no Via1"):
        strips.check()


def test_cell_without_rppd_fails():
    strips = Strips().strip(0.0)
    strips.box(NSD, -1, -1, 1, 3)
    with pytest.raises(heads.HeadError, match="no rppd"):
        strips.check()


def test_missing_gds_fails(tmp_path):
    assert heads.main([str(tmp_path), "cml_bias_1"]) == 2


def test_gds_without_the_cell_fails(tmp_path):
    Strips("cml_other_1").strip(0.0).write(tmp_path).rename(tmp_path / "cml_bias_1.gds")
    assert heads.main([str(tmp_path), "cml_bias_1"]) == 2


def test_garbled_gds_fails(tmp_path):
    path = Strips("cml_bias_1").strip(0.0).write(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    assert heads.main([str(tmp_path), "cml_bias_1"]) == 2
