from pathlib import Path

import pytest

from benches import rail_study
from glowswing.rails import RailError, nm
from glowswing.rails import joins as cell_joins

WIDTH = 13440
FIRST = rail_study.BUILDS["first"]
GDS = Path(__file__).resolve().parents[1] / "build" / "gds"


def cell(*xs: int, layer: str = "Metal3") -> cell_joins.CellView:
    joins = cell_joins.RailJoins([cell_joins.Join(layer, (x,), {"": 1.0}) for x in xs], stitches=[WIDTH // 2])
    return cell_joins.CellView("test_cell", WIDTH, {"VEE": joins, "VCC": joins})


def figures(view, pitch=WIDTH, offset=0, build=FIRST, current=2.0):
    rail, span = rail_study.facing_rows(build, view, current, "VEE", pitch, offset)
    return rail_study.judged(rail, span)


def test_centred_join_splits_evenly():
    # two rows of 2 mA, half of each bay to either strap
    density, _, total = figures(cell(WIDTH // 2), offset=0)
    assert total.value == pytest.approx(2.0, rel=0.03)
    assert density.value == pytest.approx(100 * 2.0 / 4.0, rel=0.02)


@pytest.mark.parametrize("join", [WIDTH // 4, 3 * WIDTH // 4])
def test_off_centre_join_in_either_order(join):
    _, _, total = figures(cell(join))
    assert total.value == pytest.approx(2 * 2.0 * 3 / 4, rel=0.03)


def test_a_denser_pitch_carries_less():
    _, _, wide = figures(cell(WIDTH // 4))
    _, _, dense = figures(cell(WIDTH // 4), pitch=WIDTH // 2)
    assert dense.value < wide.value


def test_joins_into_metal1_load_metal1():
    density, _, _ = figures(cell(WIDTH // 4, layer="Metal1"))
    assert density.where.startswith("Metal1")


def test_short_metal1_carries_nothing_between_cells():
    short = rail_study.BUILDS["short_metal1"]
    rail, _ = rail_study.facing_rows(short, cell(WIDTH // 4), 2.0, "VEE", WIDTH, 0)
    gaps = [(x + WIDTH - nm(rail_study.SHORT_METAL1_GAP_UM), x + WIDTH + nm(rail_study.SHORT_METAL1_GAP_UM))
            for x in range(0, 2 * WIDTH, WIDTH)]
    for low, high in rail.spans["Metal1"]:
        assert not any(low < gap_high and gap_low < high for gap_low, gap_high in gaps)


def test_cell_without_join_fails():
    empty = cell_joins.CellView("empty", WIDTH, {"VEE": cell_joins.RailJoins(), "VCC": cell_joins.RailJoins()})
    with pytest.raises(RailError):
        figures(empty)


def test_missing_gds_fails(tmp_path):
    assert rail_study.main(["--gds", str(tmp_path), "--builds", "first", "--loads", "cml_buf_1",
                            "--pitch", "13.44"]) == 1


# the sketched cells

@pytest.mark.parametrize("name, total", [("cml_latch_1", 4.5), ("cml_dff_1", 7.2), ("cml_div2_1", 8.4)])
def test_sketches_draw_their_current(name, total):
    view, current = rail_study.synthetic_view(name)
    assert current == pytest.approx(total)
    for net in ("VCC", "VEE"):
        assert view.joins[net].total_ma() == pytest.approx(total)
        assert all(join.layer == "Metal3" for join in view.joins[net].joins)


@pytest.mark.parametrize("left, right, columns", [(0.0, 0.29, 1), (0.0, 0.70, 2), (0.0, 0.71, 2), (1.0, 2.72, 4)])
def test_cut_columns_fit_their_join(left, right, columns):
    found = rail_study.cut_columns(left, right)
    assert len(found) == columns
    assert sum(found) / len(found) == pytest.approx((left + right) / 2)


def test_lifted_buffer_keeps_its_currents(tmp_path):
    from glowswing.build import main as build

    assert build(["--gds", str(tmp_path), "cml_buf_1"]) == 0
    view = cell_joins.read_cell(tmp_path / "cml_buf_1.gds", "cml_buf_1")
    lifted = rail_study.lifted(view, "Metal3")
    for net in ("VCC", "VEE"):
        assert [join.ma for join in lifted.joins[net].joins] == [join.ma for join in view.joins[net].joins]
        assert all(join.layer == "Metal3" for join in lifted.joins[net].joins)
    # every load strip's worst 0.5 mA within its Via2 of 0.4 mA each
    assert rail_study.join_cut_ma(lifted, rail_study.BUFFER_MA) <= 0.4


# the pick

@pytest.mark.parametrize("load", ["cml_buf_1_lifted", "cml_latch_1", "cml_dff_1", "cml_div2_1"])
def test_picked_build_holds_every_load(load):
    """Two facing rows of each load, their currents entering the top layer, within the rule at every
    strap offset of the picked pitch."""
    if not (GDS / "cml_buf_1.joins.json").is_file():
        pytest.fail(f"{GDS} has no cml_buf_1 with its joins, make gds builds it")
    todo = rail_study.cases([rail_study.PICKED_BUILD], [load], [rail_study.PICKED_PITCH_UM])
    results = [rail_study.run(case, GDS) for case in todo]
    worst = max(results, key=lambda result: result.density_pct)
    print(f"{load}: density_pct = {worst.density_pct:.1f} at {worst.case.offset_um} um, {worst.density_at}")
    assert worst.density_pct <= 100
    assert max(result.cut_ma for result in results) <= 0.4
    assert max(result.join_cut_ma for result in results) <= 0.4


def test_join_cut_current_by_hand():
    # a 2.7 mA load over 2.4 um holds six Via2 columns, (2.4 - 0.1 - 0.19) / 0.41 + 1, in two rows
    view, current = rail_study.synthetic_view("cml_latch_1")
    assert rail_study.join_cut_ma(view, current) == pytest.approx(2.7 / 12)


def result(density, offset):
    case = rail_study.Case("first", "cml_buf_1", 13.44, offset)
    return rail_study.Result(case, density, f"at {offset}", 0.1 + offset / 100, "", 1.0, 0.2)


@pytest.mark.parametrize("order", [(120.0, 80.0), (80.0, 120.0)])
def test_table_takes_worst_and_best_in_either_order(order):
    (header, row) = rail_study.table([result(order[0], 0.0), result(order[1], 0.48)])
    assert header.split()[3:6] == ["density_pct", "best_density_pct", "stitch_ma"]
    assert row.split()[3:6] == ["120", "80", "0.105"]
