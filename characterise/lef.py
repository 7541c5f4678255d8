"""Cell sizes and pins from the LEF abstracts, so that Liberty agrees with them."""

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str


def macro(lef_dir: Path, cell: str) -> tuple[Path, str]:
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise FileNotFoundError(f"LEF {path} is missing, so {cell} is unknown")
    text = path.read_text()
    found = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not found:
        raise ValueError(f"{path} has no MACRO {cell}")
    return path, found.group(1)


def read_area(lef_dir: Path, cell: str) -> float:
    path, body = macro(lef_dir, cell)
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", body, re.M)
    if not size:
        raise ValueError(f"MACRO {cell} in {path} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if width <= 0 or height <= 0:
        raise ValueError(f"MACRO {cell} in {path} has SIZE {width} BY {height}")
    return round(width * height, 6)


def read_pins(lef_dir: Path, cell: str) -> list[Pin]:
    """Pins in the order of the abstract, each with its DIRECTION and USE."""
    path, body = macro(lef_dir, cell)
    pins = []
    for name, text in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", text, re.M)
        use = re.search(r"^\s*USE\s+(\w+)\s*;", text, re.M)
        if not direction or not use:
            raise ValueError(f"pin {name} of {cell} in {path} lacks DIRECTION or USE")
        pins.append(Pin(name, direction.group(1).lower(), use.group(1).lower()))
    if not pins:
        raise ValueError(f"MACRO {cell} in {path} has no pin")
    return pins
