"""Series-gated CML latch and the flip-flop of two latches on one pair of clock followers."""

import math
from dataclasses import dataclass

import gdsfactory as gf

from glowswing import primitives, tech, template
from glowswing.cells import buf
from glowswing.primitives import Box, HbtTerminals, StripEnds, StripSet, rect

# the clock followers put the clock pair one VBE under the data level, seen from the middle of the swing
LEVEL_SWING_V = 0.3
NOMINAL_VCC_V = 3.0

# heights in um from the bottom edge, as in the buffer
LOWER_TIER_BOTTOM = buf.LOWER_TIER_BOTTOM
RE_BODY_Y = buf.RE_BODY_Y
# The loads sit lower than the buffer's, because their top bar carries 2.7 mA and is 1.35 um tall,
# and it must end 0.11 um inside the cell's half of the VCC rail like any other Metal2.
LOAD_BODY_TOP = 20.68
DEVICE_HEIGHT = buf.DEVICE_HEIGHT
WIRE_SPACE = buf.WIRE_SPACE
NARROW_ENCLOSURE = buf.NARROW_ENCLOSURE

# Each latch node's two collectors stand side by side under its load, so that their current runs in
# the load's own Metal2 bar. The thin routes that join bases to the nodes take Metal3 bands above the
# upper tier, one band each wherever two routes would run side by side, and the data pair's common
# emitter, whose two devices stand at the ends of the latch, crosses in a wide bar between the tiers.
# The flip-flop's bands are ordered so that the two nodes of a latch are never neighbours, and the
# longest route, the master's Q to the slave's far edge, runs highest.
BAND = {"sn": 16.10, "mn": 16.95, "sp": 17.80, "mp": 18.65}

THIN_WIDTH = 0.3

# a follower's current runs along its clock track to the pull-down, 0.91 mA at worst
FOLLOWER_TRACK_WIDTH = 0.5
PULLDOWN_VIA_HEIGHT = 0.9
EMITTER_BAND = (9.10, 10.45)

# clock follower tracks under the lower tier, CKF low and CKF_N high, 1.3 um apart
CLOCK_TRACK_Y = {"ckf": 2.90, "ckf_n": 4.50}
TONGUE_BOTTOM = 4.50

# base taps beside a device, and the clock input routes under the lower tier
TAP_OFFSET = 1.2
TAP_WIDTH = 0.3

# a base tap that joins a latch node keeps well away from the other node's collector column
NODE_TAP_OFFSET = 2.0

CLOCK_ROUTE_Y = 2.20

# the data inputs run on Metal3 under the upper tier's bases, one level each
DATA_ROUTE_Y = (12.40, 11.86)

# every pin pair sits this far either side of the centre line
PIN_OFFSET = {"latch": 6.0, "flipflop": 2.16}

# The outer column starts this far in, so that its ring tie drops onto the first stitch of the VEE
# rail as the buffer's does.
EDGE_MARGIN = 0.01

# the pull-downs stand in a column of their own between the followers
GAP_SITES = 10
PULLDOWN_BODY_Y = 2.37
PULLDOWN_GAP = 0.9

LOAD_STRIPS = 3

# a follower's collector climbs to VCC over the ring of its column, on the side of the pull-downs
VCC_LEG_WIDTH = 0.95
VCC_LEG_OFFSET = 2.1


@dataclass(frozen=True)
class LatchValues:
    rl_ohm: float
    re_ohm: float
    pulldown_ohm: float
    tail_worst_ma: float
    follower_worst_ma: float


def latch_values(nx: int = 1, tail_ma: float = 2.25, swing_mv: float = 350.0,
                 follower_ma: float = 0.75) -> LatchValues:
    """Loads, degeneration and follower pull-downs of a latch, checked against the design limits."""
    values = buf.buffer_values(nx, tail_ma, swing_mv)
    if not follower_ma > 0:
        raise ValueError(f"follower_ma must be positive, got {follower_ma}")
    follower_worst = primitives.follower_worst_ma(follower_ma, swing_mv)
    if follower_worst > buf.ICMAX_PER_EMITTER_MA:
        raise ValueError(f"follower_ma {follower_ma} puts {follower_worst:.2f} mA worst case through one emitter")
    pulldown = primitives.pulldown_ohm(follower_ma, NOMINAL_VCC_V - LEVEL_SWING_V / 2)
    return LatchValues(values["rl_ohm"], values["re_ohm"], pulldown, primitives.tail_worst_ma(nx, tail_ma),
                       follower_worst)


@dataclass(frozen=True)
class Sizing:
    nx: int
    tail_ma: float
    follower_ma: float
    values: LatchValues
    load: StripSet
    degeneration: StripSet
    pulldown: StripSet

    @property
    def column(self) -> float:
        return tech.snap(math.ceil(primitives.hbt_width(self.nx) / template.SITE_WIDTH) * template.SITE_WIDTH)


