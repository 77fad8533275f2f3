"""Path playback: the path lists, the completed decks and the comparison."""

import shutil
from pathlib import Path

import pytest

from imzed.interp import interpolate
from imzed.kits import get_kit
from imzed.liberty.reader import read_kit_liberty
from imzed.paths import (BOUND_PCT, PATHS, Driver, PathError, Played, TimedPath, bus_drivers, complete, play,
                         read_paths, retie)
from imzed.sdf.design import read_constraints, read_netlist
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
    found = {name: (driver.data, driver.enable, driver.on, driver.inverting) for name, driver in drivers.items()}
    print(found)
    assert found == {"driver0": ("A", "TE_B", 0, False), "driver1": ("A", "TE", 1, True),
                     "driver2": ("A", "TE_B", 0, True)}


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
                        ("sky130_fd_sc_hd__einvp_1", "A TE VGND VNB VPB VPWR Z")):
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell} {ports}\nR1 A Z 1\n.ends\n")
        found[cell] = path
    return found


DRIVERS = {"driver0": Driver("driver0", "sky130_fd_sc_hd__ebufn_2", "A", "TE_B", 0, False, "Z"),
           "driver1": Driver("driver1", "sky130_fd_sc_hd__einvp_1", "A", "TE", 1, True, "Z")}


def completed(tmp_path, path):
    _, constraints, _ = design_cells(SKY130, "tt")
    return complete(RAW, SKY130, "tt", path, DRIVERS, netlists(tmp_path), constraints, "y")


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
    assert "Xplay_driver1 play_vdd 0 0 0 play_vdd play_vdd driver0/Z sky130_fd_sc_hd__einvp_1" in text
    assert "Cplay_bus driver0/Z 0 1e-14" in text and "Cplay_output y 0 5e-15" in text
    assert "meas tran delay trig v(d0) val=0.9 fall=1 targ v(y) val=0.9 rise=1" in text


def test_other_drivers_tied_for_the_other_bus_edge(tmp_path):
    text = completed(tmp_path, TimedPath("d0", "-from d0", "driver0", "fall"))
    assert "Xplay_driver1 0 0 0 0 play_vdd play_vdd driver0/Z sky130_fd_sc_hd__einvp_1" in text


def test_enable_deck_built_on_the_data_deck(tmp_path):
    text = completed(tmp_path, TimedPath("oe0_z1", "-fall_from oe0_n", "driver0", "rise", enable=True))
    print(text)
    # the data input rests at the level that makes Z rise, and TE_B falls at 200 ps
    assert "v1 d0 0 1.8\n" in text
    assert "v1 driver0/TE_B 0 pwl(0 1.8 2e-10 1.8 3.667e-10 0)" in text
    # the bus is held low until 100 ps before the enable edge
    assert "Vplay_hold play_hold 0 pwl(0 1 1e-10 1 1.01e-10 0)" in text
    assert "Splay_hold driver0/Z 0 play_hold 0 play_hold" in text
    assert "meas tran delay trig at=2.8335e-10 targ v(y)" in text
    assert text.startswith("* Enable path from driver0/TE_B v to y ^")


def test_missing_side_source_fails():
    with pytest.raises(PathError, match="0 sources on pick/S"):
        retie(RAW, "pick/S", "0")


def test_deck_without_end_fails(tmp_path):
    _, constraints, _ = design_cells(SKY130, "tt")
    with pytest.raises(PathError, match="0 .end lines"):
        complete(RAW.replace("\n.end\n", "\n"), SKY130, "tt",
                 TimedPath("d0", "-from d0", "driver0", "rise"), DRIVERS, netlists(tmp_path), constraints, "y")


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


# the stage sum by hand, and the playback in OpenSTA and ngspice

def table_value(table, slew, load):
    """Bilinear interpolation written out on the interval that holds the point."""
    i = max(k for k in range(len(table.index_1) - 1) if table.index_1[k] <= slew)
    j = max(k for k in range(len(table.index_2) - 1) if table.index_2[k] <= load)
    s = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    t = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    return ((1 - s) * (1 - t) * table.values[i][j] + s * (1 - t) * table.values[i + 1][j]
            + (1 - s) * t * table.values[i][j + 1] + s * t * table.values[i + 1][j + 1])


@pytest.mark.tools
def test_sg13g2_typ_paths_and_one_stage_sum_by_hand(tmp_path):
    played = {item.path.name: item for item in play(SG13G2, "typ", ROOT / "lib", tmp_path)}
    for item in played.values():
        print(item.path.name, item.delay, item.stage_sum, item.error, item.failure)
    assert all(item.passed for item in played.values())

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
                                                         ("einvn_8", "A TE_B", "Z"), ("mux2i_1", "A0 A1 S", "Y"))))
    models.write_text("\n".join(SKY130.model_lines("tt")) + "\n")
    env = {**design_env(SKY130, ROOT / "lib" / "sky130hd" / "tt", netlist, sdc),
           "PATH_SELECT": "-fall_from oe0_n -rise_through driver0/Z", "PATH_DECK": str(tmp_path / "oe0"),
           "PATH_STUBS": str(stubs), "PATH_MODELS": str(models), "PATH_POWER": "VPWR", "PATH_GROUND": "VGND"}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(PATH_DECK)], capture_output=True, text=True,
                          env={**os.environ, **env}, stdin=subprocess.DEVNULL)
    print(done.returncode, done.stdout[-300:], done.stderr[-300:])
    assert done.returncode == -11 or done.returncode == 139
