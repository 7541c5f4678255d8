"""Schematic static divide-by-2 on the kit models: netlist, rate runs, static junctions and fmax."""

import argparse
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import bias_startup  # noqa: E402
from glowswing import cdl, ngspice, primitives, rate  # noqa: E402
from glowswing.cells import buf  # noqa: E402

BUFFER_CDL = ROOT / "cdl" / "cml_buf_1.cdl"
BIAS_CDL = {"vbe": ROOT / "benches" / "cml_bias_vbe.cdl", "hot": ROOT / "cdl" / "cml_bias_1.cdl"}

# signoff corners: process and model sections, supply, temperature
CORNERS = {
    "typ": (("tt", "typ", "typ", "typ"), 3.0, 25),
    "slow": (("ss", "wcs", "wcs", "wcs"), 2.85, 125),
}

INPUT_PP_V = 0.4
LEVEL_SWING_V = 0.3
WAVES = "waves.txt"
NOMINAL_VDD = 3.0
POWER_MAX_MW = 22.0

# static junction points: VCE is limited at 3.15 V only, VBC at both supplies
STATIC_POINTS = [(corner, vdd, celsius) for corner in ("typ", "slow") for vdd in (2.85, 3.15) for celsius in (-40, 125)]
VCE_MAX_V = bias_startup.VCE_MAX_V
VBC_MAX_V = bias_startup.VBC_MAX_V
STATIC_HOLD_S = 300e-12

# clock held high or low, and the divider's output Q held low or high
STATIC_STATES = (("h", 0), ("h", 1), ("l", 0), ("l", 1))

TOPOLOGIES = ("series", "degenerated")

# per-node wiring fields (the slave's nets are Q and Q_N without an output stage)
NODE_WIRING = {"MQ": "wiring_mq_ff", "MQ_N": "wiring_mq_n_ff", "SQ": "wiring_sq_ff", "SQ_N": "wiring_sq_n_ff"}


@dataclass(frozen=True)
class Point:
    """One design point of the divider: latch arrangement, currents, swing, wiring and bias."""
    topology: str = "series"
    tail_ma: float = 2.5
    nx: int = 1
    swing_mv: float = 350.0
    follower_ma: float = 1.0
    wiring_ff: float = 3.0
    bias: str = "vbe"
    hold_re_ohm: float = 0.0
    slave_tail_ma: float = 0.0
    output_ma: float = 0.0
    output_swing_mv: float = 0.0
    wiring_mq_ff: float | None = None
    wiring_mq_n_ff: float | None = None
    wiring_sq_ff: float | None = None
    wiring_sq_n_ff: float | None = None
    follower_wiring_ff: float = 0.0

    @property
    def slave_ma(self) -> float:
        return self.slave_tail_ma or self.tail_ma

    @property
    def node_wiring(self) -> bool:
        return any(getattr(self, field) is not None for field in NODE_WIRING.values())

    def latch_wiring(self) -> dict[str, float]:
        """Wiring on each latch node in fF: its own field where set, wiring_ff otherwise."""
        found = {}
        for node, field in NODE_WIRING.items():
            value = getattr(self, field)
            found[node] = self.wiring_ff if value is None else value
        return found

    @property
    def name(self) -> str:
        wiring = f"{self.wiring_ff:g}ff"
        if self.node_wiring:
            wiring = "_".join(f"{node.lower().replace('_', '')}{value:g}"
                              for node, value in self.latch_wiring().items()) + "ff"
        tag = (f"{self.topology}_{self.tail_ma:g}ma_nx{self.nx}_{self.swing_mv:g}mv_ef{self.follower_ma:g}ma_"
               f"{wiring}_{self.bias}")
        if self.topology == "degenerated":
            tag += f"_rh{self.hold_re_ohm:g}"
        if self.slave_tail_ma:
            tag += f"_slave{self.slave_tail_ma:g}ma"
        if self.output_ma:
            tag += f"_out{self.output_ma:g}ma"
        if self.output_swing_mv:
            tag += f"_{self.output_swing_mv:g}mv"
        if self.follower_wiring_ff:
            tag += f"_ckf{self.follower_wiring_ff:g}ff"
        return tag.replace(".", "p")


