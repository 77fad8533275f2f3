"""Table check at unseen points."""

import math

import pytest

from imzed.accuracy import check_grid, check_points, compare_table, entry_miss, relative_error
from imzed.interp import interpolate

SKY130_SLEWS = [0.0100, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
SKY130_LOADS = [0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191]

SLEWS = [0.01, 0.05, 0.25]
LOADS = [0.002, 0.01, 0.05]
DELAYS = [
    [0.120, 0.310, 1.020],
    [0.160, 0.360, 1.110],
    [0.290, 0.520, 1.330],
]
SMALL_DELAYS = [
    [0.018, 0.021, 0.030],
    [0.019, 0.023, 0.033],
    [0.022, 0.027, 0.038],
]


def exact(index_1, index_2, values):
    _, _, points = check_grid(index_1, index_2)
    return {point: interpolate(index_1, index_2, values, *point) for point in points}


def at(slew, load):
    """Check-grid point of SLEWS and LOADS nearest the written one."""
    _, _, points = check_grid(SLEWS, LOADS)
    point = min(points, key=lambda p: abs(p[0] - slew) / slew + abs(p[1] - load) / load)
    assert point == pytest.approx((slew, load), rel=1e-12), f"({slew}, {load}) is no check point"
    return point


def test_check_points_sit_at_half_and_three_quarters():
    points = check_points([1.0, 3.0, 11.0])
    print("check points", points)
    assert points == [2.0, 2.5, 7.0, 9.0]
    assert check_points([0.5]) == []


@pytest.mark.parametrize("index", [SKY130_SLEWS, SKY130_LOADS])
def test_check_points_miss_every_geometric_midpoint(index):
    midpoints = [math.sqrt(low * high) for low, high in zip(index, index[1:])]
    points = check_points(index)
    assert len(points) == 2 * (len(index) - 1)
    for point in points:
        nearest = min(abs(point - midpoint) / midpoint for midpoint in midpoints)
        assert nearest > 1e-9, f"check point {point} lies on a geometric midpoint"
        assert all(abs(point - node) / node > 1e-9 for node in index)
    print(f"{len(points)} check points, none on {len(midpoints)} geometric midpoints")

    # place one point inside the last interval
    assert index[-2] < points[-1] < index[-1]
    assert points[-1] == pytest.approx(index[-2] + 0.75 * (index[-1] - index[-2]))


def test_check_grid_leaves_out_grid_nodes():
    slews, loads, points = check_grid(SLEWS, LOADS)
    print(len(slews), "slews", len(loads), "loads", len(points), "points")
    assert slews == pytest.approx([0.01, 0.03, 0.04, 0.05, 0.15, 0.2, 0.25], rel=1e-12)
    assert loads == pytest.approx([0.002, 0.006, 0.008, 0.01, 0.03, 0.04, 0.05], rel=1e-12)
    assert len(points) == 7 * 7 - 3 * 3
    assert not any(slew in SLEWS and load in LOADS for slew, load in points)

    # cover each axis alone and both together
    slew_only = [p for p in points if p[0] not in SLEWS and p[1] in LOADS]
    load_only = [p for p in points if p[0] in SLEWS and p[1] not in LOADS]
    both = [p for p in points if p[0] not in SLEWS and p[1] not in LOADS]
    print("each axis", len(slew_only), len(load_only), "both", len(both))
    assert (len(slew_only), len(load_only), len(both)) == (12, 12, 16)


def test_garbled_index_fails():
    for index in ([], [0.1, 0.1], [0.2, 0.1], [0.1, math.nan]):
        with pytest.raises(ValueError) as error:
            check_points(index)
        print("refused:", error.value)
    with pytest.raises(ValueError, match="no unseen points"):
        check_grid([0.1], [0.2])


def test_relative_error():
    assert relative_error(1.05, 1.0) == pytest.approx(0.05)
    assert relative_error(0.95, 1.0) == pytest.approx(-0.05)
    assert relative_error(-0.9, -1.0) == pytest.approx(0.1)
    for table_value, reference in [(1.0, 0.0), (1.0, math.nan), (math.nan, 1.0)]:
        with pytest.raises(ValueError):
            relative_error(table_value, reference)


def test_entry_at_percent_bound():
    # 5% of 1 ns is 50 ps, well over 2 ps
    assert not entry_miss(1.0499, 1.0)
    assert entry_miss(1.0501, 1.0)
    assert not entry_miss(0.9501, 1.0)
    assert entry_miss(0.9499, 1.0)


def test_entry_at_picosecond_bound():
    # 5% of 20 ps is 1 ps, so the 2 ps bound governs
    assert not entry_miss(0.02199, 0.020)
    assert entry_miss(0.02201, 0.020)
    assert not entry_miss(0.01801, 0.020)
    assert entry_miss(0.01799, 0.020)

    # take the same bound in a library timed in picoseconds
    assert not entry_miss(21.99, 20.0, time_unit_s=1e-12)
    assert entry_miss(22.01, 20.0, time_unit_s=1e-12)


def test_entry_with_garbled_input_fails():
    for args in [(math.nan, 1.0), (1.0, math.nan), (1.0, math.inf)]:
        with pytest.raises(ValueError):
            entry_miss(*args)
    with pytest.raises(ValueError):
        entry_miss(1.0, 1.0, pct=-1.0)
    with pytest.raises(ValueError):
        entry_miss(1.0, 1.0, time_unit_s=0.0)


def test_exact_table_passes():
    report = compare_table(SLEWS, LOADS, DELAYS, exact(SLEWS, LOADS, DELAYS))
    print(report.summary())
    assert report.passed
    assert report.count == 40
    assert report.worst_ratio == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False)])
