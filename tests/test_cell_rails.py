"""Every row cell on its own rail, loaded as the rail study loads a cell: two rows of it abutted and facing
across a shared rail, at every strap offset of the block's pitch."""

from pathlib import Path

import pytest

from benches import rail_study
from glowswing import floorplan, template
from glowswing.rails import joins, nm

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
LIBERTY = ROOT / "build" / "lib" / "glowswing_cml_typ_3p00V_25C.lib"
DRAWING = ("cml_buf_1", "cml_latch_1", "cml_dff_1", "cml_bias_1")
FILLS = ("cml_fill_1", "cml_fill_2", "cml_fill_4", "cml_fill_8")


def built(name: str) -> joins.CellView:
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, make gds builds it")
    return joins.read_cell(path, name)


def test_template_draws_the_picked_rail():
    picked = rail_study.BUILDS[rail_study.PICKED_BUILD]
    assert picked.layers == (("Metal1", template.RAIL_METAL1_WIDTH), ("Metal3", template.RAIL_METAL3_WIDTH))
    assert not picked.short_metal1 and picked.via2_pitch is None


@pytest.mark.parametrize("net", ["VCC", "VEE"])
@pytest.mark.parametrize("name", DRAWING)
def test_facing_rows_within_the_rule(name, net):
    view = built(name)
    current = floorplan.worst_currents_ma(LIBERTY)[name]
    build = rail_study.BUILDS[rail_study.PICKED_BUILD]
    pitch = nm(rail_study.PICKED_PITCH_UM)
    found = []
    for offset in range(0, pitch, nm(rail_study.OFFSET_STEP_UM)):
        rail, span = rail_study.facing_rows(build, view, current, net, pitch, offset)
        found.append(rail_study.judged(rail, span))
    density = max((each[0] for each in found), key=lambda worst: worst.value)
    cut = max((each[1] for each in found), key=lambda worst: worst.value)
    print(f"{name} {net}: density_pct = {density.value:.1f} at {density.where}; stitch_ma = {cut.value:.3f}")
    assert density.value <= 100
    assert cut.value <= 0.4
    assert rail_study.join_cut_ma(view, current) <= 0.4


@pytest.mark.parametrize("name", DRAWING)
def test_no_tail_or_load_current_enters_metal1(name):
    view = built(name)
    for net, rail in view.joins.items():
        for join in rail.joins:
            if join.layer == "Metal1":
                assert not any(join.ma.values()), f"{name} {net} join at {join.cuts}"


@pytest.mark.parametrize("name", FILLS)
def test_fill_cells_draw_no_current(name):
    view = built(name)
    assert all(not rail.joins for rail in view.joins.values())
