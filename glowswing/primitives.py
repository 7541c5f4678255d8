"""Device primitives of the CML cells: HBTs, pairs, degenerated tails, loads and followers."""

import math
from collections.abc import Callable
from dataclasses import dataclass

import gdsfactory as gf

from glowswing import kit, tech, vbe_table, worst_table

NX_MAX = 10

# npn13G2 outline around its origin at Nx = 1; each further emitter adds EMITTER_PITCH_UM in x
EMITTER_PITCH_UM = 1.85
DEVICE_LEFT_UM = -3.35
DEVICE_BOTTOM_UM = -3.33
DEVICE_TOP_UM = 3.78
RING_OUTER_UM = 3.15
RING_INNER_UM = 2.65
RING_BOTTOM_UM = -3.13
RING_TOP_UM = 3.58

# contacts and vias
CONT_SIZE_UM = 0.16
CONT_PITCH_UM = 0.34
VIA_SIZE_UM = 0.19
VIA_PITCH_UM = 0.41
VIA_ENCLOSURE_UM = 0.05
# wider cut spacing in one direction of an array of more than 3 by 3 cuts
VIA_ARRAY_PITCH_UM = 0.48
# Metal2 space beside a line wider than 0.39 um over a run of more than 1.0 um (M2.e)
METAL2_WIDE_SPACE_UM = 0.24

# resistor strips
STRIP_WIDTH_STEP_UM = 0.1
STRIP_GAP_UM = 0.5
HEAD_WIDENING_UM = 0.1
HEAD_LENGTH_UM = 0.43
CONTACT_BAR_INSET_UM = 0.07
MAX_STRIPS = 32
MAX_STRIP_WIDTH_UM = 10.0
PSD_SPACE_UM = 0.31
TOLERANCE = 1e-9

METAL1_LAYERS = (tech.METAL1, tech.METAL1_PIN, tech.METAL1_TEXT)
METAL2_LAYERS = (tech.METAL2, tech.METAL2_PIN, tech.METAL2_TEXT)


@dataclass(frozen=True)
class ResistorKind:
    sheet_ohm: float
    width_bias_um: float
    head_ohm_um: float
    min_width_um: float
    max_ma_per_um: float | None


# rsil has no density limit of its own: its contacts limit its current
RESISTOR_KINDS = {
    "rppd": ResistorKind(tech.RPPD_SHEET_OHM, tech.RPPD_WIDTH_BIAS_UM, tech.RPPD_HEAD_OHM_UM,
                         tech.RPPD_MIN_WIDTH_UM, tech.EM_RPPD_MA_PER_UM),
    "rsil": ResistorKind(7.0, 0.02, 4.5, 0.5, None),
}


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def center(self) -> tuple[float, float]:
        return (tech.snap((self.x1 + self.x2) / 2), tech.snap((self.y1 + self.y2) / 2))

    @property
    def width(self) -> float:
        return self.x2 - self.x1

    @property
    def height(self) -> float:
        return self.y2 - self.y1

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


# resistor sizing

def resistor_kind(kind: str) -> ResistorKind:
    if kind not in RESISTOR_KINDS:
        raise ValueError(f"resistor kind {kind!r} is not one of {', '.join(RESISTOR_KINDS)}")
    return RESISTOR_KINDS[kind]


def strip_resistance(width_um: float, length_um: float, kind: str = "rppd") -> float:
    """Resistance of one strip as the kit's model gives it, in ohm."""
    model = resistor_kind(kind)
    return model.sheet_ohm * length_um / (width_um + model.width_bias_um) + 2 * model.head_ohm_um / width_um


def strip_length(r_ohm: float, width_um: float, kind: str = "rppd") -> float:
    """Body length of a strip of r_ohm, snapped to the grid; not checked."""
    model = resistor_kind(kind)
    body_ohm = r_ohm - 2 * model.head_ohm_um / width_um
    return tech.snap(body_ohm * (width_um + model.width_bias_um) / model.sheet_ohm)


