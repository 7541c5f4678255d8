"""Each cml_primitives instance, as extracted, against the parameters it was drawn for."""

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from glowswing import ngspice

GALLERY = "cml_primitives"
TERMINALS = {
    "load_pair": ("P", "N1", "N2"),
    "tail_source": ("C", "B", "E"),
    "emitter_follower": ("C", "B", "E"),
    "hbt_pair": ("C1", "C2", "B1", "B2", "E"),
}
PARAMETERS = {
    "load_pair": ("r_ohm",),
    "tail_source": ("nx", "re_ohm", "current_ma"),
    "emitter_follower": ("nx", "pulldown_ohm"),
    "hbt_pair": ("nx",),
}
NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# test conditions
TYPICAL_VDD = 3.0
TYPICAL_TEMP = 25
SENSE_V = 0.1
FOLLOWER_DROP_V = 0.15
PAIR_BASE_DROP_V = 0.5
PAIR_MA_PER_NX = 1.0


@dataclass
class Instance:
    name: str
    kind: str
    ports: dict[str, str]
    parameters: dict[str, float]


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


# description and netlist

def read_description(text: str) -> tuple[list[Instance], list[str]]:
    """Instances and grounded ports of the gallery; anything incomplete raises."""
    data = tomllib.loads(text)
    ground = [port.lower() for port in data.get("ground", [])]
    instances = []
    for entry in data.get("instance", []):
        name = str(entry.get("name", "")).lower()
        kind = entry.get("kind", "")
        if not NAME.match(name):
            raise ValueError(f"instance name {name!r} is not a plain identifier")
        if kind not in TERMINALS:
            raise ValueError(f"{name}: kind {kind!r} is not one of {sorted(TERMINALS)}")
        given = entry.get("ports", {})
        if not isinstance(given, dict):
            raise ValueError(f"{name}: ports must be a table of terminal = port")
        ports = {terminal.upper(): str(port).lower() for terminal, port in given.items()}
        if set(ports) != set(TERMINALS[kind]):
            raise ValueError(f"{name}: ports {sorted(ports)} differ from {list(TERMINALS[kind])}")
        parameters = {}
        for key in PARAMETERS[kind]:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ValueError(f"{name}: {key} must be a positive number, got {value!r}")
            parameters[key] = float(value)
        instances.append(Instance(name, kind, ports, parameters))
    if not instances:
        raise ValueError("the description lists no instance")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise ValueError("an instance name is used twice")
    return instances, ground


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

def deck_head(title: str, header: Path, netlist: Path, ports: list[str], vdd: float) -> list[str]:
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"VCC vcc 0 {vdd}",
        f"xgallery {' '.join(ports)} {GALLERY}",
    ]