def test_table_at_percent_bound(factor, passed):
    measured = exact(SLEWS, LOADS, DELAYS)
    point = at(0.2, 0.04)
    measured[point] = interpolate(SLEWS, LOADS, DELAYS, *point) / factor
    report = compare_table(SLEWS, LOADS, DELAYS, measured)
    print(report.summary())
    assert report.passed is passed
    assert report.worst_point == point
    assert report.worst_error_pct == pytest.approx(100 * (factor - 1))
    assert report.worst_error_ps > 2.0
    assert report.misses == ([] if passed else [point])


@pytest.mark.parametrize("offset_ps, passed", [(1.99, True), (2.01, False)])
def test_table_at_picosecond_bound(offset_ps, passed):
    measured = exact(SLEWS, LOADS, SMALL_DELAYS)
    point = at(0.03, 0.01)
    measured[point] = interpolate(SLEWS, LOADS, SMALL_DELAYS, *point) - offset_ps * 1e-3
    report = compare_table(SLEWS, LOADS, SMALL_DELAYS, measured)
    print(report.summary())
    assert report.passed is passed
    assert report.worst_point == point
    assert report.worst_error_ps == pytest.approx(offset_ps)
    assert abs(report.worst_error_pct) > 5.0


@pytest.mark.parametrize("first, second", [
    ((0.03, 0.002), (0.25, 0.03)),
    ((0.25, 0.03), (0.03, 0.002)),
])
def test_worst_found_in_either_order(first, second):
    first = at(*first)
    second = at(*second)
    base = exact(SLEWS, LOADS, DELAYS)
    table_first = interpolate(SLEWS, LOADS, DELAYS, *first)
    table_second = interpolate(SLEWS, LOADS, DELAYS, *second)

    # give the larger error to the first point, then put it last in the dictionary
    measured = {key: value for key, value in base.items() if key not in (first, second)}
    measured[second] = table_second / 1.02
    measured[first] = table_first / 1.04
    report = compare_table(SLEWS, LOADS, DELAYS, measured)
    print(report.summary())
    assert report.passed
    assert report.worst_point == first
    assert report.worst_error_pct == pytest.approx(4.0)

    # reverse the dictionary order
    measured = dict(reversed(list(measured.items())))
    assert compare_table(SLEWS, LOADS, DELAYS, measured).worst_point == first


def test_worst_is_judged_against_each_bound():
    measured = exact(SLEWS, LOADS, SMALL_DELAYS)

    # 1.5 ps on a 20 ps entry is worse against its bound than 4% on a larger one
    small = at(0.01, 0.006)
    large = at(0.25, 0.03)
    measured[small] = interpolate(SLEWS, LOADS, SMALL_DELAYS, *small) + 0.0015
    measured[large] = interpolate(SLEWS, LOADS, SMALL_DELAYS, *large) / 1.04
    report = compare_table(SLEWS, LOADS, SMALL_DELAYS, measured)
    print(report.summary())
    assert report.worst_point == small
    assert report.worst_ratio == pytest.approx(0.75)


def test_missing_point_fails():
    measured = exact(SLEWS, LOADS, DELAYS)
    point = at(0.15, 0.05)
    del measured[point]
    report = compare_table(SLEWS, LOADS, DELAYS, measured)
    print(report.summary())
    assert not report.passed
    assert report.missing == [point]
    assert not report.misses


def test_empty_measurement_fails():
    report = compare_table(SLEWS, LOADS, DELAYS, {})
    print(report.summary())
    assert not report.passed
    assert len(report.missing) == report.count == 40
    assert report.worst_point is None


def test_nan_reference_fails():
    measured = exact(SLEWS, LOADS, DELAYS)
    point = at(0.04, 0.01)
    measured[point] = math.nan
    report = compare_table(SLEWS, LOADS, DELAYS, measured)
    print(report.summary())
    assert not report.passed
    assert report.invalid == [point]


def test_point_off_the_check_grid_fails():
    measured = exact(SLEWS, LOADS, DELAYS)
    measured[(0.1, 0.01)] = 0.3
    with pytest.raises(ValueError, match="not on the check grid") as error:
        compare_table(SLEWS, LOADS, DELAYS, measured)
    print("refused:", error.value)

    with pytest.raises(ValueError, match="pair"):
        compare_table(SLEWS, LOADS, DELAYS, {0.1: 0.3})


def test_rounded_keys_are_matched():
    measured = {(float(f"{slew:.12g}"), float(f"{load:.12g}")): value
                for (slew, load), value in exact(SKY130_SLEWS, SKY130_LOADS, [[1.0] * 7] * 7).items()}
    report = compare_table(SKY130_SLEWS, SKY130_LOADS, [[1.0] * 7] * 7, measured)
    print(report.summary())
    assert report.passed