def check(point: Point) -> None:
    if point.topology not in TOPOLOGIES:
        raise ValueError(f"topology {point.topology!r} is not one of {TOPOLOGIES}")
    if point.bias not in BIAS_CDL:
        raise ValueError(f"bias {point.bias!r} is not one of {sorted(BIAS_CDL)}")
    if point.topology == "degenerated" and not point.hold_re_ohm > 0:
        raise ValueError("a degenerated hold pair needs hold_re_ohm > 0")
    if point.topology == "series" and point.hold_re_ohm:
        raise ValueError("the series latch has no hold degeneration")
    if point.output_swing_mv and not point.output_ma:
        raise ValueError("an output swing needs an output stage")
    wiring = [point.wiring_ff, point.follower_wiring_ff, *point.latch_wiring().values()]
    if not point.follower_ma > 0 or not all(value >= 0 for value in wiring):
        raise ValueError(f"follower current must be positive and wiring not negative: {point}")


# netlist

def strips(name: str, plus: str, minus: str, r_ohm: float, current_ma: float) -> list[str]:
    """rppd strips for r_ohm at current_ma, as ngspice reads the cells."""
    sizing = primitives.size_strips(r_ohm, current_ma, "rppd")
    return [f"X{name}{k + 1} {plus} {minus} VEE rppd w={sizing.width_um:g}e-6 l={sizing.length_um:g}e-6 m=1 b=0"
            for k in range(sizing.strips)]


def follower_pulldown_ohm(follower_ma: float) -> float:
    """Pull-down of a clock follower whose base sits at the middle of the CML levels, 3.0 V, 25 C."""
    return primitives.pulldown_ohm(follower_ma, NOMINAL_VDD - LEVEL_SWING_V / 2)


def latch_lines(prefix: str, d: str, d_n: str, ck: str, ck_n: str, q: str, q_n: str, point: Point,
                tail_ma: float) -> list[str]:
    """One latch: loads, data pair and hold pair on a clock pair, degenerated tail."""
    values = buf.buffer_values(point.nx, tail_ma, point.swing_mv)
    p = prefix
    lines = [f"* latch {p}: loads"]
    lines += strips(f"{p}RLN", "VCC", q_n, values["rl_ohm"], tail_ma)
    lines += strips(f"{p}RLP", "VCC", q, values["rl_ohm"], tail_ma)
    lines += [
        f"* latch {p}: data pair on {ck}, hold pair on {ck_n}",
        f"X{p}Q1 {q_n} {d} {p}ED VEE npn13G2 Nx={point.nx}",
        f"X{p}Q2 {q} {d_n} {p}ED VEE npn13G2 Nx={point.nx}",
    ]
    if point.topology == "series":
        lines += [
            f"X{p}Q3 {q_n} {q} {p}EH VEE npn13G2 Nx={point.nx}",
            f"X{p}Q4 {q} {q_n} {p}EH VEE npn13G2 Nx={point.nx}",
        ]
    else:
        lines += [
            f"X{p}Q3 {q_n} {q} {p}EH3 VEE npn13G2 Nx={point.nx}",
            f"X{p}Q4 {q} {q_n} {p}EH4 VEE npn13G2 Nx={point.nx}",
        ]
        lines += strips(f"{p}RH3", f"{p}EH3", f"{p}EH", point.hold_re_ohm, tail_ma)
        lines += strips(f"{p}RH4", f"{p}EH4", f"{p}EH", point.hold_re_ohm, tail_ma)
    lines += [
        f"X{p}Q5 {p}ED {ck} {p}T VEE npn13G2 Nx={point.nx}",
        f"X{p}Q6 {p}EH {ck_n} {p}T VEE npn13G2 Nx={point.nx}",
        f"* latch {p}: tail",
        f"X{p}Q7 {p}T VB {p}TE VEE npn13G2 Nx={point.nx}",
    ]
    lines += strips(f"{p}RE", f"{p}TE", "VEE", values["re_ohm"], tail_ma)
    return lines


