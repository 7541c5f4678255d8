from pathlib import Path

import pytest

from glowswing import cdl, ngspice

ROOT = Path(__file__).parents[1]
CDLS = sorted((ROOT / "cdl").glob("*.cdl")) + [ROOT / "benches" / "cml_bias_vbe.cdl"]

HBT = "QQ5 SENSE SENSE WE VEE npn13G2 le=900e-9 we=70.0n Nx=8 m=1"
STRIP = "RRE1 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1"


# converted lines

def test_hbt_becomes_the_model_call():
    assert cdl.spice_line(HBT) == "XQ5 SENSE SENSE WE VEE npn13G2 Nx=8"


def test_strip_becomes_the_model_call():
    assert cdl.spice_line(STRIP) == "XRE1 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0"


def test_rsil_strip():
    line = "RTSR1 TS_E VEE 20.108 $SUB=VEE $[rsil] w=0.8e-6 l=1.025e-6 b=0 m=1"
    assert cdl.spice_line(line) == "XTSR1 TS_E VEE VEE rsil w=0.8e-6 l=1.025e-6 m=1 b=0"


def test_xschem_line_without_nx_is_one_emitter():
    line = "QQ1 net2 net1 GND GND npn13G2 le=900e-9 we=70.0n m=1"
    assert cdl.spice_line(line) == "XQ1 net2 net1 GND GND npn13G2 Nx=1"


@pytest.mark.parametrize("line", [
    "XQ1 Y_N A EP VEE npn13G2 Nx=1",
    "R1 vcc y 150",
    "C0 A VEE 0.5f $ **FLOATING",
    "* RRE1 TE VEE 401.98 $SUB=VEE",
    ".subckt cml_buf_1 A A_N Y Y_N VB VCC VEE",
])
def test_other_lines_are_kept(line):
    assert cdl.spice_line(line) == line


def test_continuations_are_joined():
    text = ".subckt cell A\n+ B VEE\n" + HBT + "\n.ends cell\n"
    assert cdl.spice_text(text).splitlines()[0] == ".subckt cell A B VEE"


# limits

@pytest.mark.parametrize("nx, good", [(1, True), (10, True), (0, False), (11, False)])
def test_emitter_count_limits(nx, good):
    line = HBT.replace("Nx=8", f"Nx={nx}")
    if good:
        assert cdl.spice_line(line).endswith(f"Nx={nx}")
    else:
        with pytest.raises(cdl.CdlError, match="Nx"):
            cdl.spice_line(line)


def test_emitters_as_m_fail():
    with pytest.raises(cdl.CdlError, match="keep m = 1"):
        cdl.spice_line("QQ5 SENSE SENSE WE VEE npn13G2 le=900e-9 we=70.0n m=8")


@pytest.mark.parametrize("old, new", [("le=900e-9", "le=960e-9"), ("we=70.0n", "we=120n"),
                                      ("le=900e-9 ", ""), ("we=70.0n ", "")])
def test_other_emitter_fails(old, new):
    with pytest.raises(cdl.CdlError):
        cdl.spice_line(HBT.replace(old, new))


@pytest.mark.parametrize("value, good", [("402.37", True), ("401.59", True), ("402.42", False), ("401.53", False)])
def test_value_within_a_thousandth_of_the_kit_formula(value, good):
    # the formula gives 401.976 ohm
    line = STRIP.replace("401.98", value)
    if good:
        cdl.spice_line(line)
    else:
        with pytest.raises(cdl.CdlError, match="kit's formula"):
            cdl.spice_line(line)


# garbled lines

@pytest.mark.parametrize("line, complaint", [
    ("QQ1 Y_N A EP npn13G2 le=900e-9 we=70.0n Nx=1 m=1", "four nets"),
    ("QQ1 Y_N A EP VEE npn13G2l le=900e-9 we=70.0n Nx=1 m=1", "must be an npn13G2"),
    ("QQ1 Y_N A EP VEE npn13G2 le=900e-9 we=70.0n Nx=one m=1", "Nx=one"),
    ("QQ1 Y_N A EP VEE npn13G2 le=900e-9 we=70.0n Nx=1 area=2", "area"),
    ("QQ1 Y_N A EP VEE npn13G2 le=900e-9 we=70.0n Nx=1 Nx=2", "twice"),
    ("RRE1 TE VEE 401.98 $[rppd] w=0.6e-6 l=0.665e-6 b=0 m=1", r"\$SUB"),
    ("RRE1 TE VEE 401.98 $SUB=VEE w=0.6e-6 l=0.665e-6 b=0 m=1", r"\$\[model\]"),
    ("RRE1 TE VEE 401.98 $SUB=VEE $[rhigh] w=0.6e-6 l=0.665e-6 b=0 m=1", "rhigh"),
    ("RRE1 TE VEE 401.98 $SUB=VEE $[rppd] l=0.665e-6 b=0 m=1", "w and l"),
    ("RRE1 TE VEE 401.98 $SUB=VEE $[rppd] w=0.6x l=0.665e-6 b=0 m=1", "not a number"),
    ("RRE1 TE VEE 4O1.98 $SUB=VEE $[rppd] w=0.6e-6 l=0.665e-6", "not a number"),
    ("RRE1 TE VEE VEE rppd w=0.6e-6 l=0.665e-6 m=1 b=0", r"\$SUB"),
])
def test_garbled_line_fails(line, complaint):
    with pytest.raises(cdl.CdlError, match=complaint):
        cdl.spice_line(line)


def test_error_names_the_line():
    text = ".subckt cell A VEE\n" + HBT + "\n+ area=2\n.ends cell\n"
    with pytest.raises(cdl.CdlError, match="line 2"):
        cdl.spice_text(text)


def test_leading_continuation_fails():
    with pytest.raises(cdl.CdlError, match="line 1"):
        cdl.spice_text("+ A B\n")


# the library's CDL

@pytest.mark.parametrize("path", CDLS, ids=lambda path: path.name)
def test_every_device_is_in_the_kit_form(path):
    devices = 0
    for _, line in cdl.logical_lines(path.read_text()):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        assert fields[0][0] in "QR", f"{path.name}: {line}"
        assert cdl.spice_line(line).startswith("X")
        devices += 1
    assert devices or "fill" in path.name


# ngspice

def test_kit_form_does_not_simulate_and_the_converted_one_does(tmp_path):
    device = HBT.replace("SENSE SENSE WE VEE", "c b 0 0")
    head = ["npn13G2 in the kit's form", *ngspice.model_lines(), "vc c 0 1.5", "vb b 0 0.85"]
    tail = [".control", "op", "let collector_ma = -i(vc) * 1e3", "print collector_ma", ".endc", ".end"]
    with pytest.raises(RuntimeError):
        ngspice.run("\n".join([*head, device, *tail]) + "\n", tmp_path / "kit")
    output = ngspice.run("\n".join([*head, cdl.spice_line(device), *tail]) + "\n", tmp_path / "spice")
    assert ngspice.figures(output, ["collector_ma"])["collector_ma"] > 0.1
