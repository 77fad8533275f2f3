"""Twin report of ebufn_2."""

import csv
import gzip
import math
from dataclasses import replace
from pathlib import Path

import pytest

from imzed import twin
from imzed.characterise import Conventions
from imzed.interp import interpolate
from imzed.kits import KITS, get_kit, pdk_root
from imzed.liberty.reader import read_kit_liberty, same_arc_kind
from imzed.measure import RunError
from imzed.run import Pool

ROOT = Path(__file__).parent.parent
HD_LIBRARY = ROOT / "lib" / "sky130hd" / "tt" / "sky130_fd_sc_hd__ebufn_2.lib"
# every hdll corner is left out on the kit median, so its tt library is kept as a test case
HDLL_LIBRARY = ROOT / "tests" / "cases" / "twin" / "sky130_fd_sc_hdll__ebufn_2.tt_025C_1v80.lib"
HDLL_TT = "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"

# the on-grid point of the second method: the fourth hd slew of the data arc and the lightest external load
SLEW_PS = 122.474
TOLERANCE_PS = 3.0


# common grid

def test_external_loads_cut_at_the_largest_hdll_load_and_end_with_it():
    loads = twin.external_loads([3, 4, 6, 10, 20], 2, 12, 3)
    print(loads)
    assert loads == [1, 2, 4, 8, 9]


def test_largest_hdll_load_already_on_the_grid_is_not_added_twice():
    loads = twin.external_loads([3, 4, 6, 10, 20], 2, 11, 3)
    print(loads)
    assert loads == [1, 2, 4, 8]


def test_a_load_just_past_the_cut_is_dropped():
    loads = twin.external_loads([3, 4, 6, 10.0001, 20], 2, 11, 3)
    print(loads)
    assert loads == [1, 2, 4, 8]


def test_a_first_index_at_the_pin_capacitance_is_refused():
    with pytest.raises(twin.TwinError, match="not above"):
        twin.external_loads([2, 4, 6], 2, 11, 3)


@pytest.mark.parametrize("derate, twin_derate", [(0.6, 0.9), (0.9, 0.6)])
def test_twin_slews_keep_the_physical_ramp(derate, twin_derate):
    slews = twin.twin_slews([0.01, 0.2, 1.5], derate, twin_derate)
    print(derate, twin_derate, slews)
    assert [slew * twin_derate for slew in slews] == pytest.approx([0.01 * derate, 0.2 * derate, 1.5 * derate])


@pytest.fixture(scope="module")
def tt():
    print("resolving the tt condition from both kits' Liberty")
    return twin.resolve(["tt"])[0]


def test_the_kits_give_each_arc_one_common_grid(tt):
    print("derates", tt.hd.conventions.derate, tt.hdll.conventions.derate)
    assert tt.hd.conventions.derate != tt.hdll.conventions.derate
    common, hd_only, hdll_only = twin.arc_sets(tt.hd.library.cells[tt.hd.cell], tt.hdll.library.cells[tt.hdll.cell])
    assert [twin.arc_label(key) for key in common] == ["A to Z data", "TE_B to Z enable", "TE_B to Z disable"]
    assert hd_only == hdll_only == []
    hd_pin = tt.hd.library.cells[tt.hd.cell].pins["Z"].capacitance
    hdll_pin = tt.hdll.library.cells[tt.hdll.cell].pins["Z"].capacitance
    for key in common:
        grid = twin.arc_grid(tt, key)
        hd_slews, hd_index = tt.hd.library.arc_index(tt.hd.cell, *key[:3], "cell_rise")
        largest = min(tt.hdll.library.arc_index(tt.hdll.cell, *key[:3], table)[1][-1]
                      for table in ("cell_rise", "cell_fall")) - hdll_pin
        print(twin.arc_label(key), grid)
        assert grid.slews == hd_slews
        assert grid.loads[-1] == pytest.approx(largest)
        assert grid.loads[:-1] == pytest.approx([load - hd_pin for load in hd_index if load - hd_pin < largest])
        assert [slew * tt.hdll.conventions.derate for slew in grid.hdll_slews] == pytest.approx(hd_slews)


