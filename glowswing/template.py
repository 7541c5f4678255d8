"""The CmlSite row: rails, bias track, boundary and pin placement for every row cell."""

from __future__ import annotations

import math
from typing import TYPE_CHECKING

from glowswing import tech

if TYPE_CHECKING:
    import gdsfactory as gf

SITE_NAME = "CmlSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 22.68
TRACK_PITCH = 0.48
TRACK_OFFSET = 0.24

# supply rails, centred on the bottom (VEE) and top (VCC) edges
RAIL_METAL1_WIDTH = 1.0
RAIL_METAL3_WIDTH = 3.4
VEE_Y = 0.0
VCC_Y = ROW_HEIGHT

# Via1-Metal2-Via2 stitches on tracks 1, 5, 9 ... of every cell. A row shares
# each rail with the flipped row beside it, so a cell draws its cuts and Metal2
# only in its own half of a rail, RAIL_EDGE_CLEARANCE from the edge. A drop of
# wide Metal2 onto the rail can face the other row's over more than 1 um, so the
# two keep M2.e's 0.24 um, not only the 0.21 um Metal2 spacing. The pad is wide
# and low, so that Metal2 dropping onto VB above it keeps 0.21 um, and it keeps
# clear of the cell's sides, so cells 0.96 um wide have no stitch.
STITCH_PITCH = 1.92
STITCH_OFFSET = TRACK_OFFSET + TRACK_PITCH
VIA_SIZE = 0.19
RAIL_EDGE_CLEARANCE = 0.12
STITCH_VIA1_Y = 0.26
STITCH_VIA2_Y = (0.26,)
STITCH_METAL2_WIDTH = 0.43
STITCH_METAL2_Y = (RAIL_EDGE_CLEARANCE, 0.46)
STITCH_SIDE_CLEARANCE = round(STITCH_METAL2_WIDTH / 2 + 0.105, 6)

# Tail and load currents enter the rail's Metal3 through Via2 rows above the stitches'
# row, from a cell's own Metal2 drop, so that none of them enters the rail's Metal1.
# A stitch whose pad would meet such a drop is left out.
JOIN_VIA2_Y = (0.67, 1.08)
JOIN_CUT_PITCH = 0.41
JOIN_CUT_ENCLOSURE = 0.05
METAL2_SPACE = 0.21

# Bias rail. It keeps 0.22 um from the 1 um VEE Metal1, the kit's spacing for
# metal wider than 0.3 um over a parallel run of more than 1 um.
VB_TRACK = (0.72, 1.02)

# Devices and their wiring on any metal stay inside CORE_Y, apart from their
# drops onto the rails. Metal1 and the layers below may reach up to METAL1_Y[1],
# 0.22 um under the VCC Metal1.
CORE_Y = (1.24, 21.44)
METAL1_Y = (1.24, 21.96)

# Signal pins keep one track pitch clear of the Metal3 rails.
PIN_Y = (
    round(VEE_Y + RAIL_METAL3_WIDTH / 2 + TRACK_PITCH, 6),
    round(VCC_Y - RAIL_METAL3_WIDTH / 2 - TRACK_PITCH, 6),
)

METAL2_MIN_WIDTH = 0.20
METAL2_MIN_AREA = 0.144

# two pins of this width on neighbouring tracks still keep the 0.21 um Metal2 spacing
PIN_MAX_WIDTH = 0.27


def _on_grid(value: float) -> bool:
    return abs(value - tech.snap(value)) < 1e-9


def _rect(component: gf.Component, layer: tuple[int, int], x0: float, y0: float, x1: float, y1: float) -> None:
    component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)


def sites_for(width: float) -> int:
    """Number of sites in a cell width in um; raises unless it is a whole number of sites."""
    if not isinstance(width, (int, float)) or math.isnan(width) or width <= 0:
        raise ValueError(f"cell width {width!r} must be a positive length in um")
    sites = round(width / SITE_WIDTH)
    if sites < 1 or abs(sites * SITE_WIDTH - width) > 1e-6:
        raise ValueError(f"cell width {width} um is not a multiple of the {SITE_WIDTH} um site")
    return sites


def track_x(track: int) -> float:
    """Centre of vertical track k in um."""
    if not isinstance(track, int) or isinstance(track, bool) or track < 0:
        raise ValueError(f"track {track!r} must be a whole number from 0")
    return round(TRACK_OFFSET + TRACK_PITCH * track, 6)


