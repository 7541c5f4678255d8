"""Verilog models of the cells, written from a Liberty file so that their delays are Liberty's."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TIMESCALE = "`timescale 1ps/1fs"
TIME_UNITS_PS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1e3}
CAPACITANCE_UNITS_PF = {"pf": 1.0, "ff": 1e-3}


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str | None = None) -> "Group":
        found = [group for group in self.children(kind) if name is None or group.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {what}, expected one")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text: str) -> list[str]:
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unreadable text at character {position}: {text[position:position + 20]!r}")
        piece = match.group()
        position = match.end()
        if piece.isspace() or piece.startswith(("/*", "//", "\\")):
            continue
        found.append(piece)
    return found


def unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


def parse(text: str) -> Group:
    """The library group of a Liberty text."""
    words = tokens(text)
    position = 0

    def take(expected: str | None = None) -> str:
        nonlocal position
        if position >= len(words):
            raise LibertyError("the Liberty text ends inside a statement")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyError(f"expected {expected!r}, found {word!r} after {' '.join(words[max(0, position - 6):position])}")
        position += 1
        return word

    def peek() -> str:
        if position >= len(words):
            raise LibertyError("the Liberty text ends inside a group")
        return words[position]

    def statements(group: Group) -> None:
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                value = take()
                while peek() != ";":
                    value += " " + take()
                take(";")
                group.attributes[name] = unquote(value)
                continue
            take("(")
            args = []
            while peek() != ")":
                if peek() != ",":
                    args.append(unquote(peek()))
                take()
            take(")")
            if position < len(words) and words[position] == "{":
                take("{")
                inner = Group(name, args)
                statements(inner)
                take("}")
                group.groups.append(inner)
            else:
                if position < len(words) and words[position] == ";":
                    take(";")
                group.complex[name] = args

    if not words or words[0] != "library":
        raise LibertyError("the text does not open with a library group")
    take("library")
    take("(")
    library = Group("library", [unquote(take())])
    take(")")
    take("{")
    statements(library)
    take("}")
    if position != len(words):
        raise LibertyError("text follows the library group")
    return library


def numbers(values: list[str]) -> list[float]:
    try:
        return [float(item) for value in values for item in value.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"a table holds text that is no number: {values}") from None


@dataclass(frozen=True)
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


def read_table(timing: Group, kind: str) -> Table:
    group = timing.child(kind)
    try:
        index_1 = numbers(group.complex["index_1"])
        index_2 = numbers(group.complex["index_2"])
        flat = numbers(group.complex["values"])
    except KeyError as missing:
        raise LibertyError(f"{kind} of the arc from {timing.attributes.get('related_pin')} lacks {missing}") from None
    if not index_1 or not index_2:
        raise LibertyError(f"{kind} of the arc from {timing.attributes.get('related_pin')} has an empty index")
    if len(flat) != len(index_1) * len(index_2):
        raise LibertyError(f"{kind} holds {len(flat)} values for a {len(index_1)} x {len(index_2)} index")
    values = [flat[i * len(index_2):(i + 1) * len(index_2)] for i in range(len(index_1))]
    return Table(index_1, index_2, values)


def nearest(index: list[float], value: float) -> int:
    return min(range(len(index)), key=lambda k: (abs(index[k] - value), k))


def entry(delay: Table, transition: Table, load: float) -> float:
    """The delay of a chain of like cells, each loaded by the next one's input.

    The load point is the index_2 entry nearest that input's capacitance, and the
    slew point is the index_1 entry nearest the transition that the smallest
    input slew gives there. Both are picked by position in the index, never by
    the size of the delay. For a clock arc the chain is a ripple one, each
    output clocking the next cell, so its load is the clock pin's.
    """
    if delay.index_1 != transition.index_1 or delay.index_2 != transition.index_2:
        raise LibertyError("a delay table and its transition table have different indexes")
    column = nearest(delay.index_2, load)
    line = nearest(delay.index_1, transition.values[0][column])
    return delay.values[line][column]


FUNCTION_WORD = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01()!'*&+|^])")
OPERATORS = {"*": "&", "&": "&", "+": "|", "|": "|", "^": "^"}


def expression(function: str, inputs: list[str], states: dict[str, str] | None = None) -> str:
    """A Liberty function as a Verilog expression, with each stored node spelt as states gives it."""
    states = states or {}
    text = function.strip()
    words, position = [], 0
    while position < len(text):
        match = FUNCTION_WORD.match(text, position)
        if not match:
            raise LibertyError(f"function {function!r} has an unknown symbol at {text[position:]!r}")
        words.append(match.group(1))
        position = match.end()

    # operands stay whole in the list, so a bracket closes into one and a postfix ' can wrap it
    parts: list[str] = []

    def level(items: list[str]) -> str:
        # Liberty binds ^ tighter than AND and Verilog looser, so a level may not mix them
        used = {item for item in items if item in ("&", "|", "^")}
        if "^" in used and len(used) > 1:
            raise LibertyError(f"function {function!r} mixes ^ with other operators without brackets")
        return " ".join(items).replace("~ ", "~")

    def after_operand() -> bool:
        return bool(parts) and parts[-1] not in ("(", "~") and parts[-1] not in OPERATORS.values()

    for word in words:
        if word in OPERATORS:
            parts.append(OPERATORS[word])
            continue
        if word == "'":
            if not after_operand():
                raise LibertyError(f"function {function!r} complements nothing")
            parts[-1] = "~" + parts[-1]
            continue
        if word == ")":
            if "(" not in parts:
                raise LibertyError(f"function {function!r} closes a bracket it never opened")
            opened = len(parts) - 1 - parts[::-1].index("(")
            parts[opened:] = [f"({level(parts[opened + 1:])})"]
            continue
        if after_operand():
            parts.append("&")
        if word == "!":
            parts.append("~")
        elif word in ("(", "0", "1"):
            parts.append({"0": "1'b0", "1": "1'b1"}.get(word, word))
        elif word in inputs:
            parts.append(word)
        elif word in states:
            parts.append(states[word])
        else:
            raise LibertyError(f"function {function!r} names {word}, which is no input")
    if "(" in parts:
        raise LibertyError(f"function {function!r} leaves a bracket open")
    return level(parts)


EDGES = {"rising": "posedge", "falling": "negedge"}
STORAGE = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
CONSTRAINTS = {f"{check}_{edge}": (check, event) for check in ("setup", "hold") for edge, event in EDGES.items()}


def signal(text: str, inputs: list[str], what: str) -> tuple[str, bool]:
    """(input, whether it is complemented) of a function that names one input alone."""
    found = re.fullmatch(r"(~?)([A-Za-z_]\w*)", expression(text, inputs))
    if not found:
        raise LibertyError(f"{what} is {text!r}, which is not one input or its complement")
    return found[2], bool(found[1])


@dataclass(frozen=True)
class Storage:
    kind: str
    nodes: list[str]
    clock: str
    clock_inverted: bool
    data: str
    data_inverted: bool

    @property
    def register(self) -> str:
        return self.nodes[0].lower()

    def states(self) -> dict[str, str]:
        return dict(zip(self.nodes, [self.register, "~" + self.register]))

    def process(self) -> str:
        data = "~" * self.data_inverted + self.data
        if self.kind == "ff":
            return f"  always @({'negedge' if self.clock_inverted else 'posedge'} {self.clock}) {self.register} <= {data};"
        return f"  always @* if ({'~' * self.clock_inverted}{self.clock}) {self.register} = {data};"


def storage(cell: Group, inputs: list[str]) -> Storage | None:
    for kind in ("ff_bank", "latch_bank", "statetable"):
        if cell.children(kind):
            raise LibertyError(f"cell {cell.name} has a {kind} group, which has no Verilog model here")
    groups = cell.children("ff") + cell.children("latch")
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"cell {cell.name} has {len(groups)} ff and latch groups, expected one")
    group = groups[0]
    what = f"{group.kind} ({', '.join(group.args)}) of {cell.name}"
    trigger, source = STORAGE[group.kind]
    unknown = sorted(set(group.attributes) - {trigger, source}) + sorted(group.complex) + [inner.kind for inner in group.groups]
    if unknown:
        raise LibertyError(f"{what} has {', '.join(unknown)}, which has no Verilog model here")
    missing = [name for name in (trigger, source) if name not in group.attributes]
    if missing:
        raise LibertyError(f"{what} has no {' or '.join(missing)}")
    if not 1 <= len(group.args) <= 2:
        raise LibertyError(f"{what} names {len(group.args)} nodes, expected one or two")
    clock, clock_inverted = signal(group.attributes[trigger], inputs, f"{trigger} of {what}")
    data, data_inverted = signal(group.attributes[source], inputs, f"{source} of {what}")
    found = Storage(group.kind, group.args, clock, clock_inverted, data, data_inverted)
    if found.register in [pin.name for pin in cell.children("pin")]:
        raise LibertyError(f"{what} would store in {found.register}, which is a pin")
    return found


def worst(timing: Group) -> float:
    """The greatest entry of a constraint's rise and fall tables, which is the tightest setup or hold."""
    tables = [read_table(timing, kind) for kind in ("rise_constraint", "fall_constraint")]
    return max(value for table in tables for row in table.values for value in row)


