"""Gallery of the primitives at the ends of their parameter ranges."""

import gdsfactory as gf

from glowswing import primitives, tech
from glowswing.primitives import Box, rect

GAP_UM = 3.0
BUS_HEIGHT_UM = 1.0
BUS_CLEARANCE_UM = 1.5
MARGIN_UM = 0.5

# instance name, primitive and its parameters
INSTANCES = (
    ("Q1", primitives.hbt, {"nx": 1}),
    ("Q10", primitives.hbt, {"nx": 10}),
    ("P1", primitives.hbt_pair, {"nx": 1, "dummies": 2}),
    ("P10", primitives.hbt_pair, {"nx": 10, "dummies": 0}),
    ("T1", primitives.tail_source, {"nx": 1, "re_ohm": 100.0, "kind": "rppd", "current_ma": 2.0}),
    ("T10", primitives.tail_source, {"nx": 10, "re_ohm": 1000.0, "kind": "rppd", "current_ma": 0.2}),
    ("TS", primitives.tail_source, {"nx": 1, "re_ohm": 10.0, "kind": "rsil", "current_ma": 2.0}),
    ("L1", primitives.load_pair, {"r_ohm": 150.0, "strips": 5, "kind": "rppd", "current_ma": 2.0}),
    ("L2", primitives.load_pair, {"r_ohm": 2000.0, "strips": 1, "kind": "rppd", "current_ma": 0.2}),
    ("LS", primitives.load_pair, {"r_ohm": 20.0, "strips": 2, "kind": "rsil", "current_ma": 2.0}),
    ("F1", primitives.emitter_follower, {"nx": 1, "pulldown_ohm": 1200.0, "current_ma": 1.0}),
    ("F10", primitives.emitter_follower, {"nx": 10, "pulldown_ohm": 5000.0, "current_ma": 0.2}),
)


def port_box(port) -> Box:
    x, y = port.center
    half = 0.1
    return Box(x - half, y - half, x + half, y + half)


def port_layer(port) -> tuple[int, int]:
    info = port.kcl.get_info(port.layer)
    return (info.layer, info.datatype)


@gf.cell
def cml_primitives() -> gf.Component:
    component = gf.Component()

    # instances in a row
    placed = []
    x = MARGIN_UM
    row_bottom = MARGIN_UM + BUS_HEIGHT_UM + BUS_CLEARANCE_UM
    for name, primitive, parameters in INSTANCES:
        reference = component << primitive(**parameters)
        box = reference.dbbox()
        reference.move((tech.snap(x - box.left), tech.snap(row_bottom - box.bottom)))
        placed.append((name, reference))
        x = reference.dbbox().right + GAP_UM

    # common VEE bus below the row
    bus = rect(component, tech.METAL1, Box(MARGIN_UM, MARGIN_UM, x - GAP_UM, MARGIN_UM + BUS_HEIGHT_UM))
    primitives.add_label(component, "VEE", Box(bus.x1 + 0.2, bus.y1 + 0.2, bus.x1 + 0.8, bus.y2 - 0.2), tech.METAL1)

    # ports, each to its own label, VEE down to the bus
    for name, reference in placed:
        for port in reference.ports:
            layer = port_layer(port)
            if port.name != "VEE":
                primitives.add_label(component, f"{name}_{port.name}", port_box(port), layer)
                continue
            px, py = port.center
            drop = Box(px - 0.25, bus.y1, px + 0.25, py)
            if layer == tech.METAL1:
                rect(component, tech.METAL1, drop)
            else:
                rect(component, tech.METAL2, drop)
                primitives.via1_array(component, Box(drop.x1, bus.y1, drop.x2, bus.y2))

    # boundary from the origin, for the block abstract
    extent = component.dbbox()
    rect(component, tech.PR_BOUNDARY, Box(0.0, 0.0, tech.snap(extent.right + MARGIN_UM), tech.snap(extent.top + MARGIN_UM)))
    return component
