"""Grid refinement choice."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from imzed.refine import (PASSES, TABLES, choose, interval_midpoint, is_open, midpoints, passes_run, record_pass,
                          refine_step, reopen, split_unseen_misses, trial_grid)
from imzed.kits import get_kit

INDEX_1 = [0.01, 0.04, 0.16]
INDEX_2 = [0.001, 0.004, 0.016]


def measure(function, index_1, index_2):
    """Tables of every kind on the grid and its midpoints, from a function of slew and load."""
    fine_1, fine_2 = trial_grid(index_1, index_2)
    table = [[function(slew, load) for load in fine_2] for slew in fine_1]
    return fine_1, fine_2, {name: table for name in TABLES}


def plane(slew, load):
    # every corner differs and bilinear interpolation is exact
    return 0.1 + 0.5 * slew + 20 * load + 40 * slew * load


def test_midpoints_are_geometric():
    assert midpoints([0.01, 0.04, 0.16]) == [0.02, 0.08]


@pytest.mark.parametrize("index", [[0.0, 0.1], [-0.1, 0.1], [0.1, 0.1], [0.2, 0.1], [0.1, float("nan")]])
def test_midpoints_refuse_bad_index(index):
    with pytest.raises(ValueError):
        midpoints(index)


def test_bilinear_table_needs_no_points():
    fine_1, fine_2, tables = measure(plane, INDEX_1, INDEX_2)
    slews, loads, misses = choose(INDEX_1, INDEX_2, fine_1, fine_2, tables)
    print("misses:", misses)
    assert (slews, loads, misses) == ([], [], [])


def bump(where, axis, size):
    """Plane with a bump of the given size at one midpoint of one axis."""
    def function(slew, load):
        value = plane(slew, load)
        if (slew if axis == 1 else load) == where:
            value += size(value)
        return value
    return function


@pytest.mark.parametrize("axis, where", [(1, 0.02), (1, 0.08), (2, 0.002), (2, 0.008)])
def test_bump_adds_its_midpoint_in_either_axis(axis, where):
    fine_1, fine_2, tables = measure(bump(where, axis, lambda value: 0.2 * value), INDEX_1, INDEX_2)
    slews, loads, misses = choose(INDEX_1, INDEX_2, fine_1, fine_2, tables)
    print(axis, where, "adds", slews, loads)
    assert (slews, loads) == (([where], []) if axis == 1 else ([], [where]))
    assert len(misses) == len(TABLES) * (len(INDEX_2 if axis == 1 else INDEX_1) + 2)


@pytest.mark.parametrize("share, missed", [(0.0501, True), (0.0499, False)])
def test_just_past_five_percent(share, missed):
    # values near 0.1 ns, so 5% is 5 ps and above the 2 ps floor; the table reads low by the share
    function = bump(0.08, 1, lambda value: value * share / (1 - share))
    fine_1, fine_2, tables = measure(function, INDEX_1, INDEX_2)
    slews, _, _ = choose(INDEX_1, INDEX_2, fine_1, fine_2, tables)
    assert (slews == [0.08]) is missed


@pytest.mark.parametrize("picoseconds, missed", [(2.01, True), (1.99, False)])
def test_just_past_two_picoseconds(picoseconds, missed):
    # values near 10 ps, where 5% is 0.5 ps and 2 ps is the bound
    def function(slew, load):
        value = 0.01 + 0.001 * slew + 0.01 * load
        return value + picoseconds * 1e-3 if slew == 0.02 else value
    fine_1, fine_2, tables = measure(function, INDEX_1, INDEX_2)
    slews, _, _ = choose(INDEX_1, INDEX_2, fine_1, fine_2, tables)
    assert (slews == [0.02]) is missed


def test_missing_table_or_value_fails():
    fine_1, fine_2, tables = measure(plane, INDEX_1, INDEX_2)
    with pytest.raises(ValueError, match="was not measured"):
        choose(INDEX_1, INDEX_2, fine_1, fine_2, {name: tables[name] for name in TABLES[:3]})
    broken = [row[:] for row in tables["cell_rise"]]
    broken[1][0] = float("nan")
    with pytest.raises(ValueError, match="no value"):
        choose(INDEX_1, INDEX_2, fine_1, fine_2, {**tables, "cell_rise": broken})


def run_passes(function, table=None):
    table = table or dict(note="kit index", index_1=list(INDEX_1), index_2=list(INDEX_2))
    for _ in range(PASSES + 1):
        fine_1, fine_2, tables = measure(function, table["index_1"], table["index_2"])
        done, message = record_pass(table, fine_1, fine_2, tables)
        print(message)
        if done:
            return table
    raise AssertionError("refinement did not stop by its pass count")


def test_curve_converges_within_six_passes():
    table = run_passes(lambda slew, load: 0.02 + 2 * math.sqrt(slew) + 10 * load)
    print(table)
    assert "misses" not in table
    assert table["note"].startswith("kit index; refine added")
    assert 1 < table["passes"] <= PASSES
    assert len(table["index_1"]) > len(INDEX_1)


def step(slew, load):
    # a step between two grid slews is never resolved by midpoints
    return 0.1 + (0.1 if slew > 0.05 else 0.0) + 10 * load


def test_step_still_misses_after_exactly_six_passes():
    table = run_passes(step)
    print(table)
    assert PASSES == 6
    assert table["passes"] == 6
    assert table["misses"].startswith("still misses after 6 passes, after pass 6:")
    assert not is_open(table)


def test_a_seventh_pass_is_refused():
    table = run_passes(step)
    fine_1, fine_2, tables = measure(step, table["index_1"], table["index_2"])
    with pytest.raises(ValueError, match="6 passes"):
        record_pass(table, fine_1, fine_2, tables)


@pytest.mark.spice
def test_still_missing_table_is_never_written(tmp_path):
    from imzed.flow import committed_grids, plan_corner
    from imzed.refine import read_grids, write_grids

    # a table marked by the sixth pass stays out of the plan of the cell
    root = Path(__file__).resolve().parent.parent
    header, tables = read_grids(root / "grids" / "sky130hd.toml")
    for table in tables:
        if (table["cell"], table["corner"], table["related_pin"], table["timing_type"]) == \
                ("sky130_fd_sc_hd__einvp_1", "tt", "TE", "three_state_enable"):
            table.update(passes=6, misses="still misses after 6 passes, after pass 6: 1 midpoints missed")
    write_grids(tmp_path / "grids.toml", header, tables)
    kit = replace(get_kit("sky130hd"), grids_file=str(tmp_path / "grids.toml"))
    _, plans, skipped = plan_corner(kit, "tt", ["sky130_fd_sc_hd__einvp_1"], tmp_path / "build",
                                    grids=committed_grids(kit))
    print("skipped:", skipped)
    assert all(arc.timing_type != "three_state_enable" for arc in plans[0].arcs)
    assert any("/Z/TE/three_state_enable/" in name and "after 6 passes" in reason for name, reason in skipped)


@pytest.mark.parametrize("misses, passes", [
    ("still misses after 3 passes, after pass 3: 7 midpoints missed, worst cell_rise -32.62%", 3),
    ("after pass 1: 35 midpoints missed, worst cell_fall -52.12%", 1),
])
def test_refinement_goes_on_from_its_last_pass(misses, passes):
    # tables written when the limit was three passes, or cut short after one
    note = "kit index; refine added 7 index values" if misses.startswith("still") else "kit index"
    table = dict(note=note, index_1=list(INDEX_1), index_2=list(INDEX_2), misses=misses)
    if not misses.startswith("still"):
        table["passes"] = passes
    assert is_open(table) and passes_run(table) == passes
    if "; refine added" in table["note"]:
        reopen(table)
    assert table["note"] == "kit index" and not table["misses"].startswith("still")
    run_passes(step, table)
    print(table)
    assert table["passes"] == PASSES
    assert table["misses"].startswith(f"still misses after {PASSES} passes, after pass {PASSES}:")


def test_finished_table_is_not_refined_again():
    table = run_passes(lambda slew, load: 0.02 + 2 * math.sqrt(slew) + 10 * load)
    assert not is_open(table)
    assert not is_open(dict(note="kit index; refine added 2 index values", index_1=[], index_2=[]))


def test_miss_inside_a_cell_adds_both_coordinates():
    def function(slew, load):
        return plane(slew, load) + (0.05 if (slew, load) == (0.08, 0.008) else 0.0)
    fine_1, fine_2, tables = measure(function, INDEX_1, INDEX_2)
    slews, loads, _ = choose(INDEX_1, INDEX_2, fine_1, fine_2, tables)
    assert (slews, loads) == ([0.08], [0.008])


@pytest.mark.spice
def test_table_still_missing_is_left_out(tmp_path):
    from imzed.flow import committed_grids, plan_corner
    from imzed.refine import read_grids, write_grids

    # copy the committed grids and mark one table as still missing
    root = Path(__file__).resolve().parent.parent
    header, tables = read_grids(root / "grids" / "sky130hd.toml")
    for table in tables:
        if (table["cell"], table["related_pin"], table["timing_type"]) == ("sky130_fd_sc_hd__ebufn_2", "A", "combinational"):
            table["misses"] = "still misses after 3 passes, after pass 3: 1 midpoints missed, worst cell_rise +9.00%"
    write_grids(tmp_path / "grids.toml", header, tables)
    kit = replace(get_kit("sky130hd"), grids_file=str(tmp_path / "grids.toml"))

    _, plans, skipped = plan_corner(kit, "tt", ["sky130_fd_sc_hd__ebufn_2"], tmp_path / "build",
                                    grids=committed_grids(kit))
    print("skipped:", skipped)
    assert [arc.related_pin for arc in plans[0].arcs] == ["TE_B"]
    assert any(name.endswith("/Z/A/combinational/positive_unate") and "still misses" in reason
               for name, reason in skipped)


def test_arcs_sharing_a_grid_add_the_union_of_their_midpoints():
    # a when arc that bends at one slew midpoint and its default arc that bends at one load midpoint
    fine_1, fine_2, first = measure(bump(0.02, 1, lambda value: 0.2 * value), INDEX_1, INDEX_2)
    _, _, second = measure(bump(0.008, 2, lambda value: 0.2 * value), INDEX_1, INDEX_2)
    for order in ([first, second], [second, first]):
        table = {"index_1": list(INDEX_1), "index_2": list(INDEX_2), "note": "kit index"}
        done, added, message = refine_step(table, 1, fine_1, fine_2, order)
        print(message)
        assert not done and added == 2
        assert table["index_1"] == [0.01, 0.02, 0.04, 0.16]
        assert table["index_2"] == [0.001, 0.004, 0.008, 0.016]


def test_arcs_sharing_a_grid_pass_only_together():
    fine_1, fine_2, flat = measure(plane, INDEX_1, INDEX_2)
    _, _, bent = measure(bump(0.08, 1, lambda value: 0.2 * value), INDEX_1, INDEX_2)
    for order in ([flat, bent], [bent, flat]):
        table = {"index_1": list(INDEX_1), "index_2": list(INDEX_2), "note": "kit index"}
        done, _, _ = refine_step(table, 1, fine_1, fine_2, order)
        assert not done and table["index_1"] == [0.01, 0.04, 0.08, 0.16]


def test_saving_a_pass_keeps_the_tables_of_other_commands(tmp_path):
    from imzed.refine import grid_key, read_grids, save_tables, write_grids

    first = dict(cell="a", corner="tt", output="Z", related_pin="A", timing_type="combinational", note="kit index",
                 index_1=[0.01, 0.1], index_2=[0.001, 0.01])
    second = dict(first, corner="ss")
    path = tmp_path / "grids.toml"
    write_grids(path, ["# test grids"], [first, second])

    # another command refines ss meanwhile, this one finishes a pass on tt
    _, tables = read_grids(path)
    other = [dict(table) for table in tables]
    other[1]["index_1"] = [0.01, 0.0316228, 0.1]
    write_grids(path, ["# test grids"], other)
    mine = {grid_key(table): table for table in tables}
    mine[grid_key(first)].update(index_2=[0.001, 0.00316228, 0.01], passes=1, added=1)
    save_tables(path, mine, {grid_key(first)})

    header, saved = read_grids(path)
    print(saved)
    assert header == ["# test grids"]
    assert saved[0]["index_2"] == [0.001, 0.00316228, 0.01] and saved[0]["passes"] == 1
    assert saved[1]["index_1"] == [0.01, 0.0316228, 0.1]
def unseen_report(path, lines):
    body = ["# test report", "# library cell sha256 " + "0" * 64] + lines
    path.write_text("\n".join(body) + "\n")
    return path


def grid_table(**fields):
    table = dict(cell="cell", corner="tt", output="Z", related_pin="TE_B", timing_type="three_state_disable",
                 note="kit index; refine added 2 index values", index_1=[0.01, 0.04, 0.16],
                 index_2=[0.001, 0.004, 0.016])
    table.update(fields)
    return table


FAIL = ("FAIL  sky130hd/tt/cell/Z/TE_B/three_state_disable/positive_unate/cell_fall  FAIL: 100 points, 1 misses, "
        "0 missing, 0 not finite; worst at slew {slew} load {load}: table 0.0294 reference 0.0272 "
        "(+8.07%, +2.198 ps, 1.10 of its bound)")


@pytest.mark.parametrize("slew, load, index_1, index_2", [
    # off the grid in the load only, at the first slew, as the sg13g2 fast disable miss
    (0.01, 0.0025, [0.01, 0.04, 0.16], [0.001, 0.002, 0.004, 0.016]),
    # off the grid in the slew only, in the last interval
    (0.13, 0.004, [0.01, 0.04, 0.08, 0.16], [0.001, 0.004, 0.016]),
    # off the grid in both
    (0.025, 0.013, [0.01, 0.02, 0.04, 0.16], [0.001, 0.004, 0.008, 0.016]),
])
def test_unseen_miss_adds_the_midpoint_of_its_interval(tmp_path, slew, load, index_1, index_2):
    table = grid_table(passes=2)
    by_key = {("cell", "tt", "Z", "TE_B", "three_state_disable"): table}
    report = unseen_report(tmp_path / "unseen.txt", [FAIL.format(slew=slew, load=load)])
    assert split_unseen_misses(report, "sky130hd", "tt", by_key, set(by_key)) == 1
    print(table)
    assert (table["index_1"], table["index_2"]) == (index_1, index_2)

    # the table is open again and goes on from its third pass
    assert is_open(table) and passes_run(table) == 2 and table["note"] == "kit index"


def test_unseen_pass_or_other_corner_adds_nothing(tmp_path):
    table = grid_table(passes=2)
    by_key = {("cell", "tt", "Z", "TE_B", "three_state_disable"): table}
    lines = [FAIL.format(slew=0.025, load=0.013).replace("FAIL", "pass"),
             FAIL.format(slew=0.025, load=0.013).replace("sky130hd/tt/", "sky130hd/ss/")]
    report = unseen_report(tmp_path / "unseen.txt", lines)
    assert split_unseen_misses(report, "sky130hd", "tt", by_key, set(by_key)) == 0
    assert table["index_1"] == [0.01, 0.04, 0.16] and not is_open(table)


def test_unseen_miss_with_no_pass_left_is_not_reopened(tmp_path):
    table = grid_table(passes=6)
    by_key = {("cell", "tt", "Z", "TE_B", "three_state_disable"): table}
    report = unseen_report(tmp_path / "unseen.txt", [FAIL.format(slew=0.025, load=0.013)])
    assert split_unseen_misses(report, "sky130hd", "tt", by_key, set(by_key)) == 0
    assert not is_open(table)


def test_garbled_unseen_report_fails(tmp_path):
    from imzed.owncheck import EvidenceError

    by_key = {("cell", "tt", "Z", "TE_B", "three_state_disable"): grid_table()}
    garbled = unseen_report(tmp_path / "garbled.txt", ["FAIL"])
    with pytest.raises(EvidenceError, match="unparsed"):
        split_unseen_misses(garbled, "sky130hd", "tt", by_key, set(by_key))
    no_point = unseen_report(tmp_path / "no_point.txt", [FAIL.split("; worst")[0]])
    with pytest.raises(ValueError, match="no miss count or worst point"):
        split_unseen_misses(no_point, "sky130hd", "tt", by_key, set(by_key))
    with pytest.raises(EvidenceError, match="cannot read"):
        split_unseen_misses(tmp_path / "missing.txt", "sky130hd", "tt", by_key, set(by_key))


@pytest.mark.parametrize("value, expected", [(0.0025, 0.002), (0.001, None), (0.016, None), (0.01, 0.008)])
def test_interval_midpoint(value, expected):
    assert interval_midpoint([0.001, 0.004, 0.016], value) == expected


@pytest.mark.parametrize("value", [0.0005, 0.02, float("nan")])
def test_interval_midpoint_outside_the_index_fails(value):
    with pytest.raises(ValueError):
        interval_midpoint([0.001, 0.004, 0.016], value)


@pytest.mark.parametrize("first, second", [(0.03, 0.045), (0.045, 0.03)])
def test_worst_midpoint_is_the_largest_share_in_either_order(first, second):
    # two bumps within the bound, one at each slew midpoint, the larger one taken
    def function(slew, load):
        value = plane(slew, load)
        return value * (1 + {0.02: first, 0.08: second}.get(slew, 0.0))
    fine_1, fine_2, tables = measure(function, INDEX_1, INDEX_2)
    worst_point = []
    _, _, misses = choose(INDEX_1, INDEX_2, fine_1, fine_2, {name: tables[name] for name in TABLES},
                          worst_point=worst_point)
    print(worst_point)
    assert not misses
    share, _, slew, _, _, _ = worst_point[0]
    assert slew == (0.08 if second > first else 0.02)
    assert 0.5 < share < 1.0
    table = dict(note="kit index", index_1=list(INDEX_1), index_2=list(INDEX_2))
    done, message = record_pass(table, fine_1, fine_2, tables)
    assert done and table["worst"].startswith(f"{share:.2f} of its bound")


def test_unseen_failure_without_a_miss_adds_nothing(tmp_path):
    table = grid_table(passes=2)
    by_key = {("cell", "tt", "Z", "TE_B", "three_state_disable"): table}
    line = FAIL.format(slew=0.025, load=0.013).replace("1 misses, 0 missing", "0 misses, 3 missing")
    report = unseen_report(tmp_path / "unseen.txt", [line])
    assert split_unseen_misses(report, "sky130hd", "tt", by_key, set(by_key)) == 0
    assert table["index_1"] == [0.01, 0.04, 0.16] and not is_open(table)
