"""Path playback: the path lists, the completed decks and the comparison."""

import re
import shutil
from pathlib import Path

import pytest

from imzed.interp import interpolate
from imzed.kits import get_kit
from imzed.liberty.reader import read_kit_liberty
from imzed.paths import (BOUND_PCT, GOES, LEAVES, PATHS, Driver, EnableGate, PathError, Played, Stage, TimedPath,
                         bus_drivers, characterised_netlists, complete, corner_sdf, deck_ties, judge_window, main,
                         measured_run, off_levels, play, read_paths, retie, sdf_stages)
from imzed.sdf.design import Design, Instance, read_constraints, read_netlist
from imzed.sdf.reader import parse
from imzed.sdf.writer import DESIGNS, TOP

ROOT = Path(__file__).resolve().parent.parent
SKY130 = get_kit("sky130hd")
SG13G2 = get_kit("ihp-sg13g2")


# the path lists

def test_committed_path_lists_read():
    for kit in (SKY130, SG13G2):
        receiver, paths = read_paths(ROOT / PATHS[kit.name])
        names = [path.name for path in paths]
        print(kit.name, receiver, names)
        assert receiver.startswith("pick/")
        # every driver's data input and enable pin on both bus edges, and a side input of the gate
        for number in range(3):
            driver = f"driver{number}"
            for enable in (False, True):
                assert {path.bus for path in paths if path.driver == driver and path.enable == enable} == \
                    {"rise", "fall"}
        assert any(path.driver is None for path in paths)


@pytest.mark.parametrize("text, message", [
    ('[[path]]\nname = "a"\nselect = "-from a"\n', "needs a receiver"),
    ('receiver = "pick/A0"\n', "needs a receiver and at least one"),
    ('receiver = "pick/A0"\n[[path]]\nselect = "-from a"\n', "needs a name and a select"),
    ('receiver = "pick/A0"\n[[path]]\nname = "a"\nselect = "-from a"\nseed = 1\n', "no other keys"),
    ('receiver = "pick/A0"\n[[path]]\nname = "a"\nselect = "-from a"\ndriver = "driver0"\n', "both a driver"),
    ('receiver = "pick/A0"\n[[path]]\nname = "a"\nselect = "-from a"\ndriver = "driver0"\nbus = "up"\n',
     "rise or fall"),
    ('receiver = "pick/A0"\n[[path]]\nname = "a"\nselect = "-from a"\ndriver = "driver0"\nbus = "rise"\n'
     'enable = true\n', "has no data path of driver0 with a rise bus"),
    ('receiver = "pick/A0"\n[[path]]\nname = "a"\nselect = "-from a"\nties = {"pick/S" = 2}\n', "other than 0 or 1"),
    ('receiver = "pick/A0"\n[[path]]\nname = "a"\nselect = "-from a"\n[[path]]\nname = "a"\nselect = "-from b"\n',
     "used twice"),
    ('receiver = "pick/A0"\n[[path]\n', "cannot read"),
])
def test_garbled_path_list_fails(tmp_path, text, message):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    with pytest.raises(PathError, match=message):
        read_paths(path)


def test_missing_path_list_fails(tmp_path):
    with pytest.raises(PathError, match="cannot read"):
        read_paths(tmp_path / "none.toml")


# the drivers

def design_cells(kit, corner):
    netlist, sdc = (ROOT / path for path in DESIGNS[kit.name])
    design = read_netlist(netlist, TOP)
    cells = {instance.cell: read_kit_liberty(ROOT / "lib" / kit.name / corner / f"{instance.cell}.lib",
                                             [instance.cell]).cells[instance.cell] for instance in design.instances}
    return design, read_constraints(sdc, design), cells


def test_drivers_read_from_the_liberty():
    design, _, cells = design_cells(SKY130, "tt")
    drivers = bus_drivers(design, cells)
    found = {name: (driver.data, driver.enable, driver.on, driver.inverting, driver.net, driver.port)
             for name, driver in drivers.items()}
    print(found)
    assert found == {"driver0": ("A", "TE_B", 0, False, "bus", "oe0"), "driver1": ("A", "TE", 1, True, "bus", "oe1"),
                     "driver2": ("A", "TE_B", 0, True, "bus", "oe2_n")}
    # driver0's TE_B comes from port oe0 through the kit's inverter, the others straight from their ports
    assert drivers["driver0"].gate == EnableGate("en0", "sky130_fd_sc_hd__inv_1", "A", "Y", True)
    assert drivers["driver1"].gate is None and drivers["driver2"].gate is None


def test_sg13g2_enable_through_the_inverter():
    design, _, cells = design_cells(SG13G2, "typ")
    drivers = bus_drivers(design, cells)
    print({name: (driver.port, driver.gate) for name, driver in drivers.items()})
    assert drivers["driver0"].port == "oe0"
    assert drivers["driver0"].gate == EnableGate("en0", "sg13g2_inv_1", "A", "Y", True)
    assert [drivers[name].port for name in ("driver1", "driver2")] == ["oe1_n", "oe2_n"]