def strip_current_limit(width_um: float, kind: str = "rppd") -> float:
    """Largest current of one strip in mA, from its density limit and its contact bars.

    A contact bar is counted as one contact for every contact width of its length,
    which is its area in contacts.
    """
    model = resistor_kind(kind)
    bar_um = width_um - 2 * CONTACT_BAR_INSET_UM
    limit = bar_um / CONT_SIZE_UM * tech.EM_CONTACT_MA
    if model.max_ma_per_um is not None:
        limit = min(limit, model.max_ma_per_um * width_um)
    return limit


def check_strip(r_ohm: float, width_um: float, current_ma: float, kind: str = "rppd") -> float:
    """Raise ValueError unless a strip of r_ohm and width_um can carry current_ma; return its length."""
    model = resistor_kind(kind)
    if not r_ohm > 0:
        raise ValueError(f"strip resistance must be positive, got {r_ohm} ohm")
    if width_um < model.min_width_um - TOLERANCE:
        raise ValueError(f"{kind} strip width {width_um} um is under the minimum of {model.min_width_um} um")
    limit = strip_current_limit(width_um, kind)
    if current_ma > limit + TOLERANCE:
        raise ValueError(
            f"{kind} strip width {width_um} um is too narrow for {current_ma:.3f} mA, its limit is {limit:.3f} mA")
    length = strip_length(r_ohm, width_um, kind)
    squares = length / (width_um + model.width_bias_um)
    if squares < 1 - TOLERANCE:
        raise ValueError(
            f"{kind} strip of {r_ohm:.1f} ohm at width {width_um} um is {squares:.2f} squares, under one square")
    return length


def strip_width(r_ohm: float, current_ma: float, kind: str = "rppd") -> float:
    """Narrowest width on the strip width step at which a strip of r_ohm carries current_ma."""
    model = resistor_kind(kind)
    if not r_ohm > 0:
        raise ValueError(f"strip resistance must be positive, got {r_ohm} ohm")
    steps = round((MAX_STRIP_WIDTH_UM - model.min_width_um) / STRIP_WIDTH_STEP_UM)
    for step in range(steps + 1):
        width = tech.snap(model.min_width_um + step * STRIP_WIDTH_STEP_UM)
        try:
            check_strip(r_ohm, width, current_ma, kind)
        except ValueError:
            continue
        return width
    raise ValueError(
        f"no {kind} strip of {r_ohm:.1f} ohm carries {current_ma:.3f} mA in at least one square")


def strip_count(r_ohm: float, current_ma: float, kind: str = "rppd") -> int:
    """Number of parallel strips for r_ohm that takes the least area at the worst current."""
    if not r_ohm > 0:
        raise ValueError(f"resistance must be positive, got {r_ohm} ohm")
    worst = current_ma * tech.WORST_CURRENT_FACTOR
    best: tuple[float, int] | None = None
    for strips in range(1, MAX_STRIPS + 1):
        try:
            width = strip_width(r_ohm * strips, worst / strips, kind)
        except ValueError:
            continue
        area = strips * (width + STRIP_GAP_UM) * (strip_length(r_ohm * strips, width, kind) + 2 * HEAD_LENGTH_UM)
        if best is None or area < best[0] - TOLERANCE:
            best = (area, strips)
    if best is None:
        raise ValueError(f"{r_ohm:.1f} ohm of {kind} at {current_ma} mA needs more than {MAX_STRIPS} strips")
    return best[1]


@dataclass(frozen=True)
class StripSet:
    """Parallel strips of one resistor, sized for the worst current."""
    kind: str
    strips: int
    width_um: float
    length_um: float
    strip_current_ma: float

    @property
    def strip_ohm(self) -> float:
        return strip_resistance(self.width_um, self.length_um, self.kind)

    @property
    def r_ohm(self) -> float:
        return self.strip_ohm / self.strips

    @property
    def pitch_um(self) -> float:
        return tech.snap(self.width_um + STRIP_GAP_UM)