def sizing(nx: int, tail_ma: float, swing_mv: float, follower_ma: float) -> Sizing:
    values = latch_values(nx, tail_ma, swing_mv, follower_ma)
    worst = values.tail_worst_ma
    load = primitives.size_strips(values.rl_ohm, tail_ma, "rppd", LOAD_STRIPS, worst_ma=worst)
    degeneration = primitives.size_strips(values.re_ohm, tail_ma, "rppd", worst_ma=worst)
    pulldown = primitives.size_strips(values.pulldown_ohm, follower_ma, "rppd", 1, worst_ma=values.follower_worst_ma)
    if load.r_ohm * tail_ma > buf.SWING_MAX_MV + 1e-9:
        raise ValueError(f"loads of {load.r_ohm:.1f} ohm as drawn give {load.r_ohm * tail_ma:.1f} mV, "
                         f"over {buf.SWING_MAX_MV} mV")
    return Sizing(nx, tail_ma, follower_ma, values, load, degeneration, pulldown)


@dataclass
class Core:
    """Terminals of one drawn latch that the cell wires up."""
    q1: HbtTerminals
    q2: HbtTerminals
    q5: HbtTerminals
    q6: HbtTerminals
    follower: HbtTerminals
    n_bar: Box
    p_bar: Box
    n_cross: Box
    p_cross: Box
    columns: list[float]
    ties: list[Box]


class Side:
    """Columns of a latch laid out from x0 towards +x (sign 1) or, mirrored, towards -x (sign -1)."""

    def __init__(self, x0: float, sign: int, column: float):
        self.x0, self.sign, self.column = x0, sign, column

    def centre(self, index: int) -> float:
        return tech.snap(self.x0 + self.sign * (index * self.column + self.column / 2))


def tiers() -> tuple[float, float]:
    lower = tech.snap(LOWER_TIER_BOTTOM - primitives.DEVICE_BOTTOM_UM)
    return lower, tech.snap(lower + DEVICE_HEIGHT)


def thin(y: float) -> tuple[float, float]:
    """A thin route's band from its lower edge."""
    return y, tech.snap(y + THIN_WIDTH)


def via2_at(component: gf.Component, x1: float, x2: float, y: tuple[float, float], needed_ma: float = 0.0) -> None:
    """A Via2 landing between a Metal2 wire and a Metal3 track over x1..x2."""
    primitives.via_array(component, Box(x1, y[0], x2, y[1]), tech.VIA2, needed_ma, side_enclosure_um=0.055)


def span(*boxes: Box) -> tuple[float, float]:
    return min(box.x1 for box in boxes), max(box.x2 for box in boxes)


def side_tap(component: gf.Component, device: HbtTerminals, sign: int, offset: float = TAP_OFFSET) -> Box:
    """Metal1 from a base out to one side and a Via1 there; returns the Metal2 landing."""
    base = device.base
    centre = base.center[0]
    near = tech.snap(centre + sign * offset)
    far = tech.snap(near + sign * TAP_WIDTH)
    landing = Box(min(near, far), base.y1, max(near, far), base.y2)
    rect(component, tech.METAL1, Box(min(centre, far), base.y1, max(centre, far), base.y2))
    primitives.via1_array(component, landing, side_enclosure_um=NARROW_ENCLOSURE)
    return landing


def riser(component: gf.Component, landing: Box, level: tuple[float, float]) -> None:
    """A tap's Metal2 up or down to a thin route's level, with a Via2 there."""
    rect(component, tech.METAL2, Box(landing.x1, min(landing.y1, level[0]), landing.x2, max(landing.y2, level[1])))
    via2_at(component, landing.x1, landing.x2, level)


