"""CML buffer: a switching pair on a level-shifted, degenerated tail, with rppd loads."""

import math

import gdsfactory as gf

from glowswing import primitives, tech, template
from glowswing.primitives import Box, rect

# design limits; ICMAX from the process specification, section npn13g2
SWING_MAX_MV = 380.0
SWING_MIN_MV = 250.0
ICMAX_PER_EMITTER_MA = 3.5
TAIL_HEADROOM_V = 0.2
REFERENCE_TAIL_MA = 2.0

LOAD_STRIPS = 5

# heights in um from the bottom edge: RE just above the VB track, two HBT tiers, loads under VCC
RE_BODY_Y = 1.96
LOWER_TIER_BOTTOM = 3.6
LOAD_BODY_TOP = 20.83
DEVICE_HEIGHT = primitives.DEVICE_TOP_UM - primitives.DEVICE_BOTTOM_UM
WIRE_SPACE = 0.3
VIA_SPACE = 0.22
NARROW_ENCLOSURE = 0.01


def buffer_values(nx: int = 1, tail_ma: float = 2.0, swing_mv: float = 300.0) -> dict[str, float]:
    """Load and degeneration of a buffer, checked against the design limits."""
    primitives.check_nx(nx)
    if not tail_ma > 0:
        raise ValueError(f"tail_ma must be positive, got {tail_ma}")
    per_emitter = primitives.tail_worst_ma(nx, tail_ma) / nx
    if per_emitter > ICMAX_PER_EMITTER_MA:
        raise ValueError(
            f"tail_ma {tail_ma} at nx {nx} puts {per_emitter:.2f} mA worst case through each emitter, "
            f"over the {ICMAX_PER_EMITTER_MA} mA limit")
    if not SWING_MIN_MV <= swing_mv <= SWING_MAX_MV:
        raise ValueError(f"swing_mv {swing_mv} is outside {SWING_MIN_MV} to {SWING_MAX_MV} mV")
    vb = primitives.vbe(REFERENCE_TAIL_MA) + TAIL_HEADROOM_V
    re_ohm = (vb - primitives.vbe(tail_ma / nx)) / (tail_ma * 1e-3)
    if not re_ohm > 0:
        raise ValueError(f"tail_ma {tail_ma} at nx {nx} leaves no drop for RE")
    return {"rl_ohm": swing_mv / tail_ma, "re_ohm": re_ohm}


def connect_rail(component: gf.Component, sites: int, x1: float, x2: float, needed_ma: float) -> None:
    """Via1 from Metal2 over x1..x2 into the VEE rail, clear of the frame's stitches."""
    half = template.VIA_SIZE / 2
    y = template.VEE_Y + template.STITCH_VIA1_Y - half
    keep_out = [(x - half - VIA_SPACE, x + half + VIA_SPACE) for x in template.stitch_x(sites)]
    count = 0
    start = x1 + primitives.VIA_ENCLOSURE_UM
    while start + primitives.VIA_SIZE_UM <= x2 - primitives.VIA_ENCLOSURE_UM + 1e-9:
        blocked = [high for low, high in keep_out if start < high - 1e-9 and start + primitives.VIA_SIZE_UM > low + 1e-9]
        if blocked:
            start = math.ceil(max(blocked) / tech.GRID_UM - 1e-6) * tech.GRID_UM
            continue
        rect(component, tech.VIA1, Box(start, y, start + primitives.VIA_SIZE_UM, y + primitives.VIA_SIZE_UM))
        count += 1
        start = tech.snap(start + primitives.VIA_PITCH_UM)
    stitches = sum(1 for low, high in keep_out if low >= x1 - VIA_SPACE and high <= x2 + VIA_SPACE)
    if (count + 2 * stitches) * tech.EM_VIA_MA < needed_ma:
        raise ValueError(f"VEE connection over {x1}..{x2} carries under {needed_ma:.2f} mA")


