"""Liberty writer tests."""

import math
import subprocess

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from imzed.liberty.model import ArcModel, CellModel, PinModel
from imzed.liberty.reader import LibertyError, read_kit, read_kit_liberty
from imzed.liberty.writer import library_text, write_library
from imzed.kits import get_kit

COMMENT = "imzed characterise --kit sky130hd --corner tt ebufn_2\nDelays at 50% of VDD, slews 20% to 80%."

TRANSITIONS = [0.01, 0.0531329, 0.3, 1.5]
LOADS = [0.0032537, 0.0050001, 0.0106732, 0.04, 0.1281910]
RISE_RANGE = (0.0013877, 0.0027541)
FALL_RANGE = (0.0014392, 0.0026999)


@pytest.fixture(scope="module")
def sky130_tt():
    return read_kit(get_kit("sky130hd"), "tt", ["ebufn_2"])


@pytest.fixture(scope="module")
def sg13g2_typ():
    return read_kit(get_kit("ihp-sg13g2"), "typ", ["ebufn_2"])


def table(offset: float) -> list[list[float]]:
    return [[offset + 0.0123456789 * i + 0.00098765432 * j * (i + 1) for j in range(len(LOADS))]
            for i in range(len(TRANSITIONS))]


def ebufn_model(kit_lib, name: str) -> CellModel:
    kit_cell = kit_lib.cells[name]
    pins = []
    for pin_name, rise, fall in (("A", 0.0018934, 0.0017441), ("TE_B", 0.0044102, 0.0037553),
                                 ("Z", 0.0027541, 0.0026999)):
        kit_pin = kit_cell.pins[pin_name]
        pins.append(PinModel(pin_name, kit_pin.direction, kit_pin.function, kit_pin.three_state, rise, fall,
                             rise_capacitance_range=RISE_RANGE if pin_name == "Z" else None,
                             fall_capacitance_range=FALL_RANGE if pin_name == "Z" else None,
                             max_transition=1.5, max_capacitance=0.128191 if pin_name == "Z" else None,
                             related_power_pin=kit_pin.related_power_pin,
                             related_ground_pin=kit_pin.related_ground_pin))
    full = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    arcs = [
        ArcModel("Z", "A", "combinational", "positive_unate", TRANSITIONS, LOADS,
                 {name: table(0.1 + 0.5 * k) for k, name in enumerate(full)}),
        ArcModel("Z", "TE_B", "three_state_enable", "negative_unate", TRANSITIONS, LOADS,
                 {name: table(2.1 + 0.5 * k) for k, name in enumerate(full)}),
        ArcModel("Z", "TE_B", "three_state_disable", "positive_unate", TRANSITIONS[:3], LOADS[:2],
                 {"cell_rise": [row[:2] for row in table(4.1)[:3]],
                  "cell_fall": [row[:2] for row in table(4.6)[:3]]}),
    ]
    return CellModel(name, kit_cell.area, pins, arcs, kit_cell.pg_pins, kit_cell.footprint,
                     kit_cell.driver_waveform_rise, kit_cell.driver_waveform_fall)