def stitch_x(sites: int) -> list[float]:
    """Centres of the rail stitches in a cell of the given number of sites."""
    width = sites * SITE_WIDTH
    count = math.floor((width - STITCH_SIDE_CLEARANCE - STITCH_OFFSET) / STITCH_PITCH + 1e-9) + 1
    return [round(STITCH_OFFSET + STITCH_PITCH * i, 6) for i in range(max(count, 0))]


def _rail(component: gf.Component, name: str, y: float, width: float, joins: list[dict] = ()) -> None:
    half1 = RAIL_METAL1_WIDTH / 2
    half3 = RAIL_METAL3_WIDTH / 2

    # metal and pin shapes
    for layer in (tech.METAL1, tech.METAL1_PIN):
        _rect(component, layer, 0, y - half1, width, y + half1)
    for layer in (tech.METAL3, tech.METAL3_PIN):
        _rect(component, layer, 0, y - half3, width, y + half3)

    # stitches, in the cell's own half of the rail
    sites = round(width / SITE_WIDTH)
    half_via = VIA_SIZE / 2
    inward = 1 if y == VEE_Y else -1
    keep_out = [record["x"] for record in joins if record["net"] == name and carries_current(record)]
    reach = STITCH_METAL2_WIDTH / 2 + METAL2_SPACE
    for x in stitch_x(sites):
        if any(x - reach < right and left < x + reach for left, right in keep_out):
            continue
        low, high = sorted(y + inward * offset for offset in STITCH_METAL2_Y)
        _rect(component, tech.METAL2, x - STITCH_METAL2_WIDTH / 2, low, x + STITCH_METAL2_WIDTH / 2, high)
        cuts = [(tech.VIA1, STITCH_VIA1_Y)] + [(tech.VIA2, offset) for offset in STITCH_VIA2_Y]
        for layer, offset in cuts:
            centre = y + inward * offset
            _rect(component, layer, x - half_via, centre - half_via, x + half_via, centre + half_via)

    # labels and port
    component.add_label(name, position=(width / 2, y), layer=tech.METAL1_TEXT)
    component.add_label(name, position=(width / 2, y), layer=tech.METAL3_TEXT)
    component.add_port(
        name=name, center=(width / 2, y), width=width,
        orientation=90 if y > 0 else 270, layer=tech.METAL3_PIN, port_type="electrical",
    )


def record_join(component: gf.Component, net: str, x: tuple[float, float], current_ma: float | dict[str, float],
                worst_ma: float = 0.0) -> None:
    """Note the nominal current that a join drawn over x = (left, right) carries into a supply rail, as
    one figure or by static state, for the rail check, and the worst current that its cuts were sized
    for, for the cut check. A substrate tie carries none."""
    if net not in ("VCC", "VEE"):
        raise ValueError(f"a rail join is on VCC or VEE, not {net}")
    joins = list(component.info["rail_joins"]) if "rail_joins" in component.info else []
    joins.append({"net": net, "x": [round(x[0], 6), round(x[1], 6)], "ma": current_ma, "worst_ma": worst_ma})
    component.info["rail_joins"] = joins


def carries_current(record: dict) -> bool:
    currents = record["ma"].values() if isinstance(record["ma"], dict) else [record["ma"]]
    return any(current > 0 for current in currents)


def upper_join(component: gf.Component, net: str, x: tuple[float, float], needed_ma: float,
               current_ma: float | dict[str, float]) -> int:
    """Via2 rows from a Metal2 drop over x = (left, right), which the caller draws, into the rail's
    Metal3 in the cell's own half; the join is recorded. Raises unless the cuts carry needed_ma."""
    y = VEE_Y if net == "VEE" else VCC_Y
    inward = 1 if net == "VEE" else -1
    half = VIA_SIZE / 2
    span = x[1] - x[0] - 2 * JOIN_CUT_ENCLOSURE - VIA_SIZE
    columns = math.floor(span / JOIN_CUT_PITCH + 1e-9) + 1 if span >= -1e-9 else 0
    start = tech.snap((x[0] + x[1]) / 2 - (columns - 1) * JOIN_CUT_PITCH / 2)
    for column in range(columns):
        centre_x = start + column * JOIN_CUT_PITCH
        for offset in JOIN_VIA2_Y:
            centre_y = y + inward * offset
            _rect(component, tech.VIA2, tech.snap(centre_x - half), tech.snap(centre_y - half),
                  tech.snap(centre_x + half), tech.snap(centre_y + half))
    count = columns * len(JOIN_VIA2_Y)
    if count * tech.EM_VIA_MA < needed_ma - 1e-9:
        raise ValueError(f"{count} Via2 over x = {x[0]}..{x[1]} carry under {needed_ma:.2f} mA into the {net} rail")
    record_join(component, net, x, current_ma, needed_ma)
    return count


