"""python -m characterise --jobs N --out build/lib CORNER ..."""

import argparse
import sys
import time
from pathlib import Path

from . import clocked, decks, flow, gallery, liberty, sequential
from .corners import LIMITS, pick
from .decks import Setup
from .flow import characterise
from .lef import read_area, read_pins
from .netlist import check_subckt

RAIL_CELLS = ["cml_fill_1", "cml_fill_2", "cml_fill_4", "cml_fill_8"]


def arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="python -m characterise")
    parser.add_argument("corners", nargs="+", help="corner names from the limits file")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--work", type=Path, default=Path("build/characterise"), help="one folder per run below this")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/cml_buf_1.spice"))
    parser.add_argument("--gallery-netlist", type=Path, default=Path("build/extracted/cml_primitives.spice"))
    parser.add_argument("--sequential", action="store_true", help=f"also characterise {' and '.join(clocked.CELLS)}")
    parser.add_argument("--latch-netlist", type=Path, default=Path(f"build/extracted/{clocked.LATCH}.spice"))
    parser.add_argument("--dff-netlist", type=Path, default=Path(f"build/extracted/{clocked.FLIP_FLOP}.spice"))
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the cells' LEF abstracts")
    bias = parser.add_mutually_exclusive_group()
    bias.add_argument("--bias-netlist", type=Path, default=Path("build/extracted/cml_bias_1.spice"))
    bias.add_argument("--ideal-vb", type=float, metavar="VOLTS",
                      help="an ideal VB source in place of cml_bias_1, for trials before the bias cell exists")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    return options


def gallery_ports(lef_dir: Path) -> tuple[list[str], list[str]]:
    """Rails and device terminals of the gallery, in the order of its abstract."""
    pins = read_pins(lef_dir, gallery.CELL)
    rails = [pin.name for pin in pins if pin.use in ("power", "ground")]
    terminals = [pin.name for pin in pins if pin.use == "signal"]
    others = [pin.name for pin in pins if pin.name not in rails + terminals]
    if others:
        raise ValueError(f"{gallery.CELL} has pins that are neither rails nor signals: {', '.join(others)}")
    return rails, terminals


def main(argv: list[str] | None = None) -> int:
    options = arguments(argv)
    corners = pick(options.corners, options.limits)
    netlist = check_subckt(options.netlist, decks.CELL, decks.PORTS)
    bias = None
    if options.ideal_vb is None:
        bias = check_subckt(options.bias_netlist, decks.BIAS_CELL, decks.BIAS_PORTS)
    clocked_netlists = {}
    if options.sequential:
        for cell, path in ((clocked.LATCH, options.latch_netlist), (clocked.FLIP_FLOP, options.dff_netlist)):
            clocked_netlists[cell] = check_subckt(path, cell, clocked.PORTS)
    cells = [decks.CELL, *clocked_netlists, decks.BIAS_CELL, *RAIL_CELLS, gallery.CELL]
    areas = {cell: read_area(options.lef, cell) for cell in cells}
    gallery_rails, gallery_terminals = gallery_ports(options.lef)
    gallery_netlist = check_subckt(options.gallery_netlist, gallery.CELL, gallery_terminals + gallery_rails)
    options.out.mkdir(parents=True, exist_ok=True)

    for corner in corners:
        started = time.monotonic()
        setup = Setup(corner, netlist, bias, options.ideal_vb)
        result = characterise(setup, options.work.resolve() / corner.name, options.jobs)
        runs = result.runs
        clocked_results = {}
        if clocked_netlists:
            setups = {cell: Setup(corner, path, bias, options.ideal_vb) for cell, path in clocked_netlists.items()}
            unit = flow.load_unit(max(pin["capacitance"] for pin in result.capacitance.values()))
            clocked_results, clocked_runs = sequential.characterise(setups, options.work.resolve() / corner.name,
                                                                    options.jobs, unit)
            runs += clocked_runs
        others = [liberty.Plain(decks.BIAS_CELL, areas[decks.BIAS_CELL], True, result.bias_leakage_w())]
        others += [liberty.Plain(cell, areas[cell]) for cell in RAIL_CELLS]
        terminals = gallery.capacitances(corner, gallery_netlist, gallery_terminals + gallery_rails, gallery_rails,
                                         options.work.resolve() / corner.name / "gallery")
        others.append(liberty.Plain(gallery.CELL, areas[gallery.CELL], rails=tuple(gallery_rails),
                                    terminals=tuple(terminals.items())))
        path = options.out / f"glowswing_cml_{corner.name}.lib"
        pairs = [(clocked_results[cell], areas[cell]) for cell in clocked_netlists]
        path.write_text(liberty.write(result, areas[decks.CELL], others, pairs))

        # figures of the corner, the delay at an 8 ps input into one fan-out
        delays = result.tables["Y"]["cell_rise"]
        fan_out_of_one = delays[flow.SLEWS_S.index(8e-12)][flow.FANOUTS.index(1)]
        print(f"{corner.name}: {path}, {runs} runs on {options.jobs} jobs")
        print(f"tail_ma = {result.tail_a * 1e3:.4f}")
        print(f"vb_v = {result.vb_v:.4f}")
        print(f"swing_mv = {(result.states['A&!A_N'].y_v - result.states['A&!A_N'].y_n_v) * 1e3:.1f}")
        print(f"capacitance_a_ff = {result.capacitance['A']['capacitance'] * 1e15:.3f}")
        print(f"delay_fo1_ps = {fan_out_of_one * 1e12:.3f}")
        for line in sequential.figures(clocked_results):
            print(line)
        print(f"run_time_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"characterise: {error}")
