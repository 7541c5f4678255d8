"""Terminal capacitances of the primitives gallery, from one small-signal run per corner."""

import shutil
from pathlib import Path

from glowswing.ngspice import figures, model_lines, run

from .corners import Corner

CELL = "cml_primitives"

# well below the corner of any terminal's resistor and its capacitance
FREQUENCY_HZ = 1e9


def figure(terminal: str) -> str:
    return f"cap_{terminal.lower()}_f"


def deck(corner: Corner, netlist: Path, ports: list[str], rails: list[str]) -> str:
    """Every port held at 0 V, and each terminal driven in turn by a unit AC source.

    We take the capacitance at zero bias because the gallery's devices have no
    operating point of their own.
    """
    terminals = [port for port in ports if port not in rails]
    lines = [f"* {CELL} terminal capacitance at {corner.name}"]
    lines += model_lines(corner.process, hbt=corner.hbt, res=corner.res, cap=corner.cap)
    lines += [f'.include "{netlist}"', f".temp {corner.temp:g}"]

    # At 125 C the kit's npn13G2 finds no zero-bias operating point on its own (its
    # thermal node reads NaN and the matrix goes singular), so every node starts at 0 V.
    lines += [".nodeset all=0", ""]

    # terminal sources
    lines += [f"v{terminal.lower()} {terminal.lower()} 0 dc 0 ac 0" for terminal in terminals]
    lines += [f"v{rail.lower()} {rail.lower()} 0 0" for rail in rails] + [""]
    lines += ["xgallery " + " ".join(port.lower() for port in ports) + f" {CELL}", ""]

    # one AC point per terminal
    lines += [".control", "set num_threads=1"]
    previous = None
    for terminal in terminals:
        source = f"v{terminal.lower()}"
        if previous:
            lines.append(f"alter @{previous}[acmag] = 0")
        lines += [
            f"alter @{source}[acmag] = 1",
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let {figure(terminal)} = -imag(i({source})) / (2 * pi * {FREQUENCY_HZ:g})",
            f"print {figure(terminal)}",
        ]
        previous = source
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(output: str, terminals: list[str]) -> dict[str, float]:
    found = figures(output, [figure(terminal) for terminal in terminals])
    capacitance = {terminal: found[figure(terminal)] for terminal in terminals}
    for terminal, value in capacitance.items():
        if not value > 0:
            raise ValueError(f"terminal {terminal} of {CELL} came out at {value:.3g} F")
    return capacitance


def capacitances(corner: Corner, netlist: Path, ports: list[str], rails: list[str], folder: Path) -> dict[str, float]:
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    terminals = [port for port in ports if port not in rails]
    return read(run(deck(corner, netlist, ports, rails), folder), terminals)