def size_strips(r_ohm: float, current_ma: float, kind: str = "rppd", strips: int | None = None,
                width_um: float | None = None, worst_ma: float | None = None) -> StripSet:
    """Strips for r_ohm at a nominal current_ma, each checked at its share of the worst current: worst_ma
    where the caller has it from simulation, and never less than 1.2 times nominal."""
    resistor_kind(kind)
    if not r_ohm > 0:
        raise ValueError(f"resistance must be positive, got {r_ohm} ohm")
    if not current_ma > 0:
        raise ValueError(f"current must be positive, got {current_ma} mA")
    if strips is None:
        strips = strip_count(r_ohm, current_ma, kind)
    if not 1 <= strips <= MAX_STRIPS:
        raise ValueError(f"strips must be 1 to {MAX_STRIPS}, got {strips}")
    if worst_ma is not None and not worst_ma > 0:
        raise ValueError(f"worst current must be positive, got {worst_ma} mA")
    share = max(worst_ma or 0.0, current_ma * tech.WORST_CURRENT_FACTOR) / strips
    if width_um is None:
        width_um = strip_width(r_ohm * strips, share, kind)
    width_um = tech.snap(width_um)
    length = check_strip(r_ohm * strips, width_um, share, kind)
    return StripSet(kind, strips, width_um, length, share)


def vbe(current_ma: float) -> float:
    """VBE of one npn13G2 emitter at 25 C from the kit's model, between the table's points in log current."""
    points = sorted(vbe_table.VBE_25C_V.items())
    low, high = points[0][0], points[-1][0]
    if not (isinstance(current_ma, (int, float)) and low <= current_ma <= high):
        raise ValueError(f"VBE is tabled from {low} to {high} mA, not at {current_ma!r} mA")
    for (i0, v0), (i1, v1) in zip(points, points[1:]):
        if current_ma <= i1:
            return v0 + (v1 - v0) * math.log(current_ma / i0) / math.log(i1 / i0)
    raise ValueError(f"VBE table does not cover {current_ma} mA")


def simulated_worst(table: dict, key: tuple, current_ma: float, nominal: Callable[[tuple], float],
                    per_device: Callable[[tuple], float]) -> float:
    """Worst current of a parameter set from its simulation. A set not simulated yet takes the share of
    nominal that the simulated set nearest to it in current per device reached. Never under 1.2 times
    nominal."""
    if key in table:
        worst = table[key]
    else:
        nearest = min(table, key=lambda entry: abs(math.log(per_device(entry) / per_device(key))))
        worst = current_ma * table[nearest] / nominal(nearest)
    return max(worst, current_ma * tech.WORST_CURRENT_FACTOR)


def tail_worst_ma(nx: int, current_ma: float) -> float:
    """Worst current of a tail of nx emitters drawn for current_ma, keyed (Nx, mA)."""
    return simulated_worst(worst_table.TAIL_MA, (nx, current_ma), current_ma,
                           lambda entry: entry[1], lambda entry: entry[1] / entry[0])


def follower_worst_ma(current_ma: float, swing_mv: float) -> float:
    """Worst pull-down current of a clock follower drawn for current_ma, keyed (mA, swing mV)."""
    return simulated_worst(worst_table.FOLLOWER_MA, (current_ma, swing_mv), current_ma,
                           lambda entry: entry[0], lambda entry: entry[0])


def pulldown_ohm(current_ma: float, base_v: float) -> float:
    """Pull-down of an emitter follower whose base sits at base_v, for current_ma at 25 C."""
    if not current_ma > 0:
        raise ValueError(f"follower current {current_ma!r} must be positive")
    ohm = (base_v - vbe(current_ma)) / (current_ma * 1e-3)
    if not ohm > 0:
        raise ValueError(f"a follower with its base at {base_v} V leaves no drop for its pull-down")
    return ohm


def check_nx(nx: int) -> None:
    if not (isinstance(nx, int) and not isinstance(nx, bool) and 1 <= nx <= NX_MAX):
        raise ValueError(f"nx must be an integer from 1 to {NX_MAX}, got {nx!r}")


