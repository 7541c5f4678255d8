import re
from collections import Counter
from pathlib import Path

import gdsfactory as gf
import klayout.db as db
import pytest

from glowswing import cdl, lef, primitives, tech, template
from glowswing.cells import bias

SCHEMATIC_PATH = Path("cdl/cml_bias_1.cdl")


def read_cdl(path: Path) -> tuple:
    """Instance lines of a one-cell CDL as ngspice reads them, as rows of bias.SCHEMATIC, sizes in um."""
    rows = []
    for number, line in enumerate(cdl.spice_text(path.read_text()).splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        positional = [field for field in fields if "=" not in field]
        assignments = [field for field in fields if "=" in field]
        if len(positional) < 3 or not assignments:
            raise ValueError(f"line {number} is no device instance: {line!r}")
        name, *nets, model = positional
        parameters = {}
        for assignment in assignments:
            key, value = assignment.split("=", 1)
            number_value = float(value)
            if key in ("w", "l"):
                parameters[key] = round(number_value * 1e6, 6)
            else:
                parameters[key] = int(number_value)
        rows.append((name, model, tuple(nets), parameters))
    if not rows:
        raise ValueError(f"{path} has no instances")
    return tuple(rows)


# the table against the schematic

def test_table_equals_the_cdl_line_for_line():
    assert read_cdl(SCHEMATIC_PATH) == bias.SCHEMATIC


def test_a_changed_length_is_drift(tmp_path):
    drifted = tmp_path / "drifted.cdl"
    drifted.write_text(SCHEMATIC_PATH.read_text().replace("3.8139k $SUB=VEE $[rppd] w=0.5e-6 l=7.15e-6",
                                                          "3.8396k $SUB=VEE $[rppd] w=0.5e-6 l=7.2e-6"))
    assert read_cdl(drifted) != bias.SCHEMATIC


@pytest.mark.parametrize("text", [
    "XQ1 VCC VCC REFC VEE npn13G2 Nx=one\n",
    "XRB VB rppd\n",
    "QQ1 VCC VCC REFC VEE npn13G2 le=900e-9 we=70.0n Nx=one m=1\n",
    "RRB VB VEE 3.8139k $[rppd] w=0.5e-6 l=7.15e-6 b=0 m=1\n",
    "* only a comment\n",
    "",
])
def test_garbled_cdl_fails(tmp_path, text):
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(text)
    with pytest.raises(ValueError):
        read_cdl(garbled)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cdl(tmp_path / "absent.cdl")


# sizing from the table

def test_strips_follow_the_table():
    sizing = bias.strips_of("XRE")
    assert (sizing.strips, sizing.width_um, sizing.length_um) == (4, 0.6, 0.665)
    assert bias.strips_of("XRB").strips == 1


def test_strip_current_just_past_its_limit_is_refused(monkeypatch):
    # three 0.6 um strips carry 0.72 mA each, so 1.8 mA nominal at 1.2 times
    monkeypatch.setitem(bias.BRANCH_MA, "XRS", 1.8)
    bias.strips_of("XRS")
    monkeypatch.setitem(bias.BRANCH_MA, "XRS", 1.81)
    with pytest.raises(ValueError, match="XRS strips of 0.6 um carry"):
        bias.strips_of("XRS")


def edited(name: str, **changes) -> tuple:
    return tuple((row[0], row[1], row[2], {**row[3], **changes}) if row[0] == name else row
                 for row in bias.SCHEMATIC)


def test_strips_that_differ_within_a_resistor_are_refused(monkeypatch):
    monkeypatch.setattr(bias, "SCHEMATIC", edited("XRE3", l=0.7))
    with pytest.raises(ValueError, match="strips of XRE differ"):
        bias.strips_of("XRE")


def test_a_strip_under_one_square_is_refused(monkeypatch):
    monkeypatch.setattr(bias, "SCHEMATIC", edited("XRD", l=0.5))
    with pytest.raises(ValueError, match="under one square"):
        bias.strips_of("XRD")


def test_an_hbt_other_than_nx_1_is_refused(monkeypatch):
    monkeypatch.setattr(bias, "SCHEMATIC", edited("XQ4", Nx=2))
    with pytest.raises(ValueError, match="XQ4 must be an npn13G2 with Nx=1"):
        bias.check_hbt("XQ4")


@pytest.mark.parametrize("nx", [0, 11, "8"])
def test_q5_outside_the_kit_range_is_refused(monkeypatch, nx):
    monkeypatch.setattr(bias, "SCHEMATIC", edited("XQ5", Nx=nx))
    with pytest.raises(ValueError, match="XQ5 must be an npn13G2 with Nx from 1 to 10"):
        bias.check_hbt("XQ5", primitives.NX_MAX)


def test_worst_current_is_the_greater_in_either_order(monkeypatch):
    # 0.56 mA at 1.2 times is under the hot figure, 0.8 mA at 1.2 times is over it
    monkeypatch.setitem(bias.HOT_WORST_MA, "XRW", 0.83)
    monkeypatch.setitem(bias.BRANCH_MA, "XRW", 0.56)
    assert bias.worst_ma("XRW") == pytest.approx(0.83)
    monkeypatch.setitem(bias.BRANCH_MA, "XRW", 0.8)
    assert bias.worst_ma("XRW") == pytest.approx(0.96)


def test_an_instance_missing_from_the_table_is_refused(monkeypatch):
    monkeypatch.setattr(bias, "SCHEMATIC", tuple(row for row in bias.SCHEMATIC if row[0] != "XRB"))
    with pytest.raises(ValueError, match="no instance XRB"):
        bias.strips_of("XRB")


# wires and rail drops

def test_wire_just_past_its_current_is_refused():
    component = gf.Component()
    bias.wire(component, tech.METAL2, primitives.Box(0, 0, 0.3, 5), 0.6)
    bias.wire(component, tech.METAL1, primitives.Box(0, 0, 5, 0.3), 0.3)
    with pytest.raises(ValueError, match="too narrow"):
        bias.wire(component, tech.METAL2, primitives.Box(0, 0, 0.3, 5), 0.61)
    with pytest.raises(ValueError, match="too narrow"):
        bias.wire(component, tech.METAL1, primitives.Box(0, 0, 5, 0.3), 0.31)


def test_rail_drop_refuses_a_current_its_vias_cannot_carry():
    component = gf.Component()
    drop = bias.rail_drop(component, bias.SITES, 6.9, 7.9, 3.0, template.VEE_Y, 0.0, 0.0)
    half = template.STITCH_METAL2_WIDTH / 2
    taken = [x for x in template.stitch_x(bias.SITES) if drop.x1 <= x - half and x + half <= drop.x2]
    cuts = len(boxes(component, tech.VIA2)) + len(taken) * len(template.STITCH_VIA2_Y)
    carried = cuts * tech.EM_VIA_MA
    bias.rail_drop(gf.Component(), bias.SITES, 6.9, 7.9, 3.0, template.VEE_Y, carried, 0.0)
    with pytest.raises(ValueError, match="carry under"):
        bias.rail_drop(gf.Component(), bias.SITES, 6.9, 7.9, 3.0, template.VEE_Y, carried + 0.01, 0.0)


def test_rail_drop_stops_short_of_the_centre_line_on_both_rails():
    low = bias.rail_drop(gf.Component(), bias.SITES, 6.9, 7.9, 3.0, template.VEE_Y, 0.0, 0.0)
    high = bias.rail_drop(gf.Component(), bias.SITES, 6.9, 7.9, 19.0, template.VCC_Y, 0.0, 0.0)
    assert low.y1 == pytest.approx(template.VEE_Y + template.RAIL_EDGE_CLEARANCE)
    assert high.y2 == pytest.approx(template.VCC_Y - template.RAIL_EDGE_CLEARANCE)


def test_rail_drop_that_ends_among_its_vias_is_refused():
    with pytest.raises(ValueError, match="does not reach past its vias"):
        bias.rail_drop(gf.Component(), bias.SITES, 6.9, 7.9, 0.5, template.VEE_Y, 0.0, 0.0)


# the drawn cell

@pytest.fixture(scope="module")
def cell():
    return bias.cml_bias_1()


def boxes(cell, layer):
    index = cell.kcl.layer(*layer)
    return [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()
            if not item.shape().is_text()]


def test_ports_and_size(cell):
    assert {port.name for port in cell.ports} == {"VB", "VCC", "VEE"}
    (boundary,) = boxes(cell, tech.PR_BOUNDARY)
    assert boundary.height() == pytest.approx(template.ROW_HEIGHT)
    assert template.sites_for(boundary.width()) == bias.SITES


def emitter_rows(cell) -> list[int]:
    """Emitter count of each drawn npn13G2, taking a row of emitters at the kit's pitch as one device."""
    centres = sorted((round(box.center().y, 3), box.center().x) for box in boxes(cell, (33, 0)))
    counts, last = [], None
    for y, x in centres:
        if last is not None and last[0] == y and abs(x - last[1] - primitives.EMITTER_PITCH_UM) < 1e-3:
            counts[-1] += 1
        else:
            counts.append(1)
        last = (y, x)
    return counts


def test_devices_match_the_table(cell):
    drawn = Counter(("npn13G2", nx) for nx in emitter_rows(cell))
    for body in boxes(cell, tech.POLYRES):
        drawn[("rppd", round(body.width(), 3), round(body.height(), 3))] += 1
    wanted = Counter()
    for name, model, nets, parameters in bias.SCHEMATIC:
        if model == "npn13G2":
            wanted[(model, parameters["Nx"])] += 1
        else:
            wanted[(model, parameters["w"], parameters["l"])] += 1
    assert drawn == wanted


def test_everything_stays_inside_the_boundary(cell):
    for layer in (tech.METAL1, tech.METAL2, tech.METAL3, tech.PSD, tech.EXTBLOCK, tech.SALBLOCK):
        for box in boxes(cell, layer):
            assert box.left >= -1e-6 and box.right <= bias.SITES * template.SITE_WIDTH + 1e-6, (layer, box)


def lengths(changes: dict[str, float]) -> tuple:
    return tuple((name, model, nets, {**parameters, "l": changes[name.rstrip("0123456789")]})
                 if name.rstrip("0123456789") in changes else (name, model, nets, parameters)
                 for name, model, nets, parameters in bias.SCHEMATIC)


@pytest.mark.parametrize("changes", [
    {"XRP": 7.5, "XRC": 6.5, "XRD": 5.0, "XRB": 7.5, "XRE": 0.8, "XRS": 3.6},
    {"XRP": 5.5, "XRC": 4.5, "XRD": 3.5, "XRB": 6.0, "XRE": 0.62, "XRS": 2.5},
])
def test_other_strip_lengths_still_draw(monkeypatch, changes):
    monkeypatch.setattr(bias, "SCHEMATIC", lengths(changes))
    drawn = bias.draw_bias(gf.Component())
    bodies = sorted(round(box.height(), 3) for box in boxes(drawn, tech.POLYRES))
    assert bodies == sorted(row[3]["l"] for row in bias.SCHEMATIC if row[1] == "rppd")


def test_a_longer_rs_that_leaves_no_room_for_the_tiers_is_refused(monkeypatch):
    # the tiers end at 21.44 um when RS is 4.33 um long
    monkeypatch.setattr(bias, "SCHEMATIC", lengths({"XRS": 4.33}))
    bias.draw_bias(gf.Component())
    monkeypatch.setattr(bias, "SCHEMATIC", lengths({"XRS": 4.34}))
    with pytest.raises(ValueError, match="no room for two tiers"):
        bias.draw_bias(gf.Component())


def test_a_longer_rb_that_reaches_the_collector_wire_is_refused(monkeypatch):
    monkeypatch.setattr(bias, "SCHEMATIC", lengths({"XRB": 9.0}))
    with pytest.raises(ValueError, match="RB of 9.0 um"):
        bias.draw_bias(gf.Component())


def test_q5_wider_than_its_column_is_refused(monkeypatch):
    # Nx = 8 is the widest that fits beside the strip columns in the cell's sites
    monkeypatch.setattr(bias, "SCHEMATIC", edited("XQ5", Nx=9))
    with pytest.raises(ValueError, match="Q5 with Nx=9 does not fit"):
        bias.draw_bias(gf.Component())


def test_a_longer_rw_that_reaches_q5_is_refused(monkeypatch):
    monkeypatch.setattr(bias, "SCHEMATIC", lengths({"XRW": 4.47}))
    bias.draw_bias(gf.Component())
    monkeypatch.setattr(bias, "SCHEMATIC", lengths({"XRW": 4.475}))
    with pytest.raises(ValueError, match="RW of 4.475 um reaches Q5"):
        bias.draw_bias(gf.Component())


def test_q5_low_enough_to_crowd_the_vb_landing_is_refused(monkeypatch):
    # the run to Q5's collector keeps 0.24 um from the VB landing at a raise of 0.24 um
    monkeypatch.setattr(bias, "SINK_RAISE", 0.24)
    bias.draw_bias(gf.Component())
    monkeypatch.setattr(bias, "SINK_RAISE", 0.235)
    with pytest.raises(ValueError, match="of the run to Q5"):
        bias.draw_bias(gf.Component())


def test_q5_raised_past_the_sense_column_is_refused(monkeypatch):
    # at a raise of 3.93 um the run to Q5's collector reaches the top of the sense column
    monkeypatch.setattr(bias, "SINK_RAISE", 3.93)
    bias.draw_bias(gf.Component())
    monkeypatch.setattr(bias, "SINK_RAISE", 3.935)
    with pytest.raises(ValueError, match="misses the sense column"):
        bias.draw_bias(gf.Component())


def test_run_to_q5_carries_its_hot_current(cell):
    # Q5's column starts at 17.78 um, and its rail drops lie under 5 um
    dbu, worst = cell.kcl.dbu, bias.worst_ma("XQ5")
    column = db.Region(db.DBox(17.78, 5.0, bias.SITES * template.SITE_WIDTH, 20.0).to_itype(dbu))
    cuts = region(cell, tech.VIA2).inside(column)
    assert cuts.count() * tech.EM_VIA_MA >= worst
    run = region(cell, tech.METAL3) & column
    assert run.count() == 1 and run.bbox().height() * dbu * tech.EM_METAL_MA_PER_UM >= worst


def test_build_knows_the_cell():
    from glowswing import build
    assert build.CELLS["cml_bias_1"] is bias.cml_bias_1
    assert bias.cml_bias_1().name == "cml_bias_1"


# straps of the block's grid

def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.kcl.layer(*layer))).merged()


