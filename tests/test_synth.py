"""Yosys mapping tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from imzed.kits import KitError, get_kit
from imzed.synth import SynthError, check_netlist, library_files, map_design, merge_libraries, scan_log

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
WRITTEN = [("sky130hd", "tt", "sky130_fd_sc_hd__ebufn_2"), ("ihp-sg13g2", "typ", "sg13g2_ebufn_2")]
THREE_STATE = {"sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__einvp_1"}

CLEAN_LOG = """\
18. Executing CHECK pass (checking for obvious problems).
Checking module bus_mux...
Warning: multiple conflicting drivers for bus_mux.\\bus:
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$85 (sky130_fd_sc_hd__ebufn_2)
    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$84 (sky130_fd_sc_hd__einvp_1)
Found and reported 1 problems.

Warnings: 1 unique messages, 1 total
End of script. Logfile hash: 17ecd49730, time: 0.09s
"""

NETLIST = """\
module bus_mux(d0, oe0_n, bus);
  input d0;
  wire d0;
  input oe0_n;
  wire oe0_n;
  output bus;
  wire bus;
  sky130_fd_sc_hd__ebufn_2 _5_ (
    .A(d0),
    .TE_B(oe0_n),
    .Z(bus)
  );
endmodule
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    results = {}
    for kit_name, corner, _ in WRITTEN:
        print(f"mapping bus_mux onto lib/{kit_name}/{corner}")
        out = tmp_path_factory.mktemp(f"{kit_name}.{corner}")
        results[kit_name] = map_design(get_kit(kit_name), corner, ROOT / "lib", out)
    return results


# mapping on the committed libraries

@pytest.mark.tools
@pytest.mark.parametrize("kit_name, corner, three_state", WRITTEN)
def test_maps_onto_written_cells(mapped, kit_name, corner, three_state):
    result = mapped[kit_name]
    text = result.netlist.read_text()
    print(f"{kit_name} {corner}: {result.cells}, area {result.area}, {result.seconds:.2f} s, {result.version}")
    assert result.netlist.name == f"{kit_name}.{corner}.v"
    assert len(re.findall(rf"^\s*{three_state}\s", text, re.M)) == 3
    assert result.cells[three_state] == 3
    assert "$" not in "".join(re.findall(r"^\s*(\S+)\s+\S+\s*\(", text, re.M))
    assert not re.search(r"\$_(TBUF|MUX|NOT|NMUX|NAND|NOR|AOI3)_", text)
    assert not re.search(r"'[bBhHdD]", text)
    written = {path.stem for path in (ROOT / "lib" / kit_name / corner).glob("*.lib")}
    assert set(result.cells) <= written


@pytest.mark.tools
@pytest.mark.parametrize("kit_name", [kit for kit, _, _ in WRITTEN])
def test_bus_warning_is_reported(mapped, kit_name):
    result = mapped[kit_name]
    print(f"{kit_name}: allowed {result.allowed}")
    assert len(result.allowed) == 1
    assert "bus_mux.\\bus by 3 three-state drivers" in result.allowed[0]


