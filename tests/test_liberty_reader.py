"""Kit Liberty reader tests."""

import re
import time
from pathlib import Path

import pytest

from imzed.kits import KitError, get_kit
from imzed.liberty.reader import REQUIRED_ATTRIBUTES, LibertyError, read_kit, read_kit_liberty

CASES = Path(__file__).parent / "cases"
EBUFN = "sky130_fd_sc_hd__ebufn_2"


@pytest.fixture(scope="module")
def sky130_tt():
    start = time.perf_counter()
    library = read_kit(get_kit("sky130hd"), "tt", ["ebufn_2", "einvp_1"])
    print(f"read ebufn_2 and einvp_1 from the sky130 tt Liberty in {time.perf_counter() - start:.2f} s")
    return library


def with_derate() -> str:
    text = (CASES / "no_derate.lib").read_text()
    return text.replace("  nom_process", "  slew_derate_from_library : 1;\n  nom_process")


def test_sky130_header(sky130_tt):
    print("checking the sky130 tt header")
    attributes = sky130_tt.attributes
    assert sky130_tt.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert sky130_tt.time_unit == "1ns"
    assert sky130_tt.capacitive_load_unit == (1, "pf")
    for edge in ("rise", "fall"):
        assert attributes[f"input_threshold_pct_{edge}"] == 50
        assert attributes[f"output_threshold_pct_{edge}"] == 50
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == 20
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == 80
    assert attributes["slew_derate_from_library"] == 1.0
    assert attributes["nom_voltage"] == 1.8
    assert attributes["default_operating_conditions"] == "tt_025C_1v80"
    assert sky130_tt.operating_conditions["tt_025C_1v80"]["temperature"] == 25
    assert sky130_tt.voltage_map["VPWR"] == 1.8 and sky130_tt.voltage_map["VGND"] == 0
    assert sky130_tt.templates["del_1_7_7"][0] == ("input_net_transition", "total_output_net_capacitance")
    assert sky130_tt.driver_waveform.driver_waveform_name == "ramp"
    assert len(sky130_tt.driver_waveform.values) == len(sky130_tt.driver_waveform.index_1)


def test_sky130_ebufn_2(sky130_tt):
    print("checking sky130 ebufn_2 pins and arcs")
    cell = sky130_tt.cells[EBUFN]
    assert list(cell.pins) == ["A", "TE_B", "Z"]
    assert cell.footprint == "sky130_fd_sc_hd__ebufn"
    assert cell.pg_pins["VPWR"] == {"pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB"}
    assert cell.driver_waveform_rise == "ramp"

    z = cell.pins["Z"]
    assert z.function == "(A)" and z.three_state == "(TE_B)"
    assert z.related_power_pin == "VPWR" and z.related_ground_pin == "VGND"
    assert cell.pins["A"].rise_capacitance == 0.001893 and cell.pins["A"].fall_capacitance == 0.001744
    kinds = {(timing.related_pin, timing.timing_type) for timing in z.timings}
    assert kinds == {("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")}

    data = next(timing for timing in z.timings if timing.related_pin == "A")
    rise = data.tables["cell_rise"]
    assert rise.index_2[0] == 0.0032537
    assert rise.values[0][0] == 0.0877519 and rise.values[0][6] == 1.1657837
    assert len(rise.values) == len(rise.index_1) == 7

    disable = next(timing for timing in z.timings if timing.timing_type == "three_state_disable")
    assert disable.timing_sense == "positive_unate"
    assert disable.tables["rise_transition"].index_1 == [] and disable.tables["rise_transition"].values == [[0.0]]


def test_arc_index(sky130_tt):
    print("checking arc_index")
    index_1, index_2 = sky130_tt.arc_index(EBUFN, "Z", "TE_B", "three_state_disable")
    assert index_1[0] == 0.01 and index_2[0] == 0.0032537
    assert len(sky130_tt.arc_index("sky130_fd_sc_hd__einvp_1", "Z", "A", "combinational")[1]) == 7
    with pytest.raises(LibertyError, match="no three_state_enable arc from A"):
        sky130_tt.arc_index(EBUFN, "Z", "A", "three_state_enable")
    with pytest.raises(LibertyError, match="not a two-dimensional table"):
        sky130_tt.arc_index(EBUFN, "Z", "TE_B", "three_state_disable", table="rise_transition")


def test_sg13g2_ebufn_2():
    print("reading sg13g2_ebufn_2 at typ")
    library = read_kit(get_kit("ihp-sg13g2"), "typ", ["ebufn_2"])
    cell = library.cells["sg13g2_ebufn_2"]
    assert library.time_unit == "1ns" and library.capacitive_load_unit == (1, "pf")
    assert library.attributes["slew_derate_from_library"] == 1
    assert library.voltage_map == {} and library.driver_waveform is None
    assert cell.pg_pins == {}
    z = cell.pins["Z"]
    assert z.three_state == "TE_B" and z.function == "A"
    assert z.rise_capacitance == 0.0044993 and z.fall_capacitance == 0.00740361
    disable = next(timing for timing in z.timings if timing.timing_type == "three_state_disable")
    assert disable.tables["cell_rise"].index_2[0] == 0.0054993
    assert disable.tables["cell_fall"].index_2[0] == 0.00840361


