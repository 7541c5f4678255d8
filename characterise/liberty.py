"""The Liberty file of one corner."""

from dataclasses import dataclass

from . import decks, sequential
from .clocked import LATCH
from .flow import Result

TIME_S = 1e-9
CAPACITANCE_F = 1e-12
POWER_W = 1e-6

CONSTRAINT_TEMPLATE = "constraint_template_3x3"


# rail pins and their kinds
RAILS = {"VCC": "primary_power", "VEE": "primary_ground", "VB": "internal_power"}


@dataclass(frozen=True)
class Plain:
    """A cell with no timing arc: a fill cell, the bias cell (whose VB leaves it) or the gallery.

    The gallery's device terminals are inout pins with a capacitance and no
    function, since the primitives bench rather than Liberty describes them.
    """
    name: str
    area: float
    drives_vb: bool = False
    leakage_w: float | None = None
    rails: tuple[str, ...] = ("VCC", "VEE", "VB")
    terminals: tuple[tuple[str, float], ...] = ()


def number(value: float) -> str:
    return f"{value:.6g}"


def row(values: list[float], scale: float) -> str:
    return ", ".join(number(value / scale) for value in values)


def grid(name: str, template: str, index_1: str, index_2: str, values: list[list[float]], indent: str) -> list[str]:
    lines = [f"{indent}{name} ({template}) {{",
             f'{indent}  index_1 ("{index_1}");',
             f'{indent}  index_2 ("{index_2}");',
             f"{indent}  values ( \\"]
    for k, line in enumerate(values):
        end = ", \\" if k < len(values) - 1 else " \\"
        lines.append(f'{indent}    "{row(line, TIME_S)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def table(name: str, template: str, result: Result, values: list[list[float]], indent: str) -> list[str]:
    return grid(name, template, row(result.slews_s, TIME_S), row(result.loads_f, CAPACITANCE_F), values, indent)


def rails(names: tuple[str, ...] = ("VCC", "VEE", "VB"), drives_vb: bool = False) -> list[str]:
    lines = []
    for name in names:
        if name not in RAILS:
            raise ValueError(f"rail {name} is none of {', '.join(RAILS)}")
        lines += [f"    pg_pin ({name}) {{", f"      pg_type : {RAILS[name]};", f"      voltage_name : {name};"]
        if name == "VB" and drives_vb:
            lines.append("      direction : output;")
        lines.append("    }")
    return lines


def buffer(result: Result, area: float, template: str) -> list[str]:
    leakage = {state: result.leakage_w(state) for state in result.states}
    lines = [
        f"  cell ({decks.CELL}) {{",
        f"    area : {number(area)};",
        f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage) / POWER_W)};",
    ]
    for state, power in leakage.items():
        lines += ["    leakage_power () {",
                  f"      value : {number(power / POWER_W)};",
                  f'      when : "{state}";',
                  "    }"]
    lines += rails()
    for pin in ("A", "A_N"):
        capacitance = result.capacitance[pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : VCC;",
            "      related_ground_pin : VEE;",
            f"      capacitance : {number(capacitance['capacitance'] / CAPACITANCE_F)};",
            f"      rise_capacitance : {number(capacitance['rise'] / CAPACITANCE_F)};",
            f"      fall_capacitance : {number(capacitance['fall'] / CAPACITANCE_F)};",
            f"      max_transition : {number(result.slews_s[-1] / TIME_S)};",
            "    }",
        ]
    for pin, function, sense in (("Y", "A", "positive_unate"), ("Y_N", "!A", "negative_unate")):
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            f'      function : "{function}";',
            "      related_power_pin : VCC;",
            "      related_ground_pin : VEE;",
            f"      max_capacitance : {number(result.loads_f[-1] / CAPACITANCE_F)};",
            "      timing () {",
            '        related_pin : "A";',
            f"        timing_sense : {sense};",
            "        timing_type : combinational;",
        ]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table(name, template, result, result.tables[pin][name], "        ")
        lines += ["      }", "    }"]
    return lines + ["  }"]


def input_pin(name: str, capacitance: dict[str, float], max_transition_s: float, clock: bool = False) -> list[str]:
    lines = [f"    pin ({name}) {{", "      direction : input;"]
    if clock:
        lines.append("      clock : true;")
    return lines + [
        "      related_power_pin : VCC;",
        "      related_ground_pin : VEE;",
        f"      capacitance : {number(capacitance['capacitance'] / CAPACITANCE_F)};",
        f"      rise_capacitance : {number(capacitance['rise'] / CAPACITANCE_F)};",
        f"      fall_capacitance : {number(capacitance['fall'] / CAPACITANCE_F)};",
        f"      max_transition : {number(max_transition_s / TIME_S)};",
    ]