# drawing helpers

def rect(component: gf.Component, layer: tuple[int, int], box: Box) -> Box:
    x1, x2 = sorted((tech.snap(box.x1), tech.snap(box.x2)))
    y1, y2 = sorted((tech.snap(box.y1), tech.snap(box.y2)))
    component.add_polygon([(x1, y1), (x2, y1), (x2, y2), (x1, y2)], layer=layer)
    return Box(x1, y1, x2, y2)


def grid_positions(start: float, stop: float, size: float, pitch: float) -> list[float]:
    """Left edges of as many cuts as fit in [start, stop], centred."""
    count = math.floor((stop - start - size) / pitch + TOLERANCE) + 1
    if count < 1:
        return []
    span = size + (count - 1) * pitch
    first = tech.snap(start + (stop - start - span) / 2)
    return [tech.snap(first + i * pitch) for i in range(count)]


VIA_METALS = {tech.VIA1: (tech.METAL1, tech.METAL2), tech.VIA2: (tech.METAL2, tech.METAL3)}


def via_array(component: gf.Component, box: Box, cut: tuple[int, int], needed_ma: float = 0.0,
              side_enclosure_um: float = VIA_ENCLOSURE_UM) -> int:
    """Both metals of a via layer over box with as many cuts as fit; raise if they can't carry needed_ma.

    The ends in x keep the full enclosure, the sides in y may take less, down to the kit's 0.01 um.
    """
    lower, upper = VIA_METALS[cut]
    box = rect(component, lower, box)
    rect(component, upper, box)
    xs = grid_positions(box.x1 + VIA_ENCLOSURE_UM, box.x2 - VIA_ENCLOSURE_UM, VIA_SIZE_UM, VIA_PITCH_UM)
    ys = grid_positions(box.y1 + side_enclosure_um, box.y2 - side_enclosure_um, VIA_SIZE_UM, VIA_PITCH_UM)
    if len(xs) > 3 and len(ys) > 3:
        ys = grid_positions(box.y1 + side_enclosure_um, box.y2 - side_enclosure_um, VIA_SIZE_UM, VIA_ARRAY_PITCH_UM)
    if not xs or not ys:
        raise ValueError(f"no via fits in {box}")
    for x in xs:
        for y in ys:
            rect(component, cut, Box(x, y, x + VIA_SIZE_UM, y + VIA_SIZE_UM))
    count = len(xs) * len(ys)
    if count * tech.EM_VIA_MA < needed_ma - TOLERANCE:
        raise ValueError(f"{count} vias in {box} carry {count * tech.EM_VIA_MA:.2f} mA, under {needed_ma:.2f} mA")
    return count


def via1_array(component: gf.Component, box: Box, needed_ma: float = 0.0,
               side_enclosure_um: float = VIA_ENCLOSURE_UM) -> int:
    return via_array(component, box, tech.VIA1, needed_ma, side_enclosure_um)


def metal_width(current_ma: float, layer: tuple[int, int]) -> float:
    """Width in um that a wire needs for current_ma on Metal1 or Metal2."""
    density = tech.EM_METAL1_MA_PER_UM if layer == tech.METAL1 else tech.EM_METAL_MA_PER_UM
    return tech.snap(max(0.3, math.ceil(current_ma / density / tech.GRID_UM) * tech.GRID_UM))


def add_port(component: gf.Component, name: str, box: Box, layer: tuple[int, int], orientation: float = 90) -> None:
    width = max(0.01, math.floor(min(box.width, box.height) / 0.01) * 0.01)
    component.add_port(name=name, center=box.center, width=round(width, 2), orientation=orientation,
                       layer=layer, port_type="electrical")


def add_label(component: gf.Component, name: str, box: Box, layer: tuple[int, int]) -> None:
    """Pin shape and text of a port on Metal1 or Metal2, over a box of that metal."""
    _, pin, text = METAL1_LAYERS if layer == tech.METAL1 else METAL2_LAYERS
    rect(component, pin, box)
    component.add_label(name, position=box.center, layer=text)


