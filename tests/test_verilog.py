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


# flip-flop and latch

SEQUENTIAL = Path(__file__).parent / "cases" / "verilog_seq.lib"

FLIP_FLOP = """module cml_dff_1 (D, D_N, CK, CK_N, Q, Q_N);
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  reg iq;
  always @(posedge CK) iq <= D;

  assign Q = iq;
  assign Q_N = ~iq;

  specify
    (posedge CK => (Q : D)) = (9.200, 11.200);
    (posedge CK => (Q_N : D)) = (9.500, 11.500);
    $setup(D, posedge CK, 3.100);
    $hold(posedge CK, D, 5.900);
  endspecify
endmodule
"""

LATCH = """module cml_latch_1 (D, D_N, CK, CK_N, Q, Q_N);
  input D;
  input D_N;
  input CK;
  input CK_N;
  output Q;
  output Q_N;

  reg iq;
  always @* if (CK) iq = D;

  assign Q = iq;
  assign Q_N = ~iq;

  specify
    (D => Q) = (5.200, 6.700);
    (posedge CK => (Q : D)) = (9.200, 7.700);
    (D => Q_N) = (5.500, 7.000);
    (posedge CK => (Q_N : D)) = (9.500, 8.000);
    $setup(D, negedge CK, 3.800);
    $hold(negedge CK, D, 1.800);
  endspecify
endmodule
"""


def sequential(tmp_path: Path, *swaps: tuple[str, str]) -> Path:
    """The sequential case with each swap made at its first place, which is in the flip-flop where both cells share the text."""
    text = SEQUENTIAL.read_text()
    for old, new in swaps:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def model(path: Path, cell: str = "cml_dff_1") -> str:
    generate(path)
    return (path.parent / "out" / f"{cell}.v").read_text()


def specify(path: Path, cell: str = "cml_dff_1") -> list[str]:
    text = model(path, cell)
    return [line.strip() for line in text[text.index("specify"):text.index("endspecify")].splitlines()[1:] if line.strip()]


def test_flip_flop_module(tmp_path):
    text = model(sequential(tmp_path))
    assert text.splitlines()[:2] == ["// Generated from case.lib by glowswing.verilog; delays in ps", "`timescale 1ps/1fs"]
    # CK's 12 fF sits at index_2 10 fF; the rise transition there (15 ps) picks slew 16 ps, the fall one (5 ps) 4 ps
    assert text.split("\n\n", 1)[1] == FLIP_FLOP


def test_latch_module(tmp_path):
    assert model(sequential(tmp_path), "cml_latch_1").split("\n\n", 1)[1] == LATCH


@pytest.mark.parametrize("row", ["0.0099, 0.0092, 0.0001", "0.0001, 0.0092, 0.0099"])
def test_edge_delay_by_position_in_row(tmp_path, row):
    path = sequential(tmp_path, ("0.0091, 0.0092, 0.0093", row))
    assert specify(path)[0] == "(posedge CK => (Q : D)) = (9.200, 11.200);"


@pytest.mark.parametrize("above, below", [("0.0500", "0.0001"), ("0.0001", "0.0500")])
def test_edge_delay_by_position_in_column(tmp_path, above, below):
    path = sequential(tmp_path, ("0.0081, 0.0082, 0.0083", f"0.0081, {above}, 0.0083"), ("0.0101, 0.0102, 0.0103", f"0.0101, {below}, 0.0103"))
    assert specify(path)[0] == "(posedge CK => (Q : D)) = (9.200, 11.200);"


@pytest.mark.parametrize("capacitance, expected", [
    ("0.0149", "(posedge CK => (Q : D)) = (9.200, 11.200);"),
    ("0.0151", "(posedge CK => (Q : D)) = (8.300, 11.300);"),
])
def test_clock_load_either_side_of_midpoint(tmp_path, capacitance, expected):
    # halfway between 10 and 20 fF is 15 fF; at 20 fF both transitions (6 ps) pick slew 4 ps
    path = sequential(tmp_path, ("capacitance : 0.0120;", f"capacitance : {capacitance};"))
    assert specify(path)[0] == expected


@pytest.mark.parametrize("row", ["0.0099, 0.0024, 0.0001", "0.0001, 0.0024, 0.0099"])
def test_worst_setup_by_value_not_position(tmp_path, row):
    path = sequential(tmp_path, ("0.0024, 0.0031, 0.0025", row))
    assert specify(path)[2] == "$setup(D, posedge CK, 9.900);"


@pytest.mark.parametrize("old, new, expected", [
    ("0.0017, 0.0018, 0.0019", "0.0017, 0.0018, 0.0019", "$setup(D, posedge CK, 3.100);"),
    ("0.0017, 0.0018, 0.0019", "0.0017, 0.0018, 0.0039", "$setup(D, posedge CK, 3.900);"),
    ("0.0057, 0.0058, 0.0059", "0.0057, 0.0058, 0.0059", "$hold(posedge CK, D, 5.900);"),
    ("0.0047, 0.0048, 0.0049", "0.0047, 0.0048, 0.0069", "$hold(posedge CK, D, 6.900);"),
])
def test_worst_constraint_from_either_table(tmp_path, old, new, expected):
    assert expected in specify(sequential(tmp_path, (old, new)))


@pytest.mark.parametrize("greatest, expected", [
    ("0.0000", ["$setup(D, negedge CK, 3.800);", "$hold(negedge CK, D, 0.000);"]),
    ("-0.0001", ["$setuphold(negedge CK, D, 3.800, -0.100);"]),
])
def test_negative_hold_goes_to_setuphold(tmp_path, greatest, expected):
    path = sequential(tmp_path, ('"0.0012, 0.0011", \\\n                  "0.0014, 0.0013"', f'"-0.0012, {greatest}", \\\n                  "-0.0014, -0.0013"'),
                      ('"0.0016, 0.0015", \\\n                  "0.0018, 0.0017"', '"-0.0016, -0.0015", \\\n                  "-0.0018, -0.0017"'))
    assert specify(path, "cml_latch_1")[4:] == expected