def resistance_deck(instances: list[Instance], ground: list[str], head: list[str]) -> tuple[str, list[str]]:
    """Every HBT off with its base at VEE, and SENSE_V across each resistor from its far end."""
    lines = head + ["", "* grounded ports"] + [f"VG_{port} {port} 0 0" for port in ground]
    names = []
    for instance in instances:
        ports = instance.ports
        lines += ["", f"* {instance.name}"]
        if instance.kind == "load_pair":
            lines.append(f"VP_{instance.name} {ports['P']} 0 0")
            for side in ("N1", "N2"):
                lines.append(f"VS_{instance.name}_{side} {ports[side]} 0 {SENSE_V}")
                names.append(f"{instance.name}_{side.lower()}_a")
        elif instance.kind in ("tail_source", "emitter_follower"):
            lines.append(f"VB_{instance.name} {ports['B']} 0 0")
            lines.append(f"VC_{instance.name} {ports['C']} 0 {SENSE_V}")
            lines.append(f"VS_{instance.name}_E {ports['E']} 0 {SENSE_V}")
            names.append(f"{instance.name}_e_a")
        else:
            for terminal in TERMINALS["hbt_pair"]:
                lines.append(f"V{terminal}_{instance.name} {ports[terminal]} 0 0")

    lines += ["", ".control", "set num_threads=1", "op"]
    for name in names:
        source = "vs_" + name[: -len("_a")]
        lines += [f"let {name} = -i({source})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def active_deck(instances: list[Instance], ground: list[str], head: list[str], vdd: float) -> tuple[str, list[str]]:
    """Tails, followers and pairs in operation, each beside an ideal reference of its parameters."""
    lines = head + ["", "* grounded ports"] + [f"VG_{port} {port} 0 0" for port in ground]
    prints: list[tuple[str, str]] = []
    for instance in instances:
        name, ports, values = instance.name, instance.ports, instance.parameters
        nx = int(values.get("nx", 1))
        lines += ["", f"* {name}"]
        if instance.kind == "load_pair":
            lines += [f"VP_{name} {ports['P']} 0 0", f"VN1_{name} {ports['N1']} 0 0", f"VN2_{name} {ports['N2']} 0 0"]

        elif instance.kind == "tail_source":
            # The reference is forced to the nominal current through an ideal RE, and the tail's
            # collector follows the reference's, so both sit at the same VCE.
            current = values["current_ma"] * 1e-3
            lines += [
                f"IR_{name} 0 ref_{name} {current:.6g}",
                f"VR_{name} ref_{name} refc_{name} 0",
                f"XR_{name} refc_{name} ref_{name} refe_{name} 0 npn13G2 Nx={nx}",
                f"RR_{name} refe_{name} 0 {values['re_ohm']:.6g}",
                f"VB_{name} {ports['B']} ref_{name} 0",
                f"EC_{name} drive_{name} 0 ref_{name} 0 1",
                f"VC_{name} drive_{name} {ports['C']} 0",
            ]
            prints += [(f"{name}_ic_a", f"i(vc_{name})"), (f"{name}_ref_ic_a", f"i(vr_{name})")]

        elif instance.kind == "emitter_follower":
            base = vdd - FOLLOWER_DROP_V
            lines += [
                f"VB_{name} {ports['B']} 0 {base:.6g}",
                f"VC_{name} {ports['C']} 0 {vdd}",
                f"XR_{name} vcc {ports['B']} refe_{name} 0 npn13G2 Nx={nx}",
                f"RR_{name} refe_{name} 0 {values['pulldown_ohm']:.6g}",
            ]
            prints += [(f"{name}_shift_v", f"v({ports['B']}) - v({ports['E']})"),
                       (f"{name}_ref_shift_v", f"v({ports['B']}) - v(refe_{name})")]

        else:
            current = PAIR_MA_PER_NX * nx * 1e-3
            base = vdd - PAIR_BASE_DROP_V
            lines += [
                f"VB_{name} base_{name} 0 {base:.6g}",
                f"VB1_{name} {ports['B1']} base_{name} 0",
                f"VB2_{name} {ports['B2']} base_{name} 0",
                f"VC1_{name} vcc {ports['C1']} 0",
                f"VC2_{name} vcc {ports['C2']} 0",
                f"IE_{name} {ports['E']} 0 {2 * current:.6g}",
                f"VR_{name} vcc refc_{name} 0",
                f"XR_{name} refc_{name} base_{name} refe_{name} 0 npn13G2 Nx={nx}",
                f"IR_{name} refe_{name} 0 {current:.6g}",
            ]
            prints += [(f"{name}_ic1_a", f"i(vc1_{name})"), (f"{name}_ic2_a", f"i(vc2_{name})"),
                       (f"{name}_ref_ic_a", f"i(vr_{name})")]

    lines += ["", ".control", "set num_threads=1", "op"]
    for name, expression in prints:
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in prints]


# errors

def errors(instances: list[Instance], passive: dict[str, float], active: dict[str, float]) -> list[Error]:
    found = []
    for instance in instances:
        name, values = instance.name, instance.parameters
        if instance.kind == "load_pair":
            for side in ("n1", "n2"):
                found.append(Error(name, f"load {side.upper()}", SENSE_V / passive[f"{name}_{side}_a"],
                                   values["r_ohm"], "ohm"))
        elif instance.kind == "tail_source":
            found.append(Error(name, "RE", SENSE_V / passive[f"{name}_e_a"], values["re_ohm"], "ohm"))
            found.append(Error(name, "tail current", active[f"{name}_ic_a"] * 1e3,
                               active[f"{name}_ref_ic_a"] * 1e3, "mA"))
        elif instance.kind == "emitter_follower":
            found.append(Error(name, "pull-down", SENSE_V / passive[f"{name}_e_a"], values["pulldown_ohm"], "ohm"))
            found.append(Error(name, "shift", active[f"{name}_shift_v"], active[f"{name}_ref_shift_v"], "V"))
        else:
            for side in ("1", "2"):
                found.append(Error(name, f"collector {side}", active[f"{name}_ic{side}_a"] * 1e3,
                                   active[f"{name}_ref_ic_a"] * 1e3, "mA"))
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


def measure(description: Path, netlist: Path, folder: Path) -> list[Error]:
    instances, ground = read_description(description.read_text())
    ports = gallery_ports(netlist.read_text())
    check_ports(instances, ground, ports)
    header, vdd = typical_header(folder), TYPICAL_VDD

    head = deck_head("cml_primitives resistances, HBTs off", header, netlist, ports, vdd)
    deck, names = resistance_deck(instances, ground, head)
    passive = readings(ngspice.run(deck, folder / "resistances"), names)

    head = deck_head("cml_primitives devices in operation", header, netlist, ports, vdd)
    deck, names = active_deck(instances, ground, head, vdd)
    active = readings(ngspice.run(deck, folder / "devices"), names)
    return errors(instances, passive, active)


def readings(text: str, names: list[str]) -> dict[str, float]:
    """The printed currents and shifts; each must be there and positive, or the instance is open."""
    found = ngspice.figures(text, names)
    for name in names:
        if not found[name] > 0:
            raise ValueError(f"{name} reads {found[name]}, so that instance does not conduct")
    return {name: found[name] for name in names}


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
    except (ValueError, RuntimeError, OSError, tomllib.TOMLDecodeError) as error:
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
