"""Largest VCE and forward VBC of every HBT of the listed cells over their static input states."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from glowswing import ngspice

HBT_MODEL = "npn13g2"
HBT_TERMINALS = ("c", "b", "e")
SUPPLIES = ("vcc", "vee")
BIAS_PORT = "vb"
BIAS_CELL = "cml_bias_1"
DUT = "xdut"

SWING_V = 0.3
FIRST_HOLD_S = 2e-9
HOLD_S = 1e-9
RAMP_S = 20e-12
MAX_STEP_S = 5e-12
DATA_FILE = "levels.txt"


@dataclass
class Element:
    name: str
    nodes: list[str]
    model: str = ""


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)


@dataclass
class Hbt:
    path: str
    c: str
    b: str
    e: str


@dataclass
class Reading:
    value: float
    cell: str
    device: str
    state: str


# netlist reading

def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined and comments dropped, in lower case."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", raw.split("$")[0].split(";")[0]).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(tokens: list[str]) -> tuple[list[str], str]:
    """Nodes and model of one element line; a subcircuit call ends its nodes with the model."""
    name = tokens[0]
    plain = [token for token in tokens[1:] if "=" not in token]
    if name.startswith("x"):
        if len(plain) < 2:
            raise ValueError(f"instance {name} has no nodes or no model")
        return plain[:-1], plain[-1]
    count = 4 if name.startswith("m") else 2
    if len(plain) < count:
        raise ValueError(f"element {name} has fewer than {count} nodes")
    return plain[:count], ""


def parse_netlist(text: str) -> dict[str, Subckt]:
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subckt {tokens[1:2]} opens inside {current.name}")
            if len(tokens) < 2:
                raise ValueError("subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subckt(tokens[1], ports)
        elif tokens[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None and not tokens[0].startswith("."):
            nodes, model = element_nodes(tokens)
            current.elements.append(Element(tokens[0], nodes, model))
    if current is not None:
        raise ValueError(f"subckt {current.name} has no .ends")
    return subckts


def flatten(subckts: dict[str, Subckt], cell: str, prefix: str = DUT,
            nets: dict[str, str] | None = None) -> tuple[list[Hbt], dict[str, set[str]]]:
    """HBTs and the terminal roles met on each net, with nets named as ngspice names them."""
    subckt = subckts[cell]
    nets = nets if nets is not None else {port: port for port in subckt.ports}

    def net(node: str) -> str:
        if node in nets:
            return nets[node]
        return "0" if node in ("0", "gnd") else f"{prefix}.{node}"

    hbts: list[Hbt] = []
    roles: dict[str, set[str]] = {}
    for element in subckt.elements:
        path = f"{prefix}.{element.name}"
        if element.model in subckts:
            inner = subckts[element.model]
            if len(element.nodes) != len(inner.ports):
                raise ValueError(f"{path} has {len(element.nodes)} nodes, {inner.name} has {len(inner.ports)} ports")
            mapping = {port: net(node) for port, node in zip(inner.ports, element.nodes)}
            inner_hbts, inner_roles = flatten(subckts, inner.name, path, mapping)
            hbts += inner_hbts
            for name, kinds in inner_roles.items():
                roles.setdefault(name, set()).update(kinds)
        elif element.model == HBT_MODEL:
            if len(element.nodes) < 3:
                raise ValueError(f"HBT {path} has fewer than three terminals")
            c, b, e = (net(node) for node in element.nodes[:3])
            hbts.append(Hbt(path, c, b, e))
            for terminal, name in zip(HBT_TERMINALS, (c, b, e)):
                roles.setdefault(name, set()).add(f"hbt_{terminal}")
            for node in element.nodes[3:]:
                roles.setdefault(net(node), set()).add("hbt_substrate")
        else:
            kind = "capacitor" if element.name.startswith("c") else "other"
            for node in element.nodes:
                roles.setdefault(net(node), set()).add(kind)
    return hbts, roles


def is_input(port: str, roles: dict[str, set[str]]) -> bool:
    """An input reaches only HBT bases, apart from parasitic capacitance."""
    kinds = roles.get(port, set())
    return "hbt_b" in kinds and kinds <= {"hbt_b", "capacitor"}


def input_pairs(subckt: Subckt, roles: dict[str, set[str]]) -> list[str]:
    """True sides of the differential inputs; a lone input can't be driven at the library levels."""
    inputs = [port for port in subckt.ports
              if port not in SUPPLIES and port != BIAS_PORT and is_input(port, roles)]
    pairs = [port for port in inputs if not port.endswith("_n")]
    for port in inputs:
        partner = port[:-2] if port.endswith("_n") else port + "_n"
        if partner not in inputs:
            raise ValueError(f"{subckt.name} input {port.upper()} has no differential partner")
    return pairs