@pytest.mark.parametrize("hd_derate, hdll_derate", [(0.6, 0.9), (0.9, 0.6)])
def test_the_grid_converts_slews_by_each_twins_derate(tt, hd_derate, hdll_derate):
    condition = replace(tt, hd=replace(tt.hd, conventions=replace(tt.hd.conventions, derate=hd_derate)),
                        hdll=replace(tt.hdll, conventions=replace(tt.hdll.conventions, derate=hdll_derate)))
    key = ("Z", "A", "combinational", "positive_unate")
    grid = twin.arc_grid(condition, key)
    print(hd_derate, hdll_derate, grid.slews, grid.hdll_slews)
    assert [slew * hdll_derate for slew in grid.hdll_slews] == pytest.approx([slew * hd_derate for slew in grid.slews])


def test_lef_areas_agree_with_each_kits_liberty(tt):
    for side in tt.twins:
        print(side.side, side.area, side.library.cells[side.cell].area)
        assert side.area == pytest.approx(side.library.cells[side.cell].area)
    assert tt.hd.area != tt.hdll.area


def test_a_lef_without_the_macro_is_refused(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO other\n  SIZE 1.000 BY 2.720 ;\nEND other\n")
    with pytest.raises(twin.TwinError, match="no MACRO"):
        twin.macro_area(path, "sky130_fd_sc_hd__ebufn_2")
    assert twin.macro_area(path, "other") == pytest.approx(2.72)


# median, worst and where

SLEWS = [10.0, 100.0]
LOADS = [1.0, 5.0, 20.0]
HD = [[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]]


@pytest.mark.parametrize("differences, worst, where, median", [
    ([[9, 1, 2], [3, 4, 5]], 9, (10.0, 1.0), 3.5),
    ([[-9, 1, 2], [3, 4, 5]], -9, (10.0, 1.0), 2.5),
    ([[1, 2, 3], [4, 5, 9]], 9, (100.0, 20.0), 3.5),
    ([[1, 2, 3], [4, 5, -9]], -9, (100.0, 20.0), 2.5),
    ([[8, 1, 2], [3, 4, -9]], -9, (100.0, 20.0), 2.5),
    ([[-9, 1, 2], [3, 4, 8]], -9, (10.0, 1.0), 2.5),
])
def test_median_worst_and_where(differences, worst, where, median):
    hdll = [[hd + difference for hd, difference in zip(row, changes)] for row, changes in zip(HD, differences)]
    points = twin.table_points("tt", "A to Z data", "cell_rise", SLEWS, LOADS, HD, hdll)
    summary = twin.summarise(points)
    print(differences, summary)
    assert summary.median == pytest.approx(median)
    assert summary.worst.difference == pytest.approx(worst)
    assert (summary.worst.slew, summary.worst.load) == where
    hd = HD[SLEWS.index(where[0])][LOADS.index(where[1])]
    assert summary.worst.percent == pytest.approx(100 * worst / hd)
    percents = sorted(100 * change / value for row, changes in zip(HD, differences) for value, change in zip(row, changes))
    assert summary.median_percent == pytest.approx((percents[2] + percents[3]) / 2)


# arc sets

def without_three_state(library, cell):
    """A copy of the library whose cell output Z is never disabled, so it has the data arc alone."""
    kit_cell = library.cells[cell]
    pins = {**kit_cell.pins, "Z": replace(kit_cell.pins["Z"], three_state=None)}
    return replace(library, cells={**library.cells, cell: replace(kit_cell, pins=pins)})


@pytest.mark.parametrize("side", ["hd", "hdll"])
def test_an_arc_of_one_twin_only_is_listed(tt, side):
    other = "hdll" if side == "hd" else "hd"
    changed = getattr(tt, other)
    condition = replace(tt, **{other: replace(changed, library=without_three_state(changed.library, changed.cell))})
    hd, hdll = condition.twins
    sets = {"tt": twin.arc_sets(hd.library.cells[hd.cell], hdll.library.cells[hdll.cell])}
    print(side, "only:", sets["tt"][1 if side == "hd" else 2])

    # report the common data arc on made-up values
    key = ("Z", "A", "combinational", "positive_unate")
    assert sets["tt"][0] == [key]
    points = {("tt", key, table): twin.table_points("tt", "A to Z data", table, SLEWS, LOADS, HD, HD)
              for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    measured = twin.Measured({}, {"Z": {"rise_capacitance": 0.005, "fall_capacitance": 0.0045}}, {"Z": 50000.0})
    grids = {"tt": {key: twin.arc_grid(condition, key)}}
    lines = twin.report_lines("python3 -m imzed.twin --condition tt", "ngspice-45", [condition], grids,
                              {("tt", "hd"): measured, ("tt", "hdll"): measured}, sets, points)
    text = "\n".join(lines)
    print(text)
    assert f"- tt: TE_B to Z enable (negative_unate), present in {side} only" in lines
    assert f"- tt: TE_B to Z disable (positive_unate), present in {side} only" in lines
    assert f"present in {other} only" not in text


# failures before any run

def run_command(tmp_path, capsys) -> tuple[int, str, Path, Path]:
    out = tmp_path / "build"
    report = tmp_path / "reports" / "twin.sky130hdll.md"
    code = twin.main(["--condition", "tt", "--out", str(out), "--report", str(report), "--jobs", "1"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, captured.err, report, out


def assert_nothing_written(report: Path, out: Path):
    assert not report.exists()
    assert not report.parent.exists() or not any(report.parent.iterdir())
    assert not (out / "reports").exists() or not any((out / "reports").iterdir())


def test_a_failed_run_leaves_no_earlier_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(KITS, "sky130hdll", replace(get_kit("sky130hdll"), liberty_dir=str(tmp_path / "nldm")))
    stale = [tmp_path / "reports" / "twin.sky130hdll.md", tmp_path / "build" / "reports" / twin.CSV_NAME]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("an earlier run\n")
    print("running the twin command without an hdll Liberty over an earlier run's outputs")
    code, _, report, out = run_command(tmp_path, capsys)
    assert code == 1
    assert_nothing_written(report, out)


def test_a_missing_hdll_liberty_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(KITS, "sky130hdll", replace(get_kit("sky130hdll"), liberty_dir=str(tmp_path / "nldm")))
    code, error, report, out = run_command(tmp_path, capsys)
    assert code != 0
    assert f"{HDLL_TT}: cannot read" in error
    assert_nothing_written(report, out)


@pytest.mark.parametrize("damage", ["truncated", "garbled inside"])
def test_a_garbled_hdll_liberty_fails_the_command(tmp_path, monkeypatch, capsys, damage):
    kit = get_kit("sky130hdll")
    source = pdk_root() / kit.liberty_dir / HDLL_TT
    folder = tmp_path / "nldm"
    folder.mkdir()
    if damage == "truncated":
        (folder / HDLL_TT).write_bytes(source.read_bytes()[:5000])
    else:
        with gzip.open(source, "rt") as stream:
            text = stream.read()
        start = text.index('cell ("sky130_fd_sc_hdll__ebufn_2")')
        with gzip.open(folder / HDLL_TT, "wt") as stream:
            stream.write(text[:start + 200] + " {{{ " + text[start + 200:])
    monkeypatch.setitem(KITS, "sky130hdll", replace(kit, liberty_dir=str(folder)))
    code, error, report, out = run_command(tmp_path, capsys)
    assert code != 0
    assert HDLL_TT in error
    assert_nothing_written(report, out)


# failed runs

def refused(deck):
    return RunError("deck refused: made up for the test")


def failed_measure(deck):
    # the first delay measure of the first transient fails, the pin capacitance is there
    pincap = {"label": "pincap", "values": {}, "failed": {},
              "echoes": [["capstate", "A", "TE_B=0", "2e-15", "2e-15", "2e-15", "2e-15"],
                         ["capstate", "TE_B", "A=0", "4e-15", "4e-15", "4e-15", "4e-15"],
                         ["capstate", "Z", "A=0,TE_B=1", "5e-15", "5e-15", "4e-15", "4e-15"],
                         ["capstate", "Z", "A=1,TE_B=1", "4.5e-15", "4.5e-15", "3e-15", "6e-15"],
                         ["cap", "Z", "rise", "5e-15"], ["cap", "Z", "fall", "5e-15"]]}
    transient = {"label": "slew 0", "values": {}, "failed": {"de0l0": "meas tran de0l0 failed!"}, "echoes": []}
    return {"segments": [pincap, transient]}


@pytest.mark.spice
@pytest.mark.parametrize("fault", [refused, failed_measure])
def test_a_failed_characterisation_deck_fails_the_command(tmp_path, monkeypatch, capsys, fault):
    class FaultyPool(Pool):
        def run(self, decks):
            return [super(FaultyPool, self).run([deck])[0] if deck.name.endswith("/pull") else fault(deck)
                    for deck in decks]

    print(f"running the pull decks and faking every characterisation deck as {fault.__name__}")
    monkeypatch.setattr(twin, "Pool", FaultyPool)
    code, error, report, out = run_command(tmp_path, capsys)
    assert code != 0
    assert "refused" in error if fault is refused else "measure de0l0 failed" in error
    assert_nothing_written(report, out)


# the command and a second method

@pytest.fixture(scope="module")
def libraries():
    print(f"reading {HD_LIBRARY.name} and {HDLL_LIBRARY.name}")
    return {"hd": read_kit_liberty(HD_LIBRARY, ["sky130_fd_sc_hd__ebufn_2"]),
            "hdll": read_kit_liberty(HDLL_LIBRARY, ["sky130_fd_sc_hdll__ebufn_2"])}


@pytest.fixture(scope="module")
def command_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twin")
    report = folder / "twin.sky130hdll.md"
    arguments = ["--condition", "tt", "--out", str(folder / "build"), "--report", str(report), "--jobs", "2"]
    print("running python3 -m imzed.twin", *arguments)
    code = twin.main(arguments)
    rows = []
    values = folder / "build" / "reports" / twin.CSV_NAME
    if values.is_file():
        with values.open() as stream:
            rows = list(csv.DictReader(stream))
    return code, report, rows


@pytest.mark.spice
def test_the_command_writes_the_report_and_every_point(command_run):
    code, report, rows = command_run
    assert code == 0
    lines = report.read_text().splitlines()
    print("\n".join(lines[:3]))
    assert lines[0].startswith("<!-- Generated by python3 -m imzed.twin --condition tt ")
    assert lines[0].endswith("; do not edit. -->")
    assert lines[2].startswith("# ")
    tables = {(row["arc"], row["table"]) for row in rows}
    assert len(tables) == 10
    assert len(rows) == 10 * 7 * 7


def library_delta(libraries, table: str, slew_ps: float, load_ff: float, derates=None, doubled=None) -> float:
    """hdll minus hd in ps, each library read at the physical slew and at its own index of the external load.

    derates replaces each library's derate, and doubled names a twin whose pin capacitance is counted twice,
    to show what a wrong convention would give."""
    values = {}
    edge = "rise" if "rise" in table else "fall"
    for side, library in libraries.items():
        conventions = Conventions.from_library(library, 1.8)
        derate = (derates or {}).get(side, conventions.derate)
        pin = next(iter(library.cells.values())).pins["Z"]
        own = getattr(pin, f"{edge}_capacitance")
        timing = next(timing for timing in pin.timings if timing.related_pin == "A"
                      and same_arc_kind(timing.timing_type, "combinational", table) and table in timing.tables)
        found = timing.tables[table]
        slew = slew_ps * 1e-12 / conventions.time / derate
        index = load_ff * 1e-15 / conventions.cap + own * (2 if side == doubled else 1)
        value = interpolate(found.index_1, found.index_2, found.values, slew, index) * conventions.time * 1e12
        values[side] = value * derate if "transition" in table else value
    return values["hdll"] - values["hd"]


@pytest.mark.spice
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_a_delta_of_the_report_agrees_with_the_two_libraries(libraries, command_run, table):
    code, _, rows = command_run
    assert code == 0
    data = [row for row in rows if row["arc"] == "A to Z data" and row["table"] == table]
    load = min(float(row["load_ff"]) for row in data)
    row = next(row for row in data if math.isclose(float(row["slew_ps"]), SLEW_PS, rel_tol=1e-6)
               and float(row["load_ff"]) == load)
    reported = float(row["difference_ps"])
    recomputed = library_delta(libraries, table, SLEW_PS, load)

    # each wrong convention must move the delta well past the tolerance, or the check would not see it
    hd_derate = Conventions.from_library(libraries["hd"], 1.8).derate
    wrong = {"hdll pin counted twice": library_delta(libraries, table, SLEW_PS, load, doubled="hdll"),
             "hd pin counted twice": library_delta(libraries, table, SLEW_PS, load, doubled="hd"),
             "hdll read at the hd derate": library_delta(libraries, table, SLEW_PS, load,
                                                         derates={"hdll": hd_derate})}
    print(f"{table} at {SLEW_PS} ps, {load} fF: report {reported:+.2f} ps, libraries {recomputed:+.2f} ps, "
          + ", ".join(f"{name} {value:+.2f} ps" for name, value in wrong.items()))
    for name, value in wrong.items():
        assert abs(value - recomputed) > 2 * TOLERANCE_PS, name
    assert reported == pytest.approx(recomputed, abs=TOLERANCE_PS)
