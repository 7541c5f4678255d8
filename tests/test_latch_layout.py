import json
import math
from collections import Counter, defaultdict
from dataclasses import replace
from itertools import product
from pathlib import Path

import gdsfactory as gf
import pytest

from glowswing import cdl, primitives, tech, template
from glowswing.cells import latch

ROOT = Path(__file__).resolve().parents[1]
EMITTER_WINDOW = (33, 0)
SIGNAL_PINS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N")
PAIRS = (("D", "D_N"), ("CK", "CK_N"), ("Q", "Q_N"))
DEFAULTS = {"nx": 1, "tail_ma": 2.25, "swing_mv": 350.0, "follower_ma": 0.75}

# library cells: sites and latches
LIBRARY = {"cml_latch_1": (80, 1), "cml_dff_1": (122, 2)}


# derived values and limits

def test_defaults_give_the_study_point():
    values = latch.latch_values()
    assert values.rl_ohm == pytest.approx(155.56, abs=0.01)
    assert values.re_ohm == pytest.approx((0.2 + 0.90799 - 0.91580) / 2.25e-3)
    assert values.re_ohm == pytest.approx(85.42, abs=0.01)
    assert values.pulldown_ohm == pytest.approx((3.0 - 0.15 - 0.85730) / 0.75e-3)
    assert values.pulldown_ohm == pytest.approx(2657.0, abs=1.0)


def test_re_follows_vbe_at_the_emitter_current():
    # the same current per emitter needs the same drop, so twice the emitters take half the RE
    single = latch.latch_values(nx=1, tail_ma=2.25).re_ohm
    assert latch.latch_values(nx=2, tail_ma=4.5).re_ohm == pytest.approx(single / 2)
    assert latch.latch_values(nx=1, tail_ma=2.0).re_ohm == pytest.approx(100.0)
    assert latch.latch_values(nx=2, tail_ma=2.0).re_ohm == pytest.approx((0.2 + 0.90799 - 0.87001) / 2e-3)


def test_pulldown_sits_one_vbe_under_the_clock_level():
    assert latch.latch_values(follower_ma=1.0).pulldown_ohm == pytest.approx((2.85 - 0.87001) / 1e-3)
    assert latch.latch_values(follower_ma=0.5).pulldown_ohm == pytest.approx((2.85 - 0.84144) / 0.5e-3)


def test_worst_tail_is_the_greater_of_simulation_and_the_factor():
    # at 2.25 mA simulation gives 2.668 mA, under 1.2 times nominal; at 1 mA it gives 1.244 mA, over it
    assert latch.latch_values(tail_ma=2.25).tail_worst_ma == pytest.approx(2.7)
    assert latch.latch_values(tail_ma=1.0).tail_worst_ma == pytest.approx(1.2438)


def test_worst_follower_comes_from_simulation():
    assert latch.latch_values().follower_worst_ma == pytest.approx(0.9068)
    assert latch.latch_values(follower_ma=1.5).follower_worst_ma == pytest.approx(1.5 * 0.9068 / 0.75)


def test_swing_just_past_its_limits_is_refused():
    assert latch.latch_values(swing_mv=250.0).rl_ohm == pytest.approx(250.0 / 2.25)
    assert latch.latch_values(swing_mv=380.0).rl_ohm == pytest.approx(380.0 / 2.25)
    for swing in (249.9, 380.1, math.nan):
        with pytest.raises(ValueError, match="swing_mv"):
            latch.latch_values(swing_mv=swing)


def test_tail_current_per_emitter_just_past_icmax_is_refused():
    # 1.2 times nominal decides here, so the limit is 3.5 / 1.2 mA per emitter
    latch.latch_values(nx=1, tail_ma=2.915)
    with pytest.raises(ValueError, match="over the 3.5 mA limit"):
        latch.latch_values(nx=1, tail_ma=2.92)
    latch.latch_values(nx=2, tail_ma=5.83)
    with pytest.raises(ValueError, match="tail_ma 5.84 at nx 2"):
        latch.latch_values(nx=2, tail_ma=5.84)


def test_follower_current_just_past_icmax_is_refused():
    # simulation puts 1.209 times nominal through a follower
    assert latch.latch_values(follower_ma=2.89).follower_worst_ma < 3.5
    with pytest.raises(ValueError, match="worst case through one emitter"):
        latch.latch_values(follower_ma=2.9)


