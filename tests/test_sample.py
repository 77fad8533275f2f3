"""The CI sample against the signoff configurations."""

import tomllib
from pathlib import Path

import pytest

from imzed.flow import CONFIGURATIONS, configured_cells
from imzed.kits import get_kit
from imzed.sample import SampleError, read_sample

ROOT = Path(__file__).resolve().parent.parent


def rebuilt_entries(kit) -> set:
    with (ROOT / CONFIGURATIONS[kit.name]).open("rb") as handle:
        return {(entry["committed"], entry["built"]) for entry in tomllib.load(handle).get("rebuilt", [])}


def signoff_corners(kit) -> set:
    with (ROOT / CONFIGURATIONS[kit.name]).open("rb") as handle:
        return {corner["name"] for corner in tomllib.load(handle)["corner"] if corner.get("lib")}


def test_sample_covers_the_plan_and_matches_rebuilt_entries():
    entries = read_sample(ROOT / ".ci" / "sample.toml")
    pending = (ROOT / "signoff" / "pending").read_text()
    for kit_name in CONFIGURATIONS:
        kit = get_kit(kit_name)
        cells = configured_cells(kit)
        written = signoff_corners(kit)
        mine = {entry.corner: entry for entry in entries if entry.kit == kit_name}
        typical = next(corner.name for corner in kit.corners.values() if corner.process == "tt")
        print(kit_name, {corner: entry.cells for corner, entry in mine.items()}, "written:", sorted(written))

        # every cell at the typical corner, ebufn_2 at every corner whose libraries are written
        assert set(mine[typical].cells) == set(cells)
        assert written <= set(mine)
        assert all(kit.full_name("ebufn_2") in mine[corner].cells for corner in written)
        assert all(mine[corner].written == (corner in written) for corner in mine)

        # a left-out corner other than the typical one builds the reference cells alone, for the
        # audit's corner judgement, and they have no three-state output to check at unseen points
        for corner in set(mine) - written - {typical}:
            assert set(mine[corner].cells) == set(kit.reference_names())
            assert set(mine[corner].run_unseen) <= set(kit.reference_names())

        # a corner left out stands on the pending list
        name = Path(CONFIGURATIONS[kit_name]).stem
        for corner in set(kit.corners) - written:
            assert f"\n{name}:liberty:{corner}/present " in pending

        # signoff holds exactly these equal to the committed libraries
        expected = set()
        for corner, entry in mine.items():
            if corner not in written:
                continue
            if set(entry.cells) == set(cells):
                expected.add((f"lib/{kit_name}/{corner}/*.lib", f"build/lib/{kit_name}/{corner}/*.lib"))
            else:
                expected |= {(f"lib/{kit_name}/{corner}/{cell}.lib", f"build/lib/{kit_name}/{corner}/{cell}.lib")
                             for cell in entry.cells}
        assert rebuilt_entries(kit) == expected


@pytest.mark.parametrize("text, message", [
    ('[[sample]]\nkit = "nokit"\ncorner = "tt"\ncells = ["ebufn_2"]\nrun_unseen = []\n', "unknown kit 'nokit'"),
    ('[[sample]]\nkit = "sky130hd"\ncorner = "typ"\ncells = ["ebufn_2"]\nrun_unseen = []\n', "no corner 'typ'"),
    ('[[sample]]\nkit = "sky130hd"\ncorner = "tt"\ncells = ["ebufn_2"]\n', "run_unseen"),
    ('[[sample]]\nkit = "sky130hd"\ncorner = "tt"\ncells = ["ebufn_2"]\nrun_unseen = ["einvp_1"]\n', "does not characterise"),
    ('[[sample]]\nkit = "sky130hd"\ncorner = "tt"\ncells = []\nrun_unseen = []\n', "names no cell"),
    ('[[sample]]\nkit = "sky130hd"\ncorner = "tt"\ncells = ["ebufn_2"]\nrun_unseen = []\nseed = 3\n', "unknown keys"),
    ('[[sample]\n', "cannot read"),
    ('', "names no sample"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    with pytest.raises(SampleError, match=message):
        read_sample(path)


def test_missing_sample_fails(tmp_path):
    with pytest.raises(SampleError, match="cannot read"):
        read_sample(tmp_path / "absent.toml")


def test_lines_say_written_or_left_out(capsys):
    from imzed.sample import main
    assert main([str(ROOT / ".ci" / "sample.toml")]) == 0
    lines = {tuple(line.split()[:2]): line.split() for line in capsys.readouterr().out.splitlines()}
    print(lines)
    assert all(len(fields) == 5 for fields in lines.values())
    assert lines[("sky130hd", "tt")][4] == "written"
    assert lines[("sky130hd", "ff")][4] == "left-out"
    assert lines[("sky130hd", "ff")][3] == "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__buf_1"
    assert lines[("ihp-sg13g2", "fast")][3] == "-"
