"""The action kit corner unlike the device models, the left-out corner and the audit's own median."""

import json
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from imzed.audit.command import report_figure, reference_rows, signoff_lines
from imzed.audit.corners import UNLIKE_PCT, judge_corner, note_lines, ratio_lines, unlike_rule
from imzed.audit.findings import (CORNER_LEFT_OUT, NONE, UNLIKE_CORNER, CornerMedian, Entry, FindingsError, Row,
                                  corner_findings, own_median, read_inputs)
from imzed.flow import UsageError, configured_corners, left_out_corner
from imzed.kits import get_kit
from imzed.liberty.reader import TABLE_NAMES, read_kit_liberty

ROOT = Path(__file__).resolve().parent.parent
KIT = get_kit("sky130hd")
INV, BUF = KIT.reference_names()
EBUFN = "sky130_fd_sc_hd__ebufn_2"
TYPICAL = 0.85


def row(cell, corner, table, ratios, arc_class="data", measured=1.0) -> Row:
    found = Row("sky130hd", corner, cell, "Y", "A", "combinational", "negative_unate", "", table, arc_class,
                "in library")
    found.entries = [Entry(None, None, ratio * measured, measured, ratio - 1) for ratio in ratios]
    found.actions.append(NONE)
    return found


def reference(corner, ratio_of) -> list[Row]:
    """Rows of both reference cells at one corner, every table at the ratio that ratio_of gives per cell."""
    return [row(cell, corner, table, [ratio_of(cell)] * 3) for cell in (INV, BUF) for table in TABLE_NAMES]


def audited(error, table="cell_rise", corner="ff") -> Row:
    return row(EBUFN, corner, table, [1 + error, 1 + error, 1 + 2 * error], arc_class="enable")


def judged(shift, error, kit=KIT, order=1) -> Row:
    at_corner = reference("ff", lambda cell: TYPICAL * (1 + shift))
    at_typical = reference("tt", lambda cell: TYPICAL)
    judgement = judge_corner(kit, "ff", at_corner[::order], at_typical[::order])
    target = audited(error)
    unlike_rule(target, judgement, kit)
    print(judgement.text(), target.actions, target.evidence)
    return target


# the threshold, both sides and both directions

@pytest.mark.parametrize("shift, error, fires", [
    (UNLIKE_PCT / 100 + 0.001, 0.05, True),      # kit relatively slower at the corner, row slower
    (UNLIKE_PCT / 100 - 0.001, 0.05, False),
    (-UNLIKE_PCT / 100 - 0.001, -0.05, True),    # kit relatively faster, row faster
    (-UNLIKE_PCT / 100 + 0.001, -0.05, False),
    (UNLIKE_PCT / 100 + 0.001, -0.05, False),    # moved the other way from the row's error
    (-UNLIKE_PCT / 100 - 0.001, 0.05, False),
])
def test_threshold(shift, error, fires):
    target = judged(shift, error)
    assert (UNLIKE_CORNER in target.actions) == fires
    assert (NONE in target.actions) != fires


@pytest.mark.parametrize("order", [1, -1])
def test_rows_in_both_orders(order):
    # the reference rows given before or after each other, and the audited row read either way
    at_corner = reference("ff", lambda cell: TYPICAL * 0.85)
    at_typical = reference("tt", lambda cell: TYPICAL)
    rows = [audited(-0.2)] + at_corner
    rows = rows[::order]
    judgement = judge_corner(KIT, "ff", rows, at_typical[::order])
    for found in rows:
        unlike_rule(found, judgement, KIT)
    flagged = sorted((found.cell, found.table) for found in rows if UNLIKE_CORNER in found.actions)
    print(flagged)
    # the audited row and every reference row, all at ratio 0.85 of typical
    assert (EBUFN, "cell_rise") in flagged
    assert len(flagged) == 1 + 2 * len(TABLE_NAMES)


