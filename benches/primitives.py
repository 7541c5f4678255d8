"""Each cml_primitives instance, as extracted, against the parameters it was drawn for."""

import ast
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from glowswing import ngspice

GALLERY = "cml_primitives"
ROOT = Path(__file__).resolve().parent.parent
TERMINALS = {
    "hbt": ("C", "B", "E"),
    "hbt_pair": ("C1", "C2", "B1", "B2", "E"),
    "tail_source": ("C", "B", "E"),
    "load_pair": ("P", "N1", "N2"),
    "emitter_follower": ("C", "B", "E"),
}
REQUIRED = {
    "hbt": ("nx",),
    "hbt_pair": ("nx",),
    "tail_source": ("nx", "re_ohm", "current_ma"),
    "load_pair": ("r_ohm",),
    "emitter_follower": ("nx", "pulldown_ohm"),
}
OPTIONAL = {
    "hbt": (),
    "hbt_pair": ("dummies",),
    "tail_source": ("kind",),
    "load_pair": ("strips", "kind", "current_ma", "width_um"),
    "emitter_follower": ("current_ma",),
}
MINIMUM_COUNTS = {"nx": 1, "strips": 1, "dummies": 0}
RESISTOR_KINDS = ("rppd", "rsil")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# test conditions
TYPICAL_VDD = 3.0
TYPICAL_TEMP = 25
SENSE_V = 0.1
FOLLOWER_DROP_V = 0.15
HBT_MA_PER_NX = 1.0


@dataclass
class Instance:
    name: str
    primitive: str
    ports: dict[str, str]
    parameters: dict[str, float | int | str]

    @property
    def node(self) -> str:
        return self.name.lower()


@dataclass
class Error:
    name: str
    quantity: str
    measured: float
    nominal: float
    unit: str

    @property
    def signed_percent(self) -> float:
        return (self.measured / self.nominal - 1) * 100

    @property
    def percent(self) -> float:
        return abs(self.signed_percent)


# description

