"""Write the GDS of named cells: python -m glowswing.build --gds DIR CELL..."""

import argparse
import json
import sys
from pathlib import Path

from glowswing.cells.bias import cml_bias_1
from glowswing.cells.buf import cml_buf_1
from glowswing.cells.fill import cml_fill_1, cml_fill_2, cml_fill_4, cml_fill_8
from glowswing.cells.gallery import cml_primitives
from glowswing.cells.latch import cml_dff_1, cml_latch_1

CELLS = {
    "cml_buf_1": cml_buf_1,
    "cml_bias_1": cml_bias_1,
    "cml_latch_1": cml_latch_1,
    "cml_dff_1": cml_dff_1,
    "cml_primitives": cml_primitives,
    "cml_fill_1": cml_fill_1,
    "cml_fill_2": cml_fill_2,
    "cml_fill_4": cml_fill_4,
    "cml_fill_8": cml_fill_8,
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m glowswing.build")
    parser.add_argument("--gds", required=True, type=Path, help="folder for CELL.gds")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")
    arguments.gds.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        component = CELLS[name]()
        if component.name != name:
            raise RuntimeError(f"generator of {name} names its cell {component.name}")
        component.write_gds(arguments.gds / f"{name}.gds")

        # the current of every rail join, for the rail check
        if "rail_joins" in component.info:
            record = {"cell": name, "joins": list(component.info["rail_joins"])}
            (arguments.gds / f"{name}.joins.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
