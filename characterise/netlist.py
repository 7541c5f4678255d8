"""Checks on the netlists that the characteriser includes."""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def joined_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def check_subckt(path: Path, cell: str, ports: list[str]) -> Path:
    """Return the resolved path once it holds exactly one whole subcircuit of cell with these ports."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    lines = joined_lines(path.read_text(errors="replace"))
    opened = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(opened) != 1:
        raise NetlistError(f"{path} holds {len(opened)} subcircuits named {cell}, expected one")
    start = opened[0]
    header = [word for word in lines[start].split()[2:] if "=" not in word]
    if [port.upper() for port in header] != [port.upper() for port in ports]:
        raise NetlistError(f"{path}: {cell} has ports {' '.join(header)}, expected {' '.join(ports)}")
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        if re.match(r"\.subckt\b", line, re.I):
            raise NetlistError(f"{path}: {cell} opens another subcircuit before .ends")
        body.append(line)
    else:
        raise NetlistError(f"{path}: {cell} has no .ends")
    devices = [line for line in body if re.match(r"[xqrcmdlv]", line, re.I)]
    if not devices:
        raise NetlistError(f"{path}: {cell} holds no device")
    strange = [line for line in body if not re.match(r"[a-z.]", line, re.I)]
    if strange:
        raise NetlistError(f"{path}: unreadable line in {cell}: {strange[0][:60]}")

    # ngspice finds no model for a Q device of the kit's and reads a kit resistor as an ideal one
    kit_form = [line for line in body if re.match(r"q", line, re.I) or re.search(r"\s\$(sub=|\[)", line, re.I)]
    if kit_form:
        raise NetlistError(f"{path}: {cell} is in the kit's LVS form, which ngspice does not simulate: "
                           f"{kit_form[0][:60]}")
    return path.resolve()