def gated_design(change):
    """The sky130hd design with driver0's enable gate changed."""
    design, _, cells = design_cells(SKY130, "tt")
    instances = [change(instance) if instance.name == "en0" else instance for instance in design.instances]
    return Design(design.name, design.inputs, design.outputs, design.wires, instances), cells


@pytest.mark.parametrize("change, message", [
    (lambda gate: Instance(gate.name, "sky130_fd_sc_hd__nand2_1", {"A": "oe0", "B": "d1", "Y": "oe0_n"}),
     "not a one-input gate on an input port"),
    (lambda gate: Instance(gate.name, gate.cell, {"A": "bus", "Y": "oe0_n"}), "not a one-input gate on an input port"),
    (lambda gate: Instance(gate.name, gate.cell, {"A": "oe0", "Y": "y"}), "neither an input port nor driven by one"),
])
def test_enable_gate_that_is_not_played_fails(change, message):
    design, cells = gated_design(change)
    nand = "sky130_fd_sc_hd__nand2_1"
    cells[nand] = read_kit_liberty(ROOT / "lib" / "sky130hd" / "tt" / f"{nand}.lib", [nand]).cells[nand]
    with pytest.raises(PathError, match=message) as error:
        bus_drivers(design, cells)
    print(error.value)


def test_unconnected_driver_output_fails():
    design, cells = gated_design(lambda gate: gate)
    driver = next(instance for instance in design.instances if instance.name == "driver1")
    del driver.pins["Z"]
    with pytest.raises(PathError, match="driver1: pin Z is not connected") as error:
        bus_drivers(design, cells)
    print(error.value)


# the completed deck

RAW = """* Path from d0 v to y ^
.include "/somewhere/models.sp"
.include "d0_1.subckt"
.tran 1e-13 1.17e-09
.print tran v(d0) v(y)
v1 d0 0 pwl(
+0.000e+00 1.800e+00
+1.667e-10 0.000e+00
+1.175e-09 0.000e+00
+)
xstage1 d0 driver0/A stage1
.subckt stage2 driver0/A driver0/Z pick/A0
xdriver0 driver0/A driver0/TE_B driver0/VGND driver0/VNB driver0/VPB driver0/VPWR driver0/Z sky130_fd_sc_hd__ebufn_2
v1 driver0/TE_B 0 1.800
v2 driver0/VGND 0 0.000
.ends
.subckt stage3 pick/A0 pick/Y y
v1 pick/A1 0 0.000
.ends
.end
"""


def netlists(tmp_path):
    found = {}
    for cell, ports in (("sky130_fd_sc_hd__ebufn_2", "A TE_B VGND VNB VPB VPWR Z"),
                        ("sky130_fd_sc_hd__einvp_1", "A TE VGND VNB VPB VPWR Z"),
                        ("sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y")):
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell} {ports}\nR1 A {ports.split()[-1]} 1\n.ends\n")
        found[cell] = path
    return found


DRIVERS = {"driver0": Driver("driver0", "sky130_fd_sc_hd__ebufn_2", "A", "TE_B", 0, False, "Z", "bus", "oe2_n"),
           "driver1": Driver("driver1", "sky130_fd_sc_hd__einvp_1", "A", "TE", 1, True, "Z", "bus", "oe1")}
GATED = {**DRIVERS, "driver0": Driver("driver0", "sky130_fd_sc_hd__ebufn_2", "A", "TE_B", 0, False, "Z", "bus", "oe0",
                                      EnableGate("en0", "sky130_fd_sc_hd__inv_1", "A", "Y", True))}


def completed(tmp_path, path, drivers=DRIVERS, raw=RAW):
    design, constraints, _ = design_cells(SKY130, "tt")
    return complete(raw, SKY130, "tt", path, drivers, netlists(tmp_path), constraints, design)


def test_data_deck_completed(tmp_path):
    text = completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise", ties={"pick/A1": 1}))
    print(text)
    lines = text.splitlines()
    # additions after the last subcircuit and before .end, never inside a subcircuit
    assert lines[-1] == ".end" and lines.index(".endc") > max(number for number, line in enumerate(lines)
                                                             if line == ".ends")
    assert ".include" not in text and ".tran 1e-13" not in text and ".print" not in text
    assert "v1 driver0/TE_B 0 0\n" in text and "v1 pick/A1 0 1.8\n" in text
    # einvp_1 off (TE low), its data input high so that, enabled, it would hold the bus low
    assert "Xplay_driver1 play_driver1/A 0 0 0 play_vdd play_vdd driver0/Z sky130_fd_sc_hd__einvp_1" in text
    assert "Vplay_data_driver1 play_driver1/A 0 1.8\n" in text
    assert "Cplay_bus driver0/Z 0 1e-14" in text and "Cplay_output y 0 5e-15" in text
    assert "meas tran delay trig v(d0) val=0.9 fall=1 targ v(y) val=0.9 rise=1" in text


def test_other_drivers_tied_for_the_other_bus_edge(tmp_path):
    text = completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "fall"))
    assert "Xplay_driver1 play_driver1/A 0 0 0 play_vdd play_vdd driver0/Z sky130_fd_sc_hd__einvp_1" in text
    assert "Vplay_data_driver1 play_driver1/A 0 0\n" in text