# HBT with its substrate tie

@dataclass(frozen=True)
class HbtTerminals:
    collector: Box
    base: Box
    emitter: Box
    tie_left: Box
    tie_right: Box
    tie_bottom: Box
    outline: Box


def hbt_width(nx: int) -> float:
    return tech.snap(2 * -DEVICE_LEFT_UM + EMITTER_PITCH_UM * (nx - 1))


def add_hbt(component: gf.Component, x: float, y: float, nx: int = 1) -> HbtTerminals:
    """Draw an npn13G2 centred on its first emitter at (x, y), with its ring tied on three sides.

    The top of the ring stays open so that the collector can leave on Metal1.
    """
    check_nx(nx)
    stretch = EMITTER_PITCH_UM * (nx - 1)
    kit.add_device(component, "npn13G2", x, y, Nx=nx)

    # kit terminals
    regions = kit.device_regions("npn13G2", Nx=nx)
    metal1 = [p.bbox().to_dtype(0.001) for p in regions[tech.METAL1].each()]
    collector_strip = max(metal1, key=lambda b: b.bottom)
    base_strip = min(metal1, key=lambda b: b.bottom)
    emitter_box = regions[tech.METAL2].bbox().to_dtype(0.001)
    base = Box(base_strip.left, base_strip.bottom, base_strip.right, base_strip.top).moved(x, y)
    emitter = Box(emitter_box.left, emitter_box.bottom, emitter_box.right, emitter_box.top).moved(x, y)

    # The kit's collector and base strips enclose their contact bars by 0.04 um across;
    # we widen them to the 0.05 um that the contact bar rules ask for.
    top = collector_strip.bottom + 0.84
    rect(component, tech.METAL1, Box(collector_strip.left, collector_strip.bottom - 0.01,
                                     collector_strip.right, top).moved(x, y))
    base = rect(component, tech.METAL1, Box(base.x1, base.y1 - 0.01, base.x2, base.y2 + 0.01))

    # collector landing, two rows of Via1 above the kit's strip
    # Its Metal2 and the emitter's are both wide and face each other over the emitter's length,
    # so the landing starts M2.e's space above the emitter, not at the widened strip.
    bottom = max(collector_strip.bottom - 0.01 + y, emitter.y2 + METAL2_WIDE_SPACE_UM)
    landing = Box(tech.snap(collector_strip.left + x), tech.snap(bottom),
                  tech.snap(collector_strip.right + x), tech.snap(top + y))
    via1_array(component, landing, tech.WORST_CURRENT_FACTOR * 2.0)

    # substrate tie
    left = Box(-RING_OUTER_UM, RING_BOTTOM_UM, -RING_INNER_UM, RING_TOP_UM).moved(x, y)
    right = Box(RING_INNER_UM + stretch, RING_BOTTOM_UM, RING_OUTER_UM + stretch, RING_TOP_UM).moved(x, y)
    bottom = Box(-RING_OUTER_UM, RING_BOTTOM_UM, RING_OUTER_UM + stretch, RING_BOTTOM_UM + 0.5).moved(x, y)
    for bar in (left, right, bottom):
        rect(component, tech.METAL1, bar)
    inset = RING_OUTER_UM - RING_INNER_UM - CONT_SIZE_UM
    row_y = tech.snap(bottom.y1 + inset / 2)
    for cx in grid_positions(bottom.x1 + inset / 2, bottom.x2 - inset / 2, CONT_SIZE_UM, CONT_PITCH_UM):
        rect(component, tech.CONT, Box(cx, row_y, cx + CONT_SIZE_UM, row_y + CONT_SIZE_UM))
    for side in (left, right):
        cx = tech.snap(side.x1 + inset / 2)
        start = row_y + CONT_PITCH_UM
        for cy in grid_positions(start, side.y2 - inset / 2, CONT_SIZE_UM, CONT_PITCH_UM):
            rect(component, tech.CONT, Box(cx, cy, cx + CONT_SIZE_UM, cy + CONT_SIZE_UM))

    outline = Box(DEVICE_LEFT_UM, DEVICE_BOTTOM_UM, -DEVICE_LEFT_UM + stretch, DEVICE_TOP_UM).moved(x, y)
    return HbtTerminals(landing, base, emitter, left, right, bottom, outline)