# input states

def de_bruijn(symbols: int) -> list[int]:
    """A walk over 0..symbols-1 that makes every ordered pair of states exactly once."""
    if symbols == 1:
        return [0]
    word = [0] * (2 * symbols)
    sequence: list[int] = []

    def extend(t: int, p: int) -> None:
        if t > 2:
            if 2 % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return sequence + sequence[:1]


def state_walk(pairs: list[str]) -> list[tuple[int, ...]]:
    """Each input state with every predecessor, twice through, so held states see both stored values."""
    count = 2 ** len(pairs)
    walk = de_bruijn(count)
    walk = walk + walk[1:]
    return [tuple((state >> bit) & 1 for bit in range(len(pairs))) for state in walk]


def state_label(pairs: list[str], state: tuple[int, ...]) -> str:
    if not pairs:
        return "static"
    return ", ".join(f"{port.upper()} {'high' if bit else 'low'}" for port, bit in zip(pairs, state))


# deck

def sample_times(steps: int) -> list[float]:
    return [FIRST_HOLD_S + k * HOLD_S for k in range(steps)]


def pwl(levels: list[float], times: list[float]) -> str:
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        points.append((times[k - 1], levels[k - 1]))
        points.append((times[k - 1] + RAMP_S, levels[k]))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def build_deck(subckts: dict[str, Subckt], cell: str, header: Path, netlist: Path, vdd: float,
               pairs: list[str], walk: list[tuple[int, ...]], probes: list[str]) -> str:
    subckt = subckts[cell]
    times = sample_times(len(walk))
    lines = [
        f"* static stress of {cell}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        f"VCC vcc 0 {vdd}",
        "VEE vee 0 0",
    ]

    # inputs at the library levels
    if pairs:
        lines += ["", "* differential inputs"]
    for index, port in enumerate(pairs):
        high = [vdd if state[index] else vdd - SWING_V for state in walk]
        low = [vdd - SWING_V if state[index] else vdd for state in walk]
        lines.append(f"V{port} {port} 0 {pwl(high, times)}")
        lines.append(f"V{port}_n {port}_n 0 {pwl(low, times)}")

    # bias fixture and DUT
    lines += ["", "* bias and DUT"]
    if BIAS_PORT in subckt.ports and cell != BIAS_CELL:
        if BIAS_CELL not in subckts:
            raise ValueError(f"{cell} needs {BIAS_CELL} for its VB, and the netlist has none")
        bias_ports = subckts[BIAS_CELL].ports
        if set(bias_ports) != {BIAS_PORT, *SUPPLIES}:
            raise ValueError(f"{BIAS_CELL} ports are {bias_ports}, expected VB VCC VEE")
        lines.append(f"xbias {' '.join(bias_ports)} {BIAS_CELL}")
    lines.append(f"{DUT} {' '.join(subckt.ports)} {cell}")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {MAX_STEP_S:.3g} {times[-1]:.6g} 0 {MAX_STEP_S:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA_FILE} " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# results

