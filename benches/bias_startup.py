"""Run the cml_bias_1 bench and the static checks of the bias cell on the schematic at every corner point."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from glowswing import cdl, ngspice  # noqa: E402

BENCH = ROOT / "benches" / "bias.sp"
BIAS_CDL = ROOT / "cdl" / "cml_bias_1.cdl"
BUFFER_CDL = ROOT / "cdl" / "cml_buf_1.cdl"

CORNERS = {
    "typ": ngspice.model_lines("tt", "typ", "typ", "typ"),
    "slow": ngspice.model_lines("ss", "wcs", "wcs", "wcs"),
}
POINTS = [(corner, vdd, celsius) for corner in CORNERS for vdd in (2.85, 3.15) for celsius in (-40, 125)]

TAIL_MIN_MA = 1.6
TAIL_MAX_MA = 2.4
SWING_MIN_MV = 250.0
SWING_MAX_MV = 380.0
VCE_MAX_V = 1.6
VBC_MAX_V = 0.4
DROOP_SINK_A = 60e-6
INPUT_SWING_V = 0.3

BIAS_HBTS = ("xq1", "xq2", "xq3", "xq4", "xq5")


def compose(deck: str, corner: str, vdd: float, celsius: float, cells: list[Path]) -> str:
    """A deck with the corner's models, supply, temperature and cells put in after its title."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {sorted(CORNERS)}")
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("the deck has no title line")
    head = [lines[0], *CORNERS[corner], f".param vdd={vdd}", f".temp {celsius}"]
    for cell in cells:
        head.append(cdl.spice_text(Path(cell).read_text()))
    return "\n".join(head + lines[1:]) + "\n"


def simulate(deck: str, folder: Path) -> str:
    """ngspice output of one run; an aborted analysis raises, because it leaves no error line of its own."""
    text = ngspice.run(deck, folder)
    if "simulation(s) aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"ngspice aborted an analysis in {folder}")
    return text


def bench(corner: str, vdd: float, celsius: float, folder: Path, cell: Path = BIAS_CDL) -> dict[str, float]:
    """Figures of benches/bias.sp at one point."""
    deck = compose(BENCH.read_text(), corner, vdd, celsius, [cell])
    names = ["tail_ma", "vb_v", "startup_1ns_ma", "startup_10us_ma", "startup_ok"]
    return ngspice.figures(simulate(deck, folder), names)


def in_window(value: float, low: float, high: float) -> bool:
    return low <= value <= high


# static checks on the schematic

def hbt_terminals(text: str, cell: str) -> dict[str, tuple[str, str, str]]:
    """Collector, base and emitter nets of every npn13G2 of one subckt in a CDL, by its name in ngspice."""
    hbts: dict[str, tuple[str, str, str]] = {}
    inside = False
    for line in cdl.spice_text(text).lower().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
        elif tokens[0] == ".ends":
            inside = False
        elif inside and "npn13g2" in tokens:
            if tokens.index("npn13g2") < 5:
                raise ValueError(f"{cell} {tokens[0]} has fewer than four terminals")
            hbts[tokens[0]] = (tokens[1], tokens[2], tokens[3])
    if not hbts:
        raise ValueError(f"{cell} has no npn13G2")
    return hbts


def probe_lines(instance: str, ports: dict[str, str], hbts: dict[str, tuple[str, str, str]], state: str) -> list[str]:
    """VCE and VBC of each HBT of an instance, printed as figures named after the device and state."""

    def node(net: str) -> str:
        net = ports.get(net, f"{instance}.{net}")
        return "0" if net == "0" else f"v({net})"

    lines = []
    for device, (c, b, e) in hbts.items():
        tag = f"{instance}_{device}_{state}"
        lines.append(f"let vce_{tag}_v = {node(c)} - {node(e)}")
        lines.append(f"let vbc_{tag}_v = {node(b)} - {node(c)}")
        lines.append(f"print vce_{tag}_v vbc_{tag}_v")
    return lines


BIAS_PORTS = {"vb": "vb", "vcc": "vcc", "vee": "0"}
BUFFER_PORTS = {"a": "a", "a_n": "a_n", "y": "y", "y_n": "y_n", "vb": "vb", "vcc": "vcc", "vee": "vbufee"}


