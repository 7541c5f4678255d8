"""Row bias endcap: a VBE/R reference with a delta-VBE/R part, whose emitter follower drives the VB rail."""

import math
import re

import gdsfactory as gf

from glowswing import primitives, tech, template
from glowswing.primitives import Box, rect

# schematic, one row per instance line of the cell's CDL, sizes in um
SCHEMATIC = (
    ("XQ1", "npn13G2", ("VCC", "VCC", "REFC", "VEE"), {"Nx": 1}),
    ("XQ2", "npn13G2", ("REFC", "REF", "REFE", "VEE"), {"Nx": 1}),
    ("XRE1", "rppd", ("REFE", "SENSE", "VEE"), {"w": 0.6, "l": 0.665, "m": 1, "b": 0}),
    ("XRE2", "rppd", ("REFE", "SENSE", "VEE"), {"w": 0.6, "l": 0.665, "m": 1, "b": 0}),
    ("XRE3", "rppd", ("REFE", "SENSE", "VEE"), {"w": 0.6, "l": 0.665, "m": 1, "b": 0}),
    ("XRE4", "rppd", ("REFE", "SENSE", "VEE"), {"w": 0.6, "l": 0.665, "m": 1, "b": 0}),
    ("XRS1", "rppd", ("SENSE", "VEE", "VEE"), {"w": 0.6, "l": 3.47, "m": 1, "b": 0}),
    ("XRS2", "rppd", ("SENSE", "VEE", "VEE"), {"w": 0.6, "l": 3.47, "m": 1, "b": 0}),
    ("XRS3", "rppd", ("SENSE", "VEE", "VEE"), {"w": 0.6, "l": 3.47, "m": 1, "b": 0}),
    ("XQ3", "npn13G2", ("SENSEC", "SENSE", "VEE", "VEE"), {"Nx": 1}),
    ("XRD", "rppd", ("REF", "SENSEC", "VEE"), {"w": 0.5, "l": 4.9, "m": 1, "b": 0}),
    ("XRP", "rppd", ("VCC", "REF", "VEE"), {"w": 0.5, "l": 6.68, "m": 1, "b": 0}),
    ("XQ5", "npn13G2", ("SENSE", "SENSE", "WE", "VEE"), {"Nx": 8}),
    ("XRW1", "rppd", ("WE", "VEE", "VEE"), {"w": 0.6, "l": 0.615, "m": 1, "b": 0}),
    ("XRW2", "rppd", ("WE", "VEE", "VEE"), {"w": 0.6, "l": 0.615, "m": 1, "b": 0}),
    ("XRW3", "rppd", ("WE", "VEE", "VEE"), {"w": 0.6, "l": 0.615, "m": 1, "b": 0}),
    ("XRW4", "rppd", ("WE", "VEE", "VEE"), {"w": 0.6, "l": 0.615, "m": 1, "b": 0}),
    ("XRW5", "rppd", ("WE", "VEE", "VEE"), {"w": 0.6, "l": 0.615, "m": 1, "b": 0}),
    ("XQ4", "npn13G2", ("FC", "REF", "VB", "VEE"), {"Nx": 1}),
    ("XRC", "rppd", ("VCC", "FC", "VEE"), {"w": 0.5, "l": 5.63, "m": 1, "b": 0}),
    ("XRB", "rppd", ("VB", "VEE", "VEE"), {"w": 0.5, "l": 7.15, "m": 1, "b": 0}),
)

# Nominal current of each branch in mA at 3.0 V and 25 C. Q4 carries the bleed and
# the base currents of a row's tails on top of it.
BRANCH_MA = {
    "XQ1": 2.1, "XQ2": 2.1, "XRE": 2.1, "XRS": 1.56,
    "XQ3": 0.3, "XRD": 0.3, "XRP": 0.35,
    "XQ4": 0.4, "XRC": 0.4, "XRB": 0.3,
    "XQ5": 0.56, "XRW": 0.56,
}

# Q5's share rises when hot, to 0.83 mA at 3.15 V, 125 C and bcs resistors, which is
# more than 1.2 times its nominal current, so its branch is sized for that figure.
HOT_WORST_MA = {"XQ5": 0.83, "XRW": 0.83}

SITES = 79

# horizontal plan, in um from the cell's left edge
COLUMN_MARGIN = 0.02
STRIP_COLUMN_PITCH = 1.32
RS_TRACK = 16

