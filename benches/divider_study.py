"""Divider speed study: fmax at both corners, power and static junctions over the sweep's points."""

import argparse
import json
import multiprocessing
import os
import sys
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import divider  # noqa: E402
from benches.divider import Point  # noqa: E402
from glowswing.cells.buf import SWING_MAX_MV, SWING_MIN_MV  # noqa: E402

FMAX_MIN_GHZ = 80.0

BASE = Point(topology="series", tail_ma=2.5, nx=1, swing_mv=350.0, follower_ma=1.0, wiring_ff=3.0, bias="hot")

# the chosen point: the fastest at the slow corner that keeps 22 mW and the headroom and swing rows
PICK = Point(topology="series", tail_ma=2.25, nx=1, swing_mv=350.0, follower_ma=0.75, wiring_ff=3.0, bias="hot",
             output_ma=1.0, output_swing_mv=320.0)

# route and load feed bars of the flip-flop and divider floorplan sketch, at 70 aF/um
SKETCH_WIRING = {"wiring_mq_ff": 4.4, "wiring_mq_n_ff": 3.9, "wiring_sq_ff": 4.9, "wiring_sq_n_ff": 4.4}
SKETCH_FOLLOWER_FF = 2.4


def sweep(axes: set[str] | None = None) -> list[tuple[str, Point]]:
    """Every point of the study, or of the given axes, with the axis it belongs to, first mention kept."""
    points: list[tuple[str, Point]] = []

    def add(axis: str, point: Point) -> None:
        if axes and axis not in axes:
            return
        if all(point != known for _, known in points):
            points.append((axis, point))

    # the plan's probe points on the VBE/R bias
    probe = Point(tail_ma=2.0, swing_mv=300.0, follower_ma=1.0, bias="vbe")
    for wiring in (5.0, 3.0, 2.0):
        add("probe", Point(**{**asdict(probe), "wiring_ff": wiring}))

    # bias temperature behaviour
    for bias in ("vbe", "hot"):
        add("bias", Point(**{**asdict(BASE), "bias": bias}))
        add("bias", Point(**{**asdict(probe), "wiring_ff": 3.0, "bias": bias}))

    # tail current and emitter count
    for tail, nx in ((2.0, 1), (2.25, 1), (2.5, 1), (4.0, 2)):
        add("tail", Point(**{**asdict(BASE), "tail_ma": tail, "nx": nx}))

    # swing
    for swing in (250.0, 300.0, 350.0, 370.0, 380.0):
        add("swing", Point(**{**asdict(BASE), "swing_mv": swing}))

    # clock follower current
    for follower in (1.0, 2.0):
        add("follower", Point(**{**asdict(BASE), "follower_ma": follower}))

    # wiring per latch node, on both biases
    for bias in ("hot", "vbe"):
        for wiring in (1.0, 2.0, 3.0, 4.0, 5.0):
            add("wiring", Point(**{**asdict(BASE), "wiring_ff": wiring, "bias": bias}))

    # latch arrangement
    for hold_re in (25.0, 50.0):
        add("topology", Point(**{**asdict(BASE), "topology": "degenerated", "hold_re_ohm": hold_re}))

    # where the power goes: uneven latches, followers against tails, an output stage
    add("power", Point(**{**asdict(BASE), "tail_ma": 2.0, "slave_tail_ma": 2.9}))
    add("power", Point(**{**asdict(BASE), "tail_ma": 2.2, "follower_ma": 1.4}))
    add("power", Point(**{**asdict(BASE), "tail_ma": 2.0, "output_ma": 1.0}))
    add("power", Point(**{**asdict(BASE), "tail_ma": 2.25, "follower_ma": 0.75, "output_ma": 1.0}))
    add("power", Point(**{**asdict(BASE), "output_ma": 1.0}))
    for output_swing in (300.0, 320.0):
        add("output", Point(**{**asdict(BASE), "tail_ma": 2.0, "output_ma": 1.0, "output_swing_mv": output_swing}))
    add("output", PICK)
    add("output", Point(**{**asdict(BASE), "tail_ma": 2.0, "output_ma": 1.0, "output_swing_mv": 320.0,
                           "wiring_ff": 1.0}))

    # the chosen point at the floorplan sketch's wiring
    worst = max(SKETCH_WIRING.values())
    add("sketch", PICK)
    add("sketch", Point(**{**asdict(PICK), **SKETCH_WIRING, "follower_wiring_ff": SKETCH_FOLLOWER_FF}))
    add("sketch", Point(**{**asdict(PICK), "wiring_ff": worst, "follower_wiring_ff": SKETCH_FOLLOWER_FF}))
    add("sketch", Point(**{**asdict(PICK), **SKETCH_WIRING}))
    add("sketch", Point(**{**asdict(PICK), "follower_wiring_ff": SKETCH_FOLLOWER_FF}))
    return points