@pytest.mark.parametrize("cells", [("inv_1", "buf_1"), ("buf_1", "inv_1")])
def test_unequal_reference_cells_in_both_orders(cells):
    # inv_1 moves by -20%, buf_1 by -2%: the pooled median of six entries lies between, at -11%
    kit = replace(KIT, reference_cells=cells)
    moves = {INV: 0.80, BUF: 0.98}
    at_corner = reference("ff", lambda cell: TYPICAL * moves[cell])
    at_typical = reference("tt", lambda cell: TYPICAL)
    judgement = judge_corner(kit, "ff", at_corner, at_typical)
    ratio = judgement.ratios["cell_rise"]
    print(ratio)
    assert ratio.shift == pytest.approx((0.80 + 0.98) / 2 - 1)
    assert ratio.by_cell[INV] == pytest.approx((TYPICAL * 0.80, TYPICAL))
    assert ratio.by_cell[BUF] == pytest.approx((TYPICAL * 0.98, TYPICAL))
    target = audited(-0.3)
    unlike_rule(target, judgement, kit)
    assert UNLIKE_CORNER in target.actions
    lines = ratio_lines([judgement], kit)
    print("\n".join(lines))
    assert len(lines) == 2 + len(TABLE_NAMES)
    assert all("-11.0%" in line for line in lines[2:])
    assert "inv_1 0.680 at ff, 0.850 at tt" in target.evidence[0]


def test_ratio_by_hand():
    # inv_1 entries 0.8, 0.9 and 1.3, buf_1 0.7, 0.95 and 1.0: pooled median of six is (0.9 + 0.95) / 2
    at_corner = [row(INV, "ff", table, [0.8, 1.3, 0.9]) for table in TABLE_NAMES] \
        + [row(BUF, "ff", table, [1.0, 0.7, 0.95]) for table in TABLE_NAMES]
    at_typical = reference("tt", lambda cell: 1.0)
    judgement = judge_corner(KIT, "ff", at_corner, at_typical)
    ratio = judgement.ratios["fall_transition"]
    assert ratio.corner == pytest.approx(0.925)
    assert ratio.by_cell[INV][0] == pytest.approx(0.9)
    assert ratio.by_cell[BUF][0] == pytest.approx(0.95)
    assert ratio.entries == (6, 6)
    assert ratio.shift == pytest.approx(-0.075)


def test_ratio_of_measured_values_not_errors():
    # shipped 1.7 against measured 2.0 is a ratio of 0.85, whatever the stored error says
    found = row(INV, "tt", "cell_rise", [0.85], measured=2.0)
    assert found.entries[0].shipped == pytest.approx(1.7)
    judgement = judge_corner(KIT, "ff", reference("ff", lambda cell: 0.85 * 1.2),
                             [found] + [row(cell, "tt", table, [0.85]) for cell in (INV, BUF)
                                        for table in TABLE_NAMES if (cell, table) != (INV, "cell_rise")])
    assert judgement.ratios["cell_rise"].typical == pytest.approx(0.85)


# corners that are not judged

def test_typical_corner_never_raises():
    at_typical = reference("tt", lambda cell: TYPICAL)
    judgement = judge_corner(KIT, "tt", reference("tt", lambda cell: 0.5), at_typical)
    target = audited(-0.5, corner="tt")
    unlike_rule(target, judgement, KIT)
    assert judgement.note and "typical corner is the reference" in judgement.text()
    assert UNLIKE_CORNER not in target.actions


def test_no_reference_cell_says_so():
    judgement = judge_corner(KIT, "ff", None, reference("tt", lambda cell: TYPICAL),
                             missing="no measured results of the reference cells at ff (results/ff/inv_1.json)")
    target = audited(-0.5)
    unlike_rule(target, judgement, KIT)
    print(judgement.text())
    assert UNLIKE_CORNER not in target.actions
    assert "not judged" in judgement.text() and "no measured results" in judgement.text()
    assert ratio_lines([judgement], KIT) == []
    assert len(note_lines([judgement])) == 1 and "no measured results" in note_lines([judgement])[0]


def test_reference_cell_without_a_table_is_not_judged():
    at_corner = [found for found in reference("ff", lambda cell: 0.5) if (found.cell, found.table)
                 != (BUF, "rise_transition")]
    judgement = judge_corner(KIT, "ff", at_corner, reference("tt", lambda cell: TYPICAL))
    target = audited(-0.5)
    unlike_rule(target, judgement, KIT)
    assert judgement.note and "rise_transition" in judgement.note and BUF in judgement.note
    assert UNLIKE_CORNER not in target.actions