def test_enable_deck_built_on_the_data_deck(tmp_path):
    # driver0 enabled straight from a port, as driver2 is in the design
    text = completed(tmp_path, TimedPath("oe0_z1", "-fall_from oe2_n", "driver0", "rise", enable=True))
    print(text)
    # the data input rests at the level that makes Z rise, and TE_B falls at 200 ps
    assert "v1 d0 0 1.8\n" in text
    assert "v1 driver0/TE_B 0 pwl(0 1.8 2e-10 1.8 3.667e-10 0)" in text
    # the bus is held low until 100 ps before the enable edge
    assert "Vplay_hold play_hold 0 pwl(0 1 1e-10 1 1.01e-10 0)" in text
    assert "Splay_hold driver0/Z 0 play_hold 0 play_hold" in text
    assert "meas tran delay trig at=2.8335e-10 targ v(y)" in text
    assert text.startswith("* Enable path from driver0/TE_B v to y ^")


def test_enable_deck_through_the_inverter(tmp_path):
    text = completed(tmp_path, TimedPath("oe0_z0", "-rise_from oe0", "driver0", "fall", enable=True), GATED)
    print(text)
    # the data input rests low so that Z falls, and the inverter takes TE_B's source inside stage2
    assert "v1 d0 0 0\n" in text and "v1 driver0/TE_B" not in text
    stage = text[text.index(".subckt stage2"):text.index(".subckt stage3")]
    assert "Xplay_en0 en0/A en0/VGND en0/VNB en0/VPB en0/VPWR driver0/TE_B sky130_fd_sc_hd__inv_1\n" in stage
    # port oe0 rises at 200 ps over the data port's ramp, both ports having the SDC's 0.1 ns
    assert "Vplay_en0 en0/A 0 pwl(0 0 2e-10 0 3.667e-10 1.8)\n" in stage
    assert "Vplay_en0_VPWR en0/VPWR 0 1.8\n" in stage and "Vplay_en0_VGND en0/VGND 0 0\n" in stage
    # the bus is held high until 100 ps before the port's edge, and the delay runs from its 50% crossing
    assert "Splay_hold driver0/Z play_vdd play_hold 0 play_hold" in text
    assert "meas tran delay trig at=2.8335e-10 targ v(y)" in text
    assert text.startswith("* Enable path from oe0 ^ through en0 to driver0/TE_B v to y ^")


def test_enable_port_ramp_follows_its_own_transition(tmp_path):
    design, constraints, _ = design_cells(SKY130, "tt")
    constraints.transitions["oe0"] = 0.2
    text = complete(RAW, SKY130, "tt", TimedPath("oe0_z1", "-rise_from oe0", "driver0", "rise", enable=True), GATED,
                    netlists(tmp_path), constraints, design)
    assert "Vplay_en0 en0/A 0 pwl(0 0 2e-10 0 5.334e-10 1.8)\n" in text


def test_driver_alone_on_its_net_fails(tmp_path):
    alone = {**DRIVERS, "driver1": Driver("driver1", "sky130_fd_sc_hd__einvp_1", "A", "TE", 1, True, "Z", "other",
                                          "oe1")}
    with pytest.raises(PathError, match="driver0 drives net bus alone") as error:
        completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise"), alone)
    print(error.value)


def test_deck_ending_off_the_output_fails(tmp_path):
    with pytest.raises(PathError, match="ends at pick/Y, not at the design's output y") as error:
        completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise"),
                  raw=RAW.replace("* Path from d0 v to y ^", "* Path from d0 v to pick/Y ^"))
    print(error.value)


def test_design_without_one_output_fails(tmp_path):
    design, constraints, _ = design_cells(SKY130, "tt")
    for outputs in ([], ["y", "z"]):
        other = Design(design.name, design.inputs, outputs, design.wires, design.instances)
        with pytest.raises(PathError, match="expected exactly one") as error:
            complete(RAW, SKY130, "tt", TimedPath("d0", "-from d0", "driver0", "rise"), DRIVERS, netlists(tmp_path),
                     constraints, other)
        print(error.value)


# the second data level of the switched-off drivers

# RAW with driver1 (einvp_1) on the path, so that the switched-off driver is the non-inverting ebufn_2
RAW_D1 = (RAW.replace("driver0/", "driver1/").replace("xdriver0", "xdriver1").replace("TE_B", "TE")
          .replace("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__einvp_1").replace("d0", "d1"))


def test_off_levels_of_the_design():
    design, _, cells = design_cells(SKY130, "tt")
    drivers = bus_drivers(design, cells)
    for bus, leaves, goes in (("rise", "driver0/A=0 driver2/A=1", "driver0/A=1 driver2/A=0"),
                              ("fall", "driver0/A=1 driver2/A=0", "driver0/A=0 driver2/A=1")):
        levels = off_levels(TimedPath("d1", "-from d1", "driver1", bus), drivers)
        found = {label: " ".join(f"{other.instance}/{other.data}={level}" for other, level in levels[label])
                 for label in (LEAVES, GOES)}
        print(bus, found)
        assert found == {LEAVES: leaves, GOES: goes}


def control_lines(text):
    return [line for line in text[text.index(".control"):text.index(".endc")].splitlines() if line]