def short_to_tie(component: gf.Component, device: HbtTerminals) -> None:
    """Tie collector, base and emitter of a dummy to its own substrate ring."""
    rect(component, tech.METAL2, Box(device.collector.x1, device.emitter.y1, device.collector.x2, device.collector.y2))
    strap = Box(device.emitter.x2, device.emitter.y1, device.tie_right.x2, device.emitter.y2)
    rect(component, tech.METAL2, strap)
    via1_array(component, Box(device.tie_right.x1, device.emitter.y1, device.tie_right.x2, device.emitter.y2))
    rect(component, tech.METAL1, Box(device.base.x2, device.base.y1, device.tie_right.x1, device.base.y2))


# resistor strips

@dataclass(frozen=True)
class StripEnds:
    bottom: Box
    top: Box
    outline: Box


def add_strips(component: gf.Component, x: float, y: float, sizing: StripSet,
               ends: tuple[str, str] = ("bar", "bar")) -> StripEnds:
    """Draw parallel strips with their bodies from y upwards and the first at x.

    Each end is "bar", a Metal2 bar over a row of Via1 beyond the heads, or "open",
    heads of Metal1 only, for a rail or a wire drawn by the caller.
    """
    width, length = sizing.width_um, sizing.length_um
    parameters = {"w": f"{width}u", "l": f"{length}u"}
    if sizing.kind == "rppd":
        parameters["b"] = 0
    regions = kit.device_regions(sizing.kind, **parameters)
    heads = sorted((p.bbox().to_dtype(0.001) for p in regions[tech.METAL1].each()), key=lambda b: b.bottom)
    low_head, high_head = heads[0], heads[-1]
    extent = regions[tech.EXTBLOCK].bbox().to_dtype(0.001)

    # strips
    for index in range(sizing.strips):
        kit.add_device(component, sizing.kind, tech.snap(x + index * sizing.pitch_um), y, **parameters)

    # implant and block layers merged across the gaps, which are narrower than their spacing
    span = (sizing.strips - 1) * sizing.pitch_um
    for layer in (tech.PSD, tech.EXTBLOCK, tech.SALBLOCK):
        if layer in regions:
            cover = regions[layer].bbox().to_dtype(0.001)
            rect(component, layer, Box(x + cover.left, y + cover.bottom, x + span + cover.right, y + cover.top))

    # heads, widened for their current
    per_row = len(grid_positions(-HEAD_WIDENING_UM + VIA_ENCLOSURE_UM,
                                 width + HEAD_WIDENING_UM - VIA_ENCLOSURE_UM, VIA_SIZE_UM, VIA_PITCH_UM))
    vias = max(1, math.ceil(sizing.strip_current_ma / tech.EM_VIA_MA - TOLERANCE))
    rows = math.ceil(vias / per_row)
    reach = tech.snap(2 * VIA_ENCLOSURE_UM + rows * VIA_SIZE_UM + (rows - 1) * (VIA_PITCH_UM - VIA_SIZE_UM))
    total = sizing.strip_current_ma * sizing.strips
    bar_height = max(reach, metal_width(total, tech.METAL2))
    left = x - HEAD_WIDENING_UM
    right = x + (sizing.strips - 1) * sizing.pitch_um + width + HEAD_WIDENING_UM
    bars = {}
    for end, head, sign in ((ends[0], low_head, -1), (ends[1], high_head, 1)):
        outer = y + (head.bottom if sign < 0 else head.top)
        inner = y + (head.top if sign < 0 else head.bottom)
        if end == "open":
            for index in range(sizing.strips):
                sx = x + index * sizing.pitch_um
                rect(component, tech.METAL1, Box(sx - HEAD_WIDENING_UM, inner, sx + width + HEAD_WIDENING_UM, outer))
            bars[sign] = Box(left, min(inner, outer), right, max(inner, outer))
            continue
        if end != "bar":
            raise ValueError(f"strip end {end!r} is not bar or open")
        far = outer + sign * reach
        for index in range(sizing.strips):
            sx = x + index * sizing.pitch_um
            rect(component, tech.METAL1, Box(sx - HEAD_WIDENING_UM, inner, sx + width + HEAD_WIDENING_UM, outer))
            via1_array(component, Box(sx - HEAD_WIDENING_UM, outer, sx + width + HEAD_WIDENING_UM, far),
                       sizing.strip_current_ma)
        reach_out = outer + sign * bar_height
        bars[sign] = rect(component, tech.METAL2, Box(left, min(outer, reach_out), right, max(outer, reach_out)))

    outline = Box(x + extent.left, y + extent.bottom,
                  x + (sizing.strips - 1) * sizing.pitch_um + extent.right, y + extent.top)
    return StripEnds(bars[-1], bars[1], outline)