@gf.cell
def cml_buf(nx: int = 1, tail_ma: float = 2.0, swing_mv: float = 300.0) -> gf.Component:
    """CML buffer with Nx emitters per HBT, a tail of tail_ma and a swing of swing_mv."""
    return draw_buffer(gf.Component(), nx, tail_ma, swing_mv)


def draw_buffer(component: gf.Component, nx: int, tail_ma: float, swing_mv: float) -> gf.Component:
    values = buffer_values(nx, tail_ma, swing_mv)
    worst = primitives.tail_worst_ma(nx, tail_ma)
    load = primitives.size_strips(values["rl_ohm"], tail_ma, "rppd", LOAD_STRIPS, worst_ma=worst)
    degeneration = primitives.size_strips(values["re_ohm"], tail_ma, "rppd", worst_ma=worst)

    column = primitives.hbt_width(nx)
    sites = 2 * math.ceil(column / template.SITE_WIDTH)
    width = tech.snap(sites * template.SITE_WIDTH)
    margin = tech.snap((width - 2 * column) / 2)
    left_x = tech.snap(margin - primitives.DEVICE_LEFT_UM)
    right_x = tech.snap(width / 2 - primitives.DEVICE_LEFT_UM)
    lower_y = tech.snap(LOWER_TIER_BOTTOM - primitives.DEVICE_BOTTOM_UM)
    upper_y = tech.snap(lower_y + DEVICE_HEIGHT)
    centre = width / 2

    # the pins of each pair two free tracks apart, about the centre line
    inner_track = sites // 2 - 2

    def mirror(x: float) -> float:
        return tech.snap(width - x)

    # devices
    q4 = primitives.add_hbt(component, left_x, lower_y, nx)
    q3 = primitives.add_hbt(component, right_x, lower_y, nx)
    q1 = primitives.add_hbt(component, left_x, upper_y, nx)
    q2 = primitives.add_hbt(component, right_x, upper_y, nx)

    # RE under the tail, its lower end on the VEE rail
    re_span = (degeneration.strips - 1) * degeneration.pitch_um + degeneration.width_um
    re_x = tech.snap(q4.emitter.center[0] - re_span / 2)
    re_ends = primitives.add_strips(component, re_x, RE_BODY_Y, degeneration)
    if re_ends.outline.y2 > LOWER_TIER_BOTTOM - primitives.PSD_SPACE_UM + 1e-9:
        raise ValueError(f"RE of {values['re_ohm']:.1f} ohm does not fit under the tail")

    # loads from VCC
    load_span = (load.strips - 1) * load.pitch_um + load.width_um
    load_y = tech.snap(LOAD_BODY_TOP - load.length_um)
    load_left_x = tech.snap(q1.emitter.center[0] - load_span / 2)
    load_right_x = tech.snap(mirror(load_left_x + load_span))
    left_load = primitives.add_strips(component, load_left_x, load_y, load)
    right_load = primitives.add_strips(component, load_right_x, load_y, load)
    if left_load.outline.y1 < q1.outline.y2 + primitives.PSD_SPACE_UM:
        raise ValueError(f"loads of {values['rl_ohm']:.1f} ohm do not fit above the pair")
    if left_load.bottom.x2 > centre - template.TRACK_PITCH:
        raise ValueError(f"loads of {values['rl_ohm']:.1f} ohm are wider than a column")

    # implant up to the cell edges, so that neighbouring cells merge theirs
    tiers = Box(0.0, q4.outline.y1, width, q1.outline.y2)
    rect(component, tech.PSD, Box(tiers.x1, tiers.y1, q4.outline.x1, tiers.y2))
    rect(component, tech.PSD, Box(q3.outline.x2, tiers.y1, tiers.x2, tiers.y2))

    # substrate ties joined across both tiers and columns
    for lower, upper in ((q4, q1), (q3, q2)):
        for side in ("tie_left", "tie_right"):
            bar_low, bar_high = getattr(lower, side), getattr(upper, side)
            rect(component, tech.METAL1, Box(bar_low.x1, bar_low.y2, bar_low.x2, bar_high.y1))
    rect(component, tech.METAL1, Box(q4.tie_right.x2, q4.tie_right.y1, q3.tie_left.x1, q2.tie_left.y2))

    # ties down to the VEE rail at both edges
    for tie in (q4.tie_left, q3.tie_right):
        corner = Box(tie.x1, tie.y1, tie.x2, tie.y1 + 0.5)
        primitives.via1_array(component, corner)
        rect(component, tech.METAL2, Box(tie.x1, template.VEE_Y + template.RAIL_EDGE_CLEARANCE, tie.x2, corner.y2))
    edge_tie = q3.tie_right
    connect_rail(component, sites, edge_tie.x1, edge_tie.x2, 0.0)
    for tie in (q4.tie_left, q3.tie_right):
        template.record_join(component, "VEE", (tie.x1, tie.x2), 0.0, 0.0)

    # RE into the VEE rail's Metal3
    rect(component, tech.METAL2, Box(re_ends.bottom.x1, template.VEE_Y + template.RAIL_EDGE_CLEARANCE, re_ends.bottom.x2, re_ends.bottom.y2))
    template.upper_join(component, "VEE", (re_ends.bottom.x1, re_ends.bottom.x2), worst, tail_ma)

    # tail emitter to RE
    rect(component, tech.METAL2, Box(q4.emitter.x1, re_ends.top.y1, q4.emitter.x2, q4.emitter.y1))

    # tail base to VB through a Metal2 leg right of RE
    leg_x = tech.snap(re_ends.top.x2 + WIRE_SPACE)
    via_x = tech.snap(leg_x - 1.0)
    if via_x < q4.emitter.x2 + WIRE_SPACE:
        raise ValueError("no room for the tail's base leg")
    base = q4.base
    rect(component, tech.METAL1, Box(base.x2 - 0.1, base.y1, via_x + 0.3, base.y2))
    primitives.via1_array(component, Box(via_x, base.y1, via_x + 0.3, base.y2), side_enclosure_um=NARROW_ENCLOSURE)
    rect(component, tech.METAL2, Box(via_x, base.y1, leg_x + 0.3, base.y2))
    vb_low, vb_high = template.VB_TRACK
    rect(component, tech.METAL2, Box(leg_x, vb_low, leg_x + 0.3, base.y2))
    primitives.via1_array(component, Box(leg_x, vb_low, leg_x + 0.3, vb_high))

    # level shift, its emitter to the tail's collector on Metal3
    primitives.via_array(component, q4.collector, tech.VIA2, worst)
    primitives.via_array(component, q3.emitter, tech.VIA2, worst)
    rect(component, tech.METAL3, Box(q4.collector.x1, q4.collector.y1, q3.emitter.x2, q4.collector.y2))
    rect(component, tech.METAL3, Box(q3.emitter.x1, q3.emitter.y1, q3.emitter.x2, q4.collector.y2))

    # level shift as a diode
    tie_x = tech.snap(q3.base.x2 + WIRE_SPACE)
    rect(component, tech.METAL1, Box(q3.base.x2 - 0.1, q3.base.y1, tie_x + 0.3, q3.base.y2))
    rect(component, tech.METAL1, Box(q3.collector.x2 - 0.1, q3.collector.y1, tie_x + 0.3, q3.collector.y1 + 0.3))
    rect(component, tech.METAL1, Box(tie_x, q3.base.y1, tie_x + 0.3, q3.collector.y1 + 0.3))

    # common emitter of the pair, fed from the level shift
    rect(component, tech.METAL2, Box(q3.collector.x1, q3.collector.y2, q3.collector.x2, q2.emitter.y1))
    primitives.via_array(component, q1.emitter, tech.VIA2, worst)
    primitives.via_array(component, q2.emitter, tech.VIA2, worst)
    rect(component, tech.METAL3, Box(q1.emitter.x1, q1.emitter.y1, q2.emitter.x2, q1.emitter.y2))

    # collectors to the loads
    rect(component, tech.METAL2, Box(q1.collector.x1, q1.collector.y2, q1.collector.x2, left_load.bottom.y1))
    rect(component, tech.METAL2, Box(q2.collector.x1, q2.collector.y2, q2.collector.x2, right_load.bottom.y1))

    # loads into the VCC rail's Metal3, the left one carrying the tail while A is high
    for ends, state in ((left_load, "A"), (right_load, "A_N")):
        top = ends.top
        rect(component, tech.METAL2, Box(top.x1, top.y1, top.x2, template.VCC_Y - template.RAIL_EDGE_CLEARANCE))
        template.upper_join(component, "VCC", (top.x1, top.x2), worst, {state: tail_ma})

    # frame
    template.frame(component, sites)

    # outputs
    pin_low = tech.snap(q1.outline.y2)
    left_pin = template.track_x(inner_track)
    right_pin = template.track_x(inner_track + 3)
    half = template.METAL2_MIN_WIDTH / 2
    rect(component, tech.METAL2, Box(left_load.bottom.x2, left_load.bottom.y1, left_pin + half, left_load.bottom.y2))
    rect(component, tech.METAL2, Box(right_pin - half, right_load.bottom.y1, right_load.bottom.x1, right_load.bottom.y2))
    template.signal_pin(component, "Y_N", inner_track, (pin_low, tech.snap(left_load.bottom.y2)))
    template.signal_pin(component, "Y", inner_track + 3, (pin_low, tech.snap(right_load.bottom.y2)))

    # inputs, mirrored about the cell's centre
    stub = tech.snap(q1.tie_right.x1 - WIRE_SPACE)
    for device, name, track, x_pin in ((q1, "A", inner_track, left_pin), (q2, "A_N", inner_track + 3, right_pin)):
        base = device.base
        if device is q1:
            reach = Box(base.x2 - 0.1, base.y1, stub, base.y2)
            landing = Box(stub - 0.3, base.y1, stub, base.y2)
            wire = Box(stub - 0.3, base.y1, x_pin + half, base.y2)
        else:
            reach = Box(mirror(stub), base.y1, base.x1 + 0.1, base.y2)
            landing = Box(mirror(stub), base.y1, mirror(stub) + 0.3, base.y2)
            wire = Box(x_pin - half, base.y1, mirror(stub) + 0.3, base.y2)
        rect(component, tech.METAL1, reach)
        primitives.via1_array(component, landing, side_enclosure_um=NARROW_ENCLOSURE)
        rect(component, tech.METAL2, wire)
        template.signal_pin(component, name, track, (tech.snap(q4.outline.y2 + 0.5), tech.snap(base.y2)))

    extent = component.dbbox()
    if extent.left < -1e-9 or extent.right > width + 1e-9:
        raise ValueError(f"nx {nx} and tail_ma {tail_ma} draw outside the cell's {width} um")

    component.info["re_ohm"] = round(degeneration.r_ohm, 3)
    component.info["rl_ohm"] = round(load.r_ohm, 3)
    component.info["swing_mv"] = round(load.r_ohm * tail_ma, 1)
    if load.r_ohm * tail_ma > SWING_MAX_MV + 1e-9:
        raise ValueError(f"drawn loads of {load.r_ohm:.1f} ohm give {load.r_ohm * tail_ma:.1f} mV, over {SWING_MAX_MV} mV")
    return component


@gf.cell
def cml_buf_1() -> gf.Component:
    """The library's buffer: Nx = 1, 2 mA and 300 mV."""
    return draw_buffer(gf.Component(), nx=1, tail_ma=2.0, swing_mv=300.0)