def test_second_level_deck_with_an_inverting_driver_off(tmp_path):
    # einvp_1 switched off beside a rising bus rests with its data high and goes low in the second run
    text = completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise"))
    lines = control_lines(text)
    print("\n".join(lines))
    assert "Vplay_data_driver1 play_driver1/A 0 1.8\n" in text
    assert lines[0] == ".control" and lines[1] == "echo IMZED segment leaves"
    alter = lines.index("alter Vplay_data_driver1 dc = 0")
    assert lines[alter + 1] == "echo IMZED segment goes"
    # both runs are the same transient with the same measures
    first, second = lines[2:alter], lines[alter + 2:]
    assert first == second and first[0].startswith("tran 1p ") and len(first) == 5

    text = completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "fall"))
    assert "Vplay_data_driver1 play_driver1/A 0 0\n" in text and "alter Vplay_data_driver1 dc = 1.8\n" in text


def test_second_level_deck_with_a_non_inverting_driver_off(tmp_path):
    # ebufn_2 switched off beside a rising bus rests with its data low and goes high in the second run
    text = completed(tmp_path, TimedPath("d1", "-from d1", "driver1", "rise"), raw=RAW_D1)
    print(text[text.index("Vplay_vdd"):])
    assert "Xplay_driver0 play_driver0/A play_vdd 0 0 play_vdd play_vdd driver1/Z sky130_fd_sc_hd__ebufn_2" in text
    assert "Vplay_data_driver0 play_driver0/A 0 0\n" in text and "alter Vplay_data_driver0 dc = 1.8\n" in text
    text = completed(tmp_path, TimedPath("d1", "-from d1", "driver1", "fall"), raw=RAW_D1)
    assert "Vplay_data_driver0 play_driver0/A 0 1.8\n" in text and "alter Vplay_data_driver0 dc = 0\n" in text


def test_enable_deck_plays_both_levels(tmp_path):
    text = completed(tmp_path, TimedPath("oe0_z0", "-rise_from oe0", "driver0", "fall", enable=True), GATED)
    lines = control_lines(text)
    assert lines.count("echo IMZED segment leaves") == 1 and lines.count("echo IMZED segment goes") == 1
    assert "Vplay_data_driver1 play_driver1/A 0 0\n" in text and "alter Vplay_data_driver1 dc = 1.8" in lines


def test_side_path_deck_plays_once(tmp_path):
    text = completed(tmp_path, TimedPath("s", "-from d0"))
    lines = control_lines(text)
    print("\n".join(lines))
    assert lines[1] == "echo IMZED segment side" and "alter" not in text and "Vplay_data" not in text
    assert sum(line.startswith("tran ") for line in lines) == 1


# the characterised netlists

def test_characterised_netlists_are_taken(tmp_path):
    written = netlists(tmp_path)
    found = characterised_netlists(SKY130, ["sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1"], tmp_path)
    print(found)
    assert found == {cell: written[cell] for cell in ("sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_1")}