def timing_checks(cell: Group, inputs: list[str], time_ps: float) -> list[str]:
    limits: dict[tuple[str, str, str], dict[str, float]] = {}
    for pin in cell.children("pin"):
        if pin.name not in inputs:
            continue
        for timing in pin.children("timing"):
            related, kind = timing.attributes.get("related_pin"), timing.attributes.get("timing_type")
            if kind not in CONSTRAINTS:
                raise LibertyError(f"arc of {cell.name}/{pin.name} from {related} is {kind}, which has no Verilog model here")
            if related not in inputs:
                raise LibertyError(f"{kind} of {cell.name}/{pin.name} is related to {related!r}, which is no input")
            check, event = CONSTRAINTS[kind]
            found = limits.setdefault((pin.name, event, related), {})
            if check in found:
                raise LibertyError(f"{cell.name}/{pin.name} has two {kind} arcs from {related}")
            found[check] = worst(timing) * time_ps

    lines = []
    for (data, event, clock), found in limits.items():
        if all(value >= 0 for value in found.values()):
            if "setup" in found:
                lines.append(f"    $setup({data}, {event} {clock}, {found['setup']:.3f});")
            if "hold" in found:
                lines.append(f"    $hold({event} {clock}, {data}, {found['hold']:.3f});")
            continue
        # $setup and $hold take no negative limit, and $setuphold takes both signs
        if len(found) != 2:
            raise LibertyError(f"{cell.name}/{data} has a negative {next(iter(found))} to {event} {clock} and no partner for $setuphold")
        lines.append(f"    $setuphold({event} {clock}, {data}, {found['setup']:.3f}, {found['hold']:.3f});")
    return lines


