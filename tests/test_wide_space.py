"""Space beside wide metal: each limit of the rule, rows of abutted cells, and bad inputs."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from glowswing import wide_space

M2E = wide_space.Rule("M2.e", (10, 0), 0.24, 0.39, 1.0)
HEIGHT = 22.68


def region(*boxes: tuple[float, float, float, float]) -> db.Region:
    found = db.Region()
    for box in boxes:
        found.insert(db.DBox(*box).to_itype(wide_space.DBU_UM))
    return found.merged()


def found(*boxes) -> list[wide_space.Violation]:
    return wide_space.violations(region(*boxes), M2E, "case")


# limits of the rule

def test_two_wide_lines_just_inside_the_space_fail():
    assert len(found((0, 0, 2, 0.5), (0, 0.735, 2, 1.235))) == 1
    assert found((0, 0, 2, 0.5), (0, 0.74, 2, 1.24)) == []


def test_the_wide_line_must_be_wider_than_the_width():
    assert found((0, 0, 2, 0.39), (0, 0.62, 2, 0.92)) == []
    assert len(found((0, 0, 2, 0.395), (0, 0.625, 2, 0.925))) == 1


def test_the_run_must_be_longer_than_the_limit():
    assert found((0, 0, 1.0, 0.5), (0, 0.73, 1.0, 1.23)) == []
    assert len(found((0, 0, 1.005, 0.5), (0, 0.73, 1.005, 1.23))) == 1


def test_two_narrow_lines_are_left_to_the_plain_spacing():
    assert found((0, 0, 2, 0.3), (0, 0.52, 2, 0.82)) == []


def test_a_narrow_line_beside_a_wide_one_fails():
    assert len(found((0, 0, 2, 0.5), (0, 0.73, 2, 1.03))) == 1


def test_a_notch_between_two_wide_arms_of_one_shape_fails():
    assert len(found((0, 0, 0.5, 3), (0, 0, 3, 0.5), (0.73, 0.73, 3, 1.23), (2.9, 0.5, 3, 0.73))) == 1


def test_figures_of_a_violation():
    violation, = found((0, 0, 2, 0.5), (0.5, 0.73, 1.8, 1.23))
    assert violation.space_um == pytest.approx(0.23)
    assert violation.run_um == pytest.approx(1.3)
    assert (violation.x_um, violation.y_um) == pytest.approx((1.15, 0.615))
    assert violation.line() == "case M2.e at (1.150, 0.615): space_um = 0.230 run_um = 1.300 needed_um = 0.240"


@pytest.mark.parametrize("first, second", [(0.23, 0.21), (0.21, 0.23)])
def test_least_space_comes_first_in_either_order(first, second):
    violations = found((0, 0, 2, 0.5), (0, 0.5 + first, 2, 1.0 + first),
                       (10, 0, 12, 0.5), (10, 0.5 + second, 12, 1.0 + second))
    ordered = wide_space.worst_first(violations)
    assert [round(v.space_um, 3) for v in ordered] == [0.21, 0.23]


# rule values from the kit

def test_rules_from_the_kit():
    rules = {rule.name: rule for rule in wide_space.kit_rules()}
    assert sorted(rules) == [f"M{n}.{letter}" for n in range(1, 6) for letter in "ef"]
    assert rules["M2.e"] == M2E
    assert rules["M1.e"] == wide_space.Rule("M1.e", (8, 0), 0.22, 0.3, 1.0)
    assert rules["M3.f"] == wide_space.Rule("M3.f", (30, 0), 0.6, 10.0, 10.0)


def test_missing_or_garbled_rule_values_fail(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="no rule values"):
        wide_space.read_rules(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": {"M1_e": 0.22,')
    with pytest.raises(wide_space.WideSpaceError, match="holds no drc_rules"):
        wide_space.read_rules(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}))
    with pytest.raises(wide_space.WideSpaceError, match="no usable M1_e"):
        wide_space.read_rules(short)
    zero = tmp_path / "zero.json"
    values = {f"{key}_{letter}{suffix}": 1.0 for key in ("M1", "Mn") for letter in "ef" for suffix in ("", "_w", "_cr")}
    zero.write_text(json.dumps({"drc_rules": dict(values, Mn_e=0.0)}))
    with pytest.raises(wide_space.WideSpaceError, match="gives Mn_e"):
        wide_space.read_rules(zero)


def test_no_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(wide_space.WideSpaceError, match="PDK_ROOT"):
        wide_space.kit_rules()


# rows

def row_cell(name: str, width: float, boxes) -> wide_space.RowCell:
    metal = region(*boxes) if boxes else db.Region()
    return wide_space.RowCell(name, round(width / wide_space.DBU_UM), round(HEIGHT / wide_space.DBU_UM),
                              {M2E.layer: metal})


def test_wide_drops_of_two_rows_meet_at_their_shared_rail():
    near = row_cell("near", 4.8, [(0.5, HEIGHT - 0.7, 3.5, HEIGHT - 0.115)])
    violations = wide_space.stacked(near, near, [M2E], 480)
    assert violations
    assert min(v.space_um for v in violations) == pytest.approx(0.23)
    assert all("at top edges" in v.where for v in violations)
    clear = row_cell("clear", 4.8, [(0.5, HEIGHT - 0.7, 3.5, HEIGHT - 0.12)])
    assert wide_space.stacked(clear, clear, [M2E], 480) == []


def test_wide_drops_meet_at_the_bottom_rail_too():
    near = row_cell("near", 4.8, [(0.5, 0.115, 3.5, 0.7)])
    violations = wide_space.stacked(near, near, [M2E], 480)
    assert violations and all("at bottom edges" in v.where for v in violations)


def test_rows_take_the_wide_part_of_the_joined_shapes():
    # each half is 0.3 um high; joined across the edge it is wide
    half = row_cell("half", 4.8, [(0.5, HEIGHT - 0.3, 3.5, HEIGHT), (0.5, HEIGHT - 0.83, 3.5, HEIGHT - 0.53)])
    assert wide_space.violations(half.metals[M2E.layer], M2E, "alone") == []
    assert wide_space.stacked(half, half, [M2E], 480)


def test_halves_just_wide_enough_when_joined_are_still_checked():
    # 0.2 um on each side of the edge joins into a line 0.4 um wide
    halves = row_cell("halves", 4.8, [(0.5, HEIGHT - 0.2, 3.5, HEIGHT), (0.5, HEIGHT - 0.63, 3.5, HEIGHT - 0.43)])
    assert wide_space.stacked(halves, halves, [M2E], 480)


@pytest.mark.parametrize("box, may", [((0, 0, 0.39, 0.2), True), ((0, 0, 0.38, 0.2), False),
                                      ((0, 0, 0.39, 0.18), False), ((0, 0, 0.2, 0.39), False)])
def test_a_band_that_can_hold_half_of_a_wide_line(box, may):
    assert wide_space.may_join_wide(region(box), M2E) is may


def test_side_by_side_in_every_flip():
    edge = row_cell("edge", 4.8, [(4.685, 5.0, 4.8, 7.0), (3.7, 5.0, 4.2, 7.0)])
    plain = row_cell("plain", 4.8, [(0.115, 5.0, 0.615, 7.0)])
    wheres = {v.where for v in wide_space.side_by_side(edge, plain, [M2E])}
    assert "row edge (R0) beside plain (R0)" in wheres
    assert "row edge (MY) beside plain (MY)" not in wheres


def test_a_cell_fault_is_not_counted_again_in_its_rows():
    faulty = row_cell("faulty", 4.8, [(0.5, 5, 2.5, 5.5), (0.5, 5.73, 2.5, 6.23)])
    assert len(wide_space.violations(faulty.metals[M2E.layer], M2E, "faulty")) == 1
    assert wide_space.side_by_side(faulty, faulty, [M2E]) == []
    assert wide_space.stacked(faulty, faulty, [M2E], 480) == []


def test_cells_of_two_heights_are_refused():
    with pytest.raises(wide_space.WideSpaceError, match="not one row high"):
        wide_space.stacked(row_cell("a", 0.48, []), wide_space.RowCell("b", 480, 10000, {M2E.layer: db.Region()}),
                           [M2E], 480)


# the command

def write_cell(folder: Path, name: str, metal2, boundary=(0, 0, 4.8, HEIGHT)) -> Path:
    layout = db.Layout()
    layout.dbu = wide_space.DBU_UM
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(189, 0)).insert(db.DBox(*boundary))
    for box in metal2:
        cell.shapes(layout.layer(10, 0)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def test_command_passes_a_clean_cell_and_fails_a_faulty_one(tmp_path, capsys):
    write_cell(tmp_path, "clean", [(0.5, 5, 2.5, 5.5), (0.5, 5.74, 2.5, 6.24)])
    write_cell(tmp_path, "faulty", [(0.5, 5, 2.5, 5.5), (0.5, 5.73, 2.5, 6.23)])
    assert wide_space.main([str(tmp_path), "clean", "--rows", "clean"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "wide_space = 0 failing"
    assert wide_space.main([str(tmp_path), "clean", "faulty"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "faulty M2.e at (1.500, 5.615): space_um = 0.230 run_um = 2.000 needed_um = 0.240",
        "wide_space = 1 failing"]


def test_command_checks_a_block(tmp_path, capsys):
    write_cell(tmp_path, "clean", [])
    block = write_cell(tmp_path, "top", [(0, 0, 3, 1), (0, 1.2, 3, 2)], boundary=None)
    assert wide_space.main([str(tmp_path), "clean", "--block", str(block)]) == 1
    assert capsys.readouterr().out.splitlines()[0].startswith("top M2.e at (1.500, 1.100): space_um = 0.200")


def test_command_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert wide_space.main([str(tmp_path), "absent"]) == 2
    assert "no GDS" in capsys.readouterr().err
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert wide_space.main([str(tmp_path), "garbled"]) == 2
    assert "not readable GDS" in capsys.readouterr().err
    write_cell(tmp_path, "named", [])
    (tmp_path / "named.gds").rename(tmp_path / "other.gds")
    assert wide_space.main([str(tmp_path), "other"]) == 2
    assert "holds no cell other" in capsys.readouterr().err
    write_cell(tmp_path, "loose", [], boundary=None)
    assert wide_space.main([str(tmp_path), "loose", "--rows", "loose"]) == 2
    assert "no prBoundary" in capsys.readouterr().err
    assert wide_space.main([str(tmp_path), "loose", "--block", str(tmp_path / "none.gds")]) == 2
