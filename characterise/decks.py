"""ngspice decks for one cml_buf_1 beside its cml_bias_1."""

from dataclasses import dataclass
from pathlib import Path

from glowswing.ngspice import model_lines

from .corners import Corner

CELL = "cml_buf_1"
PORTS = ["A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"]
BIAS_CELL = "cml_bias_1"
BIAS_PORTS = ["VB", "VCC", "VEE"]

# input pair levels, below VCC
SWING_V = 0.3

# slew thresholds of the drive, as a share of the swing
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

WAVES = "wave.txt"
WAVE_VECTORS = ["v(a)", "v(a_n)", "v(y)", "v(y_n)", "i(vvcc)", "i(va)", "i(va_n)"]

# time step and length of an edge run
LEAD_S = 10e-12
SETTLE_S = 40e-12
SETTLE_S_PER_F = 2.0e3
MAX_STEP_S = 0.25e-12
STEPS_PER_RAMP = 20
STEP_LIMIT = 20000


@dataclass(frozen=True)
class Setup:
    corner: Corner
    netlist: Path
    bias_netlist: Path | None = None
    ideal_vb: float | None = None

    def __post_init__(self):
        if (self.bias_netlist is None) == (self.ideal_vb is None):
            raise ValueError("give either a bias netlist or an ideal VB, not both or neither")


def header(title: str, setup: Setup) -> list[str]:
    corner = setup.corner
    lines = [f"* {title}"]
    lines += model_lines(corner.process, hbt=corner.hbt, res=corner.res, cap=corner.cap)
    lines.append(f'.include "{setup.netlist}"')
    if setup.bias_netlist is not None:
        lines.append(f'.include "{setup.bias_netlist}"')
    lines += [f".temp {corner.temp:g}", ".options method=gear reltol=1e-4", ""]
    return lines


def supplies(setup: Setup) -> list[str]:
    # the bias cell has its own supply source, so that the cell's current is read alone
    vdd = setup.corner.vdd
    lines = ["* supplies and bias", f"vvcc vcc 0 {vdd:g}", "vvee vee 0 0"]
    if setup.bias_netlist is not None:
        lines += [f"vvcc_bias vcc_bias 0 {vdd:g}", f"xbias vb vcc_bias vee {BIAS_CELL}"]
    else:
        lines.append(f"vvb vb 0 {setup.ideal_vb:g}")
    return lines


def dut() -> list[str]:
    return ["* cell under test", f"xdut a a_n y y_n vb vcc vee {CELL}"]


def ramp_s(slew_s: float) -> float:
    """Full length of a straight ramp whose 20 to 80 % part takes slew_s."""
    return slew_s / (SLEW_HIGH - SLEW_LOW)


def edge_window(slew_s: float, load_f: float) -> tuple[float, float]:
    """Stop time and largest step of an edge run."""
    stop = LEAD_S + ramp_s(slew_s) + SETTLE_S + SETTLE_S_PER_F * load_f
    step = min(MAX_STEP_S, ramp_s(slew_s) / STEPS_PER_RAMP)
    if stop / step > STEP_LIMIT:
        raise ValueError(f"an edge of slew {slew_s:g} s into {load_f:g} F needs {stop / step:.0f} steps, over {STEP_LIMIT}")
    return stop, step


def edge(setup: Setup, rising: bool, slew_s: float, load_f: float) -> str:
    """A rises (or falls) with A_N as its complement, from the operating point of the other state."""
    vdd = setup.corner.vdd
    high, low = vdd, vdd - SWING_V
    start, end = (low, high) if rising else (high, low)
    stop, step = edge_window(slew_s, load_f)
    t1 = LEAD_S + ramp_s(slew_s)
    direction = "rise" if rising else "fall"
    title = (f"{CELL} input {direction} at {setup.corner.name}, "
             f"slew {slew_s * 1e12:g} ps, load {load_f * 1e15:g} fF on each output")
    lines = header(title, setup) + supplies(setup) + [
        "",
        "* input pair",
        f"va a 0 pwl(0 {start:g} {LEAD_S:g} {start:g} {t1:g} {end:g})",
        f"va_n a_n 0 pwl(0 {end:g} {LEAD_S:g} {end:g} {t1:g} {start:g})",
        "",
        *dut(),
        f"cy y vee {load_f:g}",
        f"cy_n y_n vee {load_f:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {WAVES} {' '.join(WAVE_VECTORS)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static(setup: Setup, a_high: bool) -> str:
    """Operating point with A held high (or low); prints the supply currents and levels."""
    vdd = setup.corner.vdd
    high, low = vdd, vdd - SWING_V
    a, a_n = (high, low) if a_high else (low, high)
    state = "A high" if a_high else "A low"
    bias_current = "-i(vvcc_bias)" if setup.bias_netlist is not None else "0"
    lines = header(f"{CELL} static, {state}, at {setup.corner.name}", setup) + supplies(setup) + [
        "",
        "* input pair",
        f"va a 0 {a:g}",
        f"va_n a_n 0 {a_n:g}",
        "",
        *dut(),
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let supply_a = -i(vvcc)",
        f"let bias_supply_a = {bias_current}",
        "let vb_v = v(vb)",
        "let y_v = v(y)",
        "let y_n_v = v(y_n)",
        "print supply_a bias_supply_a vb_v y_v y_n_v",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