# rppd strips as the kit draws them: implants reach 0.61 um past the body's ends and
# 0.2 um past its sides, and a barred end's Metal1 reaches 0.73 um past the body
STRIP_IMPLANT_END = 0.61
STRIP_IMPLANT_SIDE = 0.2
STRIP_BAR_METAL1 = 0.73

# vertical plan, in um from the cell's bottom edge
STRIP_BODY_BOTTOM = round(template.CORE_Y[0] + STRIP_BAR_METAL1, 6)
HUNG_BODY_TOP = 20.83
DEVICE_HEIGHT = primitives.DEVICE_TOP_UM - primitives.DEVICE_BOTTOM_UM

# Q5 stands this far above the lower tier, so that the Metal3 run from the sense
# column to its collector passes over the VB landing.
SINK_RAISE = 1.0

WIRE = 0.3
WIRE_SPACE = 0.3
NARROW_ENCLOSURE = 0.01
BASE_LANDING = (1.35, 2.05)
VB_LANDING = 0.7

# Collector wires leave their landing this far above its lower edge. Flush with it,
# they lengthen the landing's edge along the emitter, and the wide Metal2 spacing
# then applies across the kit's 0.23 um gap.
COLLECTOR_WIRE_OFFSET = 0.25

# Via2 from the run to Q5's collector over this length of its landing
SINK_VIA_LENGTH = 1.0

METAL2_SPACE = 0.21
METAL3_WIDE_SPACE = 0.24
VIA_SPACE = 0.22

# Metal4 straps that the block's grid lands on the cell, centres in um from its left edge
STRAP_PITCH = 13.44
STRAP_WIDTH = 2.0
VCC_STRAP_X = 3.36
VEE_STRAP_X = 10.08
VB_STRAP_X = 13.44
VB_STRAP_WIDTH = 1.0
VB_STRAP_SPACE = 0.5

# Joints from the rail drops up to the straps, and the VB landing
STRAP_PAD_HEIGHT = 1.4
VB_PAD_HEIGHT = 2.0

# The grid drops its own Via3 array wherever a strap crosses a Metal3 rail, so we
# keep every Via3 of the cell this far from the rails to stay clear of that array.
VIA3_RAIL_SPACE = 0.4


# schematic table

def instances(pattern: str) -> list[tuple]:
    rows = [row for row in SCHEMATIC if re.fullmatch(rf"{pattern}\d*", row[0])]
    if not rows:
        raise ValueError(f"the schematic has no instance {pattern}")
    return rows


def worst_ma(branch: str) -> float:
    return max(BRANCH_MA[branch] * tech.WORST_CURRENT_FACTOR, HOT_WORST_MA.get(branch, 0.0))


def check_hbt(name: str, largest_nx: int = 1) -> int:
    """Emitter count of one HBT of the table, which must be an npn13G2 of 1 to largest_nx emitters."""
    ((_, model, _, parameters),) = instances(name)
    nx = parameters.get("Nx")
    if model != "npn13G2" or not (isinstance(nx, int) and 1 <= nx <= largest_nx):
        allowed = "Nx=1" if largest_nx == 1 else f"Nx from 1 to {largest_nx}"
        raise ValueError(f"{name} must be an npn13G2 with {allowed}, the table gives {model} {parameters}")
    return nx


def strips_of(group: str) -> primitives.StripSet:
    """Parallel rppd strips of one resistor of the table, checked at the branch's worst current."""
    rows = instances(group)
    sizes = {(row[1], row[2], row[3]["w"], row[3]["l"], row[3]["m"], row[3]["b"]) for row in rows}
    if len(sizes) != 1:
        raise ValueError(f"the strips of {group} differ in model, nets or size")
    ((model, _, width, length, multiplier, bends),) = sizes
    if model != "rppd" or multiplier != 1 or bends != 0:
        raise ValueError(f"{group} must be rppd strips with m=1 and b=0")
    width, length = tech.snap(width), tech.snap(length)
    share = worst_ma(group) / len(rows)
    limit = primitives.strip_current_limit(width)
    if share > limit + primitives.TOLERANCE:
        raise ValueError(f"{group} strips of {width} um carry {share:.3f} mA, over their {limit:.3f} mA")
    if width < tech.RPPD_MIN_WIDTH_UM or length < width + tech.RPPD_WIDTH_BIAS_UM - primitives.TOLERANCE:
        raise ValueError(f"{group} strips of {width} x {length} um are under one square or too narrow")
    return primitives.StripSet("rppd", len(rows), width, length, share)


# wires