def module(cell: Group, time_ps: float, capacitance_pf: float) -> str:
    pins = cell.children("pin")
    inputs = [pin.name for pin in pins if pin.attributes.get("direction") == "input"]
    outputs = [pin.name for pin in pins if pin.attributes.get("direction") == "output"]
    terminals = [pin.name for pin in pins if pin.attributes.get("direction") == "inout"]
    others = [pin.name for pin in pins if pin.name not in inputs + outputs + terminals]
    if others:
        raise LibertyError(f"cell {cell.name} has pins with no input, output or inout direction: {', '.join(others)}")
    capacitance = {}
    for pin in pins:
        if pin.name in inputs:
            if "capacitance" not in pin.attributes:
                raise LibertyError(f"input {cell.name}/{pin.name} has no capacitance")
            capacitance[pin.name] = float(pin.attributes["capacitance"]) * capacitance_pf

    lines = [f"module {cell.name} ({', '.join(pin.name for pin in pins)});" if pins else f"module {cell.name};"]
    lines += [f"  input {name};" for name in inputs] + [f"  output {name};" for name in outputs]
    lines += [f"  inout {name};" for name in terminals]
    state = storage(cell, inputs)
    if state:
        lines += ["", f"  reg {state.register};", state.process()]
    logic, paths = [], []
    for pin in pins:
        if pin.name not in outputs:
            continue
        if "function" not in pin.attributes:
            raise LibertyError(f"output {cell.name}/{pin.name} has no function")
        logic.append(f"  assign {pin.name} = {expression(pin.attributes['function'], inputs, state.states() if state else None)};")
        timings = pin.children("timing")
        if not timings:
            raise LibertyError(f"output {cell.name}/{pin.name} has no timing arc")
        for timing in timings:
            related = timing.attributes.get("related_pin")
            if related not in capacitance:
                raise LibertyError(f"arc of {cell.name}/{pin.name} is related to {related!r}, which is no input")
            kind = timing.attributes.get("timing_type", "combinational")
            if kind == "combinational":
                path = f"{related} => {pin.name}"
            elif kind in ("rising_edge", "falling_edge"):
                if not state or related != state.clock:
                    raise LibertyError(f"{kind} arc of {cell.name}/{pin.name} from {related} has no ff or latch clocked by {related}")
                # no +: or -: polarity, because Yosys reads -: as a part-select and refuses the file; the kit's models leave it out too
                path = f"{EDGES[kind.split('_')[0]]} {related} => ({pin.name} : {state.data})"
            else:
                raise LibertyError(f"arc of {cell.name}/{pin.name} from {related} is {kind}, which has no Verilog model here")
            load = capacitance[related] / capacitance_pf
            rise = entry(read_table(timing, "cell_rise"), read_table(timing, "rise_transition"), load)
            fall = entry(read_table(timing, "cell_fall"), read_table(timing, "fall_transition"), load)
            paths.append(f"    ({path}) = ({rise * time_ps:.3f}, {fall * time_ps:.3f});")
    paths += timing_checks(cell, inputs, time_ps)
    if logic:
        lines += [""] + logic
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    return "\n".join(lines + ["endmodule"]) + "\n"