def output_lines(a: str, a_n: str, y: str, y_n: str, point: Point) -> list[str]:
    """An output stage drawn as cml_buf_1 is, pair on a level-shift diode and a degenerated tail."""
    values = buf.buffer_values(1, point.output_ma, point.output_swing_mv or point.swing_mv)
    lines = ["* output stage"]
    lines += strips("ORLN", "VCC", y_n, values["rl_ohm"], point.output_ma)
    lines += strips("ORLP", "VCC", y, values["rl_ohm"], point.output_ma)
    lines += [
        f"XOQ1 {y_n} {a} OEP VEE npn13G2 Nx=1",
        f"XOQ2 {y} {a_n} OEP VEE npn13G2 Nx=1",
        "XOQ3 OEP OEP OTC VEE npn13G2 Nx=1",
        "XOQ4 OTC VB OTE VEE npn13G2 Nx=1",
    ]
    lines += strips("ORE", "OTE", "VEE", values["re_ohm"], point.output_ma)
    return lines


def divider_subckt(point: Point, swap_slave_clock: bool = False) -> str:
    """Two latches in a loop on shared clock followers; the slave drives the master crossed."""
    check(point)
    slave_ck, slave_ck_n = ("CKF_N", "CKF") if swap_slave_clock else ("CKF", "CKF_N")
    pulldown = follower_pulldown_ohm(point.follower_ma)
    lines = [f".subckt div2 CK CK_N Q Q_N VB VCC VEE", "* clock followers"]
    lines += [
        f"XF1 VCC CK CKF VEE npn13G2 Nx=1",
        f"XF2 VCC CK_N CKF_N VEE npn13G2 Nx=1",
    ]
    lines += strips("RF1", "CKF", "VEE", pulldown, point.follower_ma)
    lines += strips("RF2", "CKF_N", "VEE", pulldown, point.follower_ma)
    lines += latch_lines("M", "SQ_N" if point.output_ma else "Q_N", "SQ" if point.output_ma else "Q",
                         "CKF_N", "CKF", "MQ", "MQ_N", point, point.tail_ma)
    slave = ("SQ", "SQ_N") if point.output_ma else ("Q", "Q_N")
    lines += latch_lines("S", "MQ", "MQ_N", slave_ck, slave_ck_n, *slave, point, point.slave_ma)
    if point.output_ma:
        lines += output_lines(*slave, "Q", "Q_N", point)
    nets = dict(zip(NODE_WIRING, ("MQ", "MQ_N", *slave)))
    wiring = {nets[node]: value for node, value in point.latch_wiring().items() if value}
    if wiring:
        lines.append("* latch node wiring")
        lines += [f"CW{net} {net} VEE {value:g}f" for net, value in wiring.items()]
    if point.follower_wiring_ff:
        lines.append("* clock follower wiring")
        lines += [f"CW{net} {net} VEE {point.follower_wiring_ff:g}f" for net in ("CKF", "CKF_N")]
    lines.append(".ends div2")
    return "\n".join(lines) + "\n"


def cells(point: Point, swap_slave_clock: bool = False) -> str:
    return "\n".join([cdl.spice_text(BUFFER_CDL.read_text()), cdl.spice_text(BIAS_CDL[point.bias].read_text()),
                      divider_subckt(point, swap_slave_clock)])


def header(title: str, models: tuple[str, str, str, str], vdd: float, celsius: float) -> list[str]:
    return [title, *ngspice.model_lines(*models), f".param vdd={vdd}", f".temp {celsius}"]