def static_deck(vdd: float, bias_cdl: Path = BIAS_CDL, buffer_cdl: Path = BUFFER_CDL) -> str:
    """The bias cell driving one cml_buf_1 and a row of tail bases, read in both input states."""
    bias = hbt_terminals(bias_cdl.read_text(), "cml_bias_1")
    buffer = hbt_terminals(buffer_cdl.read_text(), "cml_buf_1")
    lines = [
        "cml_bias_1 driving cml_buf_1, static states",
        "vcc vcc 0 {vdd}",
        "vbufee vbufee 0 0",
        "va a 0 {vdd}",
        f"van a_n 0 {{vdd - {INPUT_SWING_V}}}",
        "irow vb 0 0",
        "xbias vb vcc 0 cml_bias_1",
        "xbuf a a_n y y_n vb vcc vbufee cml_buf_1",
        ".control",
        "set num_threads=1",
        "",
        "* A high",
        "op",
        "let tail_high_ma = i(vbufee) * 1e3",
        "let y_high_v = v(y)",
        "let y_n_low_v = v(y_n)",
        "let vb_open_v = v(vb)",
        "print tail_high_ma y_high_v y_n_low_v vb_open_v",
        *probe_lines("xbias", BIAS_PORTS, bias, "ahigh"),
        *probe_lines("xbuf", BUFFER_PORTS, buffer, "ahigh"),
        "",
        "* A_N high",
        f"alter va dc = {vdd - INPUT_SWING_V:g}",
        f"alter van dc = {vdd:g}",
        "op",
        "let tail_low_ma = i(vbufee) * 1e3",
        "let y_low_v = v(y)",
        "let y_n_high_v = v(y_n)",
        "print tail_low_ma y_low_v y_n_high_v",
        *probe_lines("xbias", BIAS_PORTS, bias, "alow"),
        *probe_lines("xbuf", BUFFER_PORTS, buffer, "alow"),
        "",
        "* a 60 uA sink on VB for the droop figure",
        f"alter irow dc = {DROOP_SINK_A:g}",
        "op",
        "let vb_row_v = v(vb)",
        "let tail_row_ma = i(vbufee) * 1e3",
        "print vb_row_v tail_row_ma",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def static_check(corner: str, vdd: float, celsius: float, folder: Path,
                 bias_cdl: Path = BIAS_CDL, buffer_cdl: Path = BUFFER_CDL) -> dict[str, float]:
    deck = compose(static_deck(vdd, bias_cdl, buffer_cdl), corner, vdd, celsius, [bias_cdl, buffer_cdl])
    names = ["tail_high_ma", "tail_low_ma", "y_high_v", "y_low_v", "y_n_high_v", "y_n_low_v",
             "vb_open_v", "vb_row_v", "tail_row_ma"]
    found = ngspice.figures(simulate(deck, folder), names)
    if not any(name.startswith("vce_") for name in found):
        raise ValueError(f"no junction figures in {folder}")
    return found


def worst(found: dict[str, float], prefix: str) -> tuple[str, float]:
    """The largest figure whose name starts with prefix, with its name."""
    picked = {name: value for name, value in found.items() if name.startswith(prefix)}
    if not picked:
        raise ValueError(f"no figure starts with {prefix}")
    name = max(picked, key=lambda key: picked[key])
    return name, picked[name]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bias", help="run folders go here")
    parser.add_argument("--cell", type=Path, default=BIAS_CDL, help="CDL of cml_bias_1")
    parser.add_argument("--junctions", action="store_true", help="print every HBT's VCE and VBC")
    args = parser.parse_args(argv)

    failures = 0
    points = [("typ", 3.0, 25)] + POINTS
    print("corner vdd_v temp_c tail_ma startup_ok buf_tail_ma swing_mv swing_n_mv vb_droop_mv vce_max_v vbc_max_v")
    for corner, vdd, celsius in points:
        tag = f"{corner}_{vdd:.2f}V_{celsius}C".replace(".", "p").replace("-", "m")
        figures = bench(corner, vdd, celsius, args.folder / f"bench_{tag}", args.cell)
        static = static_check(corner, vdd, celsius, args.folder / f"static_{tag}", args.cell)
        swing_mv = (static["y_high_v"] - static["y_low_v"]) * 1e3
        swing_n_mv = (static["y_n_high_v"] - static["y_n_low_v"]) * 1e3
        droop_mv = (static["vb_open_v"] - static["vb_row_v"]) * 1e3
        vce_name, vce = worst(static, "vce_")
        vbc_name, vbc = worst(static, "vbc_")
        print(f"{corner} {vdd:.2f} {celsius} {figures['tail_ma']:.3f} {figures['startup_ok']:.0f} "
              f"{static['tail_high_ma']:.3f} {swing_mv:.1f} {swing_n_mv:.1f} {droop_mv:.2f} "
              f"{vce:.3f} {vbc:.3f}")
        print(f"#   largest VCE at {vce_name}, largest VBC at {vbc_name}")

        misses = []
        if not in_window(figures["tail_ma"], TAIL_MIN_MA, TAIL_MAX_MA):
            misses.append("bias tail")
        if figures["startup_ok"] != 1:
            misses.append("start-up")
        for tail in (static["tail_high_ma"], static["tail_low_ma"]):
            if not in_window(tail, TAIL_MIN_MA, TAIL_MAX_MA):
                misses.append("buffer tail")
        for swing in (swing_mv, swing_n_mv):
            if not in_window(swing, SWING_MIN_MV, SWING_MAX_MV):
                misses.append("swing")
        if vdd > 3.0 and vce > VCE_MAX_V:
            misses.append("VCE")
        if vbc > VBC_MAX_V:
            misses.append("VBC")
        if misses:
            failures += 1
            print(f"#   misses: {', '.join(misses)}")
        if args.junctions:
            for name in sorted(static):
                if name.startswith(("vce_", "vbc_")):
                    print(f"#   {name} = {static[name]:.3f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
