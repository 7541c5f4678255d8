"""The kit's own KLayout LVS deck on built cells against their CDL: python -m glowswing.kit_lvs --out DIR CELL..."""

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from glowswing.ngspice import KIT, pdk_root

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
TIMEOUT_S = 600


@dataclass(frozen=True)
class Miss:
    """A run that must fail in exactly this way: schematic devices left without a layout partner,
    or a layout side that holds no circuit at all."""
    reason: str
    unpaired: frozenset[str] = frozenset()
    empty: bool = False


# A cell of rails alone gives the kit's extraction no net that reaches a device, so its layout
# netlist is empty and the deck's strict port check finds none of the ports, whatever the CDL says.
RAILS_ONLY = Miss("rails alone, so the layout netlist holds no circuit for the strict port check", empty=True)

# The kit's extraction leaves the gallery's four shorted dummies out of the layout's netlist, even
# with --no_simplify, while its reader keeps them in the schematic, combined into one device under
# the first one's name. signoff pairs them with the drawn ones, so they stay in the CDL.
LISTED_MISSES = {
    "cml_primitives": Miss("the four shorted dummies of P1 are in no layout netlist", frozenset({"P1D1"})),
    "cml_fill_1": RAILS_ONLY,
    "cml_fill_2": RAILS_ONLY,
    "cml_fill_4": RAILS_ONLY,
    "cml_fill_8": RAILS_ONLY,
}


@dataclass
class Outcome:
    cell: str
    returncode: int | None = None
    log: str = ""
    extracted: str = ""
    circuits: list[tuple[str | None, str | None]] = field(default_factory=list)
    unpaired: list[tuple[str | None, str | None]] = field(default_factory=list)
    paired: int = 0
    problem: str = ""


def deck_path() -> Path:
    path = pdk_root() / KIT / DECK
    if not path.is_file():
        raise FileNotFoundError(f"the kit's LVS deck is not at {path}")
    return path


def read_database(outcome: Outcome, path: Path) -> None:
    """Circuit pairs, and every device pair that is not a plain match, from the run's cross-reference."""
    if not path.is_file():
        outcome.problem = f"no cross-reference {path.name}"
        return
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    reference = lvs.xref()
    if reference is None:
        outcome.problem = f"{path.name} holds no cross-reference"
        return
    for pair in reference.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        outcome.circuits.append((layout and layout.name, schematic and schematic.name))
        for devices in reference.each_device_pair(pair):
            if devices.status() == db.NetlistCrossReference.Match:
                outcome.paired += 1
            else:
                first, second = devices.first(), devices.second()
                outcome.unpaired.append((first and first.expanded_name(), second and second.expanded_name()))


def verdict(outcome: Outcome, miss: Miss | None = None) -> tuple[str, str]:
    """PASS, MISS (a listed miss, exactly) or FAIL, with the reason."""
    if outcome.problem:
        return "FAIL", outcome.problem
    if outcome.returncode != 0:
        return "FAIL", f"run_lvs.py ended with code {outcome.returncode}"
    matched, refused = MATCH in outcome.log, MISMATCH in outcome.log
    if matched == refused:
        return "FAIL", "the log holds no single verdict line"
    if miss and matched:
        return "FAIL", f"the listed miss passes now, take it off the list ({miss.reason})"

    # circuits
    if not outcome.circuits:
        if miss and miss.empty and ".SUBCKT" not in outcome.extracted.upper():
            return "MISS", f"listed: {miss.reason}"
        return "FAIL", "the cross-reference holds no circuit"
    lone = [pair for pair in outcome.circuits if None in pair]
    if lone:
        return "FAIL", f"circuits without a partner (layout, schematic): {lone}"

    # devices
    if matched and outcome.unpaired:
        return "FAIL", f"the log says match, but devices are unpaired: {outcome.unpaired}"
    if miss and miss.unpaired:
        expected = [(None, name) for name in sorted(miss.unpaired)]
        if sorted(outcome.unpaired, key=str) == expected:
            return "MISS", f"listed: {miss.reason}; schematic {' '.join(sorted(miss.unpaired))} unpaired"
        return "FAIL", f"unpaired devices (layout, schematic): {outcome.unpaired}, listed only {expected}"
    if refused:
        return "FAIL", f"netlists don't match; unpaired devices (layout, schematic): {outcome.unpaired}"
    return "PASS", f"{outcome.paired} device pairs match"


def run_cell(cell: str, gds: Path, cdl: Path, out: Path, python: str) -> Outcome:
    outcome = Outcome(cell)
    layout, schematic = gds / f"{cell}.gds", cdl / f"{cell}.cdl"
    for path in (layout, schematic):
        if not path.is_file():
            outcome.problem = f"{path} is missing"
            return outcome
    folder = out / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(deck_path()), f"--layout={layout.resolve()}", f"--netlist={schematic.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}"]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except (OSError, subprocess.TimeoutExpired) as error:
        outcome.problem = f"run_lvs.py did not run: {error}"
        return outcome
    (folder / "run.log").write_text(result.stdout + result.stderr)

    # run_lvs.py ends with code 0 when the netlists differ, so the deck's own log decides
    outcome.returncode = result.returncode
    deck_log = folder / f"{cell}.log"
    outcome.log = deck_log.read_text(errors="replace") if deck_log.is_file() else ""
    extracted = folder / f"{cell}_extracted.cir"
    outcome.extracted = extracted.read_text(errors="replace") if extracted.is_file() else ""
    read_database(outcome, folder / f"{cell}.lvsdb")
    return outcome


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.kit_lvs")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds")
    parser.add_argument("--cdl", type=Path, default=Path("cdl"), help="folder of CELL.cdl")
    parser.add_argument("--out", type=Path, default=Path("build/kit_lvs"), help="a run folder per cell goes here")
    parser.add_argument("--python", default=os.environ.get("PYTHON_EXE", "python3"),
                        help="a Python with the klayout module, for run_lvs.py")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    if not arguments.cells:
        print("no cell named", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    failures = 0
    lines = []
    for cell in arguments.cells:
        try:
            outcome = run_cell(cell, arguments.gds, arguments.cdl, arguments.out, arguments.python)
        except (OSError, RuntimeError) as error:
            outcome = Outcome(cell, problem=str(error))
        state, reason = verdict(outcome, LISTED_MISSES.get(cell))
        failures += state == "FAIL"
        lines.append(f"{cell} {state} {reason}")
        print(lines[-1], flush=True)
    (arguments.out / "summary.txt").write_text("\n".join(lines) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