def test_missing_netlist_fails(tmp_path):
    netlists(tmp_path)
    missing = tmp_path / "sky130_fd_sc_hd__mux2i_1.spice"
    with pytest.raises(PathError, match=re.escape(f"no characterised netlist {missing}, which imzed characterise "
                                                  f"--kit sky130hd writes")) as error:
        characterised_netlists(SKY130, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2i_1"], tmp_path)
    print(error.value)


def test_netlist_of_another_cell_fails(tmp_path):
    netlists(tmp_path)
    (tmp_path / "sky130_fd_sc_hd__inv_1.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n"
                                                          ".ends\n")
    with pytest.raises(PathError, match="holds subcircuit sky130_fd_sc_hd__buf_1, not sky130_fd_sc_hd__inv_1") as error:
        characterised_netlists(SKY130, ["sky130_fd_sc_hd__inv_1"], tmp_path)
    print(error.value)


def test_missing_side_source_fails():
    with pytest.raises(PathError, match="0 sources on pick/S"):
        retie(RAW, "pick/S", "0")


def test_deck_without_end_fails(tmp_path):
    with pytest.raises(PathError, match="0 .end lines"):
        completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise"), raw=RAW.replace("\n.end\n", "\n"))


# the comparison

@pytest.mark.parametrize("delay, passed", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_bound_just_inside_and_past(delay, passed):
    item = Played(TimedPath("p", "-from a"), stage_sum=100.0, delay=delay)
    print(item.error)
    assert item.passed == passed
    assert BOUND_PCT == 10.0


def test_failure_or_missing_value_fails():
    assert not Played(TimedPath("p", "-from a"), stage_sum=100.0).passed
    assert not Played(TimedPath("p", "-from a"), stage_sum=100.0, delay=100.0, failure="no deck").passed


# the window of the per-corner SDF

def windowed(leaves, goes, early, late, **fields):
    return Played(TimedPath("p", "-from a", "driver0", "rise"), delay=leaves, goes_delay=goes, early=early, late=late,
                  **fields)


@pytest.mark.parametrize("leaves, goes, inside", [
    # the faster just inside and just past 10% below the early sum, in both orders
    (90.01, 105.0, True), (89.99, 105.0, False), (105.0, 90.01, True), (105.0, 89.99, False),
    # the slower just inside and just past 10% above the late sum, in both orders
    (100.0, 131.99, True), (100.0, 132.01, False), (131.99, 100.0, True), (132.01, 100.0, False),
])
def test_window_just_inside_and_past(leaves, goes, inside):
    item = windowed(leaves, goes, 100.0, 120.0)
    print(leaves, goes, item.early_error, item.late_error)
    assert item.inside == inside


def test_playbacks_between_early_and_late_are_inside():
    item = windowed(105.0, 115.0, 100.0, 120.0)
    assert item.inside and item.early_error > 0 and item.late_error < 0


@pytest.mark.parametrize("playbacks, early, late, inside", [
    # only the faster against early fails; the slower set against early would pass
    ((88.0, 104.0), 100.0, 105.0, False),
    # only the slower against late fails; the faster set against late would pass
    ((96.0, 118.0), 95.0, 105.0, False),
    ((92.0, 112.0), 100.0, 105.0, True),
])
def test_faster_and_slower_in_both_orders(playbacks, early, late, inside):
    low, high = playbacks
    for leaves, goes in ((low, high), (high, low)):
        item = windowed(leaves, goes, early, late)
        print(leaves, goes, item.faster, item.slower, item.early_error, item.late_error)
        assert (item.faster, item.slower) == (low, high)
        assert item.early_error == pytest.approx((low - early) / early)
        assert item.late_error == pytest.approx((high - late) / late)
        assert item.inside == inside


def test_side_path_window_from_its_one_playback():
    side = TimedPath("s", "-from s")
    assert Played(side, delay=90.01, early=100.0, late=100.0).inside
    assert not Played(side, delay=89.99, early=100.0, late=100.0).inside
    assert not Played(side, delay=110.01, early=100.0, late=100.0).inside


def test_missing_playback_or_sum_fails_the_window():
    assert not windowed(100.0, None, 100.0, 100.0).inside
    assert not windowed(None, 100.0, 100.0, 100.0).inside
    assert not windowed(100.0, 100.0, None, 100.0).inside
    assert not windowed(100.0, 100.0, 100.0, None).inside
    assert not windowed(100.0, 100.0, 100.0, 100.0, window_failure="no SDF file").inside
    assert not windowed(100.0, 100.0, 100.0, 100.0, failure="the bus sits at 0.9 V before the edge").inside


def ngspice_output(**runs):
    return {"segments": [{"label": "start", "values": {}, "failed": {}, "echoes": []}] +
            [{"label": label, "values": values, "failed": {}, "echoes": []} for label, values in runs.items()]}


def test_each_run_read_by_its_label():
    path = TimedPath("d0", "-from d0", "driver0", "rise")
    output = ngspice_output(leaves={"delay": 5e-10, "before": 0.01}, goes={"delay": 4e-10, "before": 0.02})
    assert measured_run(output, LEAVES, path, 1.8)[::2] == (0.5, None)
    assert measured_run(output, GOES, path, 1.8)[::2] == (0.4, None)


@pytest.mark.parametrize("output, message", [
    (ngspice_output(leaves={"delay": 5e-10, "before": 0.0}), "0 runs labelled goes"),
    (ngspice_output(leaves={"delay": 5e-10, "before": 0.0}, goes={"before": 0.0}), "no delay measured"),
    # the bus must still sit within 10% of VDD of the rail it leaves
    (ngspice_output(leaves={"delay": 5e-10, "before": 0.0}, goes={"delay": 4e-10, "before": 0.181}),
     "the bus sits at 0.181 V before the edge"),
])
def test_second_run_that_is_missing_or_unsettled_fails(output, message):
    path = TimedPath("d0", "-from d0", "driver0", "rise")
    delay, _, failure = measured_run(output, GOES, path, 1.8)
    print(delay, failure)
    assert message in failure


# RAW with the gate lines and the side sources of write_path_spice
PLAYED_RAW = (RAW.replace("xdriver0 ", "* Gate driver0 A -> Z\nxdriver0 ")
              .replace("v1 pick/A1 0 0.000\n", "* Gate pick A0 -> Y\nv1 pick/A1 0 0.000\nv2 pick/S 0 0.000\n"))

SDF = """(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "bus")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE en0)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (40.5::41.5) (20.25::22.75))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__ebufn_2")
    (INSTANCE driver0)
    (DELAY
      (ABSOLUTE
        (IOPATH A Z (300.0::350.0) (200.0::260.0))
        (IOPATH TE_B Z () () (290.0::295.0) (310.0::330.0) (230.0::240.0) (180.0::196.0))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__mux2i_1")
    (INSTANCE pick)
    (DELAY
      (ABSOLUTE
        (CONDELSE (IOPATH A0 Y (160.0::250.0) (80.0::180.0)))
        (COND A1 == 1'b0 && S == 1'b0 (IOPATH A0 Y (130.0::220.0) (81.0::181.0)))
        (COND A1 == 1'b1 && S == 1'b0 (IOPATH A0 Y (161.0::251.0) (71.0::151.0)))
        (IOPATH S Y (203.5::216.25) (88.0::156.0))
      )
    )
  )
)
"""


def judged(tmp_path, path, sdf=SDF, drivers=DRIVERS, raw=PLAYED_RAW):
    design, constraints, _ = design_cells(SKY130, "tt")
    text = complete(raw, SKY130, "tt", path, drivers, netlists(tmp_path), constraints, design)
    item = Played(path)
    judge_window(item, text, parse(sdf, "made-up.sdf"), drivers, "pick/A0", design, 1.8)
    print(item.early, item.late, item.sdf_stages, item.window_failure)
    return item


def stages_of(tmp_path, path, drivers=DRIVERS, raw=PLAYED_RAW):
    design, constraints, _ = design_cells(SKY130, "tt")
    text = complete(raw, SKY130, "tt", path, drivers, netlists(tmp_path), constraints, design)
    return sdf_stages(text, path, drivers, "pick/A0", design)


def test_slot_per_bus_edge(tmp_path):
    # the deck's title gives y's edge, the path's bus edge the driver's
    assert stages_of(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise")) == [
        Stage("driver0", "A", "Z", "01"), Stage("pick", "A0", "Y", "01")]
    assert stages_of(tmp_path, TimedPath("d0", "-from d0", "driver0", "fall"),
                     raw=PLAYED_RAW.replace("to y ^", "to y v")) == [
        Stage("driver0", "A", "Z", "10"), Stage("pick", "A0", "Y", "10")]


def test_slot_of_an_enable_path(tmp_path):
    # straight from a port, and through en0, whose output falls to enable the active-low TE_B
    assert stages_of(tmp_path, TimedPath("oe0_z1", "-fall_from oe2_n", "driver0", "rise", enable=True)) == [
        Stage("driver0", "TE_B", "Z", "Z1"), Stage("pick", "A0", "Y", "01")]
    assert stages_of(tmp_path, TimedPath("oe0_z0", "-rise_from oe0", "driver0", "fall", enable=True), GATED) == [
        Stage("en0", "A", "Y", "10"), Stage("driver0", "TE_B", "Z", "Z0"), Stage("pick", "A0", "Y", "01")]


def test_slot_of_a_side_path():
    design, _, _ = design_cells(SKY130, "tt")
    text = "* Path from s v to y ^\n* Gate pick S -> Y\n"
    assert sdf_stages(text, TimedPath("s", "-from s"), DRIVERS, "pick/A0", design) == [Stage("pick", "S", "Y", "01")]


@pytest.mark.parametrize("text, message", [
    ("* Path from d0 v to y ^\n* Gate driver0 A -> Z\n* Gate en0 A -> Y\n* Gate pick A0 -> Y\n", "gate en0"),
    ("* Path from d0 v to y ^\n* Gate driver0 A -> Z\n* Gate pick A1 -> Y\n", "not from the receiver pick/A0"),
    ("* Path from d0 v to y ^\n* Gate pick A0 -> Y\n", "do not run from driver0"),
    ("* Path from d0 v to y ^\n* Gate driver0 A -> Z\n", "do not run from driver0"),
    ("* Path from d0 v to pick/Y ^\n* Gate driver0 A -> Z\n* Gate pick A0 -> Y\n", "title names no edge"),
])
def test_deck_whose_gates_are_not_the_path_fails(text, message):
    design, _, _ = design_cells(SKY130, "tt")
    with pytest.raises(PathError, match=message) as error:
        sdf_stages(text, TimedPath("d0", "-from d0", "driver0", "rise"), DRIVERS, "pick/A0", design)
    print(error.value)


@pytest.mark.parametrize("ties, early, late", [
    # A1 low and S low, as write_path_spice ties them: the first COND
    ({}, 130.0, 220.0),
    ({"pick/A1": 1}, 161.0, 251.0),
    # S high: no COND holds, so CONDELSE
    ({"pick/A1": 1, "pick/S": 1}, 160.0, 250.0),
])
def test_cond_chosen_from_the_tied_levels(tmp_path, ties, early, late):
    item = judged(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise", ties=ties))
    assert item.window_failure is None
    assert item.sdf_stages[1][2:] == (early, late)
    assert item.early == pytest.approx((300.0 + early) / 1000) and item.late == pytest.approx((350.0 + late) / 1000)


def test_sums_of_an_enable_path_by_hand(tmp_path):
    # oe0 rising through en0 (A to Y falling, 10), driver0 TE_B to Z falling (Z0, the sixth delval), then
    # pick A0 to Y rising (01) at A1 = 1 and S = 0
    item = judged(tmp_path, TimedPath("oe0_z0", "-rise_from oe0", "driver0", "fall", enable=True,
                                      ties={"pick/A1": 1}), drivers=GATED)
    early = 20.25 + 180.0 + 161.0
    late = 22.75 + 196.0 + 251.0
    print(f"by hand {early} and {late} ps")
    assert item.window_failure is None
    assert item.early == pytest.approx(0.36125) and item.early == pytest.approx(early / 1000)
    assert item.late == pytest.approx(0.46975) and item.late == pytest.approx(late / 1000)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("(IOPATH A Z (300.0::350.0) (200.0::260.0))", ""), "no IOPATH A Z of driver0"),
    (lambda text: text.replace("(COND A1 == 1'b0 && S == 1'b0 (IOPATH A0 Y (130.0::220.0)",
                               "(COND A1 == 1'b0 && S == 1'b0 (IOPATH A0 Y (::220.0)"),
     "the early part of pick A0->Y 01 is empty"),
    (lambda text: text.replace("(300.0::350.0)", "(300.0::)"), "the late part of driver0 A->Z 01 is empty"),
    (lambda text: text.replace("(IOPATH A Z (300.0::350.0) (200.0::260.0))", "(IOPATH A Z () (200.0::260.0))"),
     "no 01 slot of driver0"),
    (lambda text: text.replace("A1 == 1'b0 && S == 1'b0", "A1 == 1'b0 && B == 1'b0"), "COND needs the level of pin B"),
])
def test_sdf_without_the_path_fails(tmp_path, change, message):
    item = judged(tmp_path, TimedPath("d0", "-from d0", "driver0", "rise"), sdf=change(SDF))
    assert message in item.window_failure and item.early is None
    assert not windowed(100.0, 100.0, item.early, item.late, window_failure=item.window_failure).inside