@pytest.fixture(scope="module")
def written(sky130_tt, tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "ebufn_2.lib"
    model = ebufn_model(sky130_tt, "sky130_fd_sc_hd__ebufn_2")
    write_library(path, sky130_tt, model, COMMENT)
    print(f"wrote {path}")
    return path, model


def test_all_entries_differ(written):
    _, model = written
    entries = [value for arc in model.arcs for rows in arc.tables.values() for row in rows for value in row]
    assert len(set(entries)) == len(entries)


def test_round_trip_own_reader(written, sky130_tt):
    path, model = written
    print("reading the written library back with the own reader")
    back = read_kit_liberty(path, [model.name])
    assert back.name == "imzed_sky130_fd_sc_hd__ebufn_2_tt_025C_1v80"
    for key in ("time_unit", "capacitive_load_unit", "nom_voltage", "nom_temperature", "slew_derate_from_library",
                "input_threshold_pct_rise", "slew_upper_threshold_pct_fall", "default_operating_conditions"):
        assert back.attributes[key] == sky130_tt.attributes[key], key
    assert back.attributes["delay_model"] == "table_lookup"
    assert back.operating_conditions == sky130_tt.operating_conditions
    assert back.voltage_map == sky130_tt.voltage_map
    assert back.driver_waveform == sky130_tt.driver_waveform
    assert back.templates["imzed_del_4x5"][0] == ("input_net_transition", "total_output_net_capacitance")
    assert "imzed_del_3x2" in back.templates

    cell = back.cells[model.name]
    assert cell.pg_pins == sky130_tt.cells[model.name].pg_pins
    assert cell.driver_waveform_rise == cell.driver_waveform_fall == "ramp"
    assert cell.pins["Z"].three_state == "(TE_B)" and cell.pins["Z"].function == "(A)"
    assert cell.pins["Z"].rise_capacitance == 0.0027541 and cell.pins["Z"].fall_capacitance == 0.0026999
    assert cell.pins["Z"].capacitance == pytest.approx((0.0027541 + 0.0026999) / 2, rel=1e-9)
    assert cell.pins["Z"].rise_capacitance_range == RISE_RANGE
    assert cell.pins["Z"].fall_capacitance_range == FALL_RANGE
    assert cell.pins["A"].rise_capacitance_range is None and cell.pins["TE_B"].fall_capacitance_range is None
    assert cell.pins["A"].related_power_pin == "VPWR" and cell.pins["A"].related_ground_pin == "VGND"

    timings = cell.pins["Z"].timings
    assert [(timing.related_pin, timing.timing_type, timing.timing_sense) for timing in timings] == [
        (arc.related_pin, arc.timing_type, arc.timing_sense) for arc in model.arcs]
    for timing, arc in zip(timings, model.arcs):
        for name, rows in arc.tables.items():
            read = timing.tables[name]
            assert read.index_1 == pytest.approx(arc.index_1, rel=1e-10)
            assert read.index_2 == pytest.approx(arc.index_2, rel=1e-10)
            for read_row, row in zip(read.values, rows, strict=True):
                assert read_row == pytest.approx(row, rel=1e-9)
    disable = timings[2]
    assert disable.tables["rise_transition"].values == [[0.0]]


def test_round_trip_liberty_parser(written):
    path, model = written
    print("reading the written library back with liberty-parser")
    library = parse_liberty(path.read_text())
    cell = select_cell(library, model.name)
    z = select_pin(cell, "Z")
    timings = z.get_groups("timing")
    assert len(timings) == len(model.arcs)
    for group, arc in zip(timings, model.arcs):
        assert group["timing_type"].value == arc.timing_type
        for name, rows in arc.tables.items():
            table_group = group.get_group(name)
            values = table_group.get_array("values")
            assert values.shape == (len(arc.index_1), len(arc.index_2))
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    assert math.isclose(values[i][j], value, rel_tol=1e-9)
            assert list(table_group.get_array("index_2")[0]) == pytest.approx(arc.index_2, rel=1e-10)


def test_comment_and_order(written, sky130_tt):
    path, model = written
    text = path.read_text()
    assert text.startswith("/*\n  imzed characterise --kit sky130hd --corner tt ebufn_2\n")
    for power in ("internal_power", "leakage_power (", "cell_leakage_power", "rise_power", "fall_power"):
        assert power not in text
    assert text == library_text(sky130_tt, model, COMMENT)


def test_range_follows_the_capacitances(written):
    path, _ = written
    lines = [line.strip() for line in path.read_text().splitlines()]
    start = lines.index('pin ("Z") {')
    names = [line.split()[0] for line in lines[start + 1:start + 9]]
    print("Z pin lines: " + ", ".join(names))
    assert names[names.index("rise_capacitance"):][:4] == [
        "rise_capacitance", "fall_capacitance", "rise_capacitance_range", "fall_capacitance_range"]
    assert "rise_capacitance_range (0.0013877, 0.0027541);" in lines
    assert "fall_capacitance_range (0.0014392, 0.0026999);" in lines
    assert sum("capacitance_range" in line for line in lines) == 2


def test_sg13g2_has_no_pg_pins(sg13g2_typ, tmp_path):
    print("writing sg13g2_ebufn_2 without pg_pin groups")
    model = ebufn_model(sg13g2_typ, "sg13g2_ebufn_2")
    path = write_library(tmp_path / "sg13g2_ebufn_2.lib", sg13g2_typ, model, "sg13g2 test")
    text = path.read_text()
    assert "pg_pin" not in text and "voltage_map" not in text and "driver_waveform" not in text
    back = read_kit_liberty(path, ["sg13g2_ebufn_2"])
    assert back.name == "imzed_sg13g2_ebufn_2_stdcell_typ_1p20V_25C"
    assert back.attributes["nom_voltage"] == 1.2


@pytest.mark.parametrize("fault, message", [
    ("short_row", "values do not match the 4x5 index"),
    ("nan", "entry nan is not a finite number"),
    ("disable_slew", "cannot carry rise_transition"),
    ("falling_index", "index_2 is not strictly increasing"),
    ("one_capacitance", "only one of rise_capacitance and fall_capacitance"),
    ("unknown_pin", "Q is not an output pin"),
    ("comment", "must not contain"),
    ("range_least_above_largest", "must run from its least value up to rise_capacitance"),
    ("range_largest_above_capacitance", "must run from its least value up to fall_capacitance"),
    ("range_largest_below_capacitance", "must run from its least value up to rise_capacitance"),
    ("range_zero", "rise_capacitance_range is 0.0, which is not positive"),
    ("range_negative", "fall_capacitance_range is -0.001, which is not positive"),
    ("range_nan", "rise_capacitance_range is nan, not a finite number"),
    ("range_infinite", "fall_capacitance_range is inf, not a finite number"),
    ("range_one_value", "rise_capacitance_range has 1 values, expected the least and the largest"),
    ("range_three_values", "fall_capacitance_range has 3 values, expected the least and the largest"),
])
def test_refuses_bad_model(sky130_tt, tmp_path, fault, message):
    print(f"writing a model with fault {fault}")
    model = ebufn_model(sky130_tt, "sky130_fd_sc_hd__ebufn_2")
    comment = "fine"
    data, _, disable = model.arcs
    if fault == "short_row":
        data.tables["cell_rise"][1] = data.tables["cell_rise"][1][:-1]
    elif fault == "nan":
        data.tables["cell_fall"][2][3] = math.nan
    elif fault == "disable_slew":
        disable.tables["rise_transition"] = disable.tables["cell_rise"]
    elif fault == "falling_index":
        data.index_2 = [LOADS[0], LOADS[2], LOADS[1], LOADS[3], LOADS[4]]
    elif fault == "one_capacitance":
        model.pins[0].fall_capacitance = None
    elif fault == "unknown_pin":
        data.output = "Q"
    elif fault == "comment":
        comment = "ends early */ here"
    elif fault.startswith("range_"):
        z = model.pins[2]
        z.rise_capacitance_range, z.fall_capacitance_range = {
            "range_least_above_largest": ((0.0027542, 0.0027541), FALL_RANGE),
            "range_largest_above_capacitance": (RISE_RANGE, (0.0014392, 0.0027000)),
            "range_largest_below_capacitance": ((0.0013877, 0.0027540), FALL_RANGE),
            "range_zero": ((0.0, 0.0027541), FALL_RANGE),
            "range_negative": (RISE_RANGE, (-0.001, 0.0026999)),
            "range_nan": ((math.nan, 0.0027541), FALL_RANGE),
            "range_infinite": (RISE_RANGE, (0.0014392, math.inf)),
            "range_one_value": ((0.0027541,), FALL_RANGE),
            "range_three_values": (RISE_RANGE, (0.0014392, 0.002, 0.0026999)),
        }[fault]
    path = tmp_path / "bad.lib"
    with pytest.raises(LibertyError, match=message):
        write_library(path, sky130_tt, model, comment)
    assert not path.exists()


def run_tool(command: list[str]) -> str:
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def check_opensta(path, tmp_path) -> str:
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell [lindex [get_lib_cells */*] 0]\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert "Warning" not in output and "Error" not in output, output
    assert "tristate enable=!TE_B function=A" in output, output
    return output


def check_yosys(path) -> str:
    output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"])
    bad = [line for line in output.splitlines() if "ERROR" in line or "Warning" in line]
    assert not bad, output
    return output


@pytest.mark.tools
def test_opensta_reads_sky130(written, tmp_path):
    print("reading the written sky130 library in OpenSTA")
    output = check_opensta(written[0], tmp_path)
    assert "tristate disable" in output


@pytest.mark.tools
def test_yosys_reads_sky130(written):
    print("reading the written sky130 library in Yosys")
    check_yosys(written[0])


@pytest.mark.tools
def test_tools_read_sg13g2(sg13g2_typ, tmp_path):
    print("reading the written sg13g2 library in OpenSTA and Yosys")
    model = ebufn_model(sg13g2_typ, "sg13g2_ebufn_2")
    path = write_library(tmp_path / "sg13g2_ebufn_2.lib", sg13g2_typ, model, "sg13g2 test")
    check_opensta(path, tmp_path)
    check_yosys(path)