def test_lone_negative_limit_fails(tmp_path):
    text = SEQUENTIAL.read_text()
    latch = text.index("cell (cml_latch_1)")
    start = text.index("      timing () {\n        related_pin : \"CK\";\n        timing_type : hold_falling;", latch)
    end = text.index("    pin (D_N)", start)
    path = tmp_path / "case.lib"
    path.write_text((text[:start] + "    }\n" + text[end:]).replace('"0.0032, 0.0034"', '"-0.0032, -0.0034"').replace('"0.0036, 0.0038"', '"-0.0036, -0.0038"')
                    .replace('"0.0031, 0.0033"', '"-0.0031, -0.0033"').replace('"0.0035, 0.0037"', '"-0.0035, -0.0037"'))
    with pytest.raises(LibertyError, match="negative setup"):
        generate(path)


@pytest.mark.parametrize("old, new, line", [
    ('clocked_on : "CK";', 'clocked_on : "!CK";', "  always @(negedge CK) iq <= D;"),
    ('next_state : "D";', "next_state : \"D'\";", "  always @(posedge CK) iq <= ~D;"),
])
def test_complemented_clock_and_data(tmp_path, old, new, line):
    assert line in model(sequential(tmp_path, (old, new))).splitlines()


def test_latch_enabled_low(tmp_path):
    text = model(sequential(tmp_path, ('enable : "CK";', "enable : \"CK'\";")), "cml_latch_1")
    assert "  always @* if (~CK) iq = D;" in text.splitlines()


@pytest.mark.parametrize("old, new, message", [
    ('next_state : "D";', 'next_state : "D";\n      clear : "D_N";', "clear"),
    ('next_state : "D";', 'next_state : "D";\n      clocked_on_also : "CK_N";', "clocked_on_also"),
    ('data_in : "D";', 'data_in : "D";\n      preset : "D_N";', "preset"),
    ('clocked_on : "CK";', 'clocked_on : "CK & D_N";', "not one input"),
    ('clocked_on : "CK";', 'clocked_on : "CLK";', "no input"),
    ('next_state : "D";', 'next_state : "D ^ CK";', "not one input"),
    ('next_state : "D";', "", "no next_state"),
    ('enable : "CK";', "", "no enable"),
])
def test_storage_it_cannot_translate_fails(tmp_path, old, new, message):
    with pytest.raises(LibertyError, match=message):
        generate(sequential(tmp_path, (old, new)))


@pytest.mark.parametrize("old, new", [
    ("timing_type : setup_rising;", "timing_type : recovery_rising;"),
    ("timing_type : rising_edge;", "timing_type : three_state_enable;"),
])
def test_unknown_timing_type_fails(tmp_path, old, new):
    with pytest.raises(LibertyError, match=new.split(": ")[1].rstrip(";")):
        generate(sequential(tmp_path, (old, new)))


def test_edge_arc_from_data_fails(tmp_path):
    path = sequential(tmp_path, ('related_pin : "CK";\n        timing_sense : non_unate;', 'related_pin : "D";\n        timing_sense : non_unate;'))
    with pytest.raises(LibertyError, match="clocked by D"):
        generate(path)


def test_missing_constraint_table_fails(tmp_path):
    text = SEQUENTIAL.read_text()
    start = text.index("        fall_constraint (constraint_3x3)")
    end = text.index("\n      }\n", start) + 1
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="fall_constraint"):
        generate(path)


def test_short_constraint_table_fails(tmp_path):
    path = sequential(tmp_path, ('"0.0024, 0.0031, 0.0025"', '"0.0024, 0.0031"'))
    with pytest.raises(LibertyError, match="8 values"):
        generate(path)


def test_truncated_liberty_fails(tmp_path):
    text = SEQUENTIAL.read_text()
    path = tmp_path / "case.lib"
    path.write_text(text[:text.index("cell (cml_latch_1)")])
    with pytest.raises(LibertyError):
        generate(path)


def test_sequential_models_compile(tmp_path):
    missing = [tool for tool in ("iverilog", "yosys") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH")
    written = generate(sequential(tmp_path))
    result = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), *map(str, written)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for path in written:
        result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}"], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr


BENCH = """`timescale 1ps/1fs
module bench;
  reg D = 0, CK = 0;
  wire [1:0] flop, latch;
  cml_dff_1 dff (.D(D), .D_N(~D), .CK(CK), .CK_N(~CK), .Q(flop[1]), .Q_N(flop[0]));
  cml_latch_1 lat (.D(D), .D_N(~D), .CK(CK), .CK_N(~CK), .Q(latch[1]), .Q_N(latch[0]));
  initial begin
    #100 CK = 1;
    #100 $display("%b %b", flop, latch);
    D = 1;
    #100 $display("%b %b", flop, latch);
    CK = 0;
    #100 D = 0;
    #100 $display("%b %b", flop, latch);
    D = 1;
    #100 CK = 1;
    #9 $display("%b", flop);
    #1 $display("%b", flop);
    #2 $display("%b", flop);
    $finish;
  end
endmodule
"""


def test_sequential_models_simulate(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    written = generate(sequential(tmp_path))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(bench), *map(str, written)], check=True, capture_output=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], check=True, capture_output=True, text=True).stdout.splitlines()
    # transparent latch, flop on the rising edge only; then Q rises after 9.2 ps and Q_N falls after 11.5 ps
    assert lines[:6] == ["01 01", "01 10", "01 10", "01", "11", "10"]