@pytest.mark.parametrize("follower_ma", [0.0, -0.75, math.nan])
def test_non_positive_or_missing_follower_is_refused(follower_ma):
    with pytest.raises(ValueError, match="follower_ma must be positive"):
        latch.latch_values(follower_ma=follower_ma)


@pytest.mark.parametrize("tail_ma", [0.0, -2.25, math.nan])
def test_non_positive_or_missing_tail_is_refused(tail_ma):
    with pytest.raises(ValueError, match="tail_ma must be positive"):
        latch.latch_values(tail_ma=tail_ma)


@pytest.mark.parametrize("name", ["tail_ma", "swing_mv", "follower_ma"])
def test_parameter_left_out_is_refused(name):
    with pytest.raises((TypeError, ValueError)):
        latch.latch_values(**{**DEFAULTS, name: None})


@pytest.mark.parametrize("generator", [latch.cml_latch, latch.cml_dff])
@pytest.mark.parametrize("nx", [0, 11, 1.0, "1"])
def test_nx_out_of_range_is_refused(generator, nx):
    with pytest.raises(ValueError, match="nx"):
        generator(nx=nx)


def test_nx_given_as_a_flag_is_refused():
    with pytest.raises(ValueError, match="nx"):
        latch.latch_values(nx=True)


def test_symmetric_tracks_keep_two_free_tracks():
    assert latch.symmetric_tracks(19.2, 80, 0.72) == (38, 41)
    with pytest.raises(ValueError, match="no symmetric pair"):
        latch.symmetric_tracks(19.2, 80, 0.48)


def test_symmetric_tracks_stay_inside_the_cell():
    assert latch.symmetric_tracks(19.2, 80, 18.96) == (0, 79)
    with pytest.raises(ValueError, match="no symmetric pair"):
        latch.symmetric_tracks(19.2, 80, 19.44)


# refused before drawing

BROKEN = {
    "swing": {"swing_mv": 390.0},
    "follower_off": {"follower_ma": 0.0},
    "follower_icmax": {"follower_ma": 2.9},
    "tail_icmax": {"tail_ma": 2.92},
    "nx_low": {"nx": 0},
    "nx_high": {"nx": 11},
}


@pytest.mark.parametrize("draw", [latch.draw_latch, latch.draw_flipflop])
@pytest.mark.parametrize("change", BROKEN.values(), ids=BROKEN.keys())
def test_a_set_that_breaks_a_limit_raises_before_drawing(draw, change):
    component = gf.Component()
    with pytest.raises(ValueError):
        draw(component, **{**DEFAULTS, **change})
    assert component.dbbox().empty()
    assert not list(component.ports)
    assert "rail_joins" not in component.info


@pytest.mark.parametrize("generator", [latch.cml_latch, latch.cml_dff])
def test_swing_at_the_lower_limit_draws(generator):
    cell = generator(swing_mv=250.0)
    assert cell.info["swing_mv"] == pytest.approx(250.0, rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: at a 380 mV request the loads' strips snap to 169.0 ohm, "
                   "380.2 mV, so the set is refused before drawing")
def test_swing_at_the_upper_limit_draws():
    cell = latch.cml_latch(swing_mv=380.0)
    assert cell.info["swing_mv"] == pytest.approx(380.0, rel=0.01)


# the drawn cells

@pytest.fixture(scope="module")
def latch_cell():
    return latch.cml_latch_1()


@pytest.fixture(scope="module")
def flipflop_cell():
    return latch.cml_dff_1()


@pytest.fixture(params=list(LIBRARY))
def cell(request):
    fixture = {"cml_latch_1": "latch_cell", "cml_dff_1": "flipflop_cell"}[request.param]
    return request.getfixturevalue(fixture)


def boxes(cell, layer):
    index = cell.kcl.layer(*layer)
    return [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()
            if not item.shape().is_text()]


def track_of(x):
    track = round((x - template.TRACK_OFFSET) / template.TRACK_PITCH)
    assert x == pytest.approx(template.track_x(track)), f"x = {x} is off the tracks"
    return track


def pin_box(cell, port):
    x, y = port.dcenter
    found = [box for box in boxes(cell, tech.METAL2_PIN)
             if box.center().x == pytest.approx(x) and box.bottom - 1e-9 <= y <= box.top + 1e-9]
    assert len(found) == 1, f"{port.name} has {len(found)} pin shapes"
    return found[0]


