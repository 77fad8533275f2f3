"""The SDF writer, its design reader and its slot check."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from imzed.kits import get_kit
from imzed.interp import interpolate
from imzed.liberty.reader import Cell, Pin
from imzed.sdf.design import Constraints, Design, DesignError, Instance, read_constraints, read_netlist
from imzed.sdf.opensta import Report, ReportEdge
from imzed.sdf.slots import SlotError, least_bus_slews
from imzed.sdf.writer import (DESIGNS, TOP, CornerLibraries, WriterError, corner_libraries, instance_delays,
                              net_loads, pin_capacitance, write, write_corner)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sdf"
SG13G2 = get_kit("ihp-sg13g2")
SKY130 = get_kit("sky130hd")


def design(kit=SG13G2):
    netlist, sdc = (ROOT / path for path in DESIGNS[kit.name])
    found = read_netlist(netlist, TOP)
    return found, read_constraints(sdc, found)


def written(kit=SG13G2, libs=ROOT / "lib", left_out=None):
    found, constraints = design(kit)
    return write(kit, found, constraints, libs, left_out or {}, lambda corner: f"nokit:liberty:{corner}/present",
                 "test")


def slots_of(result, instance, source, sink, condition=None):
    paths = [path for path in result.paths if (path.instance, path.source, path.sink, path.condition)
             == (instance, source, sink, condition)]
    assert len(paths) == 1
    return paths[0].slots


# one slot by hand

def test_one_slot_by_hand():
    # driver0 A to Z rising at typ, from lib/ihp-sg13g2/typ: the bus holds three ebufn_2 Z pins
    # (rise_capacitance 0.00584253 pF each), a21oi_1 A1 (rise_capacitance 0.0022337 pF) and the
    # set_load of 0.01 pF; the input edge is the SDC's 0.1 ns
    load = 3 * 0.00584253 + 0.0022337 + 0.01
    slew = 0.1

    # cell_rise of A to Z between slews 0.0966 and 0.174 and loads 0.0173973 and 0.0512993
    s = (slew - 0.0966) / (0.174 - 0.0966)
    t = (load - 0.0173973) / (0.0512993 - 0.0173973)
    by_hand = ((1 - s) * (1 - t) * 0.122357 + s * (1 - t) * 0.1477554 + (1 - s) * t * 0.2220571
               + s * t * 0.2470894) * 1000
    result = written()
    slots = slots_of(result, "driver0", "A", "Z")
    print(f"load {load:.8f} pF, by hand {by_hand:.4f} ps, written {slots['01']}")
    assert slots["01"][1] == pytest.approx(by_hand, abs=1e-3)
    # report_dcalc -max on the same libraries printed 0.159827 ns
    assert slots["01"][1] == pytest.approx(159.827, abs=1e-3)
    # the falling edge takes the fall capacitances and cell_fall, which give 142.751 ps in report_dcalc
    assert slots["10"][1] == pytest.approx(142.751, abs=1e-3)


def test_one_sky130_bus_slot_by_hand_with_capacitance_ranges():
    # driver1 (einvp_1) A to Z rising in bus.sky130hd.tt.sdf, from lib/sky130hd/tt: A falls at the SDC's
    # 0.1 ns, and the bus holds the Z pins of ebufn_2, einvp_1 and einvn_8, mux2i_1's A0 and 0.01 pF of set_load
    ranges = {"sky130_fd_sc_hd__ebufn_2": (0.00218729, 0.00522277),
              "sky130_fd_sc_hd__einvp_1": (0.00159106, 0.00287909),
              "sky130_fd_sc_hd__einvn_8": (0.00758801, 0.0182987)}
    a0 = 0.00242531
    libraries = corner_libraries(SKY130, "tt", ROOT / "lib", sorted(ranges) + ["sky130_fd_sc_hd__mux2i_1"], None)
    for cell, span in ranges.items():
        assert libraries.cells[cell].pins["Z"].rise_capacitance_range == span
    assert libraries.cells["sky130_fd_sc_hd__mux2i_1"].pins["A0"].rise_capacitance == a0

    # add the least of each range early and the largest late
    loads = {"early": sum(least for least, _ in ranges.values()) + a0 + 0.01,
             "late": sum(largest for _, largest in ranges.values()) + a0 + 0.01}

    # cell_rise of A to Z between slews 0.0531329 and 0.122474, and between the loads around each sum
    s = (0.1 - 0.0531329) / (0.122474 - 0.0531329)
    cells = {"early": ((0.0162803, 0.0351533), (0.2678364, 0.5555254), (0.2943462, 0.5829358)),
             "late": ((0.0351533, 0.0788399), (0.5555254, 1.217407), (0.5829358, 1.2458))}
    by_hand = {}
    for part, ((low, high), (first, second), (third, fourth)) in cells.items():
        t = (loads[part] - low) / (high - low)
        by_hand[part] = ((1 - s) * (1 - t) * first + (1 - s) * t * second + s * (1 - t) * third
                         + s * t * fourth) * 1000
    found, constraints = design(SKY130)
    slot = slots_of(write_corner(SKY130, found, constraints, ROOT / "lib", "tt", "test"), "driver1", "A", "Z")["01"]
    print(f"loads {loads} pF, by hand {by_hand} ps, written {slot}")
    assert slot[0] == pytest.approx(by_hand["early"], abs=1e-3)
    assert slot[2] == pytest.approx(by_hand["late"], abs=1e-3)

    # report_dcalc gave -min 0.400495 ns at 0.023792 pF and -max 0.629750 ns at 0.038826 pF
    assert loads["early"] == pytest.approx(0.023792, abs=5e-7) and loads["late"] == pytest.approx(0.038826, abs=5e-7)
    assert slot[0] == pytest.approx(400.495, abs=1e-3) and slot[2] == pytest.approx(629.750, abs=1e-3)


def test_enable_path_slots_come_from_their_own_arcs():
    # report_dcalc -max at typ: enable Z1 125.336, Z0 127.319; disable 0Z 125.835, 1Z 75.168
    slots = slots_of(written(), "driver1", "TE_B", "Z")
    typ = {slot: parts[1] for slot, parts in slots.items()}
    print(typ)
    assert typ == pytest.approx({"0Z": 125.835, "Z1": 125.336, "1Z": 75.168, "Z0": 127.319}, abs=1e-3)


def test_enable_driven_by_the_inverter():
    # driver0's TE_B comes from en0, whose falling and rising slews differ (37.027 and 45.193 ps at typ);
    # report_dcalc -max at typ gives enable Z1 104.780, Z0 104.977 and disable 0Z 111.975, 1Z 86.404
    result = written()
    print({net: slews for net, slews in result.slews["typ"].items() if net == "oe0_n"})
    typ = {slot: parts[1] for slot, parts in slots_of(result, "driver0", "TE_B", "Z").items()}
    print(typ)
    assert typ == pytest.approx({"0Z": 111.975, "Z1": 104.780, "1Z": 86.404, "Z0": 104.977}, abs=1e-3)


def test_written_file_has_six_delvals_on_enable_paths_and_one_timescale():
    text = written().text
    print(text)
    assert text.count("(TIMESCALE 1ps)") == 1
    assert "(IOPATH TE_B Z () () (" in text
    assert text.count("(IOPATH A Z (") == 3
    assert "(CONDELSE (IOPATH B1 Y" in text and text.count("(COND A1 == 1'b") == 3


# pin capacitance ranges

def bus_pin(name, rise, fall, rise_range=None, fall_range=None, direction="output", three_state="E"):
    return Pin(name, direction, three_state=three_state, rise_capacitance=rise, fall_capacitance=fall,
               rise_capacitance_range=rise_range, fall_capacitance_range=fall_range)


def range_bus(first, second, reverse=False):
    """Two three-state drivers with their own ranges and a gate input with plain capacitances on one bus."""
    cells = {
        "t0": Cell("t0", None, {"Z": bus_pin("Z", first[0][1], first[1][1], *first)}, {}, None),
        "t1": Cell("t1", None, {"Z": bus_pin("Z", second[0][1], second[1][1], *second)}, {}, None),
        "c": Cell("c", None, {"A": bus_pin("A", 0.0025, 0.0021, direction="input", three_state=None),
                              "Y": Pin("Y", "output")}, {}, None)}
    instances = [Instance("d0", "t0", {"Z": "bus"}), Instance("d1", "t1", {"Z": "bus"}),
                 Instance("u1", "c", {"A": "bus", "Y": "y"})]
    if reverse:
        instances.reverse()
    libraries = CornerLibraries("tt", "typ", 1.8, 25.0, cells=cells)
    return Design("bus", [], ["y"], ["bus"], instances), libraries


# ranges (least, largest) in pF of rise and fall; the first pin has the lower least and the higher largest
WIDE = ((0.0010, 0.0040), (0.0008, 0.0036))
NARROW = ((0.0020, 0.0030), (0.0018, 0.0027))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second", [(WIDE, NARROW), (NARROW, WIDE)])
def test_bus_load_takes_least_in_min_and_largest_in_max(first, second, reverse):
    found, libraries = range_bus(first, second, reverse)
    constraints = Constraints(net_loads={"bus": 0.01}, port_loads={"y": 0.005})
    loads = {analysis: net_loads(found, constraints, libraries, analysis) for analysis in ("min", "max")}
    print(loads)

    # sum the pins by hand: the gate input gives its plain capacitance in both analyses
    expected = {"min": {"rise": 0.0010 + 0.0020 + 0.0025 + 0.01, "fall": 0.0008 + 0.0018 + 0.0021 + 0.01},
                "max": {"rise": 0.0040 + 0.0030 + 0.0025 + 0.01, "fall": 0.0036 + 0.0027 + 0.0021 + 0.01}}
    for analysis in ("min", "max"):
        assert loads[analysis]["bus"] == pytest.approx(expected[analysis], abs=1e-15)
        assert loads[analysis]["y"] == pytest.approx({"rise": 0.005, "fall": 0.005}, abs=1e-15)


def test_pins_without_a_range_are_read_as_before():
    edge_capacitances = Cell("t", None, {"Z": bus_pin("Z", 0.0052, 0.0048)}, {}, None)
    plain = Cell("c", None, {"A": Pin("A", "input", capacitance=0.0017), "Y": Pin("Y", "output")}, {}, None)
    for analysis in ("min", "max"):
        assert pin_capacitance(edge_capacitances, "Z", "rise", analysis) == 0.0052
        assert pin_capacitance(edge_capacitances, "Z", "fall", analysis) == 0.0048
        assert pin_capacitance(plain, "A", "rise", analysis) == 0.0017
        assert pin_capacitance(plain, "A", "fall", analysis) == 0.0017
        assert pin_capacitance(plain, "Y", "rise", analysis) == 0.0


def test_range_of_one_edge_leaves_the_other_edge_plain():
    cell = Cell("t", None, {"Z": bus_pin("Z", 0.0052, 0.0048, rise_range=(0.0021, 0.0052))}, {}, None)
    assert pin_capacitance(cell, "Z", "rise", "min") == 0.0021
    assert pin_capacitance(cell, "Z", "rise", "max") == 0.0052
    assert pin_capacitance(cell, "Z", "fall", "min") == pin_capacitance(cell, "Z", "fall", "max") == 0.0048


@pytest.mark.parametrize("pin, message", [("B", "has no pin B"), ("A", "pin A has no capacitance")])
def test_pin_without_capacitance_fails(pin, message):
    cell = Cell("c", None, {"A": Pin("A", "input"), "Y": Pin("Y", "output")}, {}, None)
    for analysis in ("min", "max"):
        with pytest.raises(WriterError, match=message):
            pin_capacitance(cell, pin, "rise", analysis)


# three-state arcs at unequal enable slews

ENABLE_CELLS = {"ebufn_2": ("sky130_fd_sc_hd__ebufn_2", "TE_B"), "einvp_1": ("sky130_fd_sc_hd__einvp_1", "TE")}


@pytest.mark.parametrize("cell", sorted(ENABLE_CELLS))
@pytest.mark.parametrize("rise, fall", [(0.05, 0.4), (0.4, 0.05)])
@pytest.mark.parametrize("analysis", ["min", "max"])
def test_three_state_arcs_take_the_edge_of_their_sense(cell, rise, fall, analysis):
    name, enable = ENABLE_CELLS[cell]
    libraries = corner_libraries(SKY130, "tt", ROOT / "lib", [name], None)
    instance = Instance("u1", name, {"A": "a", enable: "e", "Z": "bus"})
    slews = {"a": {"rise": (0.1, 0.1), "fall": (0.1, 0.1)}, "e": {"rise": (rise, rise), "fall": (fall, fall)}}
    loads = {"bus": {"rise": 0.02, "fall": 0.015}}
    found_slews = {}
    delays = instance_delays(instance, libraries, slews, loads, analysis, found_slews)

    # the enable edge of ebufn_2 is TE_B falling and that of einvp_1 TE rising; the disable edge is the other
    timings = {timing.timing_type: timing for timing in libraries.cells[name].pins["Z"].timings}
    senses = {kind: timings[kind].timing_sense for kind in ("three_state_enable", "three_state_disable")}
    print(name, senses)
    on, off = (fall, rise) if senses["three_state_enable"] == "negative_unate" else (rise, fall)
    assert senses["three_state_disable"] != senses["three_state_enable"]

    def table(kind, name, slew, edge):
        found = timings[kind].tables[name]
        return interpolate(found.index_1, found.index_2, found.values, slew, loads["bus"][edge])

    for kind, slew in (("three_state_enable", on), ("three_state_disable", off)):
        values = delays[("u1", enable, "Z", "", kind, senses[kind])]
        expected = {edge: table(kind, f"cell_{edge}", slew, edge) for edge in ("rise", "fall")}
        other = {edge: table(kind, f"cell_{edge}", fall + rise - slew, edge) for edge in ("rise", "fall")}
        print(kind, values, "expected", expected, "at the other edge's slew", other)
        assert values == pytest.approx(expected, abs=1e-12)
        assert all(abs(values[edge] - other[edge]) > 1e-3 for edge in ("rise", "fall"))

    # the bus's slew of each edge holds the enable arc's transition at the enabling slew, and no disable one
    for edge in ("rise", "fall"):
        enabled = table("three_state_enable", f"{edge}_transition", on, edge)
        print(edge, found_slews["bus"][edge], "enable", enabled)
        assert len(found_slews["bus"][edge]) == 2
        assert found_slews["bus"][edge][1] == pytest.approx(enabled, abs=1e-12)


# empty parts

def test_left_out_corners_are_listed_and_typical_alone_is_written():
    result = written(SKY130, left_out={"ff": "planted", "ss": "planted"})
    assert "(IOPATH A Z (:" in result.text and ":) (:" in result.text
    assert result.empty and not result.failing
    assert {empty.part for empty in result.empty} == {"min", "max"}
    assert all("nokit:liberty:" in empty.reason for empty in result.empty)


def test_missing_slow_library_empties_the_max_part_alone(tmp_path):
    libs = tmp_path / "lib"
    shutil.copytree(ROOT / "lib" / "ihp-sg13g2", libs / "ihp-sg13g2")
    (libs / "ihp-sg13g2" / "slow" / "sg13g2_a21oi_1.lib").unlink()
    result = written(libs=libs)
    print(result.text)
    assert result.failing and {empty.part for empty in result.failing} == {"max"}
    assert "sg13g2_a21oi_1" in result.failing[0].reason and "no pending row" in result.failing[0].reason
    slots = slots_of(result, "driver0", "A", "Z")
    assert slots["01"][0] is not None and slots["01"][1] is not None and slots["01"][2] is None


# design and constraints

NETLIST = """module bus (a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (.A(a), .Y(y));
endmodule
"""


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "wire stray;\n", "text outside a module"),
    (lambda text: text.replace("(.A(a), .Y(y))", "(.A(a), .Y(w))"), "undeclared nets w"),
    (lambda text: text.replace(".A(a)", "a"), "cannot read the connection"),
    (lambda text: text.replace(".Y(y)", ".A(y)"), "pin A connected twice"),
    (lambda text: text.replace("module bus", "module other"), "0 modules bus"),
    (lambda text: text.replace("  sg13g2_inv_1 u1 (.A(a), .Y(y));\n", ""), "has no instance"),
    (lambda text: text.replace("(a, y)", "(a)"), "differ from the inputs and outputs"),
    (lambda text: text.replace("input a;", "inout a;"), "cannot read"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "bus.v"
    path.write_text(change(NETLIST))
    with pytest.raises(DesignError, match=message):
        read_netlist(path, "bus")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        read_netlist(tmp_path / "none.v", "bus")


@pytest.mark.parametrize("text, message", [
    ("set_input_transition 0.1 [all_inputs]\ncreate_clock -period 1\n", "not a command the writer reads"),
    ("set_input_transition x [all_inputs]\n", "not a number"),
    ("set_input_transition -0.1 [all_inputs]\n", "below zero"),
    ("set_input_transition 0.1 [get_ports nokit]\n", "names nokit"),
    ("set_input_transition 0.1 [all_inputs]\nset_load 0.01 [get_nets nokit]\n", "names nokit"),
    ("set_load 0.01 [get_ports y]\n", "no input transition on a"),
    ("set_input_transition 0.1 [get_nets a]\n", "applies to ports"),
])
def test_garbled_constraints_fail(tmp_path, text, message):
    netlist = tmp_path / "bus.v"
    netlist.write_text(NETLIST)
    path = tmp_path / "bus.sdc"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        read_constraints(path, read_netlist(netlist, "bus"))


def test_constraints_read():
    found, constraints = design()
    assert constraints.transitions == {port: 0.1 for port in found.inputs}
    assert constraints.net_loads == {"bus": 0.01} and constraints.port_loads == {"y": 0.005}


# report arcs

def edge(instance="u1", source="A", sink="Y", role="combinational", when="", sdf_cond="", delays=None, slews=None):
    found = ReportEdge(instance, "cell", source, sink, 0, role, "negative_unate", when, sdf_cond)
    found.delays = delays or {}
    found.slews = slews or {}
    return found



# the least slew of a bus

def bus_design():
    from imzed.sdf.design import Design, Instance
    return Design("bus", ["a", "b", "e"], ["y"], ["bus"], [
        Instance("d0", "t", {"A": "a", "TE_B": "e", "Z": "bus"}),
        Instance("d1", "t", {"A": "b", "TE_B": "e", "Z": "bus"}),
        Instance("u1", "c", {"A": "bus", "Y": "y"})])


@pytest.mark.parametrize("first, second", [(30.0, 50.0), (50.0, 30.0)])
def test_least_bus_slew_in_both_orders(first, second):
    edges = [edge("d0", "A", "Z", slews={"min": {"^": first, "v": 40.0}}),
             edge("d1", "A", "Z", slews={"min": {"^": second, "v": 45.0}}),
             edge("d0", "TE_B", "Z", role="tristate disable", slews={"min": {"0Z": 0.0, "1Z": 0.0}}),
             edge("d1", "TE_B", "Z", role="tristate enable", slews={"min": {"Z1": 60.0, "Z0": 35.0}})]
    found = least_bus_slews(edges, bus_design())
    print(found)
    assert found == [("u1/A", "fall", pytest.approx(35e-12)), ("u1/A", "rise", pytest.approx(30e-12))]


def test_bus_without_slews_of_each_edge_fails():
    edges = [edge("d0", "A", "Z", slews={"min": {"^": 1.0}}), edge("d1", "A", "Z", slews={"min": {"^": 2.0}})]
    with pytest.raises(SlotError, match="no data or enable slew of each edge"):
        least_bus_slews(edges, bus_design())


# the whole chain in OpenSTA

def imzed(*words, cwd=ROOT):
    done = subprocess.run([sys.executable, "-m", "imzed", *words], cwd=cwd, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


@pytest.mark.tools
def test_sg13g2_write_slots_and_readback(tmp_path):
    out = str(tmp_path)
    assert imzed("sdf", "write", "--kit", "ihp-sg13g2", "--out", out).returncode == 0
    done = imzed("sdf", "slots", "--kit", "ihp-sg13g2", "--out", out)
    assert done.returncode == 0 and "96 slot parts, 0 failed" in done.stdout
    assert done.stdout.count("64 slot parts, 0 failed") == 3
    done = imzed("sdf", "readback", "--kit", "ihp-sg13g2", "--out", out)
    assert done.returncode == 0 and done.stdout.count("16 of 16 arcs annotated") == 4
    assert all(f"into scene {corner}" in done.stdout for corner in ("fast", "typ", "slow"))


@pytest.mark.tools
def test_sky130_slots_list_the_left_out_parts_and_read_back_the_tt_file(tmp_path):
    out = str(tmp_path)
    assert imzed("sdf", "write", "--kit", "sky130hd", "--out", out).returncode == 0
    done = imzed("sdf", "slots", "--kit", "sky130hd", "--out", out)
    assert done.returncode == 0 and "68 empty and listed" in done.stdout
    assert "68 slot parts, 0 failed, 0 empty and listed" in done.stdout
    done = imzed("sdf", "readback", "--kit", "sky130hd", "--out", out)
    assert done.returncode == 0 and "annotates nothing from a triple without them" in done.stdout
    assert "listed in signoff/pending as imzed:sdf:readback-sky130hd" in done.stdout
    assert "18 of 18 arcs annotated with the SDF's min and max values on tt's libraries, into scene tt" in done.stdout


@pytest.mark.tools
def test_sky130_per_corner_early_and_late_swapped_fail(tmp_path):
    # the sky130 drivers differ, so early and late differ on every bus slot
    out = tmp_path / "build"
    assert imzed("sdf", "write", "--kit", "sky130hd", "--out", str(out)).returncode == 0
    path = out / "sdf" / "bus.sky130hd.tt.sdf"
    swapped = re.sub(r"\(([0-9.]+)::([0-9.]+)\)", r"(\2::\1)", path.read_text())
    assert swapped != path.read_text()
    (tmp_path / "swapped.sdf").write_text(swapped)
    done = imzed("sdf", "slots", str(tmp_path / "swapped.sdf"), "--kit", "sky130hd", "--corner", "tt", "--out",
                 str(out))
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL    ")]
    assert done.returncode == 1 and any(" early: " in line for line in failed) \
        and any(" late: " in line for line in failed)


def failed_lines(stdout: str) -> list[str]:
    return [line for line in stdout.splitlines() if line.startswith(("FAIL", "FAILED"))]


# Each edited copy must fail for its own edit alone, so every other slot part of it must still agree with
# report_dcalc on the committed libraries.
@pytest.mark.tools
@pytest.mark.parametrize("case, reasons", [
    ("sky130hd.bus.no_s_y.sdf", ["pick S->Y combinational: no IOPATH of the SDF gives this arc"]),
    ("sky130hd.bus.no_cond_a0.sdf", ["pick A0->Y combinational when !A1*!S: no IOPATH of the SDF gives this arc"]),
    ("sky130hd.bus.einvp_1_z_emptied.sdf",
     [f"driver1 TE->Z tristate enable {slot}: slot {slot} is empty in the SDF, and no pending row "
      f"imzed:sdf:empty:sky130hd/driver1/TE-Z/{slot} lists it" for slot in ("Z0", "Z1")]),
])
def test_edited_sky130_files_fail(tmp_path, case, reasons):
    done = imzed("sdf", "slots", str(CASES / case), "--kit", "sky130hd", "--out", str(tmp_path))
    assert done.returncode == 1
    assert failed_lines(done.stdout) == [f"FAIL    {reason}" for reason in reasons]
    assert f"96 slot parts, 0 failed, 64 empty and listed, 0 triples not ordered min <= typ <= max, " \
           f"{len(reasons)} other failures" in done.stdout


@pytest.mark.tools
def test_added_interconnect_fails_slots_and_readback(tmp_path):
    case = str(CASES / "ihp-sg13g2.bus.interconnect.sdf")
    reason = "FAIL    SDF line 26: INTERCONNECT entry, the writer writes IOPATH only"
    done = imzed("sdf", "slots", case, "--kit", "ihp-sg13g2", "--out", str(tmp_path))
    assert done.returncode == 1 and failed_lines(done.stdout) == [reason]
    assert "96 slot parts, 0 failed, 0 empty and listed, 0 triples not ordered min <= typ <= max, " \
           "1 other failures" in done.stdout
    done = imzed("sdf", "readback", case, "--kit", "ihp-sg13g2", "--out", str(tmp_path))
    assert done.returncode == 1 and failed_lines(done.stdout) == [reason]
    assert "16 of 16 arcs annotated with the SDF's min and max values" in done.stdout


def ranged_libraries(folder: Path, share: float) -> Path:
    """A copy of lib/sky130hd/tt whose three-state outputs give a range from share of their capacitance."""
    libs = folder / "lib"
    shutil.copytree(ROOT / "lib" / "sky130hd" / "tt", libs / "sky130hd" / "tt")
    for path in (libs / "sky130hd" / "tt").glob("*.lib"):
        lines, three_state = [], False
        for line in path.read_text().splitlines():
            if re.match(r"\s*(rise|fall)_capacitance_range ", line):
                continue
            three_state = (three_state and not line.lstrip().startswith("pin (")) or "three_state :" in line
            lines.append(line)
            found = re.match(r"(\s*)(rise|fall)_capacitance : ([0-9.e+-]+);", line)
            if three_state and found:
                largest = float(found[3])
                lines.append(f"{found[1]}{found[2]}_capacitance_range ({share * largest:.9g}, {found[3]});")
        path.write_text("\n".join(lines) + "\n")
    return libs


@pytest.mark.tools
def test_made_up_ranges_agree_with_opensta_early_and_late(tmp_path):
    libs = ranged_libraries(tmp_path, 0.6)
    cell = "sky130_fd_sc_hd__einvp_1"
    pin = corner_libraries(SKY130, "tt", libs, [cell], None).cells[cell].pins["Z"]
    print("einvp_1 Z ranges", pin.rise_capacitance_range, pin.fall_capacitance_range)
    assert pin.rise_capacitance_range[0] == pytest.approx(0.6 * pin.rise_capacitance_range[1], rel=1e-8)

    out = str(tmp_path / "build")
    assert imzed("sdf", "write", "--kit", "sky130hd", "--libs", str(libs), "--out", out).returncode == 0
    done = imzed("sdf", "slots", "--kit", "sky130hd", "--corner", "tt", "--libs", str(libs), "--out", out)
    assert done.returncode == 0 and "68 slot parts, 0 failed" in done.stdout
    done = imzed("sdf", "readback", "--kit", "sky130hd", "--corner", "tt", "--libs", str(libs), "--out", out)
    assert done.returncode == 0 and "18 of 18 arcs annotated" in done.stdout


@pytest.mark.tools
def test_writer_without_the_range_fails_the_early_parts(tmp_path, monkeypatch):
    # a writer that takes the largest capacitance in the min analysis too
    import imzed.sdf.writer as writer
    original = writer.pin_capacitance
    monkeypatch.setattr(writer, "pin_capacitance", lambda cell, pin, edge, analysis="max": original(cell, pin, edge))
    libs = ranged_libraries(tmp_path, 0.6)
    found, constraints = design(SKY130)
    result = writer.write_corner(SKY130, found, constraints, libs, "tt", "test")
    path = tmp_path / "bus.sky130hd.tt.sdf"
    path.write_text(result.text)

    done = imzed("sdf", "slots", str(path), "--kit", "sky130hd", "--corner", "tt", "--libs", str(libs), "--out",
                 str(tmp_path / "build"))
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL    ")]
    print("\n".join(failed))
    assert done.returncode == 1 and failed
    assert all(" early: " in line for line in failed)

    # every arc that drives the bus or reads it is early by too much; en0 alone is not on the bus
    paths = {line.split(" early: ")[0].split(maxsplit=1)[1].rsplit(" ", 1)[0] for line in failed}
    print(sorted(paths))
    assert {"driver0 IOPATH A Z", "driver1 IOPATH TE Z", "driver2 IOPATH TE_B Z"} <= paths
    assert not any(item.startswith("en0 ") for item in paths)


@pytest.mark.tools
def test_missing_slow_library_fails_the_max_parts_alone(tmp_path):
    libs = tmp_path / "lib"
    shutil.copytree(ROOT / "lib" / "ihp-sg13g2", libs / "ihp-sg13g2")
    (libs / "ihp-sg13g2" / "slow" / "sg13g2_a21oi_1.lib").unlink()
    out = str(tmp_path / "build")

    # the command refuses the folder, so the writer itself writes the file
    done = imzed("sdf", "write", "--kit", "ihp-sg13g2", "--libs", str(libs), "--out", out)
    assert done.returncode == 2 and f"no library of sg13g2_a21oi_1 in {libs}/ihp-sg13g2/slow/" in done.stderr
    result = written(libs=libs)
    assert {empty.part for empty in result.empty} == {"max"} and len(result.failing) == len(result.empty) == 32
    path = tmp_path / "build" / "sdf" / "ihp-sg13g2.bus.sdf"
    path.parent.mkdir(parents=True)
    path.write_text(result.text)
    done = imzed("sdf", "slots", str(path), "--kit", "ihp-sg13g2", "--libs", str(libs), "--out", out)
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL    ")]
    assert done.returncode == 1 and failed and all(" max: " in line for line in failed)
    assert "32 failed" in done.stdout


@pytest.mark.tools
def test_bus_slew_of_a_disable_arc_fails(tmp_path, monkeypatch):
    # a writer that lets the disable arcs' zero transition into the bus's least slew
    import imzed.sdf.writer as writer
    from imzed.sdf.command import slots_command
    from types import SimpleNamespace
    from imzed.liberty.reader import Table
    original = writer._table

    def zero_transition(timing, name, where):
        # read the scalar zero transition of a disable arc as a table of zeros
        table = timing.tables.get(name)
        if table is not None and not table.index_1 and table.values == [[0.0]]:
            return Table(index_1=[1e-3, 1e3], index_2=[1e-6, 1e3], values=[[0.0, 0.0], [0.0, 0.0]], template="")
        return original(timing, name, where)

    monkeypatch.setattr(writer, "DISABLE", "no such timing type")
    monkeypatch.setattr(writer, "_table", zero_transition)
    result = written()
    path = tmp_path / "sdf" / "ihp-sg13g2.bus.sdf"
    path.parent.mkdir()
    path.write_text(result.text)
    assert result.slews["min"]["bus"]["rise"][0] == 0.0
    arguments = SimpleNamespace(kit="ihp-sg13g2", file=str(path), corner=None, libs=str(ROOT / "lib"), out=str(tmp_path))
    assert slots_command(arguments) == 1
    text = (tmp_path / "reports" / "sdf_slots.ihp-sg13g2.txt").read_text()
    failed = [line for line in text.splitlines() if line.startswith("FAIL    ")]
    print("\n".join(failed))
    assert failed and all(line.startswith("FAIL    pick IOPATH A1 Y") and " min: " in line for line in failed)