def test_rows_without_a_reference_table_are_not_flagged():
    at_corner = reference("ff", lambda cell: TYPICAL * 0.5)
    judgement = judge_corner(KIT, "ff", at_corner, reference("tt", lambda cell: TYPICAL))
    capacitance = Row("sky130hd", "ff", EBUFN, "Z", "", "", "", "", "rise_capacitance", "capacitance", "in library",
                      entries=[Entry(None, None, 1.0, 2.0, -0.5)], actions=[NONE])
    empty = audited(-0.5)
    empty.entries = []
    for target in (capacitance, empty):
        unlike_rule(target, judgement, KIT)
        assert target.actions == [NONE]


def test_non_positive_reference_values_are_left_out_and_counted():
    # inv_1's first cell_rise entry is a delay below zero in both tables, as at a slow edge and a small
    # load; buf_1's is zero in the kit; neither enters the ratio, and both are counted
    at_corner = reference("ff", lambda cell: 0.5)
    at_corner[0].entries[0] = Entry(None, None, -0.03, -0.02, -0.5)
    at_corner[len(TABLE_NAMES)].entries[1] = Entry(None, None, 0.0, 0.01, -1.0)
    judgement = judge_corner(KIT, "ff", at_corner, reference("tt", lambda cell: TYPICAL))
    ratio = judgement.ratios["cell_rise"]
    print(ratio)
    assert ratio.entries == (4, 6) and ratio.skipped == (2, 0)
    assert ratio.corner == pytest.approx(0.5)
    assert "| 4 (6 at tt) | 2 (0 at tt) |" in ratio_lines([judgement], KIT)[2]


def test_reference_table_of_only_non_positive_values_is_not_judged():
    at_corner = reference("ff", lambda cell: 0.5)
    at_corner[0].entries = [Entry(None, None, -0.03, -0.02, -0.5)]
    judgement = judge_corner(KIT, "ff", at_corner, reference("tt", lambda cell: TYPICAL))
    assert judgement.note and f"{INV} at ff" in judgement.note


@pytest.mark.parametrize("shipped, measured", [(float("nan"), 1.0), (1.0, float("inf"))])
def test_non_finite_reference_value_fails(shipped, measured):
    at_corner = reference("ff", lambda cell: 0.5)
    at_corner[0].entries[0] = Entry(None, None, shipped, measured, 0.0)
    with pytest.raises(FindingsError, match="no kit over measured ratio"):
        judge_corner(KIT, "ff", at_corner, reference("tt", lambda cell: TYPICAL))


# the left-out corner

def test_left_out_corner_reason_from_pending(tmp_path):
    corners = configured_corners(KIT)
    print(corners)
    assert corners["tt"] and not corners["ff"] and not corners["ss"]
    assert left_out_corner(KIT, "tt") is None
    assert left_out_corner(KIT, "ff").startswith("the ff corner is left out")
    pending = tmp_path / "pending"
    pending.write_text("sky130hd:liberty:ss/present    the ss corner is left out\n")
    with pytest.raises(UsageError, match="0 rows sky130hd:liberty:ff/present"):
        left_out_corner(KIT, "ff", pending)
    pending.write_text("sky130hd:liberty:ff/present\n")
    with pytest.raises(UsageError, match="gives no reason"):
        left_out_corner(KIT, "ff", pending)


def left_out_folders(tmp_path, cells):
    """Results of committed tt libraries, filed as if measured at a left-out tt corner."""
    from tests.test_findings import result_of
    libs, out = tmp_path / "lib", tmp_path / "out"
    (out / "results" / "sky130hd" / "tt").mkdir(parents=True)
    (out / "reports").mkdir()
    (out / "reports" / "left_out.sky130hd.tt.txt").write_text("")
    for cell in cells:
        library = read_kit_liberty(ROOT / "lib" / "sky130hd" / "tt" / f"{cell}.lib", [cell])
        (out / "results" / "sky130hd" / "tt" / f"{cell}.json").write_text(json.dumps(result_of(library, cell)))
    # a written library beside them must not be read
    (libs / "sky130hd" / "tt").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "sky130hd" / "tt" / f"{EBUFN}.lib", libs / "sky130hd" / "tt")
    return libs, out