def draw_core(component: gf.Component, size: Sizing, side: Side, states: tuple[str, str],
              cross_y: tuple[float, float]) -> Core:
    """One latch: Q1 over Q7, Q3 over Q6, Q4 over Q5 and Q2 over a follower, from the side's start.

    Q1 and Q3 share the Q_N load and Q4 and Q2 the Q load, each load centred over its pair.
    states name the rail states in which the Q_N and the Q load carry the tail, and cross_y are the
    levels of the thin routes from Q4's base to Q_N and from Q3's base to Q.
    """
    nx = size.nx
    worst = size.values.tail_worst_ma
    lower_y, upper_y = tiers()
    x = [side.centre(index) for index in range(4)]
    s = side.sign

    # devices
    q1 = primitives.add_hbt(component, x[0], upper_y, nx)
    q3 = primitives.add_hbt(component, x[1], upper_y, nx)
    q4 = primitives.add_hbt(component, x[2], upper_y, nx)
    q2 = primitives.add_hbt(component, x[3], upper_y, nx)
    q7 = primitives.add_hbt(component, x[0], lower_y, nx)
    q6 = primitives.add_hbt(component, x[1], lower_y, nx)
    q5 = primitives.add_hbt(component, x[2], lower_y, nx)
    follower = primitives.add_hbt(component, x[3], lower_y, nx)
    upper = [q1, q3, q4, q2]
    lower = [q7, q6, q5, follower]

    # substrate ties and implant joined across both tiers and all four columns
    for bottom, top in zip(lower, upper):
        for name in ("tie_left", "tie_right"):
            low, high = getattr(bottom, name), getattr(top, name)
            rect(component, tech.METAL1, Box(low.x1, low.y2, low.x2, high.y1))
    ordered = sorted(zip(lower, upper), key=lambda pair: pair[0].base.center[0])
    for (left, left_top), (right, _) in zip(ordered, ordered[1:]):
        rect(component, tech.METAL1, Box(left.tie_right.x2, left.tie_right.y1, right.tie_left.x1, left_top.tie_left.y2))
        rect(component, tech.PSD, Box(left.outline.x2, left.outline.y1, right.outline.x1, left_top.outline.y2))
    outer = q7.tie_left if s > 0 else q7.tie_right
    inner = follower.tie_right if s > 0 else follower.tie_left

    # RE under the tail, into the VEE rail's Metal3
    degeneration = size.degeneration
    re_span = (degeneration.strips - 1) * degeneration.pitch_um + degeneration.width_um
    re_x = tech.snap(q7.emitter.center[0] - re_span / 2)
    re_ends = primitives.add_strips(component, re_x, RE_BODY_Y, degeneration)
    if re_ends.outline.y2 > LOWER_TIER_BOTTOM - primitives.PSD_SPACE_UM + 1e-9:
        raise ValueError(f"RE of {size.values.re_ohm:.1f} ohm does not fit under the tail")
    rect(component, tech.METAL2, Box(re_ends.bottom.x1, template.VEE_Y + template.RAIL_EDGE_CLEARANCE,
                                     re_ends.bottom.x2, re_ends.bottom.y2))
    template.upper_join(component, "VEE", (re_ends.bottom.x1, re_ends.bottom.x2), worst, size.tail_ma)
    rect(component, tech.METAL2, Box(q7.emitter.x1, re_ends.top.y1, q7.emitter.x2, q7.emitter.y1))

    # tail base to VB through a Metal2 leg beside RE, on the side away from the cell edge
    base = q7.base
    if s > 0:
        leg = tech.snap(re_ends.top.x2 + WIRE_SPACE)
        via = tech.snap(leg - 1.0)
        if via < q7.emitter.x2 + WIRE_SPACE:
            raise ValueError("no room for the tail's base leg")
        legs = (leg, leg + 0.3)
        rect(component, tech.METAL1, Box(base.x2 - 0.1, base.y1, via + 0.3, base.y2))
        landing = Box(via, base.y1, via + 0.3, base.y2)
        rect(component, tech.METAL2, Box(via, base.y1, leg + 0.3, base.y2))
    else:
        leg = tech.snap(re_ends.top.x1 - WIRE_SPACE)
        via = tech.snap(leg + 1.0)
        if via > q7.emitter.x1 - WIRE_SPACE:
            raise ValueError("no room for the tail's base leg")
        legs = (leg - 0.3, leg)
        rect(component, tech.METAL1, Box(via - 0.3, base.y1, base.x1 + 0.1, base.y2))
        landing = Box(via - 0.3, base.y1, via, base.y2)
        rect(component, tech.METAL2, Box(leg - 0.3, base.y1, via, base.y2))
    primitives.via1_array(component, landing, side_enclosure_um=NARROW_ENCLOSURE)
    vb_low, vb_high = template.VB_TRACK
    rect(component, tech.METAL2, Box(legs[0], vb_low, legs[1], base.y2))
    primitives.via1_array(component, Box(legs[0], vb_low, legs[1], vb_high))

    # tail node: clock pair emitters and the tail's collector on Metal3
    for terminal in (q7.collector, q6.emitter, q5.emitter):
        primitives.via_array(component, terminal, tech.VIA2, worst)
    left, right = span(q7.collector, q5.emitter)
    rect(component, tech.METAL3, Box(left, q5.emitter.y1, right, q5.emitter.y2))
    rect(component, tech.METAL3, Box(q7.collector.x1, q7.emitter.y1, q7.collector.x2, q7.collector.y2))

    # hold pair: common emitter on Metal3, fed straight up from Q6
    rect(component, tech.METAL2, Box(q6.collector.x1, q6.collector.y2, q6.collector.x2, q3.emitter.y1))
    for device in (q3, q4):
        primitives.via_array(component, device.emitter, tech.VIA2, worst)
    left, right = span(q3.emitter, q4.emitter)
    rect(component, tech.METAL3, Box(left, q3.emitter.y1, right, q3.emitter.y2))

    # data pair: common emitter in a wide bar between the tiers, from Q5 up into both ends
    band = EMITTER_BAND
    rect(component, tech.METAL2, Box(q5.collector.x1, q5.collector.y2, q5.collector.x2, band[1]))
    via2_at(component, q5.collector.x1, q5.collector.x2, band, worst)
    for device in (q1, q2):
        emitter = device.emitter
        rect(component, tech.METAL2, Box(emitter.x1, band[0], emitter.x2, emitter.y1))
        via2_at(component, emitter.x1, emitter.x2, band, worst)
    left, right = span(q1.emitter, q2.emitter)
    rect(component, tech.METAL3, Box(left, band[0], right, band[1]))

    # loads, each centred over its pair, whose collectors rise into the load's own bar
    load = size.load
    load_span = (load.strips - 1) * load.pitch_um + load.width_um
    load_y = tech.snap(LOAD_BODY_TOP - load.length_um)
    bars = {}
    for name, state, pair in (("n", states[0], (q1, q3)), ("p", states[1], (q4, q2))):
        middle = tech.snap((pair[0].collector.center[0] + pair[1].collector.center[0]) / 2)
        ends = primitives.add_strips(component, tech.snap(middle - load_span / 2), load_y, load)
        if ends.outline.y1 < pair[0].outline.y2 + primitives.PSD_SPACE_UM:
            raise ValueError(f"loads of {size.values.rl_ohm:.1f} ohm do not fit above the pair")
        left, right = span(*(device.collector for device in pair))
        bars[name] = rect(component, tech.METAL2, Box(left, ends.bottom.y1, right, ends.bottom.y2))
        for device in pair:
            rect(component, tech.METAL2, Box(device.collector.x1, device.collector.y2, device.collector.x2,
                                             ends.bottom.y1))
        top = ends.top
        rect(component, tech.METAL2, Box(top.x1, top.y1, top.x2, template.VCC_Y - template.RAIL_EDGE_CLEARANCE))
        template.upper_join(component, "VCC", (top.x1, top.x2), worst, {state: size.tail_ma})

    # Q4's base to Q_N at Q3's collector, and Q3's base to Q at Q4's collector
    crosses = []
    for device, target, level in ((q4, q3, thin(cross_y[0])), (q3, q4, thin(cross_y[1]))):
        toward = -s if device is q4 else s
        landing = side_tap(component, device, toward, NODE_TAP_OFFSET)
        riser(component, landing, level)
        collector = target.collector
        if level[1] > collector.y2:
            rect(component, tech.METAL2, Box(collector.x1, collector.y2, collector.x2, level[1]))
        via2_at(component, collector.x1, collector.x2, level)
        left, right = span(landing, collector)
        crosses.append(rect(component, tech.METAL3, Box(left, level[0], right, level[1])))
    return Core(q1, q2, q5, q6, follower, bars["n"], bars["p"], crosses[0], crosses[1], x, [outer, inner])


