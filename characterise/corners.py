"""Process, voltage and temperature corners as the locked limits file states them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/cml.limits.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"


def read_corners(limits: Path = LIMITS) -> dict[str, Corner]:
    limits = Path(limits)
    if not limits.is_file():
        raise FileNotFoundError(f"limits file {limits} is missing")
    table = tomllib.loads(limits.read_text())
    corners = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"], process=entry["process"],
                vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                hbt=entry.get("hbt", "typ"), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
            )
        except KeyError as missing:
            raise ValueError(f"a corner of {limits} lacks {missing}") from None
        corners[corner.name] = corner
    if not corners:
        raise ValueError(f"{limits} names no corner")
    return corners


def pick(names: list[str], limits: Path = LIMITS) -> list[Corner]:
    corners = read_corners(limits)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ValueError(f"corners {', '.join(unknown)} are not in {limits} (it has {', '.join(corners)})")
    return [corners[name] for name in names]
