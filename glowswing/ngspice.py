"""Run ngspice decks on the kit's models and read the figures they print."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# model sections of the kit's corner libraries
PROCESS_MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# A singular matrix during gmin stepping is only a warning, and the run goes on;
# a run that really fails ends in one of these.
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise FileNotFoundError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def model_lines(process: str = "tt", hbt: str = "typ", res: str = "typ", cap: str = "typ") -> list[str]:
    """The .lib lines for one corner; hbt, res and cap are typ, bcs or wcs."""
    for name, value in (("hbt", hbt), ("res", res), ("cap", cap)):
        if value not in ("typ", "bcs", "wcs"):
            raise ValueError(f"{name} corner {value!r} is not typ, bcs or wcs")
    if process not in PROCESS_MOS:
        raise ValueError(f"process {process!r} is not one of {sorted(PROCESS_MOS)}")
    return [
        f".lib cornerMOSlv.lib {PROCESS_MOS[process]}",
        f".lib cornerMOShv.lib {PROCESS_MOS[process]}",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
    ]


def run(deck: str, folder: Path) -> str:
    """Run one deck in batch mode, single-threaded, in its own folder; returns stdout.

    Raises RuntimeError when ngspice fails or reports an error, because a run
    that failed must never read as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    # No wall-time limit, so a result never depends on how busy the machine is;
    # each deck bounds its own length by its stop time and step settings.
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise RuntimeError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def figures(text: str, names: list[str] | None = None) -> dict[str, float]:
    """Figures printed as 'name = value'; every name asked for must be there, finite and printed once."""
    wanted = {name.lower() for name in names or []}
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            if name in wanted:
                raise ValueError(f"figure {name} is not a number: {match.group(2)}") from None
            continue
        if name in wanted and not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {match.group(2)}")
        if name in wanted and name in found and found[name] != value:
            raise ValueError(f"figure {name} is printed twice, as {found[name]} and {value}")
        found[name] = value
    for name in wanted:
        if name not in found:
            raise ValueError(f"figure {name} is missing from the output")
    return found