def tie_to_rail(component: gf.Component, sites: int, tie: Box) -> None:
    """A substrate ring's corner dropped onto the VEE rail's Metal1; ties carry no current.

    The cuts keep clear of the stitches that the frame will draw, which leaves out those beside a
    current join already recorded, so the tie takes the place of a stitch it displaces.
    """
    corner = Box(tie.x1, tie.y1, tie.x2, tie.y1 + 0.5)
    primitives.via1_array(component, corner)
    rect(component, tech.METAL2, Box(tie.x1, template.VEE_Y + template.RAIL_EDGE_CLEARANCE, tie.x2, corner.y2))
    joins = [record["x"] for record in component.info.get("rail_joins", [])
             if record["net"] == "VEE" and template.carries_current(record)]
    reach = template.STITCH_METAL2_WIDTH / 2 + template.METAL2_SPACE
    stitches = [x for x in template.stitch_x(sites)
                if not any(x - reach < right and left < x + reach for left, right in joins)]
    half = template.VIA_SIZE / 2
    keep_out = [(x - half - buf.VIA_SPACE, x + half + buf.VIA_SPACE) for x in stitches]
    y = template.VEE_Y + template.STITCH_VIA1_Y - half
    count = 0
    start = tie.x1 + primitives.VIA_ENCLOSURE_UM
    while start + primitives.VIA_SIZE_UM <= tie.x2 - primitives.VIA_ENCLOSURE_UM + 1e-9:
        blocked = [high for low, high in keep_out if start < high - 1e-9 and start + primitives.VIA_SIZE_UM > low + 1e-9]
        if blocked:
            start = math.ceil(max(blocked) / tech.GRID_UM - 1e-6) * tech.GRID_UM
            continue
        rect(component, tech.VIA1, Box(start, y, start + primitives.VIA_SIZE_UM, y + primitives.VIA_SIZE_UM))
        count += 1
        start = tech.snap(start + primitives.VIA_PITCH_UM)
    shared = [x for x in stitches if tie.x1 - reach < x < tie.x2 + reach]
    if not count and not shared:
        raise ValueError(f"the ring tie over x = {tie.x1}..{tie.x2} reaches no cut into the VEE rail")
    template.record_join(component, "VEE", (tie.x1, tie.x2), 0.0, 0.0)