def pieces(cell, layer):
    """Merged shapes of a layer as boxes in um, left to right."""
    return sorted((polygon.bbox().to_dtype(cell.kcl.dbu) for polygon in region(cell, layer).each()),
                  key=lambda box: box.left)


def test_cell_has_the_two_bars_and_the_vb_landing_only(cell):
    vcc, vee, vb = pieces(cell, tech.METAL4)
    for bar, centre in ((vcc, bias.VCC_STRAP_X), (vee, bias.VEE_STRAP_X)):
        assert bar.center().x == pytest.approx(centre)
        assert bar.width() == pytest.approx(bias.STRAP_WIDTH)
        assert (bar.bottom, bar.top) == pytest.approx(template.CORE_Y)
    assert vb.center().x == pytest.approx(bias.VB_STRAP_X)
    assert vb.width() == pytest.approx(bias.VB_STRAP_WIDTH)
    assert vb.height() == pytest.approx(2.0)


@pytest.mark.parametrize("centre, rail_edge", [
    (bias.VCC_STRAP_X, template.VCC_Y - template.RAIL_EDGE_CLEARANCE),
    (bias.VEE_STRAP_X, template.VEE_Y + template.RAIL_EDGE_CLEARANCE),
])
def test_each_bar_reaches_its_rail_drop_through_enough_cuts(cell, centre, rail_edge):
    worst, dbu = bias.worst_ma("XQ1"), cell.kcl.dbu
    bar = db.Region([polygon for polygon in region(cell, tech.METAL4).each()
                     if abs(polygon.bbox().center().x * dbu - centre) < 1e-6])
    cuts = region(cell, tech.VIA3).inside(bar)
    assert bar.count() == 1 and cuts.count() * tech.EM_VIA_MA >= worst
    pad = region(cell, tech.METAL3).interacting(cuts)
    assert pad.count() == 1 and pad.bbox().width() * dbu < bias.SITES * template.SITE_WIDTH
    under = region(cell, tech.VIA2).inside(pad)
    assert under.count() * tech.EM_VIA_MA >= worst
    drop = region(cell, tech.METAL2).interacting(under)
    assert drop.count() == 1
    assert rail_edge in (pytest.approx(drop.bbox().bottom * dbu), pytest.approx(drop.bbox().top * dbu))