def test_tiny_library_with_template_index(tmp_path):
    print("reading a tiny library whose tables take their index from the template")
    path = tmp_path / "inverter.lib"
    path.write_text(with_derate())
    library = read_kit_liberty(path, ["inv_1"])
    timing = library.cells["inv_1"].pins["Y"].timings[0]
    assert timing.timing_type == "combinational"
    assert timing.tables["cell_rise"].index_2 == [0.001, 0.01]
    assert timing.tables["cell_fall"].values == [[0.018, 0.044], [0.039, 0.072]]


def test_missing_derate():
    print("reading a library without slew_derate_from_library")
    with pytest.raises(LibertyError, match=r"no_derate\.lib: library no_derate has no slew_derate_from_library"):
        read_kit_liberty(CASES / "no_derate.lib", ["inv_1"])


@pytest.mark.parametrize("attribute", [name for name in REQUIRED_ATTRIBUTES if name != "slew_derate_from_library"])
def test_missing_required_attribute(tmp_path, attribute):
    print(f"reading a library without {attribute}")
    path = tmp_path / "inverter.lib"
    path.write_text(re.sub(rf"^\s*{attribute}\b.*\n", "", with_derate(), flags=re.M))
    with pytest.raises(LibertyError, match=f"has no {attribute}"):
        read_kit_liberty(path, ["inv_1"])


def test_garbled():
    print("reading a garbled library")
    with pytest.raises(LibertyError, match=r"garbled\.lib: cannot parse at line 9"):
        read_kit_liberty(CASES / "garbled.lib", ["inv_1"])


def test_unclosed_cell(tmp_path):
    print("reading a library whose cell is not closed")
    path = tmp_path / "unclosed.lib"
    path.write_text(with_derate().rstrip().removesuffix("}").rstrip().removesuffix("}"))
    with pytest.raises(LibertyError, match="cell inv_1 at line 24 has no closing brace"):
        read_kit_liberty(path, ["inv_1"])


def test_missing_cell():
    print("asking the sky130 tt Liberty for a cell it lacks")
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hd__ebufn_3"):
        read_kit(get_kit("sky130hd"), "tt", ["ebufn_3"])


def test_missing_file(tmp_path):
    print("reading a file that does not exist")
    with pytest.raises(LibertyError, match=r"absent\.lib: cannot read Liberty file"):
        read_kit_liberty(tmp_path / "absent.lib", ["inv_1"])


def test_unknown_kit():
    print("asking for kit nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        read_kit(get_kit("nokit"), "tt", ["ebufn_2"])
    with pytest.raises(KitError, match="no corner 'typ'"):
        get_kit("sky130hd").liberty_path("typ")


def with_range(rise: str, fall: str = "0.0022, 0.0027") -> str:
    pins = (f'function : "!A";\n      rise_capacitance : 0.0029;\n      fall_capacitance : 0.0027;\n'
            f"      rise_capacitance_range ({rise});\n      fall_capacitance_range ({fall});")
    return with_derate().replace('function : "!A";', pins)


def test_capacitance_range_read_as_least_and_largest(tmp_path):
    print("reading a pin with a rise and fall capacitance range")
    path = tmp_path / "inverter.lib"
    path.write_text(with_range("0.0016, 0.0029"))
    cell = read_kit_liberty(path, ["inv_1"]).cells["inv_1"]
    assert cell.pins["Y"].rise_capacitance_range == (0.0016, 0.0029)
    assert cell.pins["Y"].fall_capacitance_range == (0.0022, 0.0027)
    assert cell.pins["A"].rise_capacitance_range is None and cell.pins["A"].fall_capacitance_range is None


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("text, message", [
    ("0.0016", "not the least and the largest capacitance"),
    ("0.0016, 0.002, 0.0029", "not the least and the largest capacitance"),
    ("low, 0.0029", "not the least and the largest capacitance"),
    ("0.0016, high", "not the least and the largest capacitance"),
    ("0.0030, 0.0029", "does not run from a least to a largest value"),
])
def test_garbled_capacitance_range(tmp_path, edge, text, message):
    print(f"reading {edge}_capacitance_range ({text})")
    path = tmp_path / "ranged.lib"
    path.write_text(with_range(text) if edge == "rise" else with_range("0.0016, 0.0029", text))
    with pytest.raises(LibertyError, match=rf"ranged\.lib.*pin Y {edge}_capacitance_range") as raised:
        read_kit_liberty(path, ["inv_1"])
    assert message in str(raised.value)