def read_levels(text: str, probes: list[str], times: list[float]) -> list[dict[str, float]]:
    """Node voltages at each sample time from a wrdata table; anything unreadable raises."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("the voltage table is empty")
    header = rows[0]
    if not header or header[0] != "time":
        raise ValueError(f"the voltage table has no time column: {header[:3]}")
    columns = {name: index for index, name in enumerate(header)}
    for probe in probes:
        if f"v({probe})" not in columns:
            raise ValueError(f"no voltage for node {probe}")
    data = []
    for row in rows[1:]:
        if len(row) != len(header):
            raise ValueError(f"voltage row has {len(row)} columns, expected {len(header)}")
        data.append([float(value) for value in row])
    if not data:
        raise ValueError("the voltage table has no rows")

    # take the last point at or before each sample, ahead of the next input edge
    samples = []
    for t in times:
        before = [row for row in data if row[0] <= t * (1 + 1e-9)]
        if not before or t - before[-1][0] > MAX_STEP_S:
            raise ValueError(f"no time point near {t:.3g} s")
        samples.append({probe: before[-1][columns[f"v({probe})"]] for probe in probes})
    return samples


def junction_readings(cell: str, hbts: list[Hbt], samples: list[dict[str, float]],
                      labels: list[str]) -> tuple[list[Reading], list[Reading]]:
    vce: list[Reading] = []
    vbc: list[Reading] = []
    for levels, label in zip(samples, labels):
        levels = dict(levels, **{"0": 0.0})
        for hbt in hbts:
            vce.append(Reading(levels[hbt.c] - levels[hbt.e], cell, hbt.path, label))
            vbc.append(Reading(levels[hbt.b] - levels[hbt.c], cell, hbt.path, label))
    return vce, vbc


def worst(readings: list[Reading]) -> Reading:
    if not readings:
        raise ValueError("no HBT readings")
    return max(readings, key=lambda reading: reading.value)


def stress_cell(subckts: dict[str, Subckt], cell: str, header: Path, netlist: Path, vdd: float,
                folder: Path) -> tuple[list[Reading], list[Reading]]:
    if cell not in subckts:
        raise ValueError(f"the netlist has no subckt {cell}")
    hbts, roles = flatten(subckts, cell)
    if not hbts:
        raise ValueError(f"{cell} has no {HBT_MODEL}")
    pairs = input_pairs(subckts[cell], roles)
    walk = state_walk(pairs)
    probes = sorted({node for hbt in hbts for node in (hbt.c, hbt.b, hbt.e)} - {"0"})

    deck = build_deck(subckts, cell, header, netlist, vdd, pairs, walk, probes)
    ngspice.run(deck, folder)
    table = folder / DATA_FILE
    if not table.is_file():
        raise ValueError(f"ngspice wrote no {DATA_FILE} in {folder}")
    samples = read_levels(table.read_text(), probes, sample_times(len(walk)))
    return junction_readings(cell, hbts, samples, [state_label(pairs, state) for state in walk])


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def main(cells: list[str]) -> int:
    try:
        if not cells:
            raise ValueError("name the cells to stress")
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        vdd = float(environment("SIGNOFF_VDD"))
        subckts = parse_netlist(netlist.read_text())

        vce: list[Reading] = []
        vbc: list[Reading] = []
        for cell in cells:
            cell_vce, cell_vbc = stress_cell(subckts, cell.lower(), header, netlist, vdd, folder / cell)
            for figure, readings in (("vce", cell_vce), ("vbc", cell_vbc)):
                top = worst(readings)
                print(f"# {cell} {figure} {top.value:.4f} V at {top.device}, {top.state}")
            vce += cell_vce
            vbc += cell_vbc
    except (ValueError, RuntimeError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for figure, readings in (("vce_max_v", vce), ("vbc_max_v", vbc)):
        top = worst(readings)
        print(f"# {figure} set by {top.cell} {top.device}, {top.state}")
        print(f"{figure} = {top.value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