def test_no_via3_near_a_rail(cell):
    low = template.VEE_Y + template.RAIL_METAL3_WIDTH / 2 + bias.VIA3_RAIL_SPACE
    high = template.VCC_Y - template.RAIL_METAL3_WIDTH / 2 - bias.VIA3_RAIL_SPACE
    assert all(low - 1e-6 <= cut.bottom and cut.top <= high + 1e-6 for cut in boxes(cell, tech.VIA3))


LOW = template.RAIL_METAL3_WIDTH / 2 + bias.VIA3_RAIL_SPACE - primitives.VIA_ENCLOSURE_UM - 0.005
HIGH = template.ROW_HEIGHT - template.RAIL_METAL3_WIDTH / 2 - bias.VIA3_RAIL_SPACE - 0.7 + primitives.VIA_ENCLOSURE_UM + 0.005


@pytest.mark.parametrize("bottom, away", [(round(LOW, 6), 1), (round(HIGH, 6), -1)])
def test_via3_just_inside_the_rail_space_is_refused(bottom, away):
    # two rows of cuts that fill the box, 0.005 um nearer to a rail than the space
    bias.via3_array(gf.Component(), primitives.Box(0, bottom + away * 0.005, 1, bottom + away * 0.005 + 0.7), 0.0)
    with pytest.raises(ValueError, match="of a Metal3 rail"):
        bias.via3_array(gf.Component(), primitives.Box(0, bottom, 1, bottom + 0.7), 0.0)


