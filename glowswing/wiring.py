"""Extracted wiring capacitance of the latch nodes, against the floorplan sketch: python -m glowswing.wiring CELL..."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SUPPLIES = ("VCC", "VEE", "VB")

# The floorplan sketch of the divider study, in fF on each node: route at 70 aF/um and the load feed
# bars. The flip-flop's slave nodes leave out the 7 um to the divider's output stage (0.5 fF), and
# the lone latch takes the master's figures, which are the sketch's nearest.
SKETCH_FF = {
    "cml_dff_1": {"mq_n": 3.9, "mq": 4.4, "Q": 4.4, "Q_N": 3.9, "ckf": 2.4, "ckf_n": 2.4},
    "cml_latch_1": {"Q_N": 3.9, "Q": 4.4, "ckf": 2.4, "ckf_n": 2.4},
}

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class WiringError(ValueError):
    pass


@dataclass
class Node:
    name: str
    to_supply_f: float
    to_signal_f: dict[str, float]

    @property
    def total_f(self) -> float:
        return self.to_supply_f + sum(self.to_signal_f.values())


def value_f(text: str) -> float:
    found = VALUE.match(text)
    if not found:
        raise WiringError(f"capacitance {text!r} is no number")
    suffix = found.group(2).lower()
    if suffix[:1] not in SCALE or (suffix and suffix not in (suffix[:1], suffix[:1] + "f")):
        raise WiringError(f"capacitance {text!r} has an unknown unit")
    value = float(found.group(1)) * SCALE[suffix[:1]]
    if not value >= 0:
        raise WiringError(f"capacitance {text!r} is negative")
    return value


def capacitors(text: str) -> list[tuple[str, str, float]]:
    """Every capacitor of a flat netlist as (node, node, farad), continuation lines joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"capacitor line {line!r} is short")
        found.append((words[1], words[2], value_f(words[3])))
    return found


def node(text: str, name: str) -> Node:
    """Every extracted capacitor on one node, split into supplies and other signal nets."""
    supply, signal = 0.0, {}
    seen = False
    for first, second, farad in capacitors(text):
        ends = [first.lower(), second.lower()]
        if name.lower() not in ends:
            continue
        seen = True
        other = second if first.lower() == name.lower() else first
        if other.lower() == name.lower():
            continue
        if other.upper() in SUPPLIES:
            supply += farad
        else:
            signal[other] = signal.get(other, 0.0) + farad
    if not seen:
        raise WiringError(f"no capacitor touches node {name}")
    return Node(name, supply, signal)


def report(cell: str, netlist: Path) -> list[str]:
    if cell not in SKETCH_FF:
        raise WiringError(f"the floorplan sketch gives no figures for {cell}")
    path = Path(netlist)
    if not path.is_file():
        raise WiringError(f"netlist {path} is missing")
    text = path.read_text()
    lines = []
    worst = None
    for name, sketch in SKETCH_FF[cell].items():
        found = node(text, name)
        over = found.total_f * 1e15 - sketch
        lines.append(f"{name.lower()}_ff = {found.total_f * 1e15:.2f}")
        lines.append(f"# {name}: {found.to_supply_f * 1e15:.2f} fF to the supplies, "
                     f"{(found.total_f - found.to_supply_f) * 1e15:.2f} fF to other signal nets, sketch {sketch:.1f} fF")
        if worst is None or over > worst[1]:
            worst = (name, over)
    lines.append(f"over_sketch_ff = {worst[1]:.2f}")
    lines.append(f"# largest excess on {worst[0]}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.wiring")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"), help="folder of CELL.spice")
    arguments = parser.parse_args(argv)
    try:
        for cell in arguments.cells:
            print(f"# {cell}")
            print("\n".join(report(cell, arguments.extracted / f"{cell}.spice")))
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
