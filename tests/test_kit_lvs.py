import os
import shutil
from pathlib import Path

import pytest

from glowswing import build, kit_lvs
from glowswing.kit_lvs import Miss, Outcome, verdict

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

DUMMIES = Miss("shorted dummies", frozenset({"P1D1"}))


def outcome(log=kit_lvs.MATCH, unpaired=(), circuits=(("cell", "CELL"),), returncode=0, extracted=".SUBCKT cell"):
    return Outcome("cell", returncode, log, extracted, list(circuits), list(unpaired), 3)


# verdicts

def test_match_passes():
    assert verdict(outcome()) == ("PASS", "3 device pairs match")


def test_mismatch_fails():
    state, reason = verdict(outcome(kit_lvs.MISMATCH, [("$6", "RL1")]))
    assert state == "FAIL" and "RL1" in reason


@pytest.mark.parametrize("log", ["", "LVS Total Run time 3.8 seconds", f"{kit_lvs.MATCH}\n{kit_lvs.MISMATCH}"])
def test_log_without_one_verdict_fails(log):
    assert verdict(outcome(log))[0] == "FAIL"


def test_failed_run_fails():
    assert verdict(outcome(returncode=1))[0] == "FAIL"
    assert verdict(Outcome("cell", problem="build/gds/cell.gds is missing"))[0] == "FAIL"


def test_schematic_that_read_as_nothing_fails():
    assert verdict(outcome(kit_lvs.MISMATCH, circuits=[("cml_buf_1", None)]))[0] == "FAIL"
    assert verdict(outcome(kit_lvs.MISMATCH, circuits=[]))[0] == "FAIL"


def test_match_with_unpaired_devices_fails():
    assert verdict(outcome(unpaired=[(None, "P1D1")]))[0] == "FAIL"


# listed misses

def test_listed_miss_holds_exactly():
    assert verdict(outcome(kit_lvs.MISMATCH, [(None, "P1D1")]), DUMMIES)[0] == "MISS"


@pytest.mark.parametrize("unpaired", [[(None, "P1D1"), ("$6", "RL1")], [("$6", "RL1"), (None, "P1D1")],
                                      [("$3", None)], []])
def test_listed_miss_with_other_differences_fails(unpaired):
    assert verdict(outcome(kit_lvs.MISMATCH, unpaired), DUMMIES)[0] == "FAIL"


def test_listed_miss_that_passes_fails():
    state, reason = verdict(outcome(), DUMMIES)
    assert state == "FAIL" and "off the list" in reason


def test_rails_only_miss_needs_an_empty_layout_netlist():
    empty = outcome(kit_lvs.MISMATCH, circuits=[], extracted="* Extracted by KLayout\n")
    assert verdict(empty, kit_lvs.RAILS_ONLY)[0] == "MISS"
    assert verdict(empty)[0] == "FAIL"
    drawn = outcome(kit_lvs.MISMATCH, circuits=[], extracted=".SUBCKT cml_fill_1 VB VCC VEE\n")
    assert verdict(drawn, kit_lvs.RAILS_ONLY)[0] == "FAIL"


# runs of the kit's deck

@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_lvs")
    assert build.main(["--gds", str(folder / "gds"), "cml_buf_1"]) == 0
    return folder


def test_buffer_passes(buffer):
    result = kit_lvs.run_cell("cml_buf_1", buffer / "gds", ROOT / "cdl", buffer / "runs", PYTHON)
    assert verdict(result) == ("PASS", "7 device pairs match")


def test_buffer_with_subcircuit_calls_fails(buffer):
    # the kit's reader takes each X line for a call of an empty subcircuit, and says only "don't match"
    schematic = buffer / "calls"
    schematic.mkdir()
    shutil.copy(CASES / "cml_buf_1_subckt_calls.cdl", schematic / "cml_buf_1.cdl")
    result = kit_lvs.run_cell("cml_buf_1", buffer / "gds", schematic, buffer / "calls_runs", PYTHON)
    assert kit_lvs.MISMATCH in result.log
    assert verdict(result)[0] == "FAIL"


def test_missing_layout_fails(tmp_path):
    assert kit_lvs.main(["--gds", str(tmp_path), "--out", str(tmp_path / "runs"), "--python", PYTHON,
                         "cml_buf_1"]) == 1
    assert "FAIL" in (tmp_path / "runs" / "summary.txt").read_text()


def test_no_cell_named_fails(tmp_path):
    assert kit_lvs.main(["--out", str(tmp_path)]) == 1
