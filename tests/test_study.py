"""Disable convention study, pure parts."""

import math

import pytest

from imzed.liberty.reader import Table
from imzed.measure import Segment
from imzed.study import (StudyError, decay_time, driven_levels, middle, rc_part, read_measures, study_points,
                         table_value)

VDD = 1.8
OHMS = 50e3
FARADS = 10.6732e-15

# R*C = 50 kohm * 10.6732 fF = 533.66 ps
# 1 to Z from 1.646 V: the node must reach 1.646 - 0.18 = 1.466 V
#   ln(1.646 / 1.466) = ln(1.122783) = 0.115810, so t = 533.66 ps * 0.115810 = 61.803 ps
# 0 to Z from 0.050 V towards 1.8 V: the gap of 1.75 V must shrink to 1.57 V
#   ln(1.75 / 1.57) = ln(1.114650) = 0.108540, so t = 533.66 ps * 0.108540 = 57.924 ps
FALL_FROM_1646 = 61.803e-12
RISE_FROM_0050 = 57.924e-12


def test_hand_value():
    value = decay_time(OHMS, FARADS, 1.646, 0.0, VDD)
    print(f"50 kohm, 10.6732 fF, 1.646 V to ground: {value * 1e12:.3f} ps, hand value 61.803 ps")
    assert value == pytest.approx(FALL_FROM_1646, rel=1e-4)


@pytest.mark.parametrize("levels, rise, fall", [
    # driven 1 further from its rail than driven 0
    ({0: 0.050, 1: 1.646}, RISE_FROM_0050, FALL_FROM_1646),
    # the same gaps the other way round: driven 0 at 0.154 V leaves 1.646 V to VDD, driven 1 at 1.75 V
    ({0: 0.154, 1: 1.75}, FALL_FROM_1646, RISE_FROM_0050),
])
def test_edges(levels, rise, fall):
    got = {edge: rc_part(edge, OHMS, FARADS, levels, VDD) for edge in ("rise", "fall")}
    print(f"levels {levels}: 0 to Z {got['rise'] * 1e12:.3f} ps, 1 to Z {got['fall'] * 1e12:.3f} ps")
    assert rise != pytest.approx(fall, rel=1e-3)
    assert got["rise"] == pytest.approx(rise, rel=1e-4)
    assert got["fall"] == pytest.approx(fall, rel=1e-4)


def test_levels_from_pull_note():
    levels = driven_levels("50000 ohm: driven 0 at 0.050 V, driven 1 at 1.646 V")
    print("read", levels)
    assert levels == {0: 0.050, 1: 1.646}


@pytest.mark.parametrize("detail", [
    None,
    "",
    "50000 ohm",
    "50000 ohm: driven 1 at 1.646 V, driven 0 at 0.050 V",
    "50000 ohm: driven 0 at low V, driven 1 at 1.646 V",
    "50000 ohm: driven 0 at 0.050 V, driven 1 at nan V",
])
def test_garbled_pull_note_fails(detail):
    print(f"pull note {detail!r}")
    with pytest.raises(StudyError):
        driven_levels(detail)


@pytest.mark.parametrize("ohms, farads, start, end, where", [
    (0.0, FARADS, 1.646, 0.0, "zero resistance"),
    (-OHMS, FARADS, 1.646, 0.0, "negative resistance"),
    (OHMS, 0.0, 1.646, 0.0, "zero capacitance"),
    (OHMS, math.nan, 1.646, 0.0, "capacitance not a number"),
    (OHMS, None, 1.646, 0.0, "capacitance missing"),
    (OHMS, FARADS, None, 0.0, "start level missing"),
    (OHMS, FARADS, 0.17, 0.0, "start within 10% of VDD of its end"),
    (OHMS, FARADS, 0.18, 0.0, "start exactly 10% of VDD from its end"),
])
def test_bad_decay_input_fails(ohms, farads, start, end, where):
    print(where)
    with pytest.raises(StudyError):
        decay_time(ohms, farads, start, end, VDD)


def test_unknown_edge_fails():
    with pytest.raises(StudyError):
        rc_part("up", OHMS, FARADS, {0: 0.05, 1: 1.646}, VDD)


def test_missing_level_fails():
    with pytest.raises(StudyError):
        rc_part("fall", OHMS, FARADS, {0: 0.05}, VDD)


def test_missing_or_failed_measure_fails():
    segment = Segment("study", values={"bf0l2": 1.646, "cf0l2": 3.29e-5, "qf0l2": 6e-10},
                      failed={"df0l2": "meas tran df0l2 failed!"})
    print("present", read_measures(segment, "f0l2", "bcq"))
    with pytest.raises(StudyError, match="failed"):
        read_measures(segment, "f0l2", "bd")
    with pytest.raises(StudyError, match="missing"):
        read_measures(segment, "f0l2", "br")


@pytest.mark.parametrize("index, expected", [
    ([0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5], 0.122),
    ([0.0053, 0.0059, 0.0107, 0.0226, 0.0527, 0.128], 0.0226),
    ([0.5], 0.5),
])
def test_middle_is_position_half_the_length(index, expected):
    assert middle(index) == expected


def test_empty_index_fails():
    with pytest.raises(StudyError):
        middle([])


def kit_table() -> Table:
    # corners all differ, so a transposed lookup shows
    return Table(index_1=[1.0, 2.0, 4.0], index_2=[10.0, 20.0, 50.0],
                 values=[[21.0, 61.0, 301.0], [34.0, 84.0, 354.0], [66.0, 136.0, 466.0]], template="t")


def test_points_cover_both_axes_once():
    points = study_points(kit_table())
    print("points", points)
    assert points == [(2.0, 10.0), (2.0, 20.0), (2.0, 50.0), (1.0, 20.0), (4.0, 20.0)]


@pytest.mark.parametrize("slew, load, expected", [
    (2.0, 20.0, 84.0),
    (4.0, 10.0, 66.0),
    (1.0, 50.0, 301.0),
    (0.5, 20.0, None),
    (2.0, 60.0, None),
])
def test_table_value_on_grid_and_outside(slew, load, expected):
    # off-grid points go to imzed.interp.interpolate, whose own tests cover them
    value = table_value(kit_table(), slew, load)
    print(f"({slew}, {load}) -> {value}")
    assert value == expected