def test_missing_or_garbled_sdf_file_fails(tmp_path):
    sdf, failure = corner_sdf(SKY130, "tt", Path("lib"), tmp_path)
    print(failure)
    assert sdf is None and failure == (f"no SDF file {tmp_path}/sdf/bus.sky130hd.tt.sdf, which python3 -m imzed sdf "
                                       f"write --kit sky130hd --libs lib --out {tmp_path} writes")
    (tmp_path / "sdf").mkdir()
    (tmp_path / "sdf" / "bus.sky130hd.tt.sdf").write_text(SDF[:SDF.index("(CELL")])
    sdf, failure = corner_sdf(SKY130, "tt", Path("lib"), tmp_path)
    print(failure)
    assert sdf is None and failure.startswith(f"{tmp_path}/sdf/bus.sky130hd.tt.sdf:")
    (tmp_path / "sdf" / "bus.sky130hd.tt.sdf").write_text(SDF)
    sdf, failure = corner_sdf(SKY130, "tt", Path("lib"), tmp_path)
    assert failure is None and len(sdf.cells) == 3


def test_side_pin_tied_off_the_rails_fails():
    assert deck_ties("v1 pick/A1 0 1.800\nv2 pick/S 0 0.000\n", 1.8) == {"pick": {"A1": 1, "S": 0}}
    with pytest.raises(PathError, match="ties pick/S to 0.9 V") as error:
        deck_ties("v1 pick/A1 0 1.800\nv2 pick/S 0 0.9\n", 1.8)
    print(error.value)


