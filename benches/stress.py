"""Largest VCE and forward VBC of every HBT of the listed cells over their static input and stored states."""

import itertools
import math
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
HOLD_S = 300e-12
STEP_S = 1e-12
DATA_FILE = "levels.txt"

# a low is below VCC - 0.2 V and a high above VCC - 0.05 V
STATE_MARGIN_V = 0.15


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


@dataclass
class Latch:
    """A cross-coupled hold pair, in state 1 when node is above node_n."""
    node: str
    node_n: str
    data: str
    data_n: str
    clock: str
    clock_n: str


@dataclass
class State:
    inputs: tuple[int, ...]
    stored: tuple[int, ...]
    label: str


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


# latches

def find_latches(hbts: list[Hbt]) -> list[Latch]:
    """Every cross-coupled hold pair, with the data pair and clock pair that feed it."""
    latches: list[Latch] = []
    seen: set[frozenset[str]] = set()
    for first in hbts:
        for second in hbts:
            if first is second or first.c == first.b or first.b != second.c or second.b != first.c:
                continue
            key = frozenset((first.path, second.path))
            if key in seen:
                continue
            seen.add(key)
            if first.e != second.e:
                raise ValueError(f"hold pair {first.path} {second.path} has no common emitter")
            latches.append(trace_latch(hbts, first, second))
    return latches


def trace_latch(hbts: list[Hbt], first: Hbt, second: Hbt) -> Latch:
    node, node_n = sorted((first.c, second.c), key=lambda net: (net.endswith("_n"), net))
    hold = {first.path, second.path}
    data_pair = [hbt for hbt in hbts if hbt.c in (node, node_n) and hbt.path not in hold]
    if len(data_pair) != 2 or data_pair[0].e != data_pair[1].e or data_pair[0].c == data_pair[1].c:
        raise ValueError(f"latch on {node}: expected one data pair, found {[hbt.path for hbt in data_pair]}")
    data_emitter = data_pair[0].e
    to_data = [hbt for hbt in hbts if hbt.c == data_emitter]
    to_hold = [hbt for hbt in hbts if hbt.c == first.e]
    if len(to_data) != 1 or len(to_hold) != 1 or to_data[0].e != to_hold[0].e:
        raise ValueError(f"latch on {node}: expected one clock pair under its data and hold pairs")

    # the data device on node_n sets node high
    pull_down = {hbt.c: hbt.b for hbt in data_pair}
    return Latch(node, node_n, pull_down[node_n], pull_down[node], to_data[0].b, to_hold[0].b)


def logic_level(net: str, known: dict[str, int], hbts: list[Hbt]) -> int:
    """Level of a net known directly or reached through emitter followers on VCC."""
    seen: set[str] = set()
    while net not in known:
        followers = [hbt for hbt in hbts if hbt.e == net and hbt.c == SUPPLIES[0]]
        if len(followers) != 1 or net in seen:
            raise ValueError(f"{net} does not trace to an input or a latch")
        seen.add(net)
        net = followers[0].b
    return known[net]


def complementary(net: str, net_n: str, known: dict[str, int], hbts: list[Hbt]) -> int:
    level = logic_level(net, known, hbts)
    if logic_level(net_n, known, hbts) == level:
        raise ValueError(f"{net} and {net_n} are at one level")
    return level


# static states

def node_name(net: str) -> str:
    return net.removeprefix(DUT + ".").upper()


def static_states(pairs: list[str], latches: list[Latch], hbts: list[Hbt]) -> list[State]:
    """Every input state with each stored state that its transparent latches allow."""
    states = []
    for inputs in itertools.product((0, 1), repeat=len(pairs)):
        for stored in itertools.product((0, 1), repeat=len(latches)):
            known = {}
            for port, bit in zip(pairs, inputs):
                known[port], known[port + "_n"] = bit, 1 - bit
            for latch, bit in zip(latches, stored):
                known[latch.node], known[latch.node_n] = bit, 1 - bit
            words = [f"{port.upper()} {'high' if bit else 'low'}" for port, bit in zip(pairs, inputs)]
            possible = True
            for latch, bit in zip(latches, stored):
                if complementary(latch.clock, latch.clock_n, known, hbts):
                    possible &= complementary(latch.data, latch.data_n, known, hbts) == bit
                    words.append(f"{node_name(latch.node)} {'high' if bit else 'low'}")
                else:
                    words.append(f"{node_name(latch.node)} held {'high' if bit else 'low'}")
            if possible:
                states.append(State(inputs, stored, ", ".join(words) or "static"))
    if not states:
        raise ValueError("no static state is possible")
    return states