def strips_height(sizing: StripSet) -> tuple[float, float]:
    """Lowest and highest y of drawn strips with bars at both ends, relative to the body's bottom."""
    probe = gf.Component()
    ends = add_strips(probe, 0.0, 0.0, sizing)
    return min(ends.bottom.y1, ends.outline.y1), max(ends.top.y2, ends.outline.y2)


# primitives

@gf.cell
def hbt(nx: int = 1) -> gf.Component:
    """npn13G2 with emitter count nx, its substrate ring tied to VEE."""
    check_nx(nx)
    component = gf.Component()
    device = add_hbt(component, 0.0, 0.0, nx)
    add_port(component, "C", device.collector, tech.METAL2, 90)
    add_port(component, "B", device.base, tech.METAL1, 270)
    add_port(component, "E", device.emitter, tech.METAL2, 0)
    add_port(component, "VEE", device.tie_left, tech.METAL1, 180)
    return component


@gf.cell
def hbt_pair(nx: int = 1, dummies: int = 0) -> gf.Component:
    """Two npn13G2 side by side with a common emitter, and shorted dummies at both ends."""
    check_nx(nx)
    if not (isinstance(dummies, int) and 0 <= dummies <= 2):
        raise ValueError(f"dummies must be 0, 1 or 2 at each end, got {dummies!r}")
    component = gf.Component()
    pitch = hbt_width(nx)

    # devices
    devices = [add_hbt(component, index * pitch, 0.0, nx) for index in range(2 * dummies + 2)]
    first, second = devices[dummies], devices[dummies + 1]
    for device in devices[:dummies] + devices[dummies + 2:]:
        short_to_tie(component, device)

    # ties joined between neighbours
    for left, right in zip(devices, devices[1:]):
        rect(component, tech.METAL1, Box(left.tie_right.x1, left.tie_right.y1, right.tie_left.x2, left.tie_right.y2))

    # common emitter
    emitter = rect(component, tech.METAL2, Box(first.emitter.x1, first.emitter.y1, second.emitter.x2, first.emitter.y2))

    add_port(component, "C1", first.collector, tech.METAL2, 90)
    add_port(component, "C2", second.collector, tech.METAL2, 90)
    add_port(component, "B1", first.base, tech.METAL1, 270)
    add_port(component, "B2", second.base, tech.METAL1, 270)
    add_port(component, "E", Box(emitter.center[0] - 0.5, emitter.y1, emitter.center[0] + 0.5, emitter.y2),
             tech.METAL2, 270)
    add_port(component, "VEE", devices[0].tie_left, tech.METAL1, 180)
    return component