# what holds the plain latch and the chosen point back at the slow corner: one part of the bench or
# corner moved at a time
DIAGNOSTICS = [
    ("no load buffer", {"load": False}),
    ("ideal clock, no input buffer", {"ideal_clock": True}),
    ("hbt_typ models", {"hbt": "typ"}),
    ("res_typ models", {"res": "typ"}),
    ("25 C", {"temp": 25.0}),
    ("3.0 V", {"vdd": 3.0}),
]


def job(task: tuple[str, Point, str, str, dict]) -> dict:
    """One search at one corner, a diagnostic search, or the static check of one point."""
    kind, point, corner, folder, diagnostics = task
    base = Path(folder) / point.name
    if kind == "static":
        found = divider.static_check(point, base)
        return {"kind": kind, "point": asdict(point), **{key: list(value) for key, value in found.items()}}
    if diagnostics:
        tag = "_".join(f"{key}{value}" for key, value in diagnostics.items())
        search, runs = divider.fmax(point, corner, base / f"{corner}_{tag}", **diagnostics)
        return {"kind": kind, "point": asdict(point), "corner": corner, "diagnostics": diagnostics,
                "fmax_ghz": search.fmax_ghz}
    search, runs = divider.fmax(point, corner, base / corner)
    passing = [run for run in runs if run.verdict.passed]
    top = max(passing, key=lambda run: run.frequency_ghz) if passing else None
    return {
        "kind": kind, "point": asdict(point), "corner": corner, "fmax_ghz": search.fmax_ghz,
        "power_mw": top.power_mw if top else None,
        "runs": [[run.frequency_ghz, run.verdict.passed, run.verdict.swing_mv, run.verdict.spread] for run in runs],
    }


def collect(results: list[dict], points: list[tuple[str, Point]]) -> list[dict]:
    """One row per point: both fmax figures, the typical power and the static figures."""
    rows = []
    for axis, point in points:
        mine = [result for result in results if result["point"] == asdict(point)]
        fmax = {result["corner"]: result for result in mine if result["kind"] == "fmax"}
        static = [result for result in mine if result["kind"] == "static"]
        if set(fmax) != set(divider.CORNERS) or len(static) != 1:
            raise ValueError(f"results for {point.name} are incomplete")
        row = {"axis": axis, "point": point, "fmax_typ_ghz": fmax["typ"]["fmax_ghz"],
               "fmax_slow_ghz": fmax["slow"]["fmax_ghz"], "power_mw": fmax["typ"]["power_mw"],
               **{key: static[0][key][1] for key in ("vce_max_v", "vbc_max_v", "swing_min_mv", "swing_max_mv")}}
        row["misses"] = misses(row)
        rows.append(row)
    return rows


def misses(row: dict) -> list[str]:
    """Rows of the specification that a point breaks."""
    found = []
    if row["fmax_slow_ghz"] < FMAX_MIN_GHZ or row["fmax_typ_ghz"] < FMAX_MIN_GHZ:
        found.append("fmax")
    if row["power_mw"] is None or row["power_mw"] > divider.POWER_MAX_MW:
        found.append("power")
    if row["vce_max_v"] > divider.VCE_MAX_V:
        found.append("vce")
    if row["vbc_max_v"] > divider.VBC_MAX_V:
        found.append("vbc")
    if not SWING_MIN_MV <= row["swing_min_mv"] or not row["swing_max_mv"] <= SWING_MAX_MV:
        found.append("swing")
    return found


