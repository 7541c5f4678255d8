"""Schematic-level runs of the buffer-stack and shared-VB cases of the second plan review."""

from pathlib import Path

import pytest

from glowswing import ngspice

CASES = Path(__file__).parent / "cases"

SHIFT_DIODE = ".subckt SHIFT top bottom sub\nXD top top bottom sub npn13G2 Nx=1\n.ends SHIFT"
SHIFT_SHORT = ".subckt SHIFT top bottom sub\nVSH top bottom 0\n.ends SHIFT"


def run_stack(tmp_path, shift, vdd, temp, vb):
    deck = (CASES / "buffer_stack.sp").read_text()
    deck = deck.replace(".param vdd=3.15 vb=1.033 diode=1", f".param vdd={vdd} vb={vb}")
    title, body = deck.split("\n", 1)
    text = "\n".join([title, *ngspice.model_lines(), f".temp {temp}", shift, body])
    out = ngspice.run(text, tmp_path / f"stack_{temp}_{len(shift)}")
    return ngspice.figures(out, ["vce_tail_v", "vbc_tail_v"])


def test_three_device_buffer_overstresses_its_tail(tmp_path):
    figures = run_stack(tmp_path, SHIFT_SHORT, 3.15, 125, 1.033)
    assert figures["vce_tail_v"] > 1.6


def test_level_diode_holds_tail_within_limits(tmp_path):
    hot = run_stack(tmp_path, SHIFT_DIODE, 3.15, 125, 1.033)
    cold = run_stack(tmp_path, SHIFT_DIODE, 2.85, -40, 1.153)
    assert hot["vce_tail_v"] < 1.4
    assert cold["vbc_tail_v"] < 0.4


def run_tail(tmp_path, nx, re_ohm):
    deck = (CASES / "tail_nx.sp").read_text().replace("{NX}", str(nx)).replace("{RE}", f"{re_ohm:.3f}")
    title, body = deck.split("\n", 1)
    out = ngspice.run("\n".join([title, *ngspice.model_lines(), ".temp 25", body]), tmp_path / f"tail_{nx}_{re_ohm:.0f}")
    return ngspice.figures(out, ["tail_ma"])["tail_ma"]


def test_fixed_degeneration_overdrives_a_wider_tail(tmp_path):
    assert run_tail(tmp_path, 2, 100.0) > 2.2


def test_degeneration_from_shared_rail_restores_tail(tmp_path):
    re_ohm = (1.108 - 0.870) / 2e-3
    assert run_tail(tmp_path, 2, re_ohm) == pytest.approx(2.0, rel=0.02)
