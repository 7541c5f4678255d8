"""The tails and follower pull-downs of every parameter set the library draws, as the generators size them,
biased by cml_bias_1: their currents at the typical corner, 3.0 V and 25 C, and their worst currents over
supply, temperature and the resistor corners, which the generators size every strip from.

python -m benches.parameter_sets [--write glowswing/worst_table.py]
"""

import argparse
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from benches import bias_startup
from benches.divider import strips
from glowswing import cdl, ngspice, primitives
from glowswing.cells import buf

NOMINAL_VDD = 3.0

# the tail's collector where a cml_buf_1's sits, as the bias bench holds it
TAIL_COLLECTOR_DROP_V = 1.8


@dataclass(frozen=True)
class Tail:
    name: str
    nx: int
    current_ma: float
    swing_mv: float


@dataclass(frozen=True)
class Follower:
    name: str
    current_ma: float
    swing_mv: float

    @property
    def base_v(self) -> float:
        # a clock follower's base sits at the middle of the CML levels
        return NOMINAL_VDD - self.swing_mv * 1e-3 / 2


TAILS = (
    Tail("buffer", 1, 2.0, 300.0),
    Tail("latch", 1, 2.25, 350.0),
    Tail("stage", 1, 1.0, 320.0),
)
FOLLOWERS = (Follower("clock", 0.75, 350.0),)


def deck(tails: tuple[Tail, ...] = TAILS, followers: tuple[Follower, ...] = FOLLOWERS,
         re_ohm: dict[str, float] | None = None) -> str:
    """One deck with every tail on the VB of one cml_bias_1 and every follower on its own base level.
    re_ohm stands in for the generator's RE of a tail, by name."""
    lines = ["Parameter sets of the library on cml_bias_1", "vee VEE 0 0", "vcc VCC 0 {vdd}",
             "xbias VB VCC VEE cml_bias_1"]
    for tail in tails:
        ohm = (re_ohm or {}).get(tail.name, buf.buffer_values(tail.nx, tail.current_ma, tail.swing_mv)["re_ohm"])
        lines += [f"* {tail.name} tail, {tail.current_ma} mA at Nx = {tail.nx}",
                  f"vt{tail.name} T{tail.name} VEE {{vdd - {TAIL_COLLECTOR_DROP_V}}}",
                  f"xq{tail.name} T{tail.name} VB E{tail.name} VEE npn13G2 Nx={tail.nx}"]
        lines += strips(f"re{tail.name}", f"E{tail.name}", "VEE", ohm, tail.current_ma)
    for follower in followers:
        ohm = primitives.pulldown_ohm(follower.current_ma, follower.base_v)
        lines += [f"* {follower.name} follower, {follower.current_ma} mA",
                  f"vb{follower.name} B{follower.name} VEE {{vdd - {NOMINAL_VDD - follower.base_v:g}}}",
                  f"xq{follower.name} VCC B{follower.name} F{follower.name} VEE npn13G2 Nx=1",
                  f"vf{follower.name} F{follower.name} P{follower.name} 0"]
        lines += strips(f"rp{follower.name}", f"P{follower.name}", "VEE", ohm, follower.current_ma)
    lines += [".control", "set num_threads=1", "op"]
    for tail in tails:
        lines.append(f"let {tail.name}_ma = -i(vt{tail.name}) * 1e3")
        lines.append(f"print {tail.name}_ma")
    for follower in followers:
        lines.append(f"let {follower.name}_ma = i(vf{follower.name}) * 1e3")
        lines.append(f"print {follower.name}_ma")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, tails: tuple[Tail, ...] = TAILS, followers: tuple[Follower, ...] = FOLLOWERS,
             re_ohm: dict[str, float] | None = None) -> dict[str, float]:
    """Current in mA of every tail and follower by name."""
    text = bias_startup.compose(deck(tails, followers, re_ohm), "typ", NOMINAL_VDD, 25, [bias_startup.BIAS_CDL])
    names = [f"{tail.name}_ma" for tail in tails] + [f"{follower.name}_ma" for follower in followers]
    found = ngspice.figures(bias_startup.simulate(text, folder), names)
    return {name[:-3]: found[name] for name in names}


# Where a current can be highest: both supplies and temperature ends, every resistor corner, at the
# typical process and HBT models, which set VB and VBE together
WORST_POINTS = [(res, vdd, celsius) for res in ("typ", "bcs", "wcs") for vdd in (2.85, 3.15) for celsius in (-40, 125)]


def worst(folder: Path, tails: tuple[Tail, ...] = TAILS,
          followers: tuple[Follower, ...] = FOLLOWERS) -> dict[str, tuple[float, str]]:
    """Largest current in mA of every tail and follower over WORST_POINTS, with the point."""
    found = {}
    for res, vdd, celsius in WORST_POINTS:
        lines = deck(tails, followers).splitlines()
        head = [lines[0], *ngspice.model_lines("tt", "typ", res, "typ"), f".param vdd={vdd}", f".temp {celsius}",
                cdl.spice_text(bias_startup.BIAS_CDL.read_text())]
        text = bias_startup.simulate("\n".join(head + lines[1:]) + "\n", folder / f"{res}_{vdd}_{celsius}")
        names = [f"{tail.name}_ma" for tail in tails] + [f"{follower.name}_ma" for follower in followers]
        for name, current in ngspice.figures(text, names).items():
            if name[:-3] not in found or current > found[name[:-3]][0]:
                found[name[:-3]] = (current, f"res {res}, {vdd} V, {celsius} C")
    return found


def table_text(found: dict[str, tuple[float, str]]) -> str:
    tails = "\n".join(f"    ({tail.nx}, {tail.current_ma}): {found[tail.name][0]:.4f},  # {found[tail.name][1]}"
                      for tail in TAILS)
    followers = "\n".join(
        f"    ({follower.current_ma}, {follower.swing_mv}): {found[follower.name][0]:.4f},  # {found[follower.name][1]}"
        for follower in FOLLOWERS)
    return (
        "# Generated by benches/parameter_sets.py from cml_bias_1 and the kit's models, typical process and HBT,\n"
        "# over 2.85 V and 3.15 V, -40 C and 125 C and every resistor corner. Run\n"
        "# python -m benches.parameter_sets --write glowswing/worst_table.py to write it again; do not edit.\n"
        "\n"
        "# worst tail current in mA by (Nx, nominal mA)\n"
        f"TAIL_MA = {{\n{tails}\n}}\n"
        "\n"
        "# worst pull-down current of a clock follower in mA by (nominal mA, swing mV)\n"
        f"FOLLOWER_MA = {{\n{followers}\n}}\n"
    )


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m benches.parameter_sets")
    parser.add_argument("--write", type=Path, help="write the worst currents as a table module")
    arguments = parser.parse_args(argv)
    nominal = {tail.name: tail.current_ma for tail in TAILS} | {f.name: f.current_ma for f in FOLLOWERS}
    try:
        with tempfile.TemporaryDirectory() as folder:
            found = simulate(Path(folder) / "typical")
            highest = worst(Path(folder))
    except (RuntimeError, ValueError) as error:
        print(f"parameter_sets: {error}", file=sys.stderr)
        return 1
    for name, current in found.items():
        print(f"{name}_ma = {current:.4f}")
        print(f"{name}_error_pct = {100 * (current / nominal[name] - 1):.2f}")
        print(f"{name}_worst_ma = {highest[name][0]:.4f}")
        print(f"parameter_sets: {name} worst at {highest[name][1]}", file=sys.stderr)
    if arguments.write:
        arguments.write.write_text(table_text(highest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