def clocked(result: sequential.Result, area: float, template: str, constraint_template: str) -> list[str]:
    """A latch group for cml_latch_1, a flip-flop group for cml_dff_1, with setup, hold and the arcs to Q and Q_N."""
    latch = result.cell == LATCH
    edge = "falling" if latch else "rising"
    leakage = {state: result.leakage_w(state) for state in result.states}
    lines = [
        f"  cell ({result.cell}) {{",
        f"    area : {number(area)};",
        f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage) / POWER_W)};",
    ]
    for state, power in leakage.items():
        lines += ["    leakage_power () {",
                  f"      value : {number(power / POWER_W)};",
                  f'      when : "{state}";',
                  "    }"]
    lines += rails()
    if latch:
        lines += ["    latch (IQ, IQN) {", '      enable : "CK";', '      data_in : "D";', "    }"]
    else:
        lines += ["    ff (IQ, IQN) {", '      clocked_on : "CK";', '      next_state : "D";', "    }"]

    # data pair, with setup and hold on D
    data_index = row(result.data_slews_s, TIME_S)
    clock_index = row(result.clock_slews_s, TIME_S)
    lines += input_pin("D", result.capacitance["D"], result.data_max_transition_s)
    for kind in sequential.KINDS:
        lines += ["      timing () {", '        related_pin : "CK";', f"        timing_type : {kind}_{edge};"]
        for direction in ("rise", "fall"):
            lines += grid(f"{direction}_constraint", constraint_template, data_index, clock_index,
                          result.constraints[kind][direction], "        ")
        lines.append("      }")
    lines.append("    }")
    lines += input_pin("D_N", result.capacitance["D_N"], result.data_max_transition_s) + ["    }"]

    # clock pair
    lines += input_pin("CK", result.capacitance["CK"], result.clock_max_transition_s, clock=True) + ["    }"]
    lines += input_pin("CK_N", result.capacitance["CK_N"], result.clock_max_transition_s) + ["    }"]

    # outputs, from D while the latch is open and from the clock's rise
    loads = row(result.loads_f, CAPACITANCE_F)
    for pin, function, sense in (("Q", "IQ", "positive_unate"), ("Q_N", "IQN", "negative_unate")):
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            f'      function : "{function}";',
            "      related_power_pin : VCC;",
            "      related_ground_pin : VEE;",
            f"      max_capacitance : {number(result.loads_f[-1] / CAPACITANCE_F)};",
        ]
        for related, arc in result.arcs.items():
            kind = ("combinational", sense) if related == "D" else ("rising_edge", "non_unate")
            lines += ["      timing () {",
                      f'        related_pin : "{related}";',
                      f"        timing_sense : {kind[1]};",
                      f"        timing_type : {kind[0]};"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += grid(name, template, row(arc.slews_s, TIME_S), loads, arc.tables[pin][name], "        ")
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def plain(cell: Plain) -> list[str]:
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};", "    dont_use : true;"]
    if cell.leakage_w is not None:
        lines.append(f"    cell_leakage_power : {number(cell.leakage_w / POWER_W)};")
    lines += rails(cell.rails, cell.drives_vb)
    for terminal, capacitance in cell.terminals:
        lines += [f"    pin ({terminal}) {{",
                  "      direction : inout;",
                  f"      capacitance : {number(capacitance / CAPACITANCE_F)};",
                  "    }"]
    return lines + ["  }"]


def write(result: Result, buffer_area: float, others: list[Plain],
          clocked_cells: list[tuple[sequential.Result, float]] = ()) -> str:
    corner = result.setup.corner
    name = f"glowswing_cml_{corner.name}"
    template = f"delay_template_{len(result.slews_s)}x{len(result.loads_f)}"
    for cell, _ in clocked_cells:
        shapes = [(len(arc.slews_s), len(cell.loads_f)) for arc in cell.arcs.values()]
        if any(shape != (len(result.slews_s), len(result.loads_f)) for shape in shapes):
            raise ValueError(f"the tables of {cell.cell} are not {len(result.slews_s)} by {len(result.loads_f)}")
    comment = ("Thresholds are shares of each pin's own swing. Delays run from the differential zero crossing "
               "of A and A_N to that of Y and Y_N, slews are single-ended.")
    if clocked_cells:
        comment += (" In the latch and flip-flop they run from that of CK and CK_N, or of D and D_N, to that of "
                    "Q and Q_N, and setup and hold are where Q is pushed out by a tenth or held Q moves by a tenth "
                    "of its swing more than with the data far from the clock.")
    threshold = [f"  {kind}_threshold_pct_{edge} : {pct};"
                 for kind, pct in (("input", 50), ("output", 50)) for edge in ("fall", "rise")]
    slew = [f"  slew_{kind}_threshold_pct_{edge} : {pct:g};"
            for kind, pct in (("lower", decks.SLEW_LOW * 100), ("upper", decks.SLEW_HIGH * 100))
            for edge in ("fall", "rise")]
    lines = [
        "/* Generated by the characteriser, python -m characterise; rebuild it rather than edit it. */",
        "",
        f"library ({name}) {{",
        f'  comment : "{comment}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1uW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        *threshold[:2],
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        *threshold[2:],
        "  slew_derate_from_library : 1;",
        *slew,
        f"  voltage_map (VCC, {corner.vdd:g});",
        "  voltage_map (VEE, 0);",
        f"  voltage_map (VB, {result.vb_v:.4g});",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(result.slews_s, TIME_S)}");',
        f'    index_2 ("{row(result.loads_f, CAPACITANCE_F)}");',
        "  }",
    ]
    if clocked_cells:
        first = clocked_cells[0][0]
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{row(first.data_slews_s, TIME_S)}");',
            f'    index_2 ("{row(first.clock_slews_s, TIME_S)}");',
            "  }",
        ]
    lines += buffer(result, buffer_area, template)
    for cell, area in clocked_cells:
        lines += clocked(cell, area, template, CONSTRAINT_TEMPLATE)
    for cell in others:
        lines += plain(cell)
    return "\n".join(lines + ["}"]) + "\n"