def check_parameters(name: str, primitive: str, given: object) -> dict[str, float | int | str]:
    """The parameters of one instance, each of a known name and a legal value."""
    if not isinstance(given, dict):
        raise ValueError(f"{name}: parameters must be a table")
    known = REQUIRED[primitive] + OPTIONAL[primitive]
    unknown = sorted(set(given) - set(known))
    if unknown:
        raise ValueError(f"{name}: {primitive} takes no parameter {', '.join(unknown)}")
    missing = [key for key in REQUIRED[primitive] if key not in given]
    if missing:
        raise ValueError(f"{name}: {primitive} needs {', '.join(missing)}")
    for key, value in given.items():
        if key == "kind":
            if value not in RESISTOR_KINDS:
                raise ValueError(f"{name}: resistor kind {value!r} is not one of {', '.join(RESISTOR_KINDS)}")
        elif key in MINIMUM_COUNTS:
            if isinstance(value, bool) or not isinstance(value, int) or value < MINIMUM_COUNTS[key]:
                raise ValueError(f"{name}: {key} must be an integer of at least {MINIMUM_COUNTS[key]}, got {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ValueError(f"{name}: {key} must be a positive number, got {value!r}")
    return dict(given)


def read_description(text: str) -> tuple[list[Instance], list[str], str]:
    """Instances, grounded ports and gallery source of a description; anything incomplete raises."""
    data = tomllib.loads(text)
    unknown = sorted(set(data) - {"gallery", "ground", "instance"})
    if unknown:
        raise ValueError(f"the description has unknown keys {', '.join(unknown)}")
    ground = [str(port).lower() for port in data.get("ground", [])]
    source = data.get("gallery", "")
    if not isinstance(source, str):
        raise ValueError("gallery must be the path of the gallery's generator")

    instances = []
    for entry in data.get("instance", []):
        name = str(entry.get("name", ""))
        primitive = entry.get("primitive", "")
        if not NAME.match(name):
            raise ValueError(f"instance name {name!r} is not a plain identifier")
        if primitive not in TERMINALS:
            raise ValueError(f"{name}: primitive {primitive!r} is not one of {', '.join(TERMINALS)}")
        unknown = sorted(set(entry) - {"name", "primitive", "ports", "parameters"})
        if unknown:
            raise ValueError(f"{name}: unknown keys {', '.join(unknown)}")
        given = entry.get("ports", {})
        if not isinstance(given, dict):
            raise ValueError(f"{name}: ports must be a table of terminal = port")
        ports = {terminal.upper(): str(port).lower() for terminal, port in given.items()}
        if set(ports) != set(TERMINALS[primitive]):
            raise ValueError(f"{name}: ports {sorted(ports)} differ from {list(TERMINALS[primitive])}")
        parameters = check_parameters(name, primitive, entry.get("parameters", {}))
        instances.append(Instance(name, primitive, ports, parameters))

    if not instances:
        raise ValueError("the description lists no instance")
    names = [instance.node for instance in instances]
    if len(set(names)) != len(names):
        raise ValueError("an instance name is used twice")
    return instances, ground, source


def gallery_table(source: str) -> list[tuple[str, str, dict]]:
    """The INSTANCES table of the gallery's generator, read from its source without importing it.

    Importing the generator loads the ihp PDK, which takes about 40 s, so the table is read
    as literals; a table that is not written as plain literals raises.
    """
    tree = ast.parse(source)
    table = None
    for node in tree.body:
        targets = node.targets if isinstance(node, ast.Assign) else [node.target] if isinstance(node, ast.AnnAssign) else []
        if any(isinstance(target, ast.Name) and target.id == "INSTANCES" for target in targets):
            if table is not None:
                raise ValueError("the gallery assigns INSTANCES twice")
            table = node.value
    if not isinstance(table, (ast.Tuple, ast.List)):
        raise ValueError("the gallery has no INSTANCES table of literals")

    rows = []
    for row in table.elts:
        if not isinstance(row, ast.Tuple) or len(row.elts) != 3:
            raise ValueError(f"gallery row at line {row.lineno} is not (name, primitive, parameters)")
        name_node, primitive_node, parameters_node = row.elts
        if isinstance(primitive_node, ast.Attribute):
            primitive = primitive_node.attr
        elif isinstance(primitive_node, ast.Name):
            primitive = primitive_node.id
        else:
            raise ValueError(f"gallery row at line {row.lineno} names no primitive")
        name = ast.literal_eval(name_node)
        parameters = ast.literal_eval(parameters_node)
        if not isinstance(name, str) or not isinstance(parameters, dict):
            raise ValueError(f"gallery row at line {row.lineno} is not (name, primitive, parameters)")
        rows.append((name, primitive, parameters))
    return rows


def check_gallery(instances: list[Instance], ground: list[str], rows: list[tuple[str, str, dict]]) -> None:
    """The description holds exactly the gallery's instances, primitives, parameters and port labels."""
    described = {instance.name: instance for instance in instances}
    drawn = {name: (primitive, parameters) for name, primitive, parameters in rows}
    if len(drawn) != len(rows):
        raise ValueError("the gallery uses an instance name twice")
    missing = [name for name in drawn if name not in described]
    extra = [name for name in described if name not in drawn]
    if missing or extra:
        raise ValueError(f"the description misses gallery instances {missing} and has {extra} that are not drawn")
    for name, (primitive, parameters) in drawn.items():
        instance = described[name]
        if instance.primitive != primitive:
            raise ValueError(f"{name} is a {primitive} in the gallery and a {instance.primitive} in the description")
        if instance.parameters != parameters:
            raise ValueError(f"{name} is drawn with {parameters} and described with {instance.parameters}")
        labels = {terminal: f"{name}_{terminal}".lower() for terminal in TERMINALS[primitive]}
        if instance.ports != labels:
            raise ValueError(f"{name}: the gallery labels its ports {sorted(labels.values())}")
    if ground != ["vee"]:
        raise ValueError("the gallery grounds VEE alone")


# netlist

def gallery_ports(netlist: str) -> list[str]:
    """Ports of the gallery subckt, continuation lines joined."""
    lines: list[str] = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", GALLERY]:
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            return ports
    raise ValueError(f"the netlist has no subckt {GALLERY}")


def check_ports(instances: list[Instance], ground: list[str], ports: list[str]) -> None:
    """Every described port is on the gallery, and every gallery port is described or grounded."""
    used: dict[str, str] = {}
    for instance in instances:
        for port in instance.ports.values():
            if port not in ports:
                raise ValueError(f"{instance.name}: port {port.upper()} is not on {GALLERY}")
            if port in used:
                raise ValueError(f"port {port.upper()} belongs to {used[port]} and {instance.name}")
            used[port] = instance.name
    for port in ground:
        if port not in ports:
            raise ValueError(f"grounded port {port.upper()} is not on {GALLERY}")
    loose = [port for port in ports if port not in used and port not in ground]
    if loose:
        raise ValueError(f"{GALLERY} ports {', '.join(p.upper() for p in loose)} are in no instance")


# decks

def deck_head(title: str, header: Path, netlist: Path, ports: list[str], ground: list[str], vdd: float) -> list[str]:
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"VCC vcc 0 {vdd}",
        f"xgallery {' '.join(ports)} {GALLERY}",
        "",
        "* grounded ports",
    ] + [f"VG_{port} {port} 0 0" for port in ground]