def vcc_leg(component: gf.Component, device: HbtTerminals, x1: float, x2: float, size: Sizing) -> None:
    """A follower's collector up to the VCC rail's Metal3 over x1..x2."""
    collector = device.collector
    rect(component, tech.METAL2, Box(min(x1, collector.x1), collector.y1, max(x2, collector.x2), collector.y2))
    rect(component, tech.METAL2, Box(x1, collector.y1, x2, template.VCC_Y - template.RAIL_EDGE_CLEARANCE))
    template.upper_join(component, "VCC", (x1, x2), size.values.follower_worst_ma, size.follower_ma)


def follower_emitter(component: gf.Component, device: HbtTerminals, track_y: float, needed_ma: float) -> None:
    """A follower's emitter straight down on Metal2 to its clock track."""
    emitter = device.emitter
    rect(component, tech.METAL2, Box(emitter.x1, track_y, emitter.x2, emitter.y1))
    via2_at(component, emitter.x1, emitter.x2, (track_y, tech.snap(track_y + FOLLOWER_TRACK_WIDTH)), needed_ma)


def follower_current(component: gf.Component, follower: HbtTerminals, strip_x: float, size: Sizing,
                     track_y: float) -> None:
    """The clock track widened between a follower and its pull-down, which carries the follower's current."""
    left = min(follower.emitter.x1, strip_x - primitives.HEAD_WIDENING_UM)
    right = max(follower.emitter.x2, strip_x + size.pulldown.width_um + primitives.HEAD_WIDENING_UM)
    if FOLLOWER_TRACK_WIDTH * tech.EM_METAL_MA_PER_UM < size.values.follower_worst_ma:
        raise ValueError("the clock track is too narrow for the follower's current")
    rect(component, tech.METAL3, Box(left, track_y, right, tech.snap(track_y + FOLLOWER_TRACK_WIDTH)))


def follower_base(component: gf.Component, device: HbtTerminals, sign: int) -> Box:
    """A follower's base out to one side and down to the clock input routes; returns the Metal2."""
    landing = side_tap(component, device, sign)
    return rect(component, tech.METAL2, Box(landing.x1, CLOCK_ROUTE_Y, landing.x2, landing.y2))


def clock_tap(component: gf.Component, device: HbtTerminals, track_y: float, sign: int) -> float:
    """A clock pair's base down to its follower track; returns the x of the Via2."""
    base = device.base
    centre = base.center[0]
    rect(component, tech.METAL1, Box(centre - 0.25, TONGUE_BOTTOM, centre + 0.25, base.y1))
    landing = Box(centre - 0.25, TONGUE_BOTTOM, centre + 0.25, tech.snap(TONGUE_BOTTOM + 0.4))
    primitives.via1_array(component, landing)
    level = (track_y, tech.snap(track_y + THIN_WIDTH))
    if track_y < TONGUE_BOTTOM:
        rect(component, tech.METAL2, Box(landing.x1, track_y, landing.x2, landing.y2))
        via2_at(component, landing.x1, landing.x2, level)
        return centre
    far = tech.snap(centre + sign * 0.9)
    rect(component, tech.METAL2, Box(min(landing.x1, far - 0.25), landing.y1, max(landing.x2, far + 0.25), landing.y2))
    via2_at(component, far - 0.25, far + 0.25, level)
    return far


def pulldown(component: gf.Component, x: float, size: Sizing, track_y: float) -> Box:
    """A follower's pull-down strip standing on the VEE rail, its upper end brought down to its clock track."""
    strip = size.pulldown
    ends = primitives.add_strips(component, x, PULLDOWN_BODY_Y, strip)
    rect(component, tech.METAL2, Box(ends.bottom.x1, template.VEE_Y + template.RAIL_EDGE_CLEARANCE,
                                     ends.bottom.x2, ends.bottom.y2))
    template.upper_join(component, "VEE", (ends.bottom.x1, ends.bottom.x2), size.values.follower_worst_ma,
                        size.follower_ma)
    rect(component, tech.METAL2, Box(ends.top.x1, track_y, ends.top.x2, ends.top.y2))
    via2_at(component, ends.top.x1, ends.top.x2, (track_y, tech.snap(track_y + PULLDOWN_VIA_HEIGHT)),
            size.values.follower_worst_ma)
    return ends.outline


