import math

import pytest

from glowswing import primitives, tech


# parameter limits

@pytest.mark.parametrize("nx", [0, 11, -1, 1.5, "1", None])
def test_hbt_refuses_nx_out_of_range(nx):
    with pytest.raises(ValueError, match="nx must be an integer from 1 to 10"):
        primitives.hbt(nx=nx)


@pytest.mark.parametrize("nx", [0, 11])
def test_pair_and_tail_refuse_nx_out_of_range(nx):
    with pytest.raises(ValueError, match="nx"):
        primitives.hbt_pair(nx=nx)
    with pytest.raises(ValueError, match="nx"):
        primitives.tail_source(nx=nx)
    with pytest.raises(ValueError, match="nx"):
        primitives.emitter_follower(nx=nx)


def test_pair_refuses_dummies_out_of_range():
    with pytest.raises(ValueError, match="dummies"):
        primitives.hbt_pair(nx=1, dummies=3)


def test_unknown_resistor_kind_is_named():
    with pytest.raises(ValueError, match="'rnokind' is not one of rppd, rsil"):
        primitives.load_pair(r_ohm=150.0, strips=5, kind="rnokind")
    with pytest.raises(ValueError, match="rnokind"):
        primitives.tail_source(nx=1, re_ohm=100.0, kind="rnokind")


@pytest.mark.parametrize("value", [0.0, -150.0, math.nan])
def test_non_positive_or_missing_resistance_is_refused(value):
    with pytest.raises(ValueError, match="must be positive"):
        primitives.load_pair(r_ohm=value, strips=5)
    with pytest.raises(ValueError, match="re_ohm must be positive"):
        primitives.tail_source(re_ohm=value)
    with pytest.raises(ValueError, match="pulldown_ohm must be positive"):
        primitives.emitter_follower(pulldown_ohm=value)


def test_strip_just_under_one_square_is_refused():
    # 400 ohm at 0.5 um snaps to 0.51 um, 0.996 of a square of the model's width
    with pytest.raises(ValueError, match="under one square"):
        primitives.check_strip(400.0, 0.5, 0.1)
    assert primitives.check_strip(400.0, 0.6, 0.1) == pytest.approx(0.665)


def test_strip_just_too_narrow_for_its_current_is_refused():
    assert primitives.check_strip(750.0, 0.5, 0.6) == pytest.approx(1.2)
    with pytest.raises(ValueError, match="too narrow"):
        primitives.check_strip(750.0, 0.5, 0.61)


def test_strip_under_minimum_width_is_refused():
    with pytest.raises(ValueError, match="under the minimum"):
        primitives.check_strip(750.0, 0.495, 0.1)


def test_load_of_too_few_strips_for_its_current_is_refused():
    # one 0.5 um strip would carry the whole 2.4 mA of a 2 mA tail
    with pytest.raises(ValueError, match="too narrow"):
        primitives.load_pair(r_ohm=750.0, strips=1, width_um=0.5)


def test_resistance_no_strip_can_make_is_refused():
    with pytest.raises(ValueError, match="under one square|no rppd strip"):
        primitives.load_pair(r_ohm=100.0, strips=1)


# sizing

@pytest.mark.parametrize("r_ohm, width", [(400.0, 0.6), (750.0, 0.5), (1200.0, 1.0), (5000.0, 0.5), (2000.0, 2.3)])
def test_strip_length_follows_the_rppd_model(r_ohm, width):
    length = primitives.strip_length(r_ohm, width)
    assert length == tech.snap(length)
    expected = (r_ohm - 70.0 / width) * (width + 0.012) / 260.0
    assert abs(length - expected) <= tech.GRID_UM / 2 + 1e-9
    # half a grid step of length moves R by at most this much
    assert abs(primitives.strip_resistance(width, length) - r_ohm) <= 260.0 * tech.GRID_UM / 2 / (width + 0.012) + 1e-6


def test_rsil_strip_follows_its_model():
    # the kit widens rsil by 0.01 um in its subcircuit and again in its model
    assert primitives.strip_resistance(0.5, 0.5, "rsil") == pytest.approx(7.0 * 0.5 / 0.52 + 9.0 / 0.5)
    # ngspice gives 39.634 ohm for a 0.8 um x 3.325 um strip at the kit's 27 C
    assert primitives.strip_resistance(0.8, 3.325, "rsil") == pytest.approx(39.634, rel=1e-3)