def control(prints: list[tuple[str, str]]) -> list[str]:
    # An npn13G2 at zero bias hands its thermal limiter a NaN on the first plain Newton step,
    # and the shorted dummies can then read as a singular matrix, so start at gmin stepping.
    lines = ["", ".options noopiter", ".control", "set num_threads=1", "op"]
    for name, expression in prints:
        lines += [f"let {name} = {expression}", f"print {name}"]
    return lines + [".endc", ".end"]


def resistance_deck(instances: list[Instance], head: list[str]) -> tuple[str, list[str]]:
    """Every HBT off with its base at VEE, and SENSE_V across each resistor from its far end."""
    lines = list(head)
    prints = []
    for instance in instances:
        name, ports = instance.node, instance.ports
        lines += ["", f"* {instance.name}"]
        if instance.primitive == "load_pair":
            lines.append(f"VP_{name} {ports['P']} 0 0")
            for side in ("N1", "N2"):
                lines.append(f"VS_{name}_{side} {ports[side]} 0 {SENSE_V}")
                prints.append((f"{name}_{side.lower()}_a", f"-i(vs_{name}_{side})"))
        elif instance.primitive in ("tail_source", "emitter_follower"):
            lines += [
                f"VB_{name} {ports['B']} 0 0",
                f"VC_{name} {ports['C']} 0 {SENSE_V}",
                f"VS_{name}_E {ports['E']} 0 {SENSE_V}",
            ]
            prints.append((f"{name}_e_a", f"-i(vs_{name}_e)"))
        else:
            lines += [f"V{terminal}_{name} {ports[terminal]} 0 0" for terminal in TERMINALS[instance.primitive]]
    return "\n".join(lines + control(prints)) + "\n", [name for name, _ in prints]


def reference_hbt(name: str, nx: int, current: float, re_ohm: float | None) -> list[str]:
    """A diode-connected npn13G2 fed current, with an ideal RE; ref_NAME is its base and drive_NAME copies it.

    The device under test takes its base from ref_NAME and its collector from drive_NAME, so it
    sits at the reference's VBE and VCE and should carry the reference's collector current.
    """
    emitter = f"refe_{name}" if re_ohm else "0"
    lines = [
        f"IR_{name} 0 ref_{name} {current:.6g}",
        f"VR_{name} ref_{name} refc_{name} 0",
        f"XR_{name} refc_{name} ref_{name} {emitter} 0 npn13G2 Nx={nx}",
        f"EC_{name} drive_{name} 0 ref_{name} 0 1",
    ]
    if re_ohm:
        lines.append(f"RR_{name} refe_{name} 0 {re_ohm:.6g}")
    return lines


def active_deck(instances: list[Instance], head: list[str], vdd: float) -> tuple[str, list[str]]:
    """HBTs, tails and followers in operation, each beside an ideal reference of its parameters."""
    lines = list(head)
    prints: list[tuple[str, str]] = []
    for instance in instances:
        name, ports, values = instance.node, instance.ports, instance.parameters
        lines += ["", f"* {instance.name}"]
        if instance.primitive == "load_pair":
            lines += [f"V{terminal}_{name} {ports[terminal]} 0 0" for terminal in TERMINALS["load_pair"]]

        elif instance.primitive == "tail_source":
            lines += reference_hbt(name, values["nx"], values["current_ma"] * 1e-3, values["re_ohm"])
            lines += [f"VB_{name} {ports['B']} ref_{name} 0", f"VC_{name} drive_{name} {ports['C']} 0"]
            prints += [(f"{name}_ic_a", f"i(vc_{name})"), (f"{name}_ref_ic_a", f"i(vr_{name})")]

        elif instance.primitive == "hbt":
            lines += reference_hbt(name, values["nx"], HBT_MA_PER_NX * values["nx"] * 1e-3, None)
            lines += [
                f"VB_{name} {ports['B']} ref_{name} 0",
                f"VC_{name} drive_{name} {ports['C']} 0",
                f"VE_{name} {ports['E']} 0 0",
            ]
            prints += [(f"{name}_ic_a", f"i(vc_{name})"), (f"{name}_ref_ic_a", f"i(vr_{name})")]

        elif instance.primitive == "hbt_pair":
            lines += reference_hbt(name, values["nx"], HBT_MA_PER_NX * values["nx"] * 1e-3, None)
            lines += [
                f"VB1_{name} {ports['B1']} ref_{name} 0",
                f"VB2_{name} {ports['B2']} ref_{name} 0",
                f"VC1_{name} drive_{name} {ports['C1']} 0",
                f"VC2_{name} drive_{name} {ports['C2']} 0",
                f"VE_{name} {ports['E']} 0 0",
            ]
            prints += [(f"{name}_ic1_a", f"i(vc1_{name})"), (f"{name}_ic2_a", f"i(vc2_{name})"),
                       (f"{name}_ref_ic_a", f"i(vr_{name})")]

        else:
            lines += [
                f"VB_{name} {ports['B']} 0 {vdd - FOLLOWER_DROP_V:.6g}",
                f"VC_{name} {ports['C']} 0 {vdd}",
                f"XR_{name} vcc {ports['B']} refe_{name} 0 npn13G2 Nx={values['nx']}",
                f"RR_{name} refe_{name} 0 {values['pulldown_ohm']:.6g}",
            ]
            prints += [(f"{name}_shift_v", f"v({ports['B']}) - v({ports['E']})"),
                       (f"{name}_ref_shift_v", f"v({ports['B']}) - v(refe_{name})")]
    return "\n".join(lines + control(prints)) + "\n", [name for name, _ in prints]