def pulldowns(component: gf.Component, size: Sizing, gap_x: float, gap: float, f1: HbtTerminals,
              f2: HbtTerminals) -> tuple[float, float]:
    """Both pull-downs in the gap column; returns the x of the CKF and the CKF_N strip."""
    strip = size.pulldown
    first = tech.snap(gap_x + gap / 2 - PULLDOWN_GAP / 2 - strip.width_um - primitives.HEAD_WIDENING_UM)
    second = tech.snap(gap_x + gap / 2 + PULLDOWN_GAP / 2 + primitives.HEAD_WIDENING_UM)
    if (first - 0.2 < f1.outline.x2 + primitives.PSD_SPACE_UM - 1e-9
            or second + strip.width_um + 0.2 > f2.outline.x1 - primitives.PSD_SPACE_UM + 1e-9):
        raise ValueError("the pull-downs crowd the followers")
    pulldown(component, first, size, CLOCK_TRACK_Y["ckf"])
    pulldown(component, second, size, CLOCK_TRACK_Y["ckf_n"])
    return first, second


def clock_track(component: gf.Component, name: str, xs: list[float]) -> None:
    y = CLOCK_TRACK_Y[name]
    rect(component, tech.METAL3, Box(min(xs) - 0.25, y, max(xs) + 0.25, tech.snap(y + THIN_WIDTH)))


def pin_over(component: gf.Component, name: str, track_index: int, level: tuple[float, float],
             reach: Box | None = None) -> None:
    """A Metal2 pin on its track joined by a Via2 to a Metal3 level, which is drawn out to it from reach."""
    x = template.track_x(track_index)
    if reach is not None:
        rect(component, tech.METAL3, Box(min(reach.x1, x - 0.25), level[0], max(reach.x2, x + 0.25), level[1]))
    via2_at(component, tech.snap(x - 0.15), tech.snap(x + 0.15), level)
    middle = (level[0] + level[1]) / 2
    template.signal_pin(component, name, track_index, (tech.snap(middle - 0.4), tech.snap(middle + 0.4)))


def pin_beside(component: gf.Component, name: str, track_index: int, wire: Box, y: tuple[float, float]) -> None:
    """A Metal2 pin on its track, joined on Metal2 at y to a wire."""
    x = template.track_x(track_index)
    half = template.METAL2_MIN_WIDTH / 2
    rect(component, tech.METAL2, Box(min(wire.x1, x - half), y[0], max(wire.x2, x + half), y[1]))
    template.signal_pin(component, name, track_index, (tech.snap(max(y[0], template.PIN_Y[0])),
                                                       tech.snap(max(y[0], template.PIN_Y[0]) + 0.8)))


def symmetric_tracks(centre: float, sites: int, offset: float) -> tuple[int, int]:
    """The two tracks nearest offset um either side of the centre line, symmetric about it."""
    inner = round((centre - template.TRACK_OFFSET) / template.TRACK_PITCH - 0.5)
    steps = round(offset / template.TRACK_PITCH - 0.5)
    left, right = inner - steps, inner + 1 + steps
    if left < 0 or right >= sites or right - left < 3:
        raise ValueError(f"no symmetric pair of tracks {offset} um from the centre line")
    return left, right


def finish(component: gf.Component, size: Sizing, width: float, what: str) -> gf.Component:
    extent = component.dbbox()
    if extent.left < -1e-9 or extent.right > width + 1e-9:
        raise ValueError(f"{what} draws outside the cell's {width} um")
    component.info["re_ohm"] = round(size.degeneration.r_ohm, 3)
    component.info["rl_ohm"] = round(size.load.r_ohm, 3)
    component.info["pulldown_ohm"] = round(size.pulldown.r_ohm, 3)
    component.info["swing_mv"] = round(size.load.r_ohm * size.tail_ma, 1)
    if size.load.r_ohm * size.tail_ma > buf.SWING_MAX_MV + 1e-9:
        raise ValueError(f"drawn loads of {size.load.r_ohm:.1f} ohm give {size.load.r_ohm * size.tail_ma:.1f} mV")
    return component


@gf.cell
def cml_latch(nx: int = 1, tail_ma: float = 2.25, swing_mv: float = 350.0, follower_ma: float = 0.75) -> gf.Component:
    """CML latch with Nx emitters per switching HBT, a tail of tail_ma, a swing of swing_mv and clock
    followers of follower_ma; Q follows D while CK is high."""
    return draw_latch(gf.Component(), nx, tail_ma, swing_mv, follower_ma)