def wiring_text(point: Point) -> str:
    """Latch wiring as one value or per node (MQ, MQ_N, SQ, SQ_N), and the follower wiring if any."""
    values = point.latch_wiring().values()
    text = f"{point.wiring_ff:g}" if not point.node_wiring else " / ".join(f"{value:g}" for value in values)
    if point.follower_wiring_ff:
        text += f" and {point.follower_wiring_ff:g} on CKF"
    return text


def table(rows: list[dict]) -> str:
    lines = [
        "| axis | latch | tail (mA) | Nx | swing (mV) | follower (mA) | output stage (mA) | wiring (fF) | bias "
        "| fmax tt (GHz) | fmax ss (GHz) | power tt (mW) | VCE max (V) | VBC max (V) | static swing (mV) | misses |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        point = row["point"]
        latch = point.topology if point.topology == "series" else f"{point.topology} {point.hold_re_ohm:g} ohm"
        power = "none" if row["power_mw"] is None else f"{row['power_mw']:.1f}"
        tail = f"{point.tail_ma:g}" if not point.slave_tail_ma else f"{point.tail_ma:g} and {point.slave_tail_ma:g}"
        output = "none"
        if point.output_ma:
            output = f"{point.output_ma:g} at {point.output_swing_mv or point.swing_mv:g} mV"
        lines.append(
            f"| {row['axis']} | {latch} | {tail} | {point.nx} | {point.swing_mv:g} | {point.follower_ma:g} "
            f"| {output} | {wiring_text(point)} | {point.bias} | {row['fmax_typ_ghz']:g} | {row['fmax_slow_ghz']:g} | {power} "
            f"| {row['vce_max_v']:.3f} | {row['vbc_max_v']:.3f} "
            f"| {row['swing_min_mv']:.0f} to {row['swing_max_mv']:.0f} | {', '.join(row['misses']) or 'none'} |")
    return "\n".join(lines) + "\n"


def limits(results: list[dict]) -> str:
    """The slow-corner fmax of the plain latch and of the chosen point with one part of the bench or corner moved."""
    columns = (("plain latch, 2.5 mA", BASE), ("chosen point", PICK))
    found = {}
    for result in results:
        if result["kind"] == "diagnostic":
            found[(json.dumps(result["point"], sort_keys=True), json.dumps(result["diagnostics"], sort_keys=True))] = \
                result["fmax_ghz"]
        elif result["kind"] == "fmax" and result["corner"] == "slow":
            found[(json.dumps(result["point"], sort_keys=True), "{}")] = result["fmax_ghz"]
    rows = [("as the rate rule runs it", {})] + DIAGNOSTICS
    keys = [[(json.dumps(asdict(point), sort_keys=True), json.dumps(diagnostics, sort_keys=True))
             for _, point in columns] for _, diagnostics in rows]
    if any(key not in found for row in keys for key in row):
        raise ValueError("the diagnostic searches are incomplete")
    lines = ["| slow corner | " + " | ".join(f"{label} (GHz)" for label, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for (label, _), row in zip(rows, keys):
        lines.append(f"| {label} | " + " | ".join(f"{found[key]:g}" for key in row) + " |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--axis", action="append", help="run only these axes")
    args = parser.parse_args(argv)

    unknown = set(args.axis or ()) - {axis for axis, _ in sweep()}
    if unknown:
        parser.error(f"no axis {', '.join(sorted(unknown))}")
    points = sweep(set(args.axis or ()))
    tasks = [("static", point, "", str(args.folder), {}) for _, point in points]
    tasks += [("fmax", point, corner, str(args.folder), {}) for _, point in points for corner in divider.CORNERS]
    if not args.axis:
        tasks += [("diagnostic", point, "slow", str(args.folder), diagnostics)
                  for point in (BASE, PICK) for _, diagnostics in DIAGNOSTICS]
    # spawn, because a forked pool can hang on the threads that gdsfactory's imports start
    with multiprocessing.get_context("spawn").Pool(args.jobs) as pool:
        results = list(pool.imap_unordered(job, tasks))
    args.folder.mkdir(parents=True, exist_ok=True)
    (args.folder / "results.json").write_text(json.dumps(results, indent=1))
    text = table(collect(results, points))
    if not args.axis:
        text += "\n" + limits(results)
    (args.folder / "sweep.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