def test_ports_and_size(cell):
    sites, _ = LIBRARY[cell.name]
    assert {port.name for port in cell.ports} == {*SIGNAL_PINS, "VB", "VCC", "VEE"}
    (boundary,) = boxes(cell, tech.PR_BOUNDARY)
    assert boundary.left == pytest.approx(0.0) and boundary.bottom == pytest.approx(0.0)
    assert boundary.height() == pytest.approx(template.ROW_HEIGHT)
    assert boundary.width() == pytest.approx(sites * 0.48)
    assert template.sites_for(boundary.width()) == sites
    assert cell.info["sites"] == sites
    assert cell.info["width_um"] == pytest.approx(boundary.width())


def test_widths_of_the_library_cells(latch_cell, flipflop_cell):
    assert latch_cell.info["width_um"] == pytest.approx(38.40)
    assert flipflop_cell.info["width_um"] == pytest.approx(58.56)


def test_pin_pairs_are_symmetric_with_two_free_tracks(cell):
    ports = {port.name: port for port in cell.ports}
    sites = cell.info["sites"]
    for one, other in PAIRS:
        first, second = track_of(ports[one].dcenter[0]), track_of(ports[other].dcenter[0])
        assert first + second == sites - 1, f"{one} and {other} are not symmetric about the centre line"
        assert abs(first - second) - 1 >= 2, f"{one} and {other} have under two free tracks between them"
        assert template.track_x(first) + template.track_x(second) == pytest.approx(cell.info["width_um"])


def test_signal_pins_stay_clear_of_the_rails(cell):
    for port in cell.ports:
        if port.name not in SIGNAL_PINS:
            continue
        box = pin_box(cell, port)
        assert box.bottom >= template.PIN_Y[0] - 1e-9, f"{port.name} reaches down to {box.bottom}"
        assert box.top <= template.PIN_Y[1] + 1e-9, f"{port.name} reaches up to {box.top}"


def test_pins_sharing_a_track_keep_apart(cell):
    by_track = defaultdict(list)
    for port in cell.ports:
        if port.name in SIGNAL_PINS:
            by_track[track_of(port.dcenter[0])].append((pin_box(cell, port), port.name))
    for pins in by_track.values():
        pins.sort(key=lambda pin: pin[0].bottom)
        for (lower, lower_name), (upper, upper_name) in zip(pins, pins[1:]):
            gap = upper.bottom - lower.top
            assert gap >= template.METAL2_SPACE - 1e-9, f"{lower_name} and {upper_name} are {gap:.3f} um apart"


# against the schematic

def read_schematic(path):
    """Devices of a CDL subcircuit as ngspice reads it: npn13G2 with Nx, rppd with w and l in um."""
    devices = []
    ended = False
    try:
        text = cdl.spice_text(path.read_text())
    except cdl.CdlError as error:
        raise ValueError(f"{path.name}: cannot read {error}") from None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".subckt":
            continue
        if fields[0].lower() == ".ends":
            ended = True
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if not fields[0].upper().startswith("X") or not positional:
            raise ValueError(f"{path.name}: cannot read {line!r}")
        *nets, model = positional
        if model == "npn13G2" and len(nets) == 4 and "Nx" in parameters:
            devices.append({"model": model, "nets": nets, "nx": int(parameters["Nx"])})
        elif model == "rppd" and len(nets) == 3 and {"w", "l"} <= parameters.keys():
            devices.append({"model": model, "nets": nets, "w_um": round(float(parameters["w"]) * 1e6, 3),
                            "l_um": round(float(parameters["l"]) * 1e6, 3)})
        else:
            raise ValueError(f"{path.name}: cannot read {line!r}")
    if not ended:
        raise ValueError(f"{path.name} has no .ends")
    return devices


def schematic_of(name):
    return read_schematic(ROOT / "cdl" / f"{name}.cdl")


def schematic_resistors(devices):
    """Ohms between each pair of nets, strips in parallel."""
    groups = defaultdict(list)
    for device in devices:
        if device["model"] == "rppd":
            strip = primitives.strip_resistance(device["w_um"], device["l_um"], "rppd")
            groups[frozenset(device["nets"][:2])].append(strip)
    return {pair: 1 / sum(1 / strip for strip in strips) for pair, strips in groups.items()}