def wire(component: gf.Component, layer: tuple[int, int], box: Box, current_ma: float) -> Box:
    """A rectangle of metal whose narrow side carries current_ma."""
    density = tech.EM_METAL1_MA_PER_UM if layer == tech.METAL1 else tech.EM_METAL_MA_PER_UM
    narrow = min(abs(box.width), abs(box.height))
    if narrow * density < current_ma - primitives.TOLERANCE:
        raise ValueError(f"wire {box} on {layer} is {narrow:.3f} um, too narrow for {current_ma:.2f} mA")
    return rect(component, layer, box)


def rail_drop(component: gf.Component, sites: int, x1: float, x2: float, start: float, rail_y: float,
              needed_ma: float, nominal_ma: float) -> Box:
    """Metal2 from y = start onto a supply rail. A drop that carries current joins the rail's Metal3
    through Via2 rows above the stitches, and the frame leaves out any stitch that it would meet. A
    substrate tie's drop joins Metal1 through Via1 and Metal3 through Via2, and takes in any stitch
    that it comes near.
    """
    inward = 1 if rail_y < template.ROW_HEIGHT / 2 else -1
    net = "VEE" if inward > 0 else "VCC"
    carrying = nominal_ma > 0
    rows = template.JOIN_VIA2_Y if carrying else (template.STITCH_VIA1_Y, template.STITCH_VIA1_Y + primitives.VIA_PITCH_UM)
    edge = rail_y + inward * template.RAIL_EDGE_CLEARANCE
    reach = rail_y + inward * (rows[-1] + template.VIA_SIZE / 2 + primitives.VIA_ENCLOSURE_UM)
    if (start - reach) * inward < -1e-9:
        raise ValueError(f"a rail drop from y = {start} does not reach past its vias at {reach:.3f}")
    if carrying:
        drop = rect(component, tech.METAL2, Box(x1, min(start, edge), x2, max(start, edge)))
        template.upper_join(component, net, (x1, x2), needed_ma, nominal_ma)
        return drop

    # stitches nearer than the Metal2 spacing are taken in
    half_stitch = template.STITCH_METAL2_WIDTH / 2
    left, right = x1, x2
    for x in template.stitch_x(sites):
        if left - METAL2_SPACE < x + half_stitch and x - half_stitch < right + METAL2_SPACE:
            left, right = min(left, x - half_stitch), max(right, x + half_stitch)
    taken = [x for x in template.stitch_x(sites) if left <= x - half_stitch and x + half_stitch <= right]
    drop = rect(component, tech.METAL2, Box(left, min(start, edge), right, max(start, edge)))

    # cuts clear of the stitches' own, counted in nm so that every step moves on
    nm = lambda value: round(value * 1000)  # noqa: E731
    size, pitch = nm(template.VIA_SIZE), nm(primitives.VIA_PITCH_UM)
    keep_out = [(nm(x) - size // 2 - nm(VIA_SPACE), nm(x) + size - size // 2 + nm(VIA_SPACE)) for x in taken]
    columns = []
    position, stop = nm(left + primitives.VIA_ENCLOSURE_UM), nm(right - primitives.VIA_ENCLOSURE_UM)
    while position + size <= stop:
        blocked = [high for low, high in keep_out if position < high and position + size > low]
        if blocked:
            position = max(blocked)
            continue
        columns.append(position / 1000)
        position += pitch
    half = template.VIA_SIZE / 2
    for x in columns:
        for index, offset in enumerate(rows):
            y = rail_y + inward * offset
            cut = Box(x, y - half, x + template.VIA_SIZE, y + half)
            rect(component, tech.VIA2, cut)
            if index == 0:
                rect(component, tech.VIA1, cut)
    count = len(columns) * len(rows) + len(taken) * len(template.STITCH_VIA2_Y)
    if count * tech.EM_VIA_MA < needed_ma - primitives.TOLERANCE:
        raise ValueError(f"{count} Via2 over x = {left}..{right} carry under {needed_ma:.2f} mA into the rail")
    template.record_join(component, net, (drop.x1, drop.x2), nominal_ma, needed_ma)
    return drop


def via3_array(component: gf.Component, box: Box, needed_ma: float) -> int:
    """Via3 cuts over box, which the caller covers in Metal3 and Metal4."""
    enclosure, size = primitives.VIA_ENCLOSURE_UM, primitives.VIA_SIZE_UM
    xs = primitives.grid_positions(box.x1 + enclosure, box.x2 - enclosure, size, primitives.VIA_PITCH_UM)
    ys = primitives.grid_positions(box.y1 + enclosure, box.y2 - enclosure, size, primitives.VIA_PITCH_UM)
    if len(xs) > 3 and len(ys) > 3:
        ys = primitives.grid_positions(box.y1 + enclosure, box.y2 - enclosure, size, primitives.VIA_ARRAY_PITCH_UM)
    if not xs or not ys:
        raise ValueError(f"no Via3 fits in {box}")

    # clear of the grid's own Via3 on the rails
    low = template.VEE_Y + template.RAIL_METAL3_WIDTH / 2 + VIA3_RAIL_SPACE
    high = template.VCC_Y - template.RAIL_METAL3_WIDTH / 2 - VIA3_RAIL_SPACE
    if ys[0] < low - 1e-9 or ys[-1] + size > high + 1e-9:
        raise ValueError(f"Via3 in {box} come within {VIA3_RAIL_SPACE} um of a Metal3 rail")

    for x in xs:
        for y in ys:
            rect(component, tech.VIA3, Box(x, y, x + size, y + size))
    count = len(xs) * len(ys)
    if count * tech.EM_VIA_MA < needed_ma - primitives.TOLERANCE:
        raise ValueError(f"{count} Via3 in {box} carry under {needed_ma:.2f} mA")
    return count


def metal4_pin(component: gf.Component, name: str, box: Box) -> Box:
    rect(component, tech.METAL4_PIN, box)
    component.add_label(name, position=box.center, layer=tech.METAL4_TEXT)
    return rect(component, tech.METAL4, box)


def vb_strap_gap(x: float) -> float:
    """Least gap from a VB strap centred at x to the supply straps of the block's pattern."""
    gaps = []
    for centre in (VCC_STRAP_X, VEE_STRAP_X):
        offset = (x - centre) % STRAP_PITCH
        gaps.append(min(offset, STRAP_PITCH - offset) - (STRAP_WIDTH + VB_STRAP_WIDTH) / 2)
    return min(gaps)


def check_vb_strap(x: float) -> None:
    if not vb_strap_gap(x) >= VB_STRAP_SPACE - 1e-9:
        raise ValueError(f"a VB strap at x = {x} comes within {VB_STRAP_SPACE} um of a VCC or VEE strap")


def strap_joint(component: gf.Component, name: str, centre_x: float, drop: Box, rail_y: float,
                needed_ma: float) -> Box:
    """A Metal4 pin bar over the core, joined to a rail drop through Via2, a Metal3 pad and Via3."""
    bar = Box(tech.snap(centre_x - STRAP_WIDTH / 2), template.CORE_Y[0],
              tech.snap(centre_x + STRAP_WIDTH / 2), template.CORE_Y[1])
    inward = 1 if rail_y < template.ROW_HEIGHT / 2 else -1
    near = rail_y + inward * (template.RAIL_METAL3_WIDTH / 2 + VIA3_RAIL_SPACE)
    pad_y = sorted((tech.snap(near), tech.snap(near + inward * STRAP_PAD_HEIGHT)))
    column = (max(bar.x1, drop.x1), min(bar.x2, drop.x2))
    if column[1] - column[0] < template.METAL2_MIN_WIDTH:
        raise ValueError(f"the {name} strap at x = {centre_x} misses its rail drop {drop}")

    # Metal2 of the drop on up under the pad, clear of the rail's Metal3, then Via2, pad and Via3
    rect(component, tech.METAL2, Box(column[0], min(drop.y1, pad_y[0]), column[1], max(drop.y2, pad_y[1])))
    primitives.via_array(component, Box(column[0], pad_y[0], column[1], pad_y[1]), tech.VIA2, needed_ma)
    pad = wire(component, tech.METAL3, Box(bar.x1, pad_y[0], bar.x2, pad_y[1]), needed_ma)
    via3_array(component, pad, needed_ma)

    # bar
    return metal4_pin(component, name, bar)


def base_landing(component: gf.Component, device: primitives.HbtTerminals, side: int,
                 centre: float) -> Box:
    """Via1 onto a base strip drawn out to one side inside the device's ring."""
    base = device.base
    near, far = BASE_LANDING
    x1, x2 = sorted((tech.snap(centre + side * near), tech.snap(centre + side * far)))
    if side > 0:
        rect(component, tech.METAL1, Box(base.x2 - 0.1, base.y1, x2, base.y2))
    else:
        rect(component, tech.METAL1, Box(x1, base.y1, base.x1 + 0.1, base.y2))
    landing = Box(x1, base.y1, x2, base.y2)
    primitives.via1_array(component, landing, side_enclosure_um=NARROW_ENCLOSURE)
    return landing


def diode_loop(component: gf.Component, device: primitives.HbtTerminals) -> None:
    """Metal1 from the base strip round the right of the emitters onto the collector strip."""
    loop_x = tech.snap(device.base.x2 + WIRE_SPACE)
    rect(component, tech.METAL1, Box(device.base.x2 - 0.1, device.base.y1, loop_x + WIRE, device.base.y2))
    rect(component, tech.METAL1, Box(device.collector.x2 - 0.1, device.collector.y1, loop_x + WIRE,
                                     device.collector.y1 + WIRE))
    rect(component, tech.METAL1, Box(loop_x, device.base.y1, loop_x + WIRE, device.collector.y1 + WIRE))


def tie_corner(component: gf.Component, tie: Box) -> Box:
    corner = Box(tie.x1, tie.y1, tie.x2, tie.y1 + 0.5)
    primitives.via1_array(component, corner)
    return corner


# the cell

@gf.cell
def cml_bias_1() -> gf.Component:
    """The library's bias endcap, drawn from the schematic table."""
    return draw_bias(gf.Component())


def draw_bias(component: gf.Component) -> gf.Component:
    """Draw the cell from the table.

    The left column holds the lift diode Q1 over the reference Q2, with RE under Q2.
    The right column holds the sense device Q3 over the follower Q4, with RS under Q4.
    The single strips stand in three columns beyond them, RP and RC hung from VCC,
    and the last column holds the delta-VBE device Q5 over RW.
    """
    for name in ("XQ1", "XQ2", "XQ3", "XQ4"):
        check_hbt(name)
    sink_nx = check_hbt("XQ5", primitives.NX_MAX)
    re_strips, rs_strips, rw_strips = strips_of("XRE"), strips_of("XRS"), strips_of("XRW")
    rd, rp, rc, rb = (strips_of(name) for name in ("XRD", "XRP", "XRC", "XRB"))
    reference, sink = worst_ma("XQ2"), worst_ma("XQ5")

    width = tech.snap(SITES * template.SITE_WIDTH)
    column = primitives.hbt_width(1)
    left_x = tech.snap(COLUMN_MARGIN - primitives.DEVICE_LEFT_UM)
    right_x = tech.snap(left_x + column)
    strip_x = [tech.snap(COLUMN_MARGIN + 2 * column + primitives.PSD_SPACE_UM + STRIP_IMPLANT_SIDE
                         + primitives.HEAD_WIDENING_UM + index * STRIP_COLUMN_PITCH) for index in range(3)]
    widest = max(sizing.width_um for sizing in (rd, rp, rc, rb))
    sink_left = tech.snap(strip_x[-1] + widest + STRIP_IMPLANT_SIDE + primitives.PSD_SPACE_UM
                          + primitives.HEAD_WIDENING_UM)
    sink_x = tech.snap(sink_left - primitives.DEVICE_LEFT_UM)
    if sink_left + primitives.hbt_width(sink_nx) + primitives.PSD_SPACE_UM > width + 1e-9:
        raise ValueError(f"Q5 with Nx={sink_nx} does not fit in {SITES} sites")

    # RS stands on the lowest Metal1 that clears the VB track, and the tiers on RS
    rs_ends = primitives.add_strips(component, template.track_x(RS_TRACK), STRIP_BODY_BOTTOM, rs_strips)
    tier_bottom = tech.snap(rs_ends.outline.y2 + primitives.PSD_SPACE_UM)
    if tier_bottom + 2 * DEVICE_HEIGHT > template.CORE_Y[1] + 1e-9:
        raise ValueError(f"RS of {rs_strips.length_um} um leaves no room for two tiers")
    lower_y = tech.snap(tier_bottom - primitives.DEVICE_BOTTOM_UM)
    upper_y = tech.snap(lower_y + DEVICE_HEIGHT)

    # devices
    q2 = primitives.add_hbt(component, left_x, lower_y)
    q1 = primitives.add_hbt(component, left_x, upper_y)
    q4 = primitives.add_hbt(component, right_x, lower_y)
    q3 = primitives.add_hbt(component, right_x, upper_y)
    q5 = primitives.add_hbt(component, sink_x, tech.snap(lower_y + SINK_RAISE), sink_nx)

    # RE under the reference
    re_span = (re_strips.strips - 1) * re_strips.pitch_um + re_strips.width_um
    re_body = tech.snap(tier_bottom - primitives.PSD_SPACE_UM - re_strips.length_um - STRIP_IMPLANT_END)
    if re_body - STRIP_BAR_METAL1 < template.CORE_Y[0] - 1e-9:
        raise ValueError(f"RE of {re_strips.length_um} um does not fit under the reference")
    re_ends = primitives.add_strips(component, tech.snap(left_x - re_span / 2), re_body, re_strips)

    # RB low in the first strip column, RC and RP hung from VCC, RD level with Q3's collector
    rb_ends = primitives.add_strips(component, strip_x[0], STRIP_BODY_BOTTOM, rb)
    rc_ends = primitives.add_strips(component, strip_x[0], tech.snap(HUNG_BODY_TOP - rc.length_um), rc)
    rp_ends = primitives.add_strips(component, strip_x[1], tech.snap(HUNG_BODY_TOP - rp.length_um), rp)
    rd_top_bar = tech.snap(q3.collector.y1 + COLLECTOR_WIRE_OFFSET)
    rd_body = tech.snap(rd_top_bar - primitives.HEAD_LENGTH_UM - rd.length_um)
    rd_ends = primitives.add_strips(component, strip_x[2], rd_body, rd)
    if rb_ends.outline.y2 + primitives.PSD_SPACE_UM > rc_ends.outline.y1:
        raise ValueError("RB and RC overlap in the first strip column")
    if rb_ends.top.y2 + WIRE_SPACE > q4.collector.y1:
        raise ValueError(f"RB of {rb.length_um} um reaches the follower's collector wire")

    # RW under Q5's emitters, standing on the same Metal1 as RS
    rw_span = (rw_strips.strips - 1) * rw_strips.pitch_um + rw_strips.width_um
    rw_ends = primitives.add_strips(component, tech.snap(q5.emitter.center[0] - rw_span / 2), STRIP_BODY_BOTTOM,
                                    rw_strips)
    if rw_ends.outline.y2 + primitives.PSD_SPACE_UM > q5.outline.y1:
        raise ValueError(f"RW of {rw_strips.length_um} um reaches Q5")

    # implant up to the left edge, so that a neighbour's merges with it
    rect(component, tech.PSD, Box(0.0, q2.outline.y1, q2.outline.x1, q1.outline.y2))

    # substrate ties joined across both tiers and columns
    for lower, upper in ((q2, q1), (q4, q3)):
        for side in ("tie_left", "tie_right"):
            low, high = getattr(lower, side), getattr(upper, side)
            rect(component, tech.METAL1, Box(low.x1, low.y2, low.x2, high.y1))
    rect(component, tech.METAL1, Box(q2.tie_right.x2, q2.tie_right.y1, q4.tie_left.x1, q1.tie_left.y2))

    # Ties down to the VEE rail at both outer edges, and Q5's own. Q3's emitter current reaches
    # the rail through the substrate ring and both outer drops, and is recorded as half on each.
    tie_drops = []
    for tie in (q2.tie_left, q4.tie_right):
        corner = tie_corner(component, tie)
        tie_drops.append(rail_drop(component, SITES, tie.x1, tie.x2, corner.y2, template.VEE_Y, worst_ma("XQ3"),
                                   BRANCH_MA["XQ3"] / 2))
    corner = tie_corner(component, q5.tie_left)
    rail_drop(component, SITES, q5.tie_left.x1, q5.tie_left.x2, corner.y2, template.VEE_Y, 0.0, 0.0)

    # lift diode Q1 from VCC onto the reference's collector
    diode_loop(component, q1)
    lift_drop = rail_drop(component, SITES, q1.collector.x1, q1.collector.x2, q1.collector.y2 - 0.2, template.VCC_Y,
                          reference, BRANCH_MA["XQ1"])
    wire(component, tech.METAL2, Box(q2.collector.x1, q2.collector.y1, q2.collector.x2, q1.emitter.y2), reference)

    # reference emitter through RE
    wire(component, tech.METAL2, Box(q2.emitter.x1, re_ends.top.y1, q2.emitter.x2, q2.emitter.y2), reference)

    # RE into RS, the sense node
    jog_x = tech.snap(re_ends.bottom.x2 + WIRE_SPACE)
    jog_width = max(primitives.metal_width(reference, tech.METAL2), tech.snap(rs_ends.top.x1 + WIRE - jog_x))
    wire(component, tech.METAL2, Box(re_ends.bottom.x1, re_ends.bottom.y1, jog_x + jog_width, re_ends.bottom.y2),
         reference)
    wire(component, tech.METAL2, Box(jog_x, min(re_ends.bottom.y1, rs_ends.top.y1), jog_x + jog_width,
                                     max(re_ends.bottom.y2, rs_ends.top.y2)), reference)
    if jog_x + jog_width < rs_ends.top.x1:
        raise ValueError("the sense jog misses RS")

    # RS to the VEE rail
    rs_drop = rail_drop(component, SITES, rs_ends.bottom.x1, rs_ends.bottom.x2, rs_ends.bottom.y2, template.VEE_Y,
                        reference, BRANCH_MA["XRS"])

    # sense base up from RS on Metal3, which also carries Q5's current
    sense = base_landing(component, q3, -1, right_x)
    stack = Box(sense.x1, tech.snap(sense.y1 - 0.45), sense.x2, sense.y1 - 0.05)
    rect(component, tech.METAL2, Box(sense.x1, stack.y1, sense.x2, sense.y2))
    primitives.via_array(component, stack, tech.VIA2)
    foot = Box(sense.x1, tech.snap(rs_ends.top.y2 - 0.8), sense.x2, rs_ends.top.y2)
    primitives.via_array(component, foot, tech.VIA2, sink)
    sense_column = wire(component, tech.METAL3, Box(sense.x1, foot.y1, sense.x2, stack.y2), sink)

    # Q5's collector and base from the sense column
    sink_run = Box(sense.x1, q5.collector.y1, tech.snap(q5.collector.x1 + SINK_VIA_LENGTH), q5.collector.y2)
    if not (sense_column.y1 <= sink_run.y1 and sink_run.y2 <= sense_column.y2):
        raise ValueError("the run to Q5's collector misses the sense column")
    wire(component, tech.METAL3, sink_run, sink)
    primitives.via_array(component, Box(q5.collector.x1, sink_run.y1, sink_run.x2, sink_run.y2), tech.VIA2, sink)
    diode_loop(component, q5)

    # Q5's emitter through RW to the VEE rail
    wire(component, tech.METAL2, Box(rw_ends.top.x1, rw_ends.top.y1, rw_ends.top.x2, q5.emitter.y2), sink)
    rail_drop(component, SITES, rw_ends.bottom.x1, rw_ends.bottom.x2, rw_ends.bottom.y2, template.VEE_Y, sink,
              BRANCH_MA["XRW"])

    # sense emitter to its own ring, which carries it to the ties
    if (primitives.RING_OUTER_UM - primitives.RING_INNER_UM) * tech.EM_METAL1_MA_PER_UM < worst_ma("XQ3"):
        raise ValueError("the substrate ring is too narrow for the sense device's emitter current")
    middle = q3.emitter.center[1]
    strap = Box(q3.tie_left.x1, tech.snap(middle - 0.1), q3.emitter.x1, tech.snap(middle + 0.6))
    wire(component, tech.METAL2, strap, worst_ma("XQ3"))
    primitives.via1_array(component, Box(q3.tie_left.x1, strap.y1, q3.tie_left.x2, strap.y2), worst_ma("XQ3"))

    # REF: bases of Q2 and Q4, RP and RD
    reference_base = base_landing(component, q2, 1, left_x)
    follower_base = base_landing(component, q4, -1, right_x)
    outer_base = base_landing(component, q4, 1, right_x)
    rect(component, tech.METAL2, Box(reference_base.x1, reference_base.y1, follower_base.x2, reference_base.y2))
    column_two = Box(rp_ends.bottom.x1, outer_base.y1, rp_ends.bottom.x2, rp_ends.bottom.y2)
    rect(component, tech.METAL2, Box(outer_base.x1, outer_base.y1, column_two.x2, outer_base.y2))
    wire(component, tech.METAL2, column_two, worst_ma("XRD"))
    if not (column_two.y1 <= rd_ends.bottom.y1 and rd_ends.bottom.y2 <= column_two.y2):
        raise ValueError("RD's lower end misses the REF column")
    wire(component, tech.METAL2, Box(column_two.x1, rd_ends.bottom.y1, rd_ends.bottom.x2, rd_ends.bottom.y2),
         worst_ma("XRD"))

    # SENSEC: Q3's collector to RD
    wire(component, tech.METAL2, Box(q3.collector.x2 - 0.1, rd_ends.top.y1, rd_ends.top.x2, rd_ends.top.y2),
         worst_ma("XRD"))

    # FC: Q4's collector to RC
    follower = worst_ma("XQ4")
    fc_y = tech.snap(q4.collector.y1 + COLLECTOR_WIRE_OFFSET)
    collector_wire = wire(component, tech.METAL2, Box(q4.collector.x2 - 0.1, fc_y, rc_ends.bottom.x2, fc_y + WIRE),
                          follower)
    wire(component, tech.METAL2, Box(rc_ends.bottom.x1, collector_wire.y1, rc_ends.bottom.x2, rc_ends.bottom.y2),
         follower)

    # VB: Q4's emitter to RB and down to the VB rail beside RS
    emitter = q4.emitter
    bleed_y = tech.snap(min(max(rb_ends.top.y1, emitter.y1), emitter.y2 - WIRE))
    wire(component, tech.METAL2, Box(emitter.x2 - 0.1, bleed_y, rb_ends.top.x2, bleed_y + WIRE), worst_ma("XRB"))
    wire(component, tech.METAL2, Box(rb_ends.top.x1, min(bleed_y, rb_ends.top.y1), rb_ends.top.x2,
                                     max(bleed_y + WIRE, rb_ends.top.y2)), worst_ma("XRB"))
    centre = Box(right_x - WIRE / 2, tech.snap(q4.base.y1 - 0.8), right_x + WIRE / 2, emitter.y1 + 0.1)
    wire(component, tech.METAL2, centre, follower)
    leg_x = tech.snap(rs_ends.bottom.x2 + WIRE_SPACE)
    wire(component, tech.METAL2, Box(centre.x1, centre.y1, leg_x + WIRE, centre.y1 + WIRE), follower)
    vb_low, vb_high = template.VB_TRACK
    wire(component, tech.METAL2, Box(leg_x, vb_low, leg_x + WIRE, centre.y1 + WIRE), follower)
    primitives.via1_array(component, Box(leg_x, vb_low, leg_x + VB_LANDING, vb_high), follower)
    if leg_x + VB_LANDING + METAL2_SPACE > tie_drops[1].x1:
        raise ValueError("the VB leg crowds the follower's tie drop")

    # RB to the VEE rail
    rail_drop(component, SITES, rb_ends.bottom.x1, rb_ends.bottom.x2, rb_ends.bottom.y2, template.VEE_Y,
              worst_ma("XRB"), BRANCH_MA["XRB"])

    # RP and RC up into the VCC rail's Metal3
    for ends, sizing, branch in ((rc_ends, rc, "XRC"), (rp_ends, rp, "XRP")):
        top = ends.top
        wire(component, tech.METAL2, Box(top.x1, top.y1, top.x2, template.VCC_Y - template.RAIL_EDGE_CLEARANCE),
             sizing.strip_current_ma)
        template.upper_join(component, "VCC", (top.x1, top.x2), sizing.strip_current_ma, BRANCH_MA[branch])

    # VCC and VEE straps over the lift diode and RS
    strap_joint(component, "VCC", VCC_STRAP_X, lift_drop, template.VCC_Y, reference)
    strap_joint(component, "VEE", VEE_STRAP_X, rs_drop, template.VEE_Y, reference)

    # VB landing on the bleed wire, for the strap that joins the rows
    check_vb_strap(VB_STRAP_X)
    landing = Box(tech.snap(VB_STRAP_X - VB_STRAP_WIDTH / 2), tech.snap(bleed_y + WIRE / 2 - VB_PAD_HEIGHT / 2),
                  tech.snap(VB_STRAP_X + VB_STRAP_WIDTH / 2), tech.snap(bleed_y + WIRE / 2 + VB_PAD_HEIGHT / 2))
    if landing.x1 < emitter.x2 or landing.x2 > rb_ends.top.x2:
        raise ValueError(f"the VB landing at x = {VB_STRAP_X} is off the bleed wire")
    if landing.y1 < template.CORE_Y[0] or landing.y2 > template.CORE_Y[1]:
        raise ValueError(f"the VB landing {landing} leaves the core")
    if landing.y2 + METAL3_WIDE_SPACE > sink_run.y1:
        raise ValueError(f"the VB landing {landing} comes within {METAL3_WIDE_SPACE} um of the run to Q5")
    primitives.via_array(component, Box(landing.x1, bleed_y, landing.x2, bleed_y + WIRE), tech.VIA2, follower)
    rect(component, tech.METAL3, landing)
    rect(component, tech.METAL3_PIN, landing)
    component.add_label("VB", position=landing.center, layer=tech.METAL3_TEXT)
    via3_array(component, landing, follower)
    metal4_pin(component, "VB", landing)

    # frame
    template.frame(component, SITES)
    component.info["width_um"] = width
    component.info["tier_bottom_um"] = tier_bottom
    return component