def draw_latch(component: gf.Component, nx: int, tail_ma: float, swing_mv: float, follower_ma: float) -> gf.Component:
    size = sizing(nx, tail_ma, swing_mv, follower_ma)
    column = size.column
    gap = GAP_SITES * template.SITE_WIDTH
    width = tech.snap(5 * column + gap)
    sites = template.sites_for(width)
    centre = width / 2

    # latch, then the pull-down column and the second follower
    core = draw_core(component, size, Side(EDGE_MARGIN, 1, column), ("Q", "Q_N"), (BAND["sn"], BAND["sp"]))
    lower_y, _ = tiers()
    f1 = core.follower
    f2 = primitives.add_hbt(component, tech.snap(EDGE_MARGIN + 4 * column + gap + column / 2), lower_y, nx)

    # F1 makes CKF for the data pair's clock, F2 CKF_N for the hold pair's
    worst = size.values.follower_worst_ma
    follower_emitter(component, f1, CLOCK_TRACK_Y["ckf"], worst)
    follower_emitter(component, f2, CLOCK_TRACK_Y["ckf_n"], worst)
    leg = tech.snap(f1.base.center[0] + VCC_LEG_OFFSET)
    vcc_leg(component, f1, leg, tech.snap(leg + VCC_LEG_WIDTH), size)
    vcc_leg(component, f2, f2.collector.x1, f2.collector.x2, size)
    first, second = pulldowns(component, size, EDGE_MARGIN + 4 * column, gap, f1, f2)
    follower_current(component, f1, first, size, CLOCK_TRACK_Y["ckf"])
    follower_current(component, f2, second, size, CLOCK_TRACK_Y["ckf_n"])
    clock_track(component, "ckf", [clock_tap(component, core.q5, CLOCK_TRACK_Y["ckf"], 1), first + 0.5])
    clock_track(component, "ckf_n", [clock_tap(component, core.q6, CLOCK_TRACK_Y["ckf_n"], 1), f2.emitter.x2 - 0.25])

    # ties of the latch and of F2 down to the VEE rail
    for tie in (core.ties[0], f2.tie_right):
        tie_to_rail(component, sites, tie)

    # implant from the devices out to the cell edges
    rect(component, tech.PSD, Box(0.0, f2.outline.y1, core.columns[0] + primitives.DEVICE_LEFT_UM, core.q1.outline.y2))
    rect(component, tech.PSD, Box(f2.outline.x2, f2.outline.y1, width, f2.outline.y2))

    # frame
    template.frame(component, sites)

    # pins, every pair on the same two tracks symmetric about the centre line
    left, right = symmetric_tracks(centre, sites, PIN_OFFSET["latch"])
    landing = side_tap(component, core.q1, 1)
    level = thin(DATA_ROUTE_Y[0])
    riser(component, landing, level)
    pin_over(component, "D", left, level, landing)
    pin_beside(component, "D_N", right, side_tap(component, core.q2, 1), (core.q2.base.y1, core.q2.base.y2))
    pin_over(component, "Q_N", left, thin(BAND["sn"]), core.n_cross)
    pin_beside(component, "Q", right, core.p_bar, (core.p_bar.y1, tech.snap(core.p_bar.y1 + THIN_WIDTH)))
    route = thin(CLOCK_ROUTE_Y)
    pin_beside(component, "CK", left, follower_base(component, f1, -1), route)
    pin_beside(component, "CK_N", right, follower_base(component, f2, -1), route)
    return finish(component, size, width, f"latch at nx {nx} and tail_ma {tail_ma}")


@gf.cell
def cml_latch_1() -> gf.Component:
    """The library's latch: Nx = 1, 2.25 mA, 350 mV and 0.75 mA clock followers."""
    return draw_latch(gf.Component(), nx=1, tail_ma=2.25, swing_mv=350.0, follower_ma=0.75)


@gf.cell
def cml_dff(nx: int = 1, tail_ma: float = 2.25, swing_mv: float = 350.0, follower_ma: float = 0.75) -> gf.Component:
    """CML flip-flop of two latches on one pair of clock followers; Q takes D at the rising edge of CK."""
    return draw_flipflop(gf.Component(), nx, tail_ma, swing_mv, follower_ma)


