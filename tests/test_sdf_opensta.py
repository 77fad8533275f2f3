"""OpenSTA SDF comparison tests."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from imzed.sdf.model import annotate
from imzed.sdf.opensta import (OpenStaError, ReportEdge, _state, compare, parse_report, read_libraries,
                               report_lines, run_sta, scan_output, write_and_read)
from imzed.sdf.reader import SdfError, parse, read

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
LIBS = ROOT / "lib" / "sky130hd" / "tt"
REPORT = (FIXTURES / "opensta_report_dcalc.txt").read_text()
SDF = (FIXTURES / "opensta_bus.sdf").read_text()

DRIVER0_ENABLE = "(IOPATH TE_B Z (0.205456::0.323216) (0.160136::0.195387))"
PICK_A0 = "(IOPATH A0 Y (0.148226::0.249043) (0.051786::0.180411))"
PICK_A0_LOW = "(IOPATH A0 Y (0.119227::0.218930) (0.051786::0.180411)))"
PICK_S_FIRST = "(IOPATH S Y (0.203587::0.203587) (0.088295::0.088295))"


@pytest.fixture(scope="module")
def libraries():
    print(f"reading the Liberty of {LIBS.relative_to(ROOT)}")
    return read_libraries(LIBS)


def planted(old: str, new: str, text: str = SDF) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


def disagreeing(comparison) -> set[tuple]:
    return {(row.source, row.instance, row.from_pin, row.slot) for row in comparison.disagreements}


# report_dcalc parser

def test_report_fixture_parses():
    print("parsing the report_dcalc text captured from OpenSTA 3.1.0")
    report = parse_report(REPORT)
    edges = {(edge.instance, edge.from_pin, edge.role, edge.when): edge for edge in report.edges}
    print(f"{len(report.edges)} arcs, unit {report.time_unit_ps} ps, {report.digits} decimals")
    assert report.time_unit_ps == 1000.0
    assert report.digits == 6
    assert len(report.edges) == 18
    enable = edges[("driver0", "TE_B", "tristate enable", "")]
    disable = edges[("driver0", "TE_B", "tristate disable", "")]
    assert enable.delays["max"] == pytest.approx({"Z1": 323.216, "Z0": 195.387})
    assert disable.delays["min"] == pytest.approx({"0Z": 214.206, "1Z": 163.662})
    default = edges[("pick", "A0", "combinational", "")]
    assert default.delays["min"]["^"] == pytest.approx(148.226)
    assert default.delays["max"]["^"] == pytest.approx(249.043)
    low = edges[("pick", "A0", "combinational", "!A1*!S")]
    assert low.sdf_cond == "A1 == 1'b0 && S == 1'b0"
    senses = [edge.sense for edge in report.edges if (edge.instance, edge.from_pin) == ("pick", "S")]
    assert senses == ["negative_unate", "positive_unate"]


GARBLED = [
    ("unreadable delay", ("Delay = 0.385483", "Delay = 0.38548x"), "unreadable or repeated delay"),
    ("arc without its delay", ("Delay = 0.385483\n", ""), "has no delay"),
    ("repeated delay", ("Delay = 0.385483\n", "Delay = 0.385483\nDelay = 0.385483\n"),
     "unreadable or repeated delay"),
    ("delay of other decimals", ("Delay = 0.385483", "Delay = 0.38548"), "not one count"),
    ("no last line", ("end of report, 10 paths\n", ""), "report has no last line"),
    ("path count off by one", ("end of report, 10 paths", "end of report, 9 paths"),
     "report counts 9 paths and holds 10"),
    ("text after the last line", ("end of report, 10 paths\n", "end of report, 10 paths\nDelay = 1.0\n"),
     "text after the last line"),
    ("arc type of another edge", ("Arc type: tristate enable", "Arc type: combinational"),
     "expected tristate enable"),
    ("cell of another instance", ("Cell: sky130_fd_sc_hd__ebufn_2", "Cell: sky130_fd_sc_hd__einvp_1"),
     "expected sky130_fd_sc_hd__ebufn_2"),
    ("warning", ("instance driver0", "Warning: bus.sdc line 4, net bus not found.\ninstance driver0"),
     "OpenSTA reported a problem"),
    ("annotated delay", ("Delay = 0.385483\n", "Delay = 0.385483\nAnnotated value = 0.385483\n"),
     "not a calculated delay"),
    ("no time unit", (" time 1ns\n", ""), "report gives no time unit"),
    ("missing separator", (".............................................\n", ""),
     "arc ends without its separator"),
    ("edge listed twice", ("edge combinational | positive_unate | when  | sdf_cond \nLibrary",
                           "edge combinational | positive_unate | when  | sdf_cond \n"
                           "edge combinational | positive_unate | when  | sdf_cond \nLibrary"),
     "expected '^Library"),
    ("edge not listed", ("edge tristate enable | negative_unate | when  | sdf_cond \n", ""),
     "more reports than the 1 edges listed"),
    ("unreadable edge", ("edge tristate enable | negative_unate |", "edge tristate enable negative_unate |"),
     "unreadable edge"),
]


@pytest.mark.parametrize("fault, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_report_fails(fault, message):
    print(f"parsing the report with {fault[0].strip()!r} replaced by {fault[1].strip()!r}")
    text = REPORT.replace(*fault, 1)
    assert text != REPORT
    with pytest.raises(OpenStaError, match=re.escape(message)):
        parse_report(text)


def test_report_without_max_analysis_fails():
    print("parsing the report without the max analysis of pick S to Y")
    start = REPORT.index("path pick S Y max")
    text = REPORT[:start] + REPORT[REPORT.index("end of report"):]
    with pytest.raises(OpenStaError, match="paths without both analyses: pick S Y"):
        parse_report(text)


@pytest.mark.parametrize("cut", [0.25, 0.5, 0.99])
def test_truncated_report_fails(cut):
    print(f"parsing the report cut at {cut:.0%} of its length")
    with pytest.raises(OpenStaError):
        parse_report(REPORT[:int(len(REPORT) * cut)])


def test_empty_report_fails():
    print("parsing an empty report")
    with pytest.raises(OpenStaError, match="without its last line"):
        parse_report("")


# comparison on the captured pair

def test_captured_pair_agrees(libraries):
    print("comparing the captured SDF with the captured report_dcalc text")
    comparison = compare(SDF, REPORT, libraries)
    for line in report_lines(comparison)[-6:]:
        print(line)
    assert comparison.failures == []
    assert comparison.disagreements == []
    assert comparison.ok
    assert comparison.iopaths == 15
    assert len(comparison.rows) == 116
    assert comparison.tolerance_ps == pytest.approx(0.001)
    assert comparison.header["VERSION"] == "3.1.0"
    assert comparison.header["TIMESCALE"] == "1ns"
    assert len(comparison.overridden) == 1 and "negative_unate" in comparison.overridden[0]


def test_disable_slots_are_absent(libraries):
    print("listing the three-state slots that the SDF does not give")
    comparison = compare(SDF, REPORT, libraries)
    absent = {(slot.instance, slot.slot): slot for slot in comparison.absent}
    assert set(absent) == {(instance, slot) for instance in ("driver0", "driver1", "driver2")
                           for slot in ("0Z", "Z1", "1Z", "Z0")}
    disable = absent[("driver0", "0Z")]
    print(f"driver0 0Z: the two-delval rule gives {disable.annotated}, {disable.arc} {disable.report}")
    assert disable.arc == "driver0 TE_B->Z tristate disable"
    assert disable.report["max"] == pytest.approx(297.510)
    assert disable.annotated.max == pytest.approx(323.216)


# planted disagreements

def test_planted_disagreement_is_reported(libraries):
    print("comparing an SDF whose driver0 enable rise max is 10 ps late")
    text = planted(DRIVER0_ENABLE, DRIVER0_ENABLE.replace("(0.205456::0.323216)", "(0.205456::0.333216)"))
    comparison = compare(text, REPORT, libraries)
    for row in comparison.disagreements:
        print(f"{row.source} {row.instance} {row.from_pin}->{row.to_pin} {row.slot} {row.differences()}")
    assert not comparison.ok
    assert disagreeing(comparison) == {(source, "driver0", "TE_B", slot) for source in ("entry", "annotated")
                                       for slot in ("01", "Z1")}
    for row in comparison.disagreements:
        assert row.differences()["max"] == pytest.approx(10.0)
        assert row.differences()["min"] == pytest.approx(0.0)
    assert any(line.startswith("DISAGREE") and "driver0 IOPATH TE_B Z" in line for line in report_lines(comparison))


@pytest.mark.parametrize("value, agrees", [("0.205457", True), ("0.205458", False), ("0.205455", True),
                                           ("0.205454", False)])
def test_one_unit_agrees_and_two_do_not(libraries, value, agrees):
    print(f"comparing driver0 enable rise min {value} with report_dcalc's 0.205456, tolerance 0.001 ps")
    text = planted(DRIVER0_ENABLE, DRIVER0_ENABLE.replace("(0.205456::0.323216)", f"({value}::0.323216)"))
    comparison = compare(text, REPORT, libraries)
    assert comparison.ok is agrees
    assert bool(disagreeing(comparison)) is not agrees


def test_fewer_digits_widen_the_tolerance(libraries):
    print("comparing an SDF with one value printed to 4 decimals")
    text = planted(DRIVER0_ENABLE, DRIVER0_ENABLE.replace("(0.205456::0.323216)", "(0.2055::0.323216)"))
    comparison = compare(text, REPORT, libraries)
    print(f"tolerance {comparison.tolerance_ps} ps")
    assert comparison.sdf_digits == 4
    assert comparison.tolerance_ps == pytest.approx(0.0505)
    assert comparison.ok


def test_min_part_is_compared(libraries):
    print("comparing an SDF whose pick A0 rise min is 2 fs late")
    text = planted(PICK_A0, PICK_A0.replace("(0.148226::0.249043)", "(0.148228::0.249043)"))
    comparison = compare(text, REPORT, libraries)
    assert disagreeing(comparison) == {("entry", "pick", "A0", "01"), ("entry", "pick", "A0", "Z1"),
                                       ("annotated", "pick", "A0", "01"), ("annotated", "pick", "A0", "Z1")}
    assert all(row.condition == "" for row in comparison.disagreements)


def test_conditional_entry_is_compared_in_its_state(libraries):
    print("comparing an SDF whose COND A1 == 0 && S == 0 entry of pick A0 is 10 ps late")
    text = planted(PICK_A0_LOW, PICK_A0_LOW.replace("0.218930", "0.228930"))
    comparison = compare(text, REPORT, libraries)
    conditions = {row.condition for row in comparison.disagreements}
    assert conditions == {"A1 == 1'b0 && S == 1'b0"}
    assert {row.source for row in comparison.disagreements} == {"entry", "annotated"}


def test_replaced_entry_is_compared_as_written(libraries):
    print("comparing an SDF whose first IOPATH S Y, replaced in annotation, is 10 ps late")
    text = planted(PICK_S_FIRST, PICK_S_FIRST.replace("(0.203587::0.203587)", "(0.213587::0.213587)"))
    comparison = compare(text, REPORT, libraries)
    assert disagreeing(comparison) == {("entry", "pick", "S", "01"), ("entry", "pick", "S", "Z1")}


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_difference_in_both_orders(libraries, order):
    print(f"planting 5 ps and 20 ps differences with the {order} in the file")
    first, last = ("0.343216", "0.053998") if order == "larger first" else ("0.328216", "0.073993")
    text = planted(DRIVER0_ENABLE, DRIVER0_ENABLE.replace("(0.205456::0.323216)", f"(0.205456::{first})"))
    text = planted("(IOPATH A Z (0.074614::0.106997) (0.038738::0.053993))",
                   f"(IOPATH A Z (0.074614::0.106997) (0.038738::{last}))", text)
    comparison = compare(text, REPORT, libraries)
    worst = comparison.worst
    print(f"worst {worst.worst} ps on {worst.instance} {worst.from_pin} {worst.slot}")
    assert worst.worst == pytest.approx(20.0)
    assert worst.instance == ("driver0" if order == "larger first" else "driver2")


@pytest.mark.parametrize("typical, agrees", [("0.198635", True), ("0.198735", False)])
def test_typical_is_the_midpoint(libraries, typical, agrees):
    print(f"comparing pick A0 rise typical {typical} with the midpoint of min and max, 198.6345 ps")
    text = planted(PICK_A0, PICK_A0.replace("(0.148226::0.249043)", f"(0.148226:{typical}:0.249043)"))
    comparison = compare(text, REPORT, libraries)
    typical_rows = [row for row in comparison.rows if "typ" in row.values]
    assert typical_rows
    assert comparison.ok is agrees


# missing or garbled input

def test_empty_delval_disagrees(libraries):
    print("comparing an SDF that leaves the rise of driver0 A to Z empty")
    text = planted("(IOPATH A Z (0.266167::0.385483) (0.224816::0.260476))",
                   "(IOPATH A Z () (0.224816::0.260476))")
    comparison = compare(text, REPORT, libraries)
    assert ("entry", "driver0", "A", "01") in disagreeing(comparison)
    assert not comparison.ok


def test_missing_iopath_fails(libraries):
    print("comparing an SDF without the enable IOPATH of driver2")
    text = planted("    (IOPATH TE_B Z (0.089281::0.119479) (0.166916::0.181384))\n", "")
    comparison = compare(text, REPORT, libraries)
    print(comparison.failures)
    assert "driver2 TE_B->Z tristate enable: arc not written to the SDF" in comparison.failures
    assert not comparison.ok


def test_extra_iopath_fails(libraries):
    print("comparing an SDF with an IOPATH that OpenSTA has no arc for")
    text = planted("    (IOPATH A Z (0.074614::0.106997) (0.038738::0.053993))\n",
                   "    (IOPATH A Z (0.074614::0.106997) (0.038738::0.053993))\n"
                   "    (IOPATH TE_B A (0.1::0.1))\n")
    comparison = compare(text, REPORT, libraries)
    assert any("IOPATH TE_B A of driver2 has no arc" in failure for failure in comparison.failures)
    assert not comparison.ok


def test_increment_fails(libraries):
    print("comparing an SDF whose driver1 delays are INCREMENT")
    start = SDF.index('(INSTANCE driver1)')
    text = SDF[:start] + SDF[start:].replace("(ABSOLUTE", "(INCREMENT", 1)
    comparison = compare(text, REPORT, libraries)
    assert sum("INCREMENT IOPATH" in failure for failure in comparison.failures) == 2
    assert not comparison.ok


def test_garbled_sdf_fails(libraries):
    print("comparing an SDF with a closing parenthesis removed")
    text = planted(DRIVER0_ENABLE, DRIVER0_ENABLE[:-1])
    with pytest.raises(SdfError) as error:
        compare(text, REPORT, libraries)
    print(error.value)
    assert error.value.line > 0 and error.value.column > 0


def test_liberty_without_a_cell_fails(libraries):
    print("comparing with the Liberty of every cell but einvn_8")
    fewer = [library for library in libraries if "sky130_fd_sc_hd__einvn_8" not in library.cells]
    assert len(fewer) == len(libraries) - 1
    comparison = compare(SDF, REPORT, fewer)
    assert any("three-state paths of the Liberty" in failure for failure in comparison.failures)
    assert not comparison.ok


def test_when_without_a_state_fails():
    print("finding an input state for a when that never holds")
    edge = ReportEdge("pick", "sky130_fd_sc_hd__mux2i_1", "A0", "Y", 1, "combinational", "negative_unate",
                      "S*!S", "S == 1'b1 && S == 1'b0")
    with pytest.raises(OpenStaError, match="no input state satisfies"):
        _state(edge, ["A0", "A1", "S"])


def test_state_selects_each_condition():
    print("annotating the captured SDF in the states found for the when of pick A0")
    sdf = parse(SDF)
    for when, rise in (("!A1*!S", 218.930), ("A1*!S", 249.043)):
        edge = ReportEdge("pick", "sky130_fd_sc_hd__mux2i_1", "A0", "Y", 1, "combinational", "negative_unate",
                          when, "")
        state = _state(edge, ["A0", "A1", "S"])
        slots = annotate(sdf, {"pick": state}).iopaths[("pick", "A0", "Y")]
        print(f"{when}: {state}, 01 max {slots['01'].max}")
        assert slots["01"].max == pytest.approx(rise)


# OpenSTA output scan and library folders

def test_output_scan_finds_problems():
    print("scanning OpenSTA output with one warning and one error, in the form sta 3.1.0 prints them")
    text = ("wrote build/sdf/opensta.sdf\n"
            "Warning 198: designs/bus/bus.v line 22, module sky130_fd_sc_hd__mux2i_1 not found.\n"
            "Error 2204: write_sdf.tcl line 1, get_property NULL is not an object.\n")
    assert scan_output(text) == [
        "line 2: Warning 198: designs/bus/bus.v line 22, module sky130_fd_sc_hd__mux2i_1 not found.",
        "line 3: Error 2204: write_sdf.tcl line 1, get_property NULL is not an object."]
    assert scan_output("wrote build/sdf/opensta.sdf\nwrote report_dcalc.txt with 9 paths\n") == []


def test_missing_library_folder_fails(tmp_path):
    print("running on a library folder that does not exist")
    with pytest.raises(OpenStaError, match="no library folder"):
        run_sta(tmp_path / "lib", tmp_path / "build")


def test_empty_library_folder_fails(tmp_path):
    print("running on an empty library folder")
    (tmp_path / "lib").mkdir()
    with pytest.raises(OpenStaError, match="holds no .lib file"):
        run_sta(tmp_path / "lib", tmp_path / "build")


@pytest.mark.tools
def test_garbled_library_fails(tmp_path):
    print("running sta on the sky130hd tt libraries with a garbled one among them")
    folder = tmp_path / "lib"
    shutil.copytree(LIBS, folder)
    shutil.copy(CASES / "garbled.lib", folder / "sky130_fd_sc_hd__einvp_1.lib")
    with pytest.raises(OpenStaError) as error:
        run_sta(folder, tmp_path / "build")
    print(error.value)
    assert "sta exited with" in str(error.value) or "Error" in str(error.value)


@pytest.mark.tools
def test_library_folder_without_a_cell_fails(tmp_path):
    print("running sta on the sky130hd tt libraries without mux2i_1")
    folder = tmp_path / "lib"
    shutil.copytree(LIBS, folder)
    (folder / "sky130_fd_sc_hd__mux2i_1.lib").unlink()
    with pytest.raises(OpenStaError) as error:
        run_sta(folder, tmp_path / "build")
    print(error.value)
    assert "sky130_fd_sc_hd__mux2i_1" in str(error.value)


# whole run on the committed libraries

@pytest.fixture(scope="module")
def whole_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("opensta")
    return write_and_read(LIBS, out)


@pytest.mark.tools
def test_whole_run_agrees(whole_run):
    for line in report_lines(whole_run)[-5:]:
        print(line)
    assert whole_run.failures == []
    assert whole_run.disagreements == []
    assert whole_run.ok
    assert whole_run.iopaths == 15
    assert len(whole_run.rows) == 116
    assert whole_run.sta.version == "3.1.0"
    assert whole_run.header["PROGRAM"] == "STA"


@pytest.mark.tools
def test_whole_run_matches_fixtures(whole_run):
    print("comparing the fresh SDF and report with the captured fixtures")
    assert whole_run.sta.sdf.read_text() == SDF, "the SDF changed: capture tests/fixtures/opensta_bus.sdf again"
    assert whole_run.sta.report.read_text() == REPORT, "the report changed: capture the fixture again"


@pytest.mark.tools
def test_command_line(tmp_path):
    print("running python3 -m imzed.sdf.opensta on lib/sky130hd/tt")
    done = subprocess.run([sys.executable, "-m", "imzed.sdf.opensta", "--libs", str(LIBS), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-600:])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "0 disagreements, 0 failures" in done.stdout
    assert done.stdout.count("\nagree ") == 116


def test_command_line_fails_on_missing_folder(tmp_path):
    print("running python3 -m imzed.sdf.opensta on a folder that does not exist")
    done = subprocess.run([sys.executable, "-m", "imzed.sdf.opensta", "--libs", str(tmp_path / "none"),
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1
    assert "FAIL  no library folder" in done.stdout


# SDF of another tool

def test_nextpnr_sdf_is_read():
    print("reading the SDF captured from nextpnr-ice40 0.11.1")
    sdf = read(FIXTURES / "nextpnr_ice40.sdf")
    annotation = annotate(sdf)
    print(f"{len(sdf.cells)} cells, {len(annotation.iopaths)} IOPATHs, {len(annotation.checks)} checks, "
          f"{len(annotation.interconnects)} interconnects")
    assert (sdf.header.vendor, sdf.header.program, sdf.header.timescale) == ("nextpnr", "nextpnr", "1ps")
    assert len(sdf.cells) == 13
    assert len(annotation.iopaths) == 4
    assert len(annotation.checks) == 12
    assert len(annotation.interconnects) == 10
    lut = annotation.iopaths[("a_SB_LUT4_I3_LC", "I3", "O")]
    assert lut["01"].max == pytest.approx(315.0)
    assert lut["10"].min == pytest.approx(315.0)
    assert annotation.checks[("s_SB_LUT4_I1_LC", "SETUP", "posedge I1", "posedge CLK")].max == pytest.approx(419.0)
    assert annotation.checks[("s_SB_LUT4_I1_LC", "HOLD", "negedge I3", "posedge CLK")].min == pytest.approx(0.0)
    assert annotation.negative == [] and annotation.unordered == []


def test_garbled_nextpnr_sdf_fails():
    print("reading the nextpnr SDF with one SETUPHOLD value cut off")
    text = (FIXTURES / "nextpnr_ice40.sdf").read_text()
    old = "(SETUPHOLD (posedge I2) (posedge CLK) (398:398:398) (0:0:0))"
    garbled = planted(old, "(SETUPHOLD (posedge I2) (posedge CLK) (398:398:398))", text)
    with pytest.raises(SdfError) as error:
        parse(garbled)
    print(error.value)
    assert error.value.line == text[:text.index(old)].count("\n") + 1


@pytest.mark.tools
def test_nextpnr_writes_the_fixture(tmp_path):
    print("mapping nextpnr_ice40.v with Yosys and writing its SDF with nextpnr-ice40")
    netlist = tmp_path / "tri.json"
    done = subprocess.run(["yosys", "-q", "-p", f"synth_ice40 -top tri_reg -json {netlist}",
                           str(FIXTURES / "nextpnr_ice40.v")], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    sdf = tmp_path / "tri.sdf"
    done = subprocess.run(["nextpnr-ice40", "--hx1k", "--package", "tq144", "--json", str(netlist), "--sdf", str(sdf),
                           "--seed", "1"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    assert sdf.read_text() == (FIXTURES / "nextpnr_ice40.sdf").read_text()
    assert len(annotate(read(sdf)).iopaths) == 4