def add_degenerated_hbt(component: gf.Component, nx: int, sizing: StripSet) -> tuple[HbtTerminals, StripEnds]:
    """npn13G2 at the origin whose emitter runs through strips on its right to the tie."""
    device = add_hbt(component, 0.0, 0.0, nx)
    low, high = strips_height(sizing)
    x = device.outline.x2 + PSD_SPACE_UM + 0.2 + HEAD_WIDENING_UM
    y = tech.snap(device.emitter.y2 - high)
    ends = add_strips(component, tech.snap(x), y, sizing)

    # emitter to the top bar
    strap = max(device.emitter.height, metal_width(sizing.strip_current_ma * sizing.strips, tech.METAL2))
    rect(component, tech.METAL2, Box(device.emitter.x2, device.emitter.y2 - strap, ends.top.x1, device.emitter.y2))

    # substrate tie to the bottom bar, which carries the return current itself
    tie = device.tie_right
    corner = Box(tie.x1, tie.y1, tie.x2, tie.y1 + 0.5)
    rect(component, tech.METAL2, Box(tie.x1, ends.bottom.y1, ends.bottom.x1, ends.bottom.y2))
    rect(component, tech.METAL2, Box(tie.x1, min(corner.y1, ends.bottom.y1), tie.x2, max(corner.y2, ends.bottom.y2)))
    via1_array(component, corner)
    return device, ends


def emitter_resistor_cell(nx: int, sizing: StripSet) -> gf.Component:
    """An npn13G2 whose emitter goes to VEE through strips, with ports C, B, E and VEE."""
    component = gf.Component()
    device, ends = add_degenerated_hbt(component, nx, sizing)
    add_port(component, "C", device.collector, tech.METAL2, 90)
    add_port(component, "B", device.base, tech.METAL1, 270)
    add_port(component, "E", ends.top, tech.METAL2, 0)
    add_port(component, "VEE", ends.bottom, tech.METAL2, 270)
    component.info["strips"] = sizing.strips
    component.info["strip_w_um"] = sizing.width_um
    component.info["strip_l_um"] = sizing.length_um
    return component


@gf.cell
def tail_source(nx: int = 1, re_ohm: float = 100.0, kind: str = "rppd", current_ma: float = 2.0) -> gf.Component:
    """npn13G2 tail with emitter degeneration re_ohm to VEE, sized for current_ma."""
    check_nx(nx)
    if not re_ohm > 0:
        raise ValueError(f"re_ohm must be positive, got {re_ohm}")
    return emitter_resistor_cell(nx, size_strips(re_ohm, current_ma, kind))


@gf.cell
def emitter_follower(nx: int = 1, pulldown_ohm: float = 1200.0, current_ma: float = 1.0) -> gf.Component:
    """npn13G2 follower with an rppd pull-down of pulldown_ohm to VEE, sized for current_ma."""
    check_nx(nx)
    if not pulldown_ohm > 0:
        raise ValueError(f"pulldown_ohm must be positive, got {pulldown_ohm}")
    return emitter_resistor_cell(nx, size_strips(pulldown_ohm, current_ma, "rppd"))


@gf.cell
def load_pair(r_ohm: float = 150.0, strips: int = 5, kind: str = "rppd", current_ma: float = 2.0,
              width_um: float | None = None) -> gf.Component:
    """Matched pair of loads of r_ohm, each of parallel strips, joined at P."""
    if not r_ohm > 0:
        raise ValueError(f"r_ohm must be positive, got {r_ohm}")
    sizing = size_strips(r_ohm, current_ma, kind, strips, width_um)
    component = gf.Component()
    offset = tech.snap(sizing.strips * sizing.pitch_um + STRIP_GAP_UM)

    # two sides
    first = add_strips(component, 0.0, 0.0, sizing)
    second = add_strips(component, offset, 0.0, sizing)

    # common end
    common = rect(component, tech.METAL2, Box(first.top.x1, first.top.y1, second.top.x2, first.top.y2))

    add_port(component, "P", common, tech.METAL2, 90)
    add_port(component, "N1", first.bottom, tech.METAL2, 270)
    add_port(component, "N2", second.bottom, tech.METAL2, 270)
    component.info["strips"] = sizing.strips
    component.info["strip_w_um"] = sizing.width_um
    component.info["strip_l_um"] = sizing.length_um
    return component