def test_via3_array_refuses_a_current_over_its_cuts():
    box = primitives.Box(0, 5, 1, 5.7)
    bias.via3_array(gf.Component(), box, 4 * tech.EM_VIA_MA)
    with pytest.raises(ValueError, match="carry under"):
        bias.via3_array(gf.Component(), box, 4 * tech.EM_VIA_MA + 0.01)


def test_strap_joint_refuses_a_current_its_pad_cannot_carry():
    drop = primitives.Box(6.27, 0.11, 10.96, 1.54)
    bias.strap_joint(gf.Component(), "VEE", bias.VEE_STRAP_X, drop, template.VEE_Y, 2.8)
    with pytest.raises(ValueError, match="too narrow"):
        bias.strap_joint(gf.Component(), "VEE", bias.VEE_STRAP_X, drop, template.VEE_Y, 2.81)


def test_strap_joint_that_misses_its_drop_is_refused():
    drop = primitives.Box(6.27, 0.11, 10.96, 1.54)
    with pytest.raises(ValueError, match="misses its rail drop"):
        bias.strap_joint(gf.Component(), "VCC", bias.VCC_STRAP_X, drop, template.VEE_Y, 2.52)


@pytest.mark.parametrize("x", [bias.VB_STRAP_X, 0.0, 1.36, 5.36, 8.08, 12.08, 14.8, -12.08])
def test_vb_strap_clear_of_the_supply_straps(x):
    bias.check_vb_strap(x)