@pytest.mark.tools
def test_command_line(tmp_path):
    print("running python -m imzed.synth on sky130hd tt")
    done = subprocess.run([sys.executable, "-m", "imzed.synth", "--kit", "sky130hd", "--corner", "tt",
                           "--libs", str(ROOT / "lib"), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "allowed warning" in done.stdout
    assert (tmp_path / "synth" / "sky130hd.tt.v").is_file()


@pytest.mark.tools
def test_command_line_fails_on_missing_corner(tmp_path):
    print("running python -m imzed.synth on sky130hd ff, whose libraries are not committed")
    done = subprocess.run([sys.executable, "-m", "imzed.synth", "--kit", "sky130hd", "--corner", "ff",
                           "--libs", str(ROOT / "lib"), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1
    assert "FAIL  no library folder" in done.stdout


# functional check against the RTL

def simulate(netlist_text: str, kit_name: str, folder: Path) -> str:
    renamed, count = re.subn(r"^module bus_mux\(", "module bus_mux_mapped(", netlist_text, flags=re.M)
    assert count == 1
    mapped_file = folder / "mapped.v"
    mapped_file.write_text(renamed)
    sources = [CASES / "bus_mux_tb.v", ROOT / "synth" / "bus_mux.v", mapped_file, CASES / f"cells_{kit_name}.v"]
    compiled = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(folder / "sim"), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr.strip() == "", compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "sim")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    print(run.stdout)
    return run.stdout


def counts(output: str) -> dict[str, int]:
    match = re.search(r"vectors (\d+) mismatches (\d+) floating (\d+) contended (\d+)", output)
    assert match, output
    return dict(zip(("vectors", "mismatches", "floating", "contended"), map(int, match.groups())))


@pytest.mark.tools
@pytest.mark.parametrize("kit_name", [kit for kit, _, _ in WRITTEN])
def test_netlist_matches_rtl(mapped, kit_name, tmp_path):
    print(f"simulating the {kit_name} netlist against the RTL in Icarus Verilog")
    found = counts(simulate(mapped[kit_name].netlist.read_text(), kit_name, tmp_path))
    assert found["vectors"] == 256
    assert found["mismatches"] == 0
    assert found["floating"] == 32
    assert found["contended"] > 0


@pytest.mark.tools
@pytest.mark.parametrize("kit_name", [kit for kit, _, _ in WRITTEN])
def test_swapped_enable_is_caught(mapped, kit_name, tmp_path):
    print(f"simulating the {kit_name} netlist with the enables of drivers 0 and 1 swapped")
    text = mapped[kit_name].netlist.read_text()
    assert text.count(".TE_B(oe0_n)") == 1 and text.count(".TE_B(oe1_n)") == 1
    planted = text.replace(".TE_B(oe0_n)", ".TE_B(swap)").replace(".TE_B(oe1_n)", ".TE_B(oe0_n)")
    planted = planted.replace(".TE_B(swap)", ".TE_B(oe1_n)")
    assert counts(simulate(planted, kit_name, tmp_path))["mismatches"] > 0


# what ABC's Liberty mapper needs of the written libraries

@pytest.mark.tools
@pytest.mark.parametrize("kit_name, corner, three_state", WRITTEN)
def test_abc_needs_a_two_input_gate(kit_name, corner, three_state, tmp_path):
    # without nand2_1 the written combinational cells of a corner are an inverter, a buffer and
    # mux2i_1 or sg13g2_a21oi_1, none a two-input gate, and ABC's mapper stops on an assertion
    # when it finds no match for both phases of a node
    kit = get_kit(kit_name)
    libraries = [path for path in library_files(kit, corner, ROOT / "lib") if "nand2" not in path.name]
    print(f"running abc -liberty on lib/{kit_name}/{corner} without nand2_1: {[path.name for path in libraries]}")
    merged = merge_libraries(libraries, tmp_path / "merged.lib", "without_nand2")
    commands = [f"read_liberty -lib {merged}", f"read_verilog {ROOT / 'synth' / 'bus_mux.v'}",
                "hierarchy -top bus_mux", "proc", "tribuf", "opt", "techmap",
                f"techmap -map {ROOT / 'synth' / f'tbuf_{kit_name}.v'}", "opt", f"abc -liberty {merged}"]
    # keep ABC's folders, which a failed run leaves behind, in the test's own folder
    # ABC waits on its input pipe after a failed script unless TERM is xterm, so CI's empty environment sets it
    done = subprocess.run(["yosys", "-p", "; ".join(commands)], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": str(tmp_path), "TERM": "xterm"}, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode != 0
    assert "Nf_ManCutMatch" in output and "Assertion `pDp->D < SCL_INFINITY || pDn->D < SCL_INFINITY' failed" in output


# merging the written libraries for ABC

def library_text(name, cell, template="imzed_del_2x2", index="1, 2", time_unit="1ns"):
    return (f"/* comment of {cell} */\nlibrary (\"{name}\") {{\n    time_unit : \"{time_unit}\";\n"
            f"    lu_table_template (\"{template}\") {{\n        index_1 (\"{index}\");\n    }}\n"
            f"    cell (\"{cell}\") {{\n        area : 1;\n    }}\n}}\n")


def test_merge_holds_every_cell_and_template_once(tmp_path):
    first, second = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(library_text("lib_a", "cell_a"))
    second.write_text(library_text("lib_b", "cell_b", template="imzed_del_3x3", index="1, 2, 3"))
    third = tmp_path / "c.lib"
    third.write_text(library_text("lib_c", "cell_c"))
    text = merge_libraries([first, second, third], tmp_path / "merged.lib", "merged").read_text()
    print(text)
    assert text.count("library (") == 1 and 'library ("merged")' in text
    assert [name for name in re.findall(r'cell \("(\w+)"\)', text)] == ["cell_a", "cell_b", "cell_c"]
    assert text.count('lu_table_template ("imzed_del_2x2")') == 1
    assert text.count('lu_table_template ("imzed_del_3x3")') == 1
    assert "comment of" not in text
    assert text.rstrip().endswith("}") and text.count("{") == text.count("}")


@pytest.mark.parametrize("second, message", [
    (library_text("lib_b", "cell_b", time_unit="1ps"), "header differs"),
    (library_text("lib_b", "cell_b", index="1, 3"), "template imzed_del_2x2 differs"),
    ('library ("lib_b") {\n    time_unit : "1ns";\n}\n', "no cell group"),
    ("", "no cell group"),
])
def test_merge_refuses_unlike_libraries(tmp_path, second, message):
    first, other = tmp_path / "a.lib", tmp_path / "b.lib"
    first.write_text(library_text("lib_a", "cell_a"))
    other.write_text(second)
    with pytest.raises(SynthError, match=message):
        merge_libraries([first, other], tmp_path / "merged.lib", "merged")


def test_merge_of_missing_library_fails(tmp_path):
    with pytest.raises(SynthError, match="cannot read"):
        merge_libraries([tmp_path / "none.lib"], tmp_path / "merged.lib", "merged")
    with pytest.raises(SynthError, match="no library"):
        merge_libraries([], tmp_path / "merged.lib", "merged")


# library folders

def test_missing_library_folder_fails(tmp_path):
    print("mapping onto a library folder that does not exist")
    with pytest.raises(SynthError, match="no library folder"):
        map_design(get_kit("sky130hd"), "tt", tmp_path / "lib", tmp_path / "build")


def test_empty_library_folder_fails(tmp_path):
    print("mapping onto an empty library folder")
    (tmp_path / "lib" / "sky130hd" / "tt").mkdir(parents=True)
    with pytest.raises(SynthError, match="holds no .lib file"):
        map_design(get_kit("sky130hd"), "tt", tmp_path / "lib", tmp_path / "build")


def test_unknown_corner_fails(tmp_path):
    print("mapping onto corner typ of sky130hd")
    with pytest.raises(KitError, match="no corner"):
        map_design(get_kit("sky130hd"), "typ", ROOT / "lib", tmp_path / "build")


def test_garbled_library_fails(tmp_path):
    print("mapping onto a folder that holds a garbled library")
    folder = tmp_path / "lib" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    for path in (ROOT / "lib" / "sky130hd" / "tt").glob("*.lib"):
        shutil.copy(path, folder)
    shutil.copy(CASES / "garbled.lib", folder / "inv_1.lib")
    with pytest.raises(SynthError, match="inv_1.lib"):
        map_design(get_kit("sky130hd"), "tt", tmp_path / "lib", tmp_path / "build")


@pytest.mark.tools
def test_folder_without_combinational_cell_fails(tmp_path):
    print("mapping onto the sky130hd three-state libraries alone")
    folder = tmp_path / "lib" / "sky130hd" / "tt"
    folder.mkdir(parents=True)
    for name in ("ebufn_2", "einvp_1", "einvn_8"):
        shutil.copy(ROOT / "lib" / "sky130hd" / "tt" / f"sky130_fd_sc_hd__{name}.lib", folder)
    with pytest.raises(SynthError, match="ERROR"):
        map_design(get_kit("sky130hd"), "tt", tmp_path / "lib", tmp_path / "build")


@pytest.mark.tools
def test_folder_without_three_state_cell_fails(tmp_path):
    print("mapping onto ihp-sg13g2 typ without sg13g2_ebufn_2")
    folder = tmp_path / "lib" / "ihp-sg13g2" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "ihp-sg13g2" / "typ" / "sg13g2_a21oi_1.lib", folder)
    with pytest.raises(SynthError, match="no three-state cell"):
        map_design(get_kit("ihp-sg13g2"), "typ", tmp_path / "lib", tmp_path / "build")


# log scan

def test_clean_log_passes():
    print("scanning a log whose only warning is the bus of three-state drivers")
    allowed, failures = scan_log(CLEAN_LOG, THREE_STATE)
    assert failures == []
    assert len(allowed) == 1
    assert "by 2 three-state drivers" in allowed[0]


@pytest.mark.parametrize("planted, message", [
    ("Warning: Replacing memory \\mem with list of registers.", "Replacing memory"),
    ("bus_mux.v:20: Warning: Identifier `\\picked' is implicitly declared.", "implicitly declared"),
    ("ERROR: Module `\\sky130_fd_sc_hd__mux2i_1' referenced in module `\\bus_mux' is not part of the design.",
     "ERROR: Module"),
    ("ABC: Warning: The network is combinational.", "ABC: Warning"),
    ("ABC: Error: Current library is not available.", "ABC: Error"),
])
def test_planted_line_fails(planted, message):
    print(f"scanning a log with the planted line {planted!r}")
    text = CLEAN_LOG.replace("Found and reported", planted + "\nFound and reported")
    _, failures = scan_log(text, THREE_STATE)
    assert any(message in failure for failure in failures)


@pytest.mark.parametrize("order", ["first", "last"])
def test_bus_driven_by_other_cell_fails(order):
    print(f"scanning a bus warning whose {order} driver is mux2i_1")
    other = "    port Y[0] of cell $abc$123 (sky130_fd_sc_hd__mux2i_1)"
    lines = CLEAN_LOG.splitlines()
    at = lines.index("Found and reported 1 problems.") if order == "last" else 3
    lines.insert(at, other)
    allowed, failures = scan_log("\n".join(lines), THREE_STATE)
    assert allowed == []
    assert any("sky130_fd_sc_hd__mux2i_1, not only three-state cells" in failure for failure in failures)


def test_bus_warning_with_garbled_driver_fails():
    print("scanning a bus warning with an unreadable driver line")
    text = CLEAN_LOG.replace("    port Z[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$84",
                             "    port Z[0] from $auto$simplemap.cc:331:simplemap_tribuf$84")
    allowed, failures = scan_log(text, THREE_STATE)
    assert allowed == []
    assert any("unreadable drivers" in failure for failure in failures)


def test_bus_warning_without_drivers_fails():
    print("scanning a bus warning without driver lines")
    text = re.sub(r"^    port .*\n", "", CLEAN_LOG, flags=re.M)
    allowed, failures = scan_log(text, THREE_STATE)
    assert allowed == []
    assert any("unreadable drivers" in failure for failure in failures)


def test_warning_count_above_found_fails():
    print("scanning a log that counts one warning more than it shows")
    text = CLEAN_LOG.replace("1 unique messages, 1 total", "2 unique messages, 2 total")
    _, failures = scan_log(text, THREE_STATE)
    assert failures == ["the log counts 2 warnings, the scan found 1"]


def test_truncated_log_fails():
    print("scanning a log cut before the end of script")
    _, failures = scan_log(CLEAN_LOG.split("End of script")[0], THREE_STATE)
    assert failures == ["the log has no end of script"]


def test_empty_log_fails():
    print("scanning an empty log")
    _, failures = scan_log("", THREE_STATE)
    assert failures == ["the log has no end of script"]


# netlist check

def test_clean_netlist_passes():
    print("checking a netlist of one written cell")
    assert check_netlist(NETLIST, THREE_STATE) == {"sky130_fd_sc_hd__ebufn_2": 1}


@pytest.mark.parametrize("fault, message", [
    (("  sky130_fd_sc_hd__ebufn_2 _5_", "  \\$_TBUF_ _5_"), "internal cells left: \\$_TBUF_"),
    (("  sky130_fd_sc_hd__ebufn_2 _5_", "  sky130_fd_sc_hd__ebufn_4 _5_"), "not in the written libraries"),
    ((".A(d0)", ".A(1'b1)"), "constants or floating values"),
    ((".A(d0)", ".A(1'bz)"), "constants or floating values"),
])
def test_faulty_netlist_fails(fault, message):
    print(f"checking a netlist with {fault[1].strip()!r} planted")
    with pytest.raises(SynthError, match=re.escape(message)):
        check_netlist(NETLIST.replace(*fault), THREE_STATE)


def test_netlist_without_cells_fails():
    print("checking a netlist without instances")
    empty = re.sub(r"  sky130_fd_sc_hd__ebufn_2 _5_ \(.*?\);\n", "", NETLIST, flags=re.S)
    with pytest.raises(SynthError, match="no cell instances"):
        check_netlist(empty, THREE_STATE)
