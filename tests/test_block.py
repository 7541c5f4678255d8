import re
from collections import defaultdict
from pathlib import Path

import pytest

from glowswing import floorplan, template
from glowswing.cells import bias

BLOCK = Path("build/block/cml_clkdiv")
LIBERTY = Path("build/lib/glowswing_cml_typ_3p00V_25C.lib")
ROW_CELLS = {"cml_buf_1", "cml_latch_1", "cml_dff_1", "cml_bias_1", "cml_fill_1", "cml_fill_2", "cml_fill_4", "cml_fill_8"}
WIDTHS = {"cml_buf_1": 13.44, "cml_latch_1": 38.40, "cml_dff_1": 58.56, "cml_bias_1": 37.92, "cml_fill_1": 0.48, "cml_fill_2": 0.96,
          "cml_fill_4": 1.92, "cml_fill_8": 3.84}


def read_def(path: Path) -> dict:
    """Rows, components and special wires of the block's DEF, in um."""
    text = path.read_text()
    scale = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [(int(y) / scale, orient, int(count) * int(step) / scale, int(x) / scale)
            for x, y, orient, count, step in re.findall(r"^ROW \S+ CmlSite (\d+) (\d+) (\w+) DO (\d+) BY 1 STEP (\d+)",
                                                        text, re.M)]
    components = [(name, master, int(x) / scale, int(y) / scale, orient) for name, master, x, y, orient in
                  re.findall(r"^\s+- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\w+)", text, re.M)]
    special = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.M | re.S)
    if not rows or not components or special is None:
        raise ValueError(f"{path} has no rows, components or special nets")
    wires = defaultdict(list)
    for net, body in re.findall(r"^\s+- (\w+) .*?\n(.*?);", special.group(0), re.M | re.S):
        for layer, width, shape, x1, y1, x2, y2 in re.findall(
                r"(Metal\d|TopMetal\d) (\d+) \+ SHAPE (\w+) \( (\d+) (\d+) \) \( (\S+) (\S+) \)", body):
            x2 = x1 if x2 == "*" else x2
            y2 = y1 if y2 == "*" else y2
            wires[net].append((layer, int(width) / scale, shape, int(x1) / scale, int(y1) / scale,
                               int(x2) / scale, int(y2) / scale))
        wires[net + ":vias"] = re.findall(r"\) (via\w+)", body)
    return {"rows": rows, "components": components, "wires": wires}


@pytest.fixture(scope="module")
def block() -> dict:
    path = BLOCK / "cml_clkdiv.def"
    if not path.exists():
        pytest.fail(f"{path} is missing: make builds the block before the tests")
    return read_def(path)


def straps(block: dict, net: str, layer: str = "Metal4") -> list[tuple[float, float, float, float]]:
    return [(x1, y1, x2, y2) for wire_layer, _, shape, x1, y1, x2, y2 in block["wires"][net]
            if wire_layer == layer and shape == "STRIPE" and x1 == x2]


# strap pitch from the rail study

def test_strap_pitch_is_the_rail_studys():
    from benches import rail_study

    assert bias.STRAP_PITCH == rail_study.PICKED_PITCH_UM


def test_cell_current_needs_its_liberty(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n")
    with pytest.raises(ValueError):
        floorplan.cell_current_ma(liberty, "a")
    with pytest.raises(ValueError):
        floorplan.cell_current_ma(liberty, "b")
    with pytest.raises(FileNotFoundError):
        floorplan.cell_current_ma(tmp_path / "missing.lib", "a")


def test_worst_currents_for_the_rail_analysis(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) {\n  cell (buf) {\n    cell_leakage_power : 6000;\n  }\n"
                       "  cell (fill) {\n    area : 1;\n  }\n}\n")
    assert floorplan.worst_currents_ma(liberty) == pytest.approx({"buf": 1.2 * 2.0, "fill": 0.0})
    assert "set worst_current_ma {buf 2.4 fill 0}" in floorplan.cells_tcl(liberty)
    liberty.write_text("library (x) {\n}\n")
    with pytest.raises(ValueError):
        floorplan.worst_currents_ma(liberty)
    with pytest.raises(FileNotFoundError):
        floorplan.worst_currents_ma(tmp_path / "missing.lib")


# floorplan and placement

def test_rows_alternate_between_endcaps(block):
    rows = sorted(block["rows"])
    assert len(rows) >= 2
    assert [orient for _, orient, _, _ in rows] == ["N" if index % 2 == 0 else "FS" for index in range(len(rows))]
    for y, _, width, x0 in rows:
        cells = sorted((x, master, orient) for _, master, x, cell_y, orient in block["components"] if cell_y == y)
        assert cells[0][1] == "cml_bias_1" and cells[-1][1] == "cml_bias_1"
        assert cells[0][0] == pytest.approx(x0)
        assert cells[-1][0] + WIDTHS["cml_bias_1"] == pytest.approx(x0 + width)
        assert cells[-1][2] in ("FN", "S")
        assert sum(WIDTHS[master] for _, master, _ in cells) == pytest.approx(width)


def test_utilisation_and_every_row_cell(block):
    masters = {master for _, master, _, _, _ in block["components"]}
    assert masters == ROW_CELLS
    used = sum(WIDTHS[master] for _, master, _, _, _ in block["components"] if not master.startswith("cml_fill"))
    core = sum(width for _, _, width, _ in block["rows"])
    assert used / core <= 0.70


# power grid

def test_followpins_on_metal3_only(block):
    for net in ("VCC", "VEE"):
        followpins = {layer for layer, _, shape, *_ in block["wires"][net] if shape == "FOLLOWPIN"}
        assert followpins == {"Metal3"}
        assert not [via for via in block["wires"][net + ":vias"] if re.match(r"via[12]_", via, re.I)]


def test_straps_at_derived_pitch(block):
    for net in ("VCC", "VEE"):
        xs = sorted({x for x, _, _, _ in straps(block, net)})
        assert len(xs) >= 2
        assert {round(b - a, 3) for a, b in zip(xs, xs[1:])} == {bias.STRAP_PITCH}
        assert {width for layer, width, *_ in block["wires"][net] if layer == "Metal4"} == {bias.STRAP_WIDTH}


def test_strap_of_each_net_on_every_endcap(block):
    low = min(y for y, *_ in block["rows"])
    high = max(y for y, *_ in block["rows"]) + template.ROW_HEIGHT
    for name, master, x, _, orient in block["components"]:
        if master != "cml_bias_1":
            continue
        for net, offset in (("VCC", bias.VCC_STRAP_X), ("VEE", bias.VEE_STRAP_X)):
            centre = x + (WIDTHS[master] - offset if orient in ("FN", "S") else offset)
            assert any(abs(strap_x - centre) < 1e-3 and y1 <= low and y2 >= high
                       for strap_x, y1, _, y2 in straps(block, net)), f"{name} has no {net} strap"


def test_vb_strap_over_each_endcap_column(block):
    columns = defaultdict(list)
    for _, master, x, y, orient in block["components"]:
        if master == "cml_bias_1":
            columns[round(x + (WIDTHS[master] - bias.VB_STRAP_X if orient in ("FN", "S") else bias.VB_STRAP_X), 3)].append(y)
    vb = straps(block, "VB")
    assert len(columns) == 2 and len(vb) == 2
    for x, ys in columns.items():
        assert len(ys) == len(block["rows"])
        ((_, y1, _, y2),) = [strap for strap in vb if abs(strap[0] - x) < 1e-3]
        assert y1 < min(ys) + template.ROW_HEIGHT and y2 > max(ys)
