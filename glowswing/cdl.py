"""Our CDL in the LVS form of the kit's schematic symbols, and the subcircuit form that ngspice simulates."""

import re

HBT_MODEL = "npn13G2"
NX_MAX = 10

# the only emitter that the kit's npn13G2 has
EMITTER_M = {"le": 900e-9, "we": 70e-9}

# head resistance in ohm m, sheet resistance in ohm, width offset in m, from the kit's symbols
RESISTORS = {
    "rppd": (70.0e-6, 260.0, 6.0e-9),
    "rsil": (9.0e-6, 7.0, 1.0e-8),
}

# the kit writes a poly resistor's value rounded to five digits
VALUE_TOLERANCE = 1e-3

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CdlError(ValueError):
    pass


def number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise CdlError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def resistor_ohm(model: str, w: float, l: float, b: float, m: float) -> float:
    """Value of a poly resistor by the formula of the kit's symbol."""
    head, sheet, offset = RESISTORS[model]
    return (head / w + sheet * ((b + 1) * l + (1.081 * (w + offset) + 0.18e-6) * b) / (w + offset)) / m


def assignments(fields: list[str], allowed: tuple[str, ...]) -> dict[str, str]:
    found = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise CdlError(f"{field!r} is no parameter")
        if key.lower() not in allowed:
            raise CdlError(f"parameter {key} is not one of {', '.join(allowed)}")
        if key.lower() in found:
            raise CdlError(f"parameter {key} is given twice")
        found[key.lower()] = value
    return found


def hbt_line(fields: list[str]) -> str:
    if len(fields) < 6 or "=" in "".join(fields[1:6]):
        raise CdlError("an npn13G2 needs four nets and its model")
    name, collector, base, emitter, substrate, model = fields[:6]
    if model != HBT_MODEL:
        raise CdlError(f"a Q device must be an {HBT_MODEL}, not {model}")
    parameters = assignments(fields[6:], ("le", "we", "nx", "m"))
    for key, size in EMITTER_M.items():
        if key not in parameters:
            raise CdlError(f"an {HBT_MODEL} carries {key}, as the kit's netlister writes it")
        if abs(number(parameters[key]) / size - 1) > 1e-3:
            raise CdlError(f"{key}={parameters[key]} is not the {HBT_MODEL} emitter of {size * 1e9:g} nm")

    # m other than 1 is refused: signoff reads it as the emitter count and the kit's deck as that
    # many devices in parallel, so an Nx = 8 device written as m = 8 fails the kit's LVS.
    if "m" in parameters and number(parameters["m"]) != 1:
        raise CdlError(f"m={parameters['m']}: give the emitters as Nx and keep m = 1")
    nx = parameters.get("nx", "1")
    if not nx.isdigit() or not 1 <= int(nx) <= NX_MAX:
        raise CdlError(f"Nx={nx} is not a whole number from 1 to {NX_MAX}")
    return f"X{name[1:]} {collector} {base} {emitter} {substrate} {HBT_MODEL} Nx={int(nx)}"


def resistor_line(fields: list[str]) -> str:
    if len(fields) < 4:
        raise CdlError("a resistor needs two nets and its value")
    name, plus, minus, value = fields[:4]
    substrate = model = None
    rest = []
    for field in fields[4:]:
        if field.upper().startswith("$SUB="):
            substrate = field[5:]
        elif field.startswith("$[") and field.endswith("]"):
            model = field[2:-1].lower()
        else:
            rest.append(field)
    if not substrate or model is None:
        raise CdlError("a poly resistor carries $SUB=net and $[model] after its value")
    if model not in RESISTORS:
        raise CdlError(f"resistor model {model} is not one of {', '.join(RESISTORS)}")
    parameters = assignments(rest, ("w", "l", "b", "m"))
    if "w" not in parameters or "l" not in parameters:
        raise CdlError("a poly resistor carries w and l")
    parameters.setdefault("b", "0")
    parameters.setdefault("m", "1")
    sizes = {key: number(text) for key, text in parameters.items()}
    if min(sizes["w"], sizes["l"], sizes["m"]) <= 0 or sizes["b"] < 0:
        raise CdlError("w, l and m must be positive and b not negative")
    expected = resistor_ohm(model, sizes["w"], sizes["l"], sizes["b"], sizes["m"])
    if abs(number(value) / expected - 1) > VALUE_TOLERANCE:
        raise CdlError(f"value {value} is not the {expected:.5g} ohm that the kit's formula gives")
    return (f"X{name[1:]} {plus} {minus} {substrate} {model} "
            f"w={parameters['w']} l={parameters['l']} m={parameters['m']} b={parameters['b']}")


def is_kit_resistor(fields: list[str]) -> bool:
    return any(field.startswith("$") or field.lower() in RESISTORS for field in fields[1:])


def spice_line(line: str) -> str:
    """One logical line in the form ngspice simulates; lines other than kit devices are kept."""
    fields = line.split()
    if not fields:
        return line
    letter = fields[0][0].upper()
    if letter == "Q":
        return hbt_line(fields)
    if letter == "R" and is_kit_resistor(fields):
        return resistor_line(fields)
    return line


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their continuations joined, each with the number of its first line."""
    lines: list[tuple[int, str]] = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise CdlError(f"line {index}: a continuation opens the netlist")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {raw[1:].strip()}")
        else:
            lines.append((index, raw))
    return lines


def spice_text(text: str) -> str:
    """A netlist with every kit device line turned into the subcircuit call of the kit's model.

    ngspice reads neither form of the kit's: a Q device finds no npn13G2 model, and everything
    after the $ of a resistor is a comment to it, so the rppd would be an ideal resistor.
    """
    converted = []
    for first, line in logical_lines(text):
        try:
            converted.append(spice_line(line))
        except CdlError as error:
            raise CdlError(f"line {first}: {error}: {line.strip()}") from None
    return "\n".join(converted) + "\n"
