import shutil
import subprocess
from pathlib import Path

import pytest

from glowswing import verilog
from glowswing.verilog import LibertyError

CASE = Path(__file__).parent / "cases" / "verilog_buf.lib"
COMMITTED = Path(__file__).parents[1] / "lib" / "glowswing_cml_typ_3p00V_25C.lib"


def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def specify_line(path: Path) -> str:
    text = (path.parent / "out" / "case_buf.v").read_text()
    return next(line.strip() for line in text.splitlines() if "=>" in line)


def generate(path: Path) -> list[Path]:
    return verilog.write(path, path.parent / "out")


def test_case_module(tmp_path):
    path = variant(tmp_path, "", "")
    written = generate(path)
    assert [p.name for p in written] == ["case_buf.v", "case_fill.v"]
    text = written[0].read_text()
    assert text.splitlines()[0] == "// Generated from case.lib by glowswing.verilog; delays in ps"
    assert "assign Y = A;" in text
    # load 7.9 fF sits at index_2 8 fF; the rise transition there (9 ps) picks slew 8 ps, the fall one (3 ps) 2 ps
    assert specify_line(path) == "(A => Y) = (2.200, 4.200);"
    assert "module case_fill;" in written[1].read_text()


@pytest.mark.parametrize("row", ["0.0099, 0.0022, 0.0001", "0.0001, 0.0022, 0.0099"])
def test_entry_by_position_in_row(tmp_path, row):
    path = variant(tmp_path, "0.0021, 0.0022, 0.0023", row)
    generate(path)
    assert specify_line(path) == "(A => Y) = (2.200, 4.200);"


@pytest.mark.parametrize("above, below", [("0.0500", "0.0001"), ("0.0001", "0.0500")])
def test_entry_by_position_in_column(tmp_path, above, below):
    path = variant(tmp_path, "0.0011, 0.0012, 0.0013", f"0.0011, {above}, 0.0013")
    path.write_text(path.read_text().replace("0.0031, 0.0032, 0.0033", f"0.0031, {below}, 0.0033"))
    generate(path)
    assert specify_line(path) == "(A => Y) = (2.200, 4.200);"


def test_nearest_ties_to_first():
    assert verilog.nearest([1.0, 3.0], 2.0) == 0
    assert verilog.nearest([3.0, 1.0], 2.0) == 0


def test_load_just_past_midpoint_moves_column(tmp_path):
    # halfway between 8 and 16 fF is 12 fF, so 12.1 fF is loaded like 16 fF
    path = variant(tmp_path, "capacitance : 0.0079;", "capacitance : 0.0121;")
    generate(path)
    assert specify_line(path) == "(A => Y) = (1.300, 4.300);"


def test_missing_table_fails(tmp_path):
    text = CASE.read_text()
    start = text.index("        rise_transition (delay_3x3)")
    end = text.index("        cell_fall (delay_3x3)")
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="rise_transition"):
        generate(path)


GALLERY = """  cell (case_gallery) {
    area : 100;
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pin (Q1_B) {
      direction : inout;
      capacitance : 0.0045;
    }
    pin (Q1_E) {
      direction : inout;
      capacitance : 0.0024;
    }
  }
"""


def with_gallery(tmp_path: Path, cell: str) -> Path:
    text = CASE.read_text().rstrip()
    assert text.endswith("}")
    path = tmp_path / "case.lib"
    path.write_text(text[:-1] + cell + "}\n")
    return path


def test_terminals_are_inout_ports(tmp_path):
    written = generate(with_gallery(tmp_path, GALLERY))
    text = (tmp_path / "out" / "case_gallery.v").read_text()
    assert "module case_gallery (Q1_B, Q1_E);" in text
    assert "  inout Q1_B;\n  inout Q1_E;\n" in text
    assert "assign" not in text and "specify" not in text
    assert len(written) == 3


def test_pin_without_direction_fails(tmp_path):
    path = with_gallery(tmp_path, GALLERY.replace("      direction : inout;\n      capacitance : 0.0024;", "      capacitance : 0.0024;"))
    with pytest.raises(LibertyError, match="Q1_E"):
        generate(path)


def test_short_table_fails(tmp_path):
    path = variant(tmp_path, '"0.0031, 0.0032, 0.0033"', '"0.0031, 0.0032"')
    with pytest.raises(LibertyError, match="8 values"):
        generate(path)


def test_missing_capacitance_fails(tmp_path):
    path = variant(tmp_path, "capacitance : 0.0079;", "")
    with pytest.raises(LibertyError, match="no capacitance"):
        generate(path)


def test_unbalanced_braces_fail(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(CASE.read_text().rstrip().rstrip("}"))
    with pytest.raises(LibertyError):
        generate(path)


def test_text_in_table_fails(tmp_path):
    path = variant(tmp_path, "0.0022", "O.0022")
    with pytest.raises(LibertyError, match="no number"):
        generate(path)


def test_unknown_time_unit_fails(tmp_path):
    path = variant(tmp_path, '"1ns"', '"1ms"')
    with pytest.raises(LibertyError, match="time_unit"):
        generate(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        verilog.write(tmp_path / "none.lib", tmp_path / "out")


@pytest.mark.parametrize("function, expected", [
    ("A", "A"),
    ("!A", "~A"),
    ("A*B+C", "A & B | C"),
    ("(A B)'", "~(A & B)"),
    ("A^B", "A ^ B"),
    ("(A*B)^C", "(A & B) ^ C"),
    ("A'", "~A"),
])
def test_functions(function, expected):
    assert verilog.expression(function, ["A", "B", "C"]) == expected


@pytest.mark.parametrize("function", ["A*B^C", "A^B+C", "(A", "A)", "'A"])
def test_unclear_function_fails(function):
    with pytest.raises(LibertyError):
        verilog.expression(function, ["A", "B", "C"])


def test_function_of_unknown_pin_fails():
    with pytest.raises(LibertyError, match="no input"):
        verilog.expression("A*D", ["A", "B"])


def test_models_compile(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    path = variant(tmp_path, "", "")
    written = generate(path)
    result = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), *map(str, written)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_committed_models_follow_committed_liberty(tmp_path):
    written = verilog.write(COMMITTED, tmp_path)
    assert [path.name for path in written][0] == "cml_buf_1.v"
    for path in written:
        committed = COMMITTED.parents[1] / "verilog" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is stale"
