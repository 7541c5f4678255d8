"""npn13G2 VBE from the device bench against the table the cells are sized from."""

import math
from pathlib import Path

import pytest

from glowswing import ngspice, tech

DECK = Path(__file__).resolve().parents[1] / "benches" / "devices.sp"
TOLERANCE_V = 0.005


def figure_name(celsius: int, milliamps: float) -> str:
    tag = f"m{-celsius}" if celsius < 0 else str(celsius)
    return f"vbe_vcb1_{milliamps:g}ma_{tag}c_v"


def vbe_misses(found: dict[str, float], table: dict, tolerance_v: float) -> list[str]:
    misses = []
    for (celsius, milliamps), expected in sorted(table.items()):
        name = figure_name(celsius, milliamps)
        if name not in found:
            raise ValueError(f"figure {name} is missing")
        value = found[name]
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}")
        if abs(value - expected) > tolerance_v:
            misses.append(f"{name} = {value:.4f}, table {expected:.3f}")
    return misses


def table_figures(shift_v: float = 0.0) -> dict[str, float]:
    return {figure_name(*key): value + shift_v for key, value in tech.VBE_V.items()}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    text = ngspice.run(DECK.read_text(), tmp_path_factory.mktemp("devices"))
    return ngspice.figures(text, [figure_name(*key) for key in tech.VBE_V])


def test_vbe_matches_table(bench):
    assert vbe_misses(bench, tech.VBE_V, TOLERANCE_V) == []


def test_vbe_at_vce_one_volt_is_printed(bench):
    for celsius, milliamps in tech.VBE_V:
        assert figure_name(celsius, milliamps).replace("vcb1", "vce1") in bench


@pytest.mark.parametrize("shift_v", [0.0051, -0.0051])
def test_just_past_tolerance_fails(shift_v):
    for name in table_figures():
        found = table_figures()
        found[name] += shift_v
        assert len(vbe_misses(found, tech.VBE_V, TOLERANCE_V)) == 1


def test_just_inside_tolerance_passes():
    assert vbe_misses(table_figures(0.0049), tech.VBE_V, TOLERANCE_V) == []
    assert vbe_misses(table_figures(-0.0049), tech.VBE_V, TOLERANCE_V) == []


def test_missing_figure_raises():
    found = table_figures()
    del found[figure_name(125, 2.0)]
    with pytest.raises(ValueError, match="missing"):
        vbe_misses(found, tech.VBE_V, TOLERANCE_V)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_non_finite_figure_raises(value):
    text = "\n".join(f"{name} = {value if n == 0 else found}" for n, (name, found) in enumerate(table_figures().items()))
    with pytest.raises(ValueError):
        vbe_misses(ngspice.figures(text), tech.VBE_V, TOLERANCE_V)


def test_garbled_bench_output_raises():
    with pytest.raises(ValueError, match="not a number"):
        ngspice.figures(f"{figure_name(25, 1.0)} = 0.87V(b)\n", [figure_name(25, 1.0)])