def role_of(pair):
    (node,) = pair - {"VCC", "VEE"}
    if "VCC" in pair:
        return "rl_ohm"
    if node.startswith("CKF"):
        return "pulldown_ohm"
    if node.endswith("TE"):
        return "re_ohm"
    raise AssertionError(f"resistor between {sorted(pair)} has no role")


def test_schematic_reader_refuses_a_garbled_deck(tmp_path):
    text = (ROOT / "cdl" / "cml_latch_1.cdl").read_text()
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(text.replace(" l=8.025e-6", "", 1))
    with pytest.raises(ValueError, match="cannot read"):
        read_schematic(garbled)
    truncated = tmp_path / "truncated.cdl"
    truncated.write_text(text.split(".ends")[0])
    with pytest.raises(ValueError, match="no .ends"):
        read_schematic(truncated)
    with pytest.raises(FileNotFoundError):
        read_schematic(tmp_path / "missing.cdl")


def test_devices_match_the_schematic(cell):
    expected = Counter()
    for device in schematic_of(cell.name):
        if device["model"] == "npn13G2":
            expected[("npn13G2", device["nx"])] += 1
        else:
            expected[("rppd", device["w_um"], device["l_um"])] += 1
    drawn = Counter()
    drawn[("npn13G2", 1)] = len(boxes(cell, EMITTER_WINDOW))
    for body in boxes(cell, tech.POLYRES):
        drawn[("rppd", round(body.width(), 3), round(body.height(), 3))] += 1
    assert drawn == expected


def test_device_counts_of_the_plan(latch_cell, flipflop_cell):
    assert len(boxes(latch_cell, EMITTER_WINDOW)) == 9
    assert len(boxes(flipflop_cell, EMITTER_WINDOW)) == 16


def test_reported_resistors_agree_with_the_schematic(cell):
    _, latches = LIBRARY[cell.name]
    roles = Counter()
    for pair, ohm in schematic_resistors(schematic_of(cell.name)).items():
        role = role_of(pair)
        roles[role] += 1
        assert cell.info[role] == pytest.approx(ohm, rel=0.01), f"{role} against {sorted(pair)}"
    assert roles == {"rl_ohm": 2 * latches, "re_ohm": latches, "pulldown_ohm": 2}


def test_reported_swing_agrees_with_the_schematic_loads(cell):
    loads = [ohm for pair, ohm in schematic_resistors(schematic_of(cell.name)).items() if "VCC" in pair]
    for load in loads:
        assert cell.info["swing_mv"] == pytest.approx(load * DEFAULTS["tail_ma"], rel=0.01)
    assert cell.info["swing_mv"] == pytest.approx(DEFAULTS["swing_mv"], rel=0.01)
    assert cell.info["swing_mv"] <= 380.0


def test_reported_resistors_agree_with_the_sizing(cell):
    values = latch.latch_values(**DEFAULTS)
    for role in ("rl_ohm", "re_ohm", "pulldown_ohm"):
        assert cell.info[role] == pytest.approx(getattr(values, role), rel=0.01), role


@pytest.mark.parametrize("name", list(LIBRARY))
def test_schematic_notes_quote_the_sizing(name):
    text = (ROOT / "cdl" / f"{name}.cdl").read_text()
    values = latch.latch_values(**DEFAULTS)
    assert f"RL = {values.rl_ohm:.1f} ohm" in text
    assert f"RE = {values.re_ohm:.1f} ohm" in text
    assert f"{values.pulldown_ohm / 1000:.2f} kohm" in text


# rail joins

def joins_on(cell, net):
    return [join for join in cell.info["rail_joins"] if join["net"] == net]


def state_totals(joins):
    """Current drawn in each named state, by the group that the state belongs to."""
    groups = defaultdict(Counter)
    for join in joins:
        if isinstance(join["ma"], dict):
            for state, current in join["ma"].items():
                group = state.rsplit(":", 1)[0] if ":" in state else ""
                groups[group][state] += current
    return groups


def fixed_currents(joins):
    return sorted(join["ma"] for join in joins if not isinstance(join["ma"], dict))


def test_latch_loads_switch_between_q_and_q_n(latch_cell):
    vcc = joins_on(latch_cell, "VCC")
    assert sorted(tuple(join["ma"].items()) for join in vcc if isinstance(join["ma"], dict)) == [
        (("Q", 2.25),), (("Q_N", 2.25),)]
    assert fixed_currents(vcc) == pytest.approx([0.75, 0.75])