def units(library: Group) -> tuple[float, float]:
    time_unit = library.attributes.get("time_unit", "").lower()
    if time_unit not in TIME_UNITS_PS:
        raise LibertyError(f"time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS_PS)}")
    load = library.complex.get("capacitive_load_unit")
    if not load or len(load) != 2 or load[1].lower() not in CAPACITANCE_UNITS_PF:
        raise LibertyError(f"capacitive_load_unit {load} is not read")
    return TIME_UNITS_PS[time_unit], float(load[0]) * CAPACITANCE_UNITS_PF[load[1].lower()]


def write(liberty: Path, out: Path) -> list[Path]:
    liberty = Path(liberty)
    if not liberty.is_file():
        raise FileNotFoundError(f"Liberty file {liberty} is missing")
    library = parse(liberty.read_text())
    time_ps, capacitance_pf = units(library)
    cells = library.children("cell")
    if not cells:
        raise LibertyError(f"{liberty} holds no cell")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        text = "\n".join([
            f"// Generated from {liberty.name} by glowswing.verilog; delays in ps",
            TIMESCALE,
            "",
            module(cell, time_ps, capacitance_pf),
        ])
        path = out / f"{cell.name}.v"
        path.write_text(text)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.verilog")
    parser.add_argument("--lib", type=Path, required=True, help="Liberty file whose delays the models take")
    parser.add_argument("--out", type=Path, default=Path("build/verilog"))
    options = parser.parse_args(argv)
    for path in write(options.lib, options.out):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
