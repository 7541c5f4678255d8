import math

import gdsfactory as gf
import klayout.db as db
import pytest

from glowswing import tech, template
from glowswing.cells import fill


@pytest.fixture(scope="module", autouse=True)
def pdk():
    from ihp import PDK

    PDK.activate()


def boxes(component: gf.Component, layer: tuple[int, int]) -> list[tuple[float, ...]]:
    index = component.kcl.find_layer(*layer)
    if index is None:
        return []
    dbu = component.kcl.dbu
    found = []
    for shape in component.shapes(index).each():
        box = shape.bbox()
        found.append(tuple(round(v * dbu, 4) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(found)


def framed(sites: int) -> gf.Component:
    component = gf.Component()
    template.frame(component, sites)
    return component


# grid and site


def test_tracks_on_the_site_grid():
    assert template.track_x(0) == 0.24
    assert template.track_x(3) == 1.68
    for bad in (-1, 1.0, True):
        with pytest.raises(ValueError):
            template.track_x(bad)


@pytest.mark.parametrize("width, sites", [(0.48, 1), (0.96, 2), (0.48 * 3, 3), (60.0, 125)])
def test_whole_site_widths(width, sites):
    assert template.sites_for(width) == sites


@pytest.mark.parametrize("width", [0.485, 0.475, 1.0, 0.0, -0.48, 0.24, math.nan, "0.48"])
def test_widths_off_the_site_raise(width):
    with pytest.raises(ValueError):
        template.sites_for(width)


# rails


def test_rails_and_boundary():
    component = framed(2)
    assert boxes(component, tech.PR_BOUNDARY) == [(0, 0, 0.96, 22.68)]
    assert boxes(component, tech.METAL1) == [(0, -0.5, 0.96, 0.5), (0, 0.72, 0.96, 1.02), (0, 22.18, 0.96, 23.18)]
    assert boxes(component, tech.METAL3) == [(0, -1.7, 0.96, 1.7), (0, 20.98, 0.96, 24.38)]
    assert boxes(component, tech.METAL1_PIN) == boxes(component, tech.METAL1)
    assert boxes(component, tech.METAL3_PIN) == boxes(component, tech.METAL3)
    assert sorted(port.name for port in component.ports) == ["VB", "VCC", "VEE"]


def test_rail_labels_sit_on_their_rails():
    component = framed(1)
    found = {}
    for layer in (tech.METAL1_TEXT, tech.METAL3_TEXT):
        index = component.kcl.find_layer(*layer)
        for shape in component.shapes(index).each():
            found.setdefault(shape.text.string, []).append(round(shape.text.y * component.kcl.dbu, 4))
    assert found == {"VEE": [0.0, 0.0], "VCC": [22.68, 22.68], "VB": [0.87]}


@pytest.mark.parametrize("sites, count", [(1, 0), (2, 0), (3, 1), (4, 1), (5, 1), (8, 2), (9, 2), (28, 7)])
def test_stitches_every_1p92(sites, count):
    assert len(template.stitch_x(sites)) == count
    component = framed(sites)
    assert len(boxes(component, tech.VIA1)) == 2 * count
    assert len(boxes(component, tech.VIA2)) == 2 * len(template.STITCH_VIA2_Y) * count
    assert len(boxes(component, tech.METAL2)) == 2 * count


def test_stitches_keep_to_their_own_half_and_side():
    bottom, top = template.STITCH_METAL2_Y
    assert (top - bottom) * template.STITCH_METAL2_WIDTH >= template.METAL2_MIN_AREA
    # a flipped row's stitches and wide drops sit mirrored about the shared edge (M2.e)
    assert bottom == template.RAIL_EDGE_CLEARANCE
    assert 2 * bottom >= 0.24 - 1e-9
    assert 2 * (template.STITCH_VIA1_Y - template.VIA_SIZE / 2) >= 0.22
    for sites in range(1, 30):
        for x in template.stitch_x(sites):
            assert x - template.STITCH_METAL2_WIDTH / 2 >= 0.105 - 1e-9
            assert sites * template.SITE_WIDTH - x - template.STITCH_METAL2_WIDTH / 2 >= 0.105 - 1e-9
    # Metal2 dropping onto VB from above keeps its spacing to the pad
    assert template.VB_TRACK[0] - 0.05 - top >= 0.21 - 1e-9


def test_vb_keeps_wide_metal_spacing_to_vee():
    y0, y1 = template.VB_TRACK
    assert round(y1 - y0, 6) == 0.30
    assert y0 - template.RAIL_METAL1_WIDTH / 2 >= 0.22 - 1e-9
    assert template.CORE_Y[0] - y1 >= 0.22 - 1e-9


@pytest.mark.parametrize("sites", [0, -1, 1.5, True])
def test_frame_refuses_bad_site_counts(sites):
    with pytest.raises(ValueError):
        template.frame(gf.Component(), sites)


# signal pins


def test_signal_pin_shapes_label_and_port():
    component = framed(4)
    template.signal_pin(component, "A", 2, (5.0, 6.0))
    assert boxes(component, tech.METAL2_PIN) == [(1.1, 5.0, 1.3, 6.0)]
    assert (1.1, 5.0, 1.3, 6.0) in boxes(component, tech.METAL2)
    index = component.kcl.find_layer(*tech.METAL2_TEXT)
    labels = [(s.text.string, s.text.x, s.text.y) for s in component.shapes(index).each()]
    assert labels == [("A", 1200, 5500)]
    assert component.ports["A"].center == (1.2, 5.5)


def test_signal_pin_at_both_limits():
    component = framed(2)
    template.signal_pin(component, "A", 0, (template.PIN_Y[0], template.PIN_Y[0] + 0.72))
    template.signal_pin(component, "A_N", 1, (template.PIN_Y[1] - 0.72, template.PIN_Y[1]), width=template.PIN_MAX_WIDTH)
    assert template.PIN_Y == (2.18, 20.5)


@pytest.mark.parametrize(
    "track, y, width",
    [
        (0, (2.175, 3.0), 0.2),  # into the VEE rail's track
        (0, (3.0, 20.505), 0.2),  # into the VCC rail's track
        (0, (3.0, 3.715), 0.2),  # under the Metal2 minimum area
        (0, (3.0, 4.0), 0.195),  # under the Metal2 minimum width
        (0, (3.0, 4.0), 0.275),  # too wide for neighbouring tracks
        (0, (3.0, 4.0025), 0.2),  # off grid
        (0, (4.0, 3.0), 0.2),  # reversed
        (4, (3.0, 4.0), 0.2),  # past the cell's edge
        (-1, (3.0, 4.0), 0.2),
    ],
)
def test_signal_pin_refuses(track, y, width):
    component = framed(4)
    with pytest.raises(ValueError):
        template.signal_pin(component, "A", track, y, width=width)


def test_signal_pin_refuses_a_second_pin_of_one_name():
    component = framed(4)
    template.signal_pin(component, "A", 0, (3.0, 4.0))
    with pytest.raises(ValueError):
        template.signal_pin(component, "A", 2, (3.0, 4.0))


# fill cells


@pytest.mark.parametrize("name, sites", [("cml_fill_1", 1), ("cml_fill_2", 2), ("cml_fill_4", 4), ("cml_fill_8", 8)])
def test_fill_cells_hold_rails_only(tmp_path, name, sites):
    path = tmp_path / f"{name}.gds"
    component = getattr(fill, name)()
    assert component.name == name
    component.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    top = layout.top_cell()
    assert top.dbbox().width() == pytest.approx(sites * template.SITE_WIDTH)
    drawn = {(layout.get_info(i).layer, layout.get_info(i).datatype) for i in layout.layer_indexes() if not top.shapes(i).is_empty()}
    rails = {tech.PR_BOUNDARY, tech.METAL1, tech.METAL1_PIN, tech.METAL1_TEXT, tech.METAL3, tech.METAL3_PIN, tech.METAL3_TEXT}
    stitches = {tech.VIA1, tech.METAL2, tech.VIA2} if template.stitch_x(sites) else set()
    assert drawn == rails | stitches



# joins of tail and load currents into the rail's Metal3

@pytest.mark.parametrize("needed, refused", [(1.6, False), (1.605, True)])
def test_upper_join_just_past_its_current(needed, refused):
    # 1.0 um holds two columns, (1.0 - 0.1 - 0.19) / 0.41 + 1, in two rows
    component = gf.Component()
    if refused:
        with pytest.raises(ValueError, match="carry under"):
            template.upper_join(component, "VEE", (2.0, 3.0), needed, 2.0)
    else:
        assert template.upper_join(component, "VEE", (2.0, 3.0), needed, 2.0) == 4
        assert {box[1] for box in boxes(component, tech.VIA2)} == {0.575, 0.985}
        assert component.info["rail_joins"] == [{"net": "VEE", "x": [2.0, 3.0], "ma": 2.0, "worst_ma": needed}]


@pytest.mark.parametrize("net, y", [("VEE", 0.165), ("VCC", 22.325)])
def test_frame_leaves_out_a_stitch_that_a_current_join_meets(net, y):
    component = gf.Component()
    template.upper_join(component, net, (2.5, 3.5), 1.0, {"A": 1.0})
    template.record_join(component, net, (4.4, 4.7), 0.0)
    template.frame(component, 16)
    stitches = sorted(box[0] for box in boxes(component, tech.VIA1) if box[1] == y)
    # the stitch at 2.64 um meets the current join and goes, the one at 4.56 um stays beside a tie
    assert stitches == [0.625, 4.465, 6.385]


def test_join_on_another_net_is_refused():
    with pytest.raises(ValueError, match="VCC or VEE"):
        template.record_join(gf.Component(), "VB", (1.0, 2.0), 1.0)