def test_unknown_path_name_fails(tmp_path, capsys):
    with pytest.raises(PathError, match="lists no path d9_y_rise"):
        play(SKY130, "tt", ROOT / "lib", tmp_path, names=["d0_y_rise", "d9_y_rise"])
    assert main(["--kit", "sky130hd", "--out", str(tmp_path), "--path", "d9_y_rise"]) == 1
    assert "FAIL  designs/bus/paths_sky130hd.toml lists no path d9_y_rise" in capsys.readouterr().out


# the stage sum by hand, and the playback in OpenSTA and ngspice

def table_value(table, slew, load):
    """Bilinear interpolation written out on the interval that holds the point."""
    i = max(k for k in range(len(table.index_1) - 1) if table.index_1[k] <= slew)
    j = max(k for k in range(len(table.index_2) - 1) if table.index_2[k] <= load)
    s = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    t = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    return ((1 - s) * (1 - t) * table.values[i][j] + s * (1 - t) * table.values[i + 1][j]
            + (1 - s) * t * table.values[i][j + 1] + s * t * table.values[i + 1][j + 1])


def sg13g2_netlists(out):
    """The SG13G2 netlists as characterisation writes them, copied from the kit."""
    from imzed.netlist import prepare
    for cell in ("sg13g2_ebufn_2", "sg13g2_a21oi_1", "sg13g2_inv_1"):
        print(f"wrote {prepare(SG13G2, cell, out / 'extracted')}")


