import math
import re
from collections import Counter
from pathlib import Path

import pytest

from glowswing import cdl, tech, template
from glowswing.cells import buf


# derived values and limits

def test_defaults_give_150_and_100_ohm():
    values = buf.buffer_values()
    assert values["rl_ohm"] == pytest.approx(150.0)
    assert values["re_ohm"] == pytest.approx(100.0)


def test_re_follows_vbe_at_the_emitter_current():
    # at 2 mA per emitter RE takes the whole 0.2 V, at 1 mA per emitter the model's 38 mV of VBE more
    assert buf.buffer_values(nx=2, tail_ma=4.0)["re_ohm"] == pytest.approx(50.0)
    expected = (0.2 + 0.90799 - 0.87001) / 2e-3
    assert buf.buffer_values(nx=2, tail_ma=2.0)["re_ohm"] == pytest.approx(expected)


def test_swing_just_past_its_limits_is_refused():
    buf.buffer_values(swing_mv=380.0)
    buf.buffer_values(swing_mv=250.0)
    with pytest.raises(ValueError, match="swing_mv 380.5 is outside 250.0 to 380.0 mV"):
        buf.buffer_values(swing_mv=380.5)
    with pytest.raises(ValueError, match="swing_mv"):
        buf.buffer_values(swing_mv=249.5)
    with pytest.raises(ValueError, match="swing_mv"):
        buf.buffer_values(swing_mv=math.nan)


def test_tail_current_per_emitter_just_past_icmax_is_refused():
    buf.buffer_values(nx=1, tail_ma=2.9)
    with pytest.raises(ValueError, match="over the 3.5 mA limit"):
        buf.buffer_values(nx=1, tail_ma=2.95)
    buf.buffer_values(nx=2, tail_ma=5.8)
    with pytest.raises(ValueError, match="tail_ma 5.9 at nx 2"):
        buf.buffer_values(nx=2, tail_ma=5.9)


@pytest.mark.parametrize("tail_ma", [0.0, -2.0, math.nan])
def test_non_positive_or_missing_tail_is_refused(tail_ma):
    with pytest.raises(ValueError, match="tail_ma must be positive"):
        buf.buffer_values(tail_ma=tail_ma)


@pytest.mark.parametrize("nx", [0, 11])
def test_nx_out_of_range_is_refused(nx):
    with pytest.raises(ValueError, match="nx"):
        buf.cml_buf(nx=nx)


# the drawn cell

@pytest.fixture(scope="module")
def cell():
    return buf.cml_buf_1()


def boxes(cell, layer):
    index = cell.kcl.layer(*layer)
    return [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each()
            if not item.shape().is_text()]


def test_ports_and_size(cell):
    assert {port.name for port in cell.ports} == {"A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"}
    (boundary,) = boxes(cell, tech.PR_BOUNDARY)
    assert boundary.height() == pytest.approx(template.ROW_HEIGHT)
    assert boundary.width() == pytest.approx(13.44)
    assert template.sites_for(boundary.width()) == 28


def test_pins_of_a_pair_keep_two_free_tracks_about_the_centre(cell):
    ports = {port.name: port for port in cell.ports}
    tracks = {}
    for name in ("A", "A_N", "Y", "Y_N"):
        x = ports[name].dcenter[0]
        track = round((x - template.TRACK_OFFSET) / template.TRACK_PITCH)
        assert x == pytest.approx(template.track_x(track))
        tracks[name] = track
    width = cell.info["width_um"]
    for one, other in (("A", "A_N"), ("Y", "Y_N")):
        assert abs(tracks[one] - tracks[other]) == 3
        assert template.track_x(tracks[one]) + template.track_x(tracks[other]) == pytest.approx(width)


def schematic_devices():
    devices = Counter()
    for line in cdl.spice_text(Path("cdl/cml_buf_1.cdl").read_text()).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if "npn13G2" in fields:
            devices[("npn13G2", fields[-1])] += 1
        elif "rppd" in fields:
            sizes = dict(re.findall(r"(\w+)=([\d.e-]+)", line))
            devices[("rppd", round(float(sizes["w"]) * 1e6, 3), round(float(sizes["l"]) * 1e6, 3))] += 1
    return devices


def test_devices_match_the_schematic(cell):
    drawn = Counter()
    drawn[("npn13G2", "Nx=1")] = len(boxes(cell, (33, 0)))
    for body in boxes(cell, tech.POLYRES):
        drawn[("rppd", round(body.width(), 3), round(body.height(), 3))] += 1
    assert drawn == schematic_devices()


def test_build_writes_the_named_cells(tmp_path):
    from glowswing import build
    assert build.main(["--gds", str(tmp_path), "cml_buf_1"]) == 0
    assert (tmp_path / "cml_buf_1.gds").stat().st_size > 0
    with pytest.raises(SystemExit):
        build.main(["--gds", str(tmp_path), "nocell"])