def rate_deck(point: Point, corner: str, frequency_ghz: float, swap_slave_clock: bool = False,
              ideal_clock: bool = False, load: bool = True, **override) -> str:
    """Divider behind a cml_buf_1 driven by a differential sine, loaded by a cml_buf_1.

    ideal_clock drives the divider from the sine sources at the buffer's swing, load=False
    leaves its outputs open, and override moves one part of the corner (hbt, res, vdd, temp).
    They only find what limits a point; the rate rule uses none of them.
    """
    models, vdd, celsius = CORNERS[corner]
    process, hbt, res, cap = models
    unknown = set(override) - {"hbt", "res", "vdd", "temp"}
    if unknown:
        raise ValueError(f"no corner part {', '.join(sorted(unknown))}")
    models = (process, override.get("hbt", hbt), override.get("res", res), cap)
    vdd, celsius = override.get("vdd", vdd), override.get("temp", celsius)
    period = 1e-9 / frequency_ghz
    stop = rate.SETTLE_S + (2 * rate.OUTPUT_PERIODS + 3) * period
    middle = vdd - LEVEL_SWING_V / 2
    amplitude = INPUT_PP_V / 4
    lines = header(f"cml divider rate bench, {point.name}, {corner}, {frequency_ghz:g} GHz", models, vdd, celsius)
    lines += [
        cells(point, swap_slave_clock),
        "* supplies, the divider on its own source",
        "vcc vcc 0 {vdd}",
        "vdiv vccdiv 0 {vdd}",
        "* differential sine, 400 mV peak to peak",
        f"va a 0 dc {middle:g} sin({middle:g} {amplitude:g} {frequency_ghz:g}g 0 0 0)",
        f"van a_n 0 dc {middle:g} sin({middle:g} {-amplitude:g} {frequency_ghz:g}g 0 0 0)",
        "xbias vb vcc 0 cml_bias_1",
    ]
    if ideal_clock:
        swing = LEVEL_SWING_V / 2
        lines += [f"vck ck 0 dc {middle:g} sin({middle:g} {swing:g} {frequency_ghz:g}g 0 0 0)",
                  f"vck_n ck_n 0 dc {middle:g} sin({middle:g} {-swing:g} {frequency_ghz:g}g 0 0 0)"]
    else:
        lines.append("xin a a_n ck ck_n vb vcc 0 cml_buf_1")
    lines.append("xdiv ck ck_n q q_n vb vccdiv 0 div2")
    if load:
        lines.append("xload q q_n z z_n vb vcc 0 cml_buf_1")
    lines += [
        "* power-up state: master Q low",
        f".ic v(xdiv.mq)={vdd - LEVEL_SWING_V:g} v(xdiv.mq_n)={vdd:g}",
        ".options chgtol=1e-16",
        ".control",
        "set num_threads=1",
        "save v(ck) v(ck_n) v(q) v(q_n) i(vdiv)",
        f"tran {period / 200:.4g} {stop:.4g} 0 {period / 50:.4g}",
        f"meas tran supply avg i(vdiv) from={rate.SETTLE_S:.4g} to={stop:.4g}",
        "let power_mw = -supply * {vdd} * 1e3".replace("{vdd}", f"{vdd:g}"),
        "print power_mw",
        "let in_p = v(ck)",
        "let in_n = v(ck_n)",
        "let out_p = v(q)",
        "let out_n = v(q_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVES} in_p in_n out_p out_n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    frequency_ghz: float
    verdict: rate.Verdict
    power_mw: float


def run_rate(point: Point, corner: str, frequency_ghz: float, folder: Path, swap_slave_clock: bool = False,
             **diagnostics) -> Run:
    folder = Path(folder) / f"{frequency_ghz:g}ghz"
    text = bias_startup.simulate(rate_deck(point, corner, frequency_ghz, swap_slave_clock, **diagnostics), folder)
    power = ngspice.figures(text, ["power_mw"])["power_mw"]
    verdict = rate.judge(rate.read_waves(folder / WAVES), frequency_ghz * 1e9)
    return Run(frequency_ghz, verdict, power)


def fmax(point: Point, corner: str, folder: Path, **diagnostics) -> tuple[rate.Search, list[Run]]:
    """The rate rule's search on one point at one corner, every run kept."""
    runs: list[Run] = []

    def passes(frequency_ghz: float) -> bool:
        result = run_rate(point, corner, frequency_ghz, folder, **diagnostics)
        runs.append(result)
        return result.verdict.passed

    return rate.search(passes), runs


# static junctions

def static_deck(point: Point, corner: str, vdd: float, celsius: float) -> str:
    """Four dividers, clock high and low, each loop held in either state, read with the clock still."""
    lines = header(f"cml divider static states, {point.name}", CORNERS[corner][0], vdd, celsius)
    lines += [
        cells(point),
        "vcc vcc 0 {vdd}",
        "va_hi a_hi 0 {vdd}",
        f"va_lo a_lo 0 {{vdd - {LEVEL_SWING_V}}}",
        "xbias vb vcc 0 cml_bias_1",
        "xinh a_hi a_lo ckh ckh_n vb vcc 0 cml_buf_1",
        "xinl a_lo a_hi ckl ckl_n vb vcc 0 cml_buf_1",
    ]
    # A loop held only by .nodeset settles at its balanced point at the operating point, so
    # each state is set by .ic on both latches, as the clock level leaves them, and read at the
    # end of a short transient with the clock still.
    levels = {1: (f"{vdd:g}", f"{vdd - LEVEL_SWING_V:g}"), 0: (f"{vdd - LEVEL_SWING_V:g}", f"{vdd:g}")}
    states = []
    for index, (clock, state) in enumerate(STATIC_STATES):
        lines.append(f"xdiv{index} ck{clock} ck{clock}_n q{index} q{index}_n vb vcc 0 div2")
        lines.append(f"xload{index} q{index} q{index}_n z{index} z{index}_n vb vcc 0 cml_buf_1")
        master = state if clock == "h" else 1 - state
        states.append(f"v(q{index})={levels[state][0]} v(q{index}_n)={levels[state][1]} "
                      f"v(xdiv{index}.mq)={levels[master][0]} v(xdiv{index}.mq_n)={levels[master][1]}")
        if point.output_ma:
            states.append(f"v(xdiv{index}.sq)={levels[state][0]} v(xdiv{index}.sq_n)={levels[state][1]}")
    lines.append(".ic " + " ".join(states))
    hbts = bias_startup.hbt_terminals(divider_subckt(point), "div2")
    lines += [".options chgtol=1e-16", ".control", "set num_threads=1", f"tran 1p {STATIC_HOLD_S:g}",
              "let last = length(time) - 1"]
    for index in range(4):
        ports = {"ck": "ckh" if index < 2 else "ckl", "ck_n": "ckh_n" if index < 2 else "ckl_n",
                 "q": f"q{index}", "q_n": f"q{index}_n", "vb": "vb", "vcc": "vcc", "vee": "0"}
        probes = bias_startup.probe_lines(f"xdiv{index}", ports, hbts, f"s{index}")
        lines += [re.sub(r"v\(([^)]*)\)", r"v(\1)[last]", line) for line in probes]
        for node in ("q", "mq"):
            net = f"q{index}" if node == "q" else f"xdiv{index}.mq"
            lines.append(f"let swing_{node}{index}_mv = abs(v({net})[last] - v({net}_n)[last]) * 1e3")
            lines.append(f"let state_{node}{index}_v = v({net})[last] - v({net}_n)[last]")
            lines.append(f"print swing_{node}{index}_mv state_{node}{index}_v")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def static_check(point: Point, folder: Path) -> dict[str, tuple[str, float]]:
    """Largest VCE at 3.15 V, largest forward VBC at 2.85 V and 3.15 V, and the latch swing's range."""
    readings = {}
    for corner, vdd, celsius in STATIC_POINTS:
        tag = f"{corner}_{vdd:.2f}V_{celsius}C".replace(".", "p").replace("-", "m")
        text = bias_startup.simulate(static_deck(point, corner, vdd, celsius), Path(folder) / f"static_{tag}")
        found = ngspice.figures(text, SWING_FIGURES + STATE_FIGURES)
        check_states(found, tag)
        readings[tag] = (vdd, found)
    return summarise(readings)


def check_states(found: dict[str, float], tag: str) -> None:
    """Raise unless every copy ends in the state its .ic set: Q as the state, MQ as the clock leaves it."""
    for index, (clock, state) in enumerate(STATIC_STATES):
        master = state if clock == "h" else 1 - state
        for node, wanted in (("q", state), ("mq", master)):
            if (found[f"state_{node}{index}_v"] > 0) != bool(wanted):
                raise ValueError(f"{tag}: copy {index} lost its state at {node.upper()} "
                                 f"({found[f'state_{node}{index}_v']:+.3f} V)")


SWING_FIGURES = [f"swing_{node}{index}_mv" for node in ("q", "mq") for index in range(4)]
STATE_FIGURES = [f"state_{node}{index}_v" for node in ("q", "mq") for index in range(4)]


def summarise(readings: dict[str, tuple[float, dict[str, float]]]) -> dict[str, tuple[str, float]]:
    """Worst junction and swing figures over the static points, each with the point and figure it came from."""
    picks: dict[str, list[tuple[str, float]]] = {"vce_max_v": [], "vbc_max_v": [], "swing_max_mv": [],
                                                 "swing_min_mv": []}
    for tag, (vdd, found) in readings.items():
        if vdd > NOMINAL_VDD:
            name, value = bias_startup.worst(found, "vce_")
            picks["vce_max_v"].append((f"{tag} {name}", value))
        name, value = bias_startup.worst(found, "vbc_")
        picks["vbc_max_v"].append((f"{tag} {name}", value))
        for name in SWING_FIGURES:
            picks["swing_max_mv"].append((f"{tag} {name}", found[name]))
            picks["swing_min_mv"].append((f"{tag} {name}", found[name]))
    if not picks["vce_max_v"]:
        raise ValueError("no static point above the nominal supply, so VCE was not read")
    return {key: (min if key == "swing_min_mv" else max)(values, key=lambda item: item[1])
            for key, values in picks.items()}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "divider")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--frequency", type=float, help="one run at this input frequency in GHz, no search")
    parser.add_argument("--swap-slave-clock", action="store_true")
    parser.add_argument("--ideal-clock", action="store_true", help="no input buffer (diagnostic only)")
    parser.add_argument("--no-load", action="store_true", help="no load buffer (diagnostic only)")
    parser.add_argument("--override", action="append", default=[], metavar="PART=VALUE",
                        help="move one part of the corner: hbt, res, vdd or temp (diagnostic only)")
    for field, value in asdict(Point()).items():
        # a per-node wiring field left unset takes --wiring-ff
        kind = float if value is None else type(value)
        parser.add_argument(f"--{field.replace('_', '-')}", type=kind, default=value)
    args = parser.parse_args(argv)
    point = Point(**{field: getattr(args, field) for field in asdict(Point())})
    diagnostics = {"ideal_clock": args.ideal_clock, "load": not args.no_load}
    for item in args.override:
        part, _, value = item.partition("=")
        diagnostics[part] = float(value) if part in ("vdd", "temp") else value
    tags = [tag for tag, on in (("ideal", args.ideal_clock), ("open", args.no_load), ("swap", args.swap_slave_clock)) if on]
    tags += [item.replace("=", "") for item in args.override]
    folder = args.folder / "_".join([point.name, *tags]) / args.corner
    if args.frequency:
        result = run_rate(point, args.corner, args.frequency, folder, args.swap_slave_clock, **diagnostics)
        print(result.verdict)
        print(f"power_mw = {result.power_mw:.2f}")
        return 0 if result.verdict.passed else 1
    if args.swap_slave_clock:
        parser.error("--swap-slave-clock takes --frequency")
    search, runs = fmax(point, args.corner, folder, **diagnostics)
    for result in runs:
        print(f"# {result.frequency_ghz:g} GHz {'pass' if result.verdict.passed else 'fail'} "
              f"swing {result.verdict.swing_mv:.0f} mV spread {result.verdict.spread:.3f}")
    print(f"fmax_ghz = {search.fmax_ghz:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