@pytest.mark.tools
def test_sg13g2_typ_paths_and_one_stage_sum_by_hand(tmp_path):
    from types import SimpleNamespace
    from imzed.sdf.command import write_command
    sg13g2_netlists(tmp_path)
    assert write_command(SimpleNamespace(kit="ihp-sg13g2", libs=str(ROOT / "lib"), out=str(tmp_path))) == 0
    played = {item.path.name: item for item in play(SG13G2, "typ", ROOT / "lib", tmp_path)}
    for item in played.values():
        print(item.path.name, item.delay, item.goes_delay, item.stage_sum, item.error, item.early, item.late,
              item.failure, item.window_failure)
    assert all(item.passed for item in played.values())
    assert all(item.inside for item in played.values())

    # d0 falling at 0.1 ns to y falling: driver0 A to Z rising, then pick A1 to Y falling at driver0's own slew
    _, _, cells = design_cells(SG13G2, "typ")
    ebufn, a21oi = cells["sg13g2_ebufn_2"], cells["sg13g2_a21oi_1"]
    bus_load = 3 * ebufn.pins["Z"].rise_capacitance + a21oi.pins["A1"].rise_capacitance + 0.01
    arc = next(timing for timing in ebufn.pins["Z"].timings if timing.timing_type == "combinational")
    first = table_value(arc.tables["cell_rise"], 0.1, bus_load)
    own_slew = table_value(arc.tables["rise_transition"], 0.1, bus_load)
    second_arc = next(timing for timing in a21oi.pins["Y"].timings if timing.related_pin == "A1")
    second = table_value(second_arc.tables["cell_fall"], own_slew, 0.005)
    by_hand = first + second
    item = played["d0_y_fall"]
    print(f"by hand {first:.6f} + {second:.6f} = {by_hand:.6f} ns, stage sum {item.stage_sum}, "
          f"own slew {own_slew:.6f} against {item.own_slew}")
    # OpenSTA prints six decimals in ns
    assert item.own_slew == pytest.approx(own_slew, abs=2e-6)
    assert item.stage_sum == pytest.approx(by_hand, abs=2e-6)
    # the library's own interpolation agrees with the hand's
    assert first == pytest.approx(interpolate(arc.tables["cell_rise"].index_1, arc.tables["cell_rise"].index_2,
                                              arc.tables["cell_rise"].values, 0.1, bus_load))

    # oe0 rising at 0.1 ns to y falling: en0 A to Y falling onto TE_B, driver0 TE_B falling to Z rising (Z1),
    # then pick A1 to Y falling at driver0's own Z1 slew
    inverter = cells["sg13g2_inv_1"].pins["Y"].timings[0]
    enable_load = ebufn.pins["TE_B"].fall_capacitance
    gate = table_value(inverter.tables["cell_fall"], 0.1, enable_load)
    enable_slew = table_value(inverter.tables["fall_transition"], 0.1, enable_load)
    enable = next(timing for timing in ebufn.pins["Z"].timings if timing.timing_type == "three_state_enable")
    driver = table_value(enable.tables["cell_rise"], enable_slew, bus_load)
    own_slew = table_value(enable.tables["rise_transition"], enable_slew, bus_load)
    receiver = table_value(second_arc.tables["cell_fall"], own_slew, 0.005)
    item = played["oe0_z1"]
    print(f"by hand {gate:.6f} + {driver:.6f} + {receiver:.6f} = {gate + driver + receiver:.6f} ns, stage sum "
          f"{item.stage_sum}, ngspice {item.delay}")
    assert item.own_slew == pytest.approx(own_slew, abs=2e-6)
    assert item.stage_sum == pytest.approx(gate + driver + receiver, abs=2e-6)


@pytest.mark.tools
def test_missing_netlist_fails_the_playback(tmp_path):
    with pytest.raises(PathError, match="no characterised netlist .*/extracted/sg13g2_a21oi_1.spice") as error:
        play(SG13G2, "typ", ROOT / "lib", tmp_path)
    print(error.value)


@pytest.mark.tools
def test_missing_library_fails(tmp_path):
    libs = tmp_path / "lib"
    shutil.copytree(ROOT / "lib" / "ihp-sg13g2", libs / "ihp-sg13g2")
    (libs / "ihp-sg13g2" / "typ" / "sg13g2_a21oi_1.lib").unlink()
    with pytest.raises(PathError, match="no written library"):
        play(SG13G2, "typ", libs, tmp_path / "build")


@pytest.mark.tools
def test_write_path_spice_stops_on_an_enable_arc(tmp_path):
    # OpenSTA 3.1.0 ends with a segmentation fault on a three-state arc, which is why enable paths are played
    # on their data path's deck; once this fails, OpenSTA writes enable decks and the workaround can go
    import os
    import subprocess
    from imzed.paths import PATH_DECK, design_env
    netlist, sdc = (ROOT / path for path in DESIGNS["sky130hd"])
    stubs, models = tmp_path / "stubs.subckt", tmp_path / "models.sp"
    stubs.write_text("".join(f".subckt sky130_fd_sc_hd__{cell} {ports} VGND VNB VPB VPWR {output}\n.ends\n"
                             for cell, ports, output in (("ebufn_2", "A TE_B", "Z"), ("einvp_1", "A TE", "Z"),
                                                         ("einvn_8", "A TE_B", "Z"), ("mux2i_1", "A0 A1 S", "Y"),
                                                         ("inv_1", "A", "Y"))))
    models.write_text("\n".join(SKY130.model_lines("tt")) + "\n")
    env = {**design_env(SKY130, ROOT / "lib" / "sky130hd" / "tt", netlist, sdc),
           "PATH_SELECT": "-rise_from oe0 -rise_through driver0/Z", "PATH_DECK": str(tmp_path / "oe0"),
           "PATH_STUBS": str(stubs), "PATH_MODELS": str(models), "PATH_POWER": "VPWR", "PATH_GROUND": "VGND"}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(PATH_DECK)], capture_output=True, text=True,
                          env={**os.environ, **env}, stdin=subprocess.DEVNULL)
    print(done.returncode, done.stdout[-300:], done.stderr[-300:])
    assert done.returncode == -11 or done.returncode == 139