def output_pairs(subckt: Subckt, pairs: list[str]) -> list[str]:
    taken = {*SUPPLIES, BIAS_PORT, *pairs, *(port + "_n" for port in pairs)}
    return [port for port in subckt.ports if port not in taken and port + "_n" in subckt.ports]


# deck

def build_deck(subckts: dict[str, Subckt], cell: str, header: Path, netlist: Path, vdd: float,
               pairs: list[str], latches: list[Latch], state: State, probes: list[str]) -> str:
    subckt = subckts[cell]
    lines = [
        f"* static stress of {cell}, {state.label}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies",
        f"VCC vcc 0 {vdd}",
        "VEE vee 0 0",
    ]

    # inputs at the library levels
    levels = {1: (vdd, vdd - SWING_V), 0: (vdd - SWING_V, vdd)}
    if pairs:
        lines += ["", "* differential inputs"]
    for port, bit in zip(pairs, state.inputs):
        high, low = levels[bit]
        lines.append(f"V{port} {port} 0 {high:.6g}")
        lines.append(f"V{port}_n {port}_n 0 {low:.6g}")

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

    # A latch held only by .nodeset can settle at its balanced point, so each stored state is
    # set by .ic and read at the end of a short transient with the inputs still.
    if latches:
        initial = []
        for latch, bit in zip(latches, state.stored):
            high, low = levels[bit]
            initial += [f"v({latch.node})={high:.6g}", f"v({latch.node_n})={low:.6g}"]
        lines += ["", "* stored state", ".ic " + " ".join(initial)]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP_S:.3g} {HOLD_S:.3g} 0 {STEP_S:.3g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA_FILE} " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# results

def read_final(text: str, probes: list[str], stop: float) -> dict[str, float]:
    """Node voltages at the end of the run from a wrdata table; anything unreadable raises."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("the voltage table is empty")
    header = rows[0]
    if header[0] != "time":
        raise ValueError(f"the voltage table has no time column: {header[:3]}")
    columns = {name: index for index, name in enumerate(header)}
    for probe in probes:
        if f"v({probe})" not in columns:
            raise ValueError(f"no voltage for node {probe}")
    if len(rows) < 2:
        raise ValueError("the voltage table has no rows")
    for row in rows[1:]:
        if len(row) != len(header):
            raise ValueError(f"voltage row has {len(row)} columns, expected {len(header)}")
    last = [float(value) for value in rows[-1]]
    if not all(math.isfinite(value) for value in last):
        raise ValueError(f"the last voltage row is not finite: {rows[-1][:4]}")
    if abs(last[0] - stop) > STEP_S:
        raise ValueError(f"the voltage table ends at {last[0]:.4g} s, not {stop:.4g} s")
    return {probe: last[columns[f"v({probe})"]] for probe in probes}


def check_states(cell: str, latches: list[Latch], outputs: list[str], states: list[State],
                 samples: list[dict[str, float]]) -> None:
    """Raise unless each run ends in the state it was given, with every output pair resolved."""
    for state, levels in zip(states, samples, strict=True):
        for latch, bit in zip(latches, state.stored):
            difference = levels[latch.node] - levels[latch.node_n]
            if (difference if bit else -difference) < STATE_MARGIN_V:
                raise ValueError(f"{cell} lost its state at {node_name(latch.node)} "
                                 f"({difference:+.3f} V), {state.label}")
        for port in outputs:
            difference = levels[port] - levels[port + "_n"]
            if abs(difference) < STATE_MARGIN_V:
                raise ValueError(f"{cell} output {port.upper()} is unresolved ({difference:+.3f} V), {state.label}")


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
    latches = find_latches(hbts)
    states = static_states(pairs, latches, hbts)
    outputs = output_pairs(subckts[cell], pairs)
    probes = {node for hbt in hbts for node in (hbt.c, hbt.b, hbt.e)}
    probes |= {port + suffix for port in outputs for suffix in ("", "_n")}
    probes = sorted(probes - {"0"})

    # one run for each state, each in its own folder
    samples = []
    for index, state in enumerate(states):
        run = folder / f"state{index}"
        table = run / DATA_FILE
        table.unlink(missing_ok=True)
        ngspice.run(build_deck(subckts, cell, header, netlist, vdd, pairs, latches, state, probes), run)
        if not table.is_file():
            raise ValueError(f"ngspice wrote no {DATA_FILE} in {run}")
        samples.append(read_final(table.read_text(), probes, HOLD_S))
    check_states(cell, latches, outputs, states, samples)
    return junction_readings(cell, hbts, samples, [state.label for state in states])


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