def test_left_out_corner_rows(tmp_path):
    libs, out = left_out_folders(tmp_path, [EBUFN])
    inputs = read_inputs(KIT, "tt", [EBUFN], libs, out, "the tt corner is left out: planted")
    assert inputs.written[EBUFN] is None
    rows = corner_findings(KIT, "tt", [EBUFN], inputs, None)
    assert rows and all(found.status == f"not in library: {CORNER_LEFT_OUT}: the tt corner is left out: planted"
                        for found in rows)
    timed = [found for found in rows if found.table in TABLE_NAMES]
    assert all(found.entries and found.measured is not None for found in timed)

    # the own median takes these rows only because the corner is left out
    median, count = own_median(rows, "tt", left_out=True)
    assert count > 0 and median is not None
    assert own_median(rows, "tt", left_out=False) == (None, 0)


def test_left_out_corner_needs_results(tmp_path):
    libs, out = left_out_folders(tmp_path, [])
    with pytest.raises(FindingsError, match="left out of the libraries"):
        read_inputs(KIT, "tt", [EBUFN], libs, out, "the tt corner is left out: planted")


def test_reference_rows_without_results(tmp_path):
    libs, out = left_out_folders(tmp_path, [EBUFN])
    rows, missing = reference_rows(KIT, "tt", libs, out, None)
    assert rows is None and "no measured results of the reference cells at tt" in missing


def test_own_median_by_hand():
    # |errors| 0.1, 0.3 and 0.2 of two tables in the library; a capacitance and a disable entry are not taken
    rows = [row(EBUFN, "tt", "cell_rise", [1.1, 0.7]), row(EBUFN, "tt", "cell_fall", [1.2]),
            row(EBUFN, "tt", "cell_rise", [3.0], arc_class="disable"),
            row(EBUFN, "ff", "cell_rise", [5.0])]
    left = row(EBUFN, "tt", "fall_transition", [1.9])
    left.status = "not in library: planted"
    median, count = own_median(rows + [left], "tt", left_out=False)
    assert (median, count) == (pytest.approx(0.2), 3)
    median, count = own_median(rows + [left], "tt", left_out=True)
    assert (median, count) == (pytest.approx(0.25), 4)


# signoff's report

@pytest.mark.parametrize("text", [None, "", "{", '{"figures": {}}', '{"figures": {"kit_median_error_tt_extracted_pct": "8"}}'])
def test_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FindingsError):
        report_figure(path, "kit_median_error_tt_extracted_pct")


def test_signoff_lines_fail_without_reference(tmp_path):
    from imzed.audit.findings import CornerInputs, LeftOut
    from imzed.liberty.reader import read_kit
    inputs = CornerInputs(kit_library=read_kit(KIT, "tt", [EBUFN]), written={}, results={}, left_out=LeftOut())
    median = CornerMedian("tt", None)
    lines, failure = signoff_lines(KIT, "tt", [], inputs, tmp_path, median)
    print(failure)
    assert failure and "could not be compared" in failure and median.signoff is None


def test_brief_evidence_of_the_summary():
    from imzed.audit.findings import RECHARACTERISE, recharacterise_rule
    target = judged(UNLIKE_PCT / 100 + 0.05, 0.3)
    recharacterise_rule(target, "extracted")
    print(target.evidence, target.brief_evidence())
    assert target.actions == [UNLIKE_CORNER, RECHARACTERISE]
    assert len(target.evidence) == 2
    assert target.brief_evidence() == [f"{UNLIKE_CORNER}: reference cells' cell_rise +15.0% against tt"]


@pytest.mark.parametrize("text, message", [
    ("[[corner]\n", "cannot read the corners"),
    ('[[corner]]\nname = "tt"\n[[corner]]\nname = "nokit"\n', "corners nokit that kit sky130hd lacks"),
    ('[library]\ncells = []\n', "cannot read the corners"),
])
def test_garbled_configuration_fails(tmp_path, monkeypatch, text, message):
    import imzed.flow
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sky130hd.toml").write_text(text)
    monkeypatch.setattr(imzed.flow, "ROOT", tmp_path)
    with pytest.raises(UsageError, match=message):
        configured_corners(KIT)