def draw_flipflop(component: gf.Component, nx: int, tail_ma: float, swing_mv: float,
                  follower_ma: float) -> gf.Component:
    size = sizing(nx, tail_ma, swing_mv, follower_ma)
    column = size.column
    gap = GAP_SITES * template.SITE_WIDTH
    width = tech.snap(8 * column + gap)
    sites = template.sites_for(width)
    centre = width / 2

    # master from the left edge, slave mirrored from the right, Q load pairs facing across the pull-downs
    master = draw_core(component, size, Side(EDGE_MARGIN, 1, column), ("master:Q", "master:Q_N"),
                       (BAND["mn"], BAND["mp"]))
    slave = draw_core(component, size, Side(width - EDGE_MARGIN, -1, column), ("slave:Q", "slave:Q_N"),
                      (BAND["sn"], BAND["sp"]))
    f1, f2 = master.follower, slave.follower

    # F1 makes CKF for the master's hold pair and the slave's data pair, F2 CKF_N for the others
    worst = size.values.follower_worst_ma
    follower_emitter(component, f1, CLOCK_TRACK_Y["ckf"], worst)
    follower_emitter(component, f2, CLOCK_TRACK_Y["ckf_n"], worst)
    leg = tech.snap(f1.base.center[0] + VCC_LEG_OFFSET)
    vcc_leg(component, f1, leg, tech.snap(leg + VCC_LEG_WIDTH), size)
    leg = tech.snap(f2.base.center[0] - VCC_LEG_OFFSET)
    vcc_leg(component, f2, tech.snap(leg - VCC_LEG_WIDTH), leg, size)
    first, second = pulldowns(component, size, EDGE_MARGIN + 4 * column, gap, f1, f2)
    follower_current(component, f1, first, size, CLOCK_TRACK_Y["ckf"])
    follower_current(component, f2, second, size, CLOCK_TRACK_Y["ckf_n"])
    clock_track(component, "ckf", [clock_tap(component, master.q6, CLOCK_TRACK_Y["ckf"], 1),
                                   clock_tap(component, slave.q5, CLOCK_TRACK_Y["ckf"], -1)])
    clock_track(component, "ckf_n", [clock_tap(component, master.q5, CLOCK_TRACK_Y["ckf_n"], 1),
                                     clock_tap(component, slave.q6, CLOCK_TRACK_Y["ckf_n"], -1)])

    # master's Q_N along its cross route to the slave's D_N, whose tap stays clear of F2's climb to VCC
    landing = side_tap(component, slave.q2, -1)
    level = thin(BAND["mn"])
    riser(component, landing, level)
    rect(component, tech.METAL3, Box(master.n_cross.x1, level[0], landing.x2, level[1]))

    # master's Q in a band of its own, from Q2's collector over the slave to its Q1 at the far edge
    landing = side_tap(component, slave.q1, 1, NODE_TAP_OFFSET)
    level = thin(BAND["mp"])
    riser(component, landing, level)
    collector = master.q2.collector
    rect(component, tech.METAL2, Box(collector.x1, master.p_bar.y2, collector.x2, level[1]))
    via2_at(component, collector.x1, collector.x2, level)
    rect(component, tech.METAL3, Box(collector.x1, level[0], landing.x2, level[1]))

    # ties of both latches down to the VEE rail
    for tie in (master.ties[0], slave.ties[0]):
        tie_to_rail(component, sites, tie)

    # implant from the devices out to the cell edges
    left_edge = master.columns[0] + primitives.DEVICE_LEFT_UM
    right_edge = slave.columns[0] - primitives.DEVICE_LEFT_UM
    rect(component, tech.PSD, Box(0.0, f1.outline.y1, left_edge, master.q1.outline.y2))
    rect(component, tech.PSD, Box(right_edge, f1.outline.y1, width, master.q1.outline.y2))

    # frame
    template.frame(component, sites)

    # pins, every pair on the same two tracks of the pull-down column, symmetric about the centre line
    left, right = symmetric_tracks(centre, sites, PIN_OFFSET["flipflop"])
    for device, name, track_index, route in ((master.q1, "D", left, DATA_ROUTE_Y[0]),
                                             (master.q2, "D_N", right, DATA_ROUTE_Y[1])):
        landing = side_tap(component, device, 1)
        level = thin(route)
        riser(component, landing, level)
        pin_over(component, name, track_index, level, landing)
    pin_over(component, "Q_N", left, thin(BAND["sn"]), slave.n_cross)
    pin_over(component, "Q", right, thin(BAND["sp"]), slave.p_cross)
    route = thin(CLOCK_ROUTE_Y)
    pin_beside(component, "CK", left, follower_base(component, f1, 1), route)
    pin_beside(component, "CK_N", right, follower_base(component, f2, -1), route)
    return finish(component, size, width, f"flip-flop at nx {nx} and tail_ma {tail_ma}")


@gf.cell
def cml_dff_1() -> gf.Component:
    """The library's flip-flop: two latches at Nx = 1, 2.25 mA and 350 mV on 0.75 mA clock followers."""
    return draw_flipflop(gf.Component(), nx=1, tail_ma=2.25, swing_mv=350.0, follower_ma=0.75)