@pytest.mark.parametrize("x", [1.365, 5.355, 8.085, 12.075, 14.805, -12.075, float("nan")])
def test_vb_strap_just_past_an_allowed_interval_is_refused(x):
    with pytest.raises(ValueError, match="VB strap"):
        bias.check_vb_strap(x)


def test_vb_landing_clear_of_the_rails_and_the_sense_column(cell):
    landing = pieces(cell, tech.METAL4)[2]
    assert template.CORE_Y[0] <= landing.bottom and landing.top <= template.CORE_Y[1]
    metal3 = region(cell, tech.METAL3)
    pad = metal3.interacting(region(cell, tech.VIA3).inside(db.Region(landing.to_itype(cell.kcl.dbu))))
    assert pad.count() == 1 and pad.bbox().to_dtype(cell.kcl.dbu) == landing
    assert (pad.sized(round(0.24 / cell.kcl.dbu)) & (metal3 - pad)).is_empty()
    assert region(cell, tech.VIA2).inside(pad).count() >= 2


def test_lef_lists_the_metal4_ports(cell, tmp_path):
    cell.write_gds(tmp_path / "cml_bias_1.gds")
    assert lef.write(tmp_path, tmp_path / "lef", ["cml_bias_1"]) == []
    text = (tmp_path / "lef" / "cml_bias_1.lef").read_text()
    for name in ("VCC", "VEE", "VB"):
        body = re.search(rf"  PIN {name}\n(.*?)\n  END {name}", text, re.S).group(1)
        assert "LAYER Metal4 ;" in body