def test_flipflop_loads_switch_by_latch(flipflop_cell):
    vcc = joins_on(flipflop_cell, "VCC")
    states = sorted(state for join in vcc if isinstance(join["ma"], dict) for state in join["ma"])
    assert states == ["master:Q", "master:Q_N", "slave:Q", "slave:Q_N"]
    assert fixed_currents(vcc) == pytest.approx([0.75, 0.75])


def test_every_state_of_a_group_draws_the_same(cell):
    _, latches = LIBRARY[cell.name]
    groups = state_totals(joins_on(cell, "VCC"))
    assert len(groups) == latches
    for group, totals in groups.items():
        assert len(totals) == 2, f"group {group!r} has states {sorted(totals)}"
        for state, total in totals.items():
            assert total == pytest.approx(2.25), f"state {state}"


def test_vee_joins_carry_the_tails_and_pulldowns(cell):
    _, latches = LIBRARY[cell.name]
    vee = joins_on(cell, "VEE")
    assert not any(isinstance(join["ma"], dict) for join in vee)
    drawing = [current for current in fixed_currents(vee) if current > 0]
    assert drawing == pytest.approx([0.75, 0.75] + [2.25] * latches)


def test_ring_ties_carry_nothing(cell):
    ties = [join for join in cell.info["rail_joins"] if not template.carries_current(join)]
    assert len(ties) == 2
    for tie in ties:
        assert tie["net"] == "VEE"
        assert tie["ma"] == 0 and tie["worst_ma"] == 0


def test_current_in_equals_current_out_in_every_state(cell):
    groups = state_totals(joins_on(cell, "VCC"))
    fixed = sum(fixed_currents(joins_on(cell, "VCC")))
    drawn_out = sum(fixed_currents(joins_on(cell, "VEE")))
    for choice in product(*(sorted(totals) for totals in groups.values())):
        drawn_in = fixed + sum(groups[group][state] for group, state in zip(groups, choice))
        assert drawn_in == pytest.approx(drawn_out), f"states {choice}"


def test_joins_are_sized_for_their_worst_current(cell):
    values = latch.latch_values(**DEFAULTS)
    for join in cell.info["rail_joins"]:
        nominal = max(join["ma"].values()) if isinstance(join["ma"], dict) else join["ma"]
        if nominal == pytest.approx(2.25):
            assert join["worst_ma"] == pytest.approx(values.tail_worst_ma)
        elif nominal == pytest.approx(0.75):
            assert join["worst_ma"] == pytest.approx(values.follower_worst_ma)
        assert join["worst_ma"] >= tech.WORST_CURRENT_FACTOR * nominal - 1e-9


def test_joins_lie_inside_the_cell(cell):
    width = cell.info["width_um"]
    for join in cell.info["rail_joins"]:
        left, right = join["x"]
        assert 0 <= left < right <= width, f"{join['net']} join at {join['x']}"


def test_build_writes_both_cells_and_their_joins(tmp_path, latch_cell, flipflop_cell):
    from glowswing import build
    assert build.main(["--gds", str(tmp_path), "cml_latch_1", "cml_dff_1"]) == 0
    for cell in (latch_cell, flipflop_cell):
        assert (tmp_path / f"{cell.name}.gds").stat().st_size > 0
        record = json.loads((tmp_path / f"{cell.name}.joins.json").read_text())
        assert record == {"cell": cell.name, "joins": list(cell.info["rail_joins"])}


# the clock track between a follower and its pull-down

def test_follower_track_just_past_its_current_is_refused():
    size = latch.sizing(1, 2.25, 350.0, 0.75)
    device = primitives.add_hbt(gf.Component(), 0.0, 0.0, 1)
    latch.follower_current(gf.Component(), device, 3.0, size, latch.CLOCK_TRACK_Y["ckf"])
    limit = latch.FOLLOWER_TRACK_WIDTH * tech.EM_METAL_MA_PER_UM
    heavy = replace(size, values=replace(size.values, follower_worst_ma=limit + 0.01))
    with pytest.raises(ValueError, match="too narrow for the follower's current"):
        latch.follower_current(gf.Component(), device, 3.0, heavy, latch.CLOCK_TRACK_Y["ckf"])
    exact = replace(size, values=replace(size.values, follower_worst_ma=limit))
    latch.follower_current(gf.Component(), device, 3.0, exact, latch.CLOCK_TRACK_Y["ckf"])
