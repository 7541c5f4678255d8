"""Cell sizes from the LEF abstracts, so that Liberty's area agrees with them."""

import re
from pathlib import Path


def read_area(lef_dir: Path, cell: str) -> float:
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise FileNotFoundError(f"LEF {path} is missing, so the area of {cell} is unknown")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", macro.group(1), re.M)
    if not size:
        raise ValueError(f"MACRO {cell} in {path} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if width <= 0 or height <= 0:
        raise ValueError(f"MACRO {cell} in {path} has SIZE {width} BY {height}")
    return round(width * height, 6)