def test_buffer_resistors_match_the_schematic():
    tail = primitives.size_strips(100.0, 2.0)
    assert (tail.strips, tail.width_um, tail.length_um) == (4, 0.6, 0.665)
    load = primitives.size_strips(150.0, 2.0, strips=5)
    assert (load.strips, load.width_um, load.length_um) == (5, 0.5, 1.2)
    assert load.strip_current_ma == pytest.approx(0.48)


def test_strip_count_takes_least_area_not_fewest_strips():
    # three 300 ohm strips would do at 1.8 um, but four 400 ohm strips at 0.6 um are smaller
    assert primitives.strip_count(100.0, 2.0) == 4
    # here the fewest strips are also the smallest
    assert primitives.strip_count(1200.0, 1.0) == 1


def test_current_limit_takes_the_lesser_of_density_and_contacts():
    # density limits a wide rppd strip, the contact bar a narrow one
    assert primitives.strip_current_limit(0.5, "rppd") == pytest.approx(0.6)
    assert primitives.strip_current_limit(0.3, "rppd") == pytest.approx(0.3)
    assert primitives.strip_current_limit(0.5, "rsil") == pytest.approx(0.36 / 0.16 * 0.3)


def test_via_array_refuses_too_small_a_box_and_too_few_cuts():
    import gdsfactory as gf
    component = gf.Component()
    with pytest.raises(ValueError, match="no via fits"):
        primitives.via1_array(component, primitives.Box(0, 0, 0.2, 0.2))
    with pytest.raises(ValueError, match="under 0.50 mA"):
        primitives.via1_array(component, primitives.Box(0, 0, 0.3, 0.3), 0.5)


# built cells

def port_names(component):
    return {port.name for port in component.ports}


def test_primitive_ports_are_named_after_terminals():
    assert port_names(primitives.hbt(nx=1)) == {"C", "B", "E", "VEE"}
    assert port_names(primitives.hbt_pair(nx=1, dummies=1)) == {"C1", "C2", "B1", "B2", "E", "VEE"}
    assert port_names(primitives.tail_source(nx=1, re_ohm=100.0)) == {"C", "B", "E", "VEE"}
    assert port_names(primitives.emitter_follower(nx=1, pulldown_ohm=1200.0)) == {"C", "B", "E", "VEE"}
    assert port_names(primitives.load_pair(r_ohm=150.0, strips=5)) == {"P", "N1", "N2"}


def test_hbt_width_grows_with_emitters():
    assert primitives.hbt(nx=1).dbbox().width() == pytest.approx(6.70)
    assert primitives.hbt(nx=10).dbbox().width() == pytest.approx(6.70 + 9 * 1.85)


def test_tail_source_draws_its_strips():
    cell = primitives.tail_source(nx=1, re_ohm=100.0)
    layer = cell.kcl.layer(*tech.POLYRES)
    bodies = sorted((round(box.width(), 3), round(box.height(), 3))
                    for box in (shape.dbbox() for shape in cell.shapes(layer).each()))
    assert bodies == [(0.6, 0.665)] * 4


def test_gallery_labels_every_terminal():
    from glowswing.cells.gallery import INSTANCES, cml_primitives
    gallery = cml_primitives()
    labels = {shape.text.string for layer in (tech.METAL1_TEXT, tech.METAL2_TEXT)
              for shape in gallery.shapes(gallery.kcl.layer(*layer)).each() if shape.is_text()}
    expected = {"VEE"}
    for name, primitive, parameters in INSTANCES:
        expected |= {f"{name}_{port}" for port in port_names(primitive(**parameters)) if port != "VEE"}
    assert labels == expected


def test_gallery_labels_are_the_schematic_ports():
    from pathlib import Path

    from glowswing.cells.gallery import cml_primitives
    text = Path("cdl/cml_primitives.cdl").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    ports = set(header.split()[2:])
    gallery = cml_primitives()
    labels = {shape.text.string for layer in (tech.METAL1_TEXT, tech.METAL2_TEXT)
              for shape in gallery.shapes(gallery.kcl.layer(*layer)).each() if shape.is_text()}
    assert labels == ports


@pytest.mark.parametrize("nx", [1, 2])
def test_collector_landing_keeps_wide_metal2_space_from_the_emitter(nx):
    import gdsfactory as gf

    component = gf.Component()
    device = primitives.add_hbt(component, 0.0, 0.0, nx)
    assert device.collector.y1 - device.emitter.y2 == pytest.approx(primitives.METAL2_WIDE_SPACE_UM)
    assert primitives.METAL2_WIDE_SPACE_UM == 0.24