# errors

def errors(instances: list[Instance], passive: dict[str, float], active: dict[str, float]) -> list[Error]:
    found = []
    for instance in instances:
        name, node, values = instance.name, instance.node, instance.parameters
        if instance.primitive == "load_pair":
            for side in ("N1", "N2"):
                found.append(Error(name, f"load {side}", SENSE_V / passive[f"{node}_{side.lower()}_a"],
                                   values["r_ohm"], "ohm"))
        elif instance.primitive == "tail_source":
            found.append(Error(name, "RE", SENSE_V / passive[f"{node}_e_a"], values["re_ohm"], "ohm"))
            found.append(Error(name, "tail current", active[f"{node}_ic_a"] * 1e3,
                               active[f"{node}_ref_ic_a"] * 1e3, "mA"))
        elif instance.primitive == "emitter_follower":
            found.append(Error(name, "pull-down", SENSE_V / passive[f"{node}_e_a"], values["pulldown_ohm"], "ohm"))
            found.append(Error(name, "shift", active[f"{node}_shift_v"], active[f"{node}_ref_shift_v"], "V"))
        elif instance.primitive == "hbt":
            found.append(Error(name, "collector current", active[f"{node}_ic_a"] * 1e3,
                               active[f"{node}_ref_ic_a"] * 1e3, "mA"))
        else:
            for side in ("1", "2"):
                found.append(Error(name, f"collector {side}", active[f"{node}_ic{side}_a"] * 1e3,
                                   active[f"{node}_ref_ic_a"] * 1e3, "mA"))
    return found


def worst(found: list[Error]) -> Error:
    if not found:
        raise ValueError("no instance was measured")
    return max(found, key=lambda error: error.percent)


def typical_header(folder: Path) -> Path:
    """Typical models at 25 C, whatever the corner, because that is where a parameter is defined.

    Process and temperature spread is held by the buf and bias rows instead.
    """
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "typical.spice"
    header.write_text("\n".join(ngspice.model_lines()) + f"\n.temp {TYPICAL_TEMP}\n.param vdd={TYPICAL_VDD}\n")
    return header


def readings(text: str, names: list[str]) -> dict[str, float]:
    """The printed currents and shifts; each must be there and positive, or the instance is open."""
    found = ngspice.figures(text, names)
    for name in names:
        if not found[name] > 0:
            raise ValueError(f"{name} reads {found[name]}, so that instance does not conduct")
    return {name: found[name] for name in names}


def measure(description: Path, netlist: Path, folder: Path) -> list[Error]:
    instances, ground, source = read_description(description.read_text())
    if source:
        check_gallery(instances, ground, gallery_table((ROOT / source).read_text()))
    ports = gallery_ports(netlist.read_text())
    check_ports(instances, ground, ports)
    header, vdd = typical_header(folder), TYPICAL_VDD

    head = deck_head("cml_primitives resistances, HBTs off", header, netlist, ports, ground, vdd)
    deck, names = resistance_deck(instances, head)
    passive = readings(ngspice.run(deck, folder / "resistances"), names)

    head = deck_head("cml_primitives devices in operation", header, netlist, ports, ground, vdd)
    deck, names = active_deck(instances, head, vdd)
    active = readings(ngspice.run(deck, folder / "devices"), names)
    return errors(instances, passive, active)


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def main(arguments: list[str]) -> int:
    try:
        if len(arguments) != 1:
            raise ValueError("give the gallery description file")
        found = measure(
            Path(arguments[0]),
            Path(environment("SIGNOFF_NETLIST")).resolve(),
            Path(environment("SIGNOFF_DIR")).resolve(),
        )
        top = worst(found)
    except (ValueError, RuntimeError, OSError, SyntaxError, tomllib.TOMLDecodeError) as error:
        print(f"primitives: {error}", file=sys.stderr)
        return 1

    for item in found:
        print(f"# {item.name} {item.quantity} {item.measured:.5g} {item.unit} "
              f"against {item.nominal:.5g} {item.unit}, {item.signed_percent:+.3f} %")
    print(f"# worst_error_pct set by {top.name} {top.quantity}")
    print(f"worst_error_pct = {top.percent:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