def frame(component: gf.Component, sites: int) -> gf.Component:
    """Draw the row frame of a cell that is the given number of sites wide."""
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise ValueError(f"sites {sites!r} must be a whole number from 1")
    width = round(sites * SITE_WIDTH, 6)

    # boundary
    _rect(component, tech.PR_BOUNDARY, 0, 0, width, ROW_HEIGHT)

    # supply rails
    joins = list(component.info["rail_joins"]) if "rail_joins" in component.info else []
    _rail(component, "VEE", VEE_Y, width, joins)
    _rail(component, "VCC", VCC_Y, width, joins)

    # bias rail
    y0, y1 = VB_TRACK
    for layer in (tech.METAL1, tech.METAL1_PIN):
        _rect(component, layer, 0, y0, width, y1)
    component.add_label("VB", position=(width / 2, (y0 + y1) / 2), layer=tech.METAL1_TEXT)
    component.add_port(
        name="VB", center=(0, (y0 + y1) / 2), width=round(y1 - y0, 6),
        orientation=180, layer=tech.METAL1_PIN, port_type="electrical",
    )

    component.info["sites"] = sites
    component.info["width_um"] = width
    if "rail_joins" not in component.info:
        component.info["rail_joins"] = []
    return component


def signal_pin(
    component: gf.Component,
    name: str,
    track: int,
    y: tuple[float, float],
    width: float = METAL2_MIN_WIDTH,
) -> None:
    """Draw a vertical Metal2 signal pin on a track, spanning y = (bottom, top) in um."""
    x = track_x(track)
    bottom, top = y
    if not name or not name.isidentifier():
        raise ValueError(f"pin name {name!r} is not a plain identifier")
    if width < METAL2_MIN_WIDTH:
        raise ValueError(f"pin {name} is {width} um wide, under the Metal2 minimum of {METAL2_MIN_WIDTH} um")
    if width > PIN_MAX_WIDTH + 1e-9:
        raise ValueError(f"pin {name} is {width} um wide, over the {PIN_MAX_WIDTH} um that neighbouring tracks allow")
    if not all(_on_grid(v) for v in (bottom, top, width / 2)):
        raise ValueError(f"pin {name} is off the {tech.GRID_UM} um grid")
    if top <= bottom:
        raise ValueError(f"pin {name} spans y {bottom}..{top}, which is empty")
    if bottom < PIN_Y[0] - 1e-9 or top > PIN_Y[1] + 1e-9:
        raise ValueError(f"pin {name} spans y {bottom}..{top}, outside {PIN_Y[0]}..{PIN_Y[1]}, one track clear of the rails")
    if (top - bottom) * width < METAL2_MIN_AREA - 1e-9:
        raise ValueError(f"pin {name} is under the Metal2 minimum area of {METAL2_MIN_AREA} um2")
    sites = component.info.get("sites")
    if sites is not None and x + width / 2 > sites * SITE_WIDTH + 1e-9:
        raise ValueError(f"pin {name} on track {track} lies outside a cell of {sites} sites")
    if name in [port.name for port in component.ports]:
        raise ValueError(f"pin {name} is already drawn")

    # metal and pin shape
    for layer in (tech.METAL2, tech.METAL2_PIN):
        _rect(component, layer, x - width / 2, bottom, x + width / 2, top)

    # label and port
    middle = round((bottom + top) / 2, 6)
    component.add_label(name, position=(x, middle), layer=tech.METAL2_TEXT)
    component.add_port(
        name=name, center=(x, middle), width=width,
        orientation=90, layer=tech.METAL2_PIN, port_type="electrical",
    )
