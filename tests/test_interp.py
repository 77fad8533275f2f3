"""Table interpolation."""

import math

import pytest

from imzed.interp import interpolate, interpolate_1d

# f(x, y) = x*y + x**2 + 0.1*y**2: a cross term and curvature in both axes
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
TABLE = [
    [21.0, 61.0, 301.0],
    [34.0, 84.0, 354.0],
    [66.0, 136.0, 466.0],
]


def test_table_is_not_bilinear():
    def f(x, y):
        return x * y + x * x + 0.1 * y * y

    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert TABLE[i][j] == pytest.approx(f(x, y))
    corners = [TABLE[0][0], TABLE[0][2], TABLE[2][0], TABLE[2][2]]
    assert len(set(corners)) == 4

    # show that the whole table is no single bilinear surface
    centre = (TABLE[0][0] * (4 - 2) * (50 - 20) + TABLE[2][0] * (2 - 1) * (50 - 20)
              + TABLE[0][2] * (4 - 2) * (20 - 10) + TABLE[2][2] * (2 - 1) * (20 - 10)) / ((4 - 1) * (50 - 10))
    print("centre node", TABLE[1][1], "bilinear from corners", centre)
    assert centre != pytest.approx(TABLE[1][1])


@pytest.mark.parametrize("x, y, expected, where", [
    # s = 0.5 in [1, 2], t = 0.25 in [10, 20]: 0.375*(21+34) + 0.125*(61+84)
    (1.5, 12.5, 38.75, "inner interval of both axes"),
    # s = 0.5 in [2, 4], t = 0.5 in [20, 50]: (84+354+136+466)/4
    (3.0, 35.0, 260.0, "last interval of both axes"),
    (2.0, 20.0, 84.0, "grid node"),
    (4.0, 50.0, 466.0, "last grid node"),
    (1.0, 10.0, 21.0, "first grid node"),
    # s = -1 in [1, 2]: 2*21 - 34
    (0.0, 10.0, 8.0, "below index_1"),
    # s = 2 in [2, 4], t = 1: 2*466 - 354
    (6.0, 50.0, 578.0, "above index_1"),
    # t = -1 in [10, 20]: 2*21 - 61
    (1.0, 0.0, -19.0, "below index_2"),
    # t = 2 in [20, 50], s = 1: 2*466 - 136
    (4.0, 80.0, 796.0, "above index_2"),
    # s = -1, t = -1: 4*21 - 2*34 - 2*61 + 84
    (0.0, 0.0, -22.0, "below both"),
    # s = 1.5 in [2, 4], t = 4/3 in [20, 50]: see the weights below
    (5.0, 60.0, (-0.5 * -1 / 3) * 84 + (1.5 * -1 / 3) * 136 + (-0.5 * 4 / 3) * 354 + (1.5 * 4 / 3) * 466,
     "above both"),
])
def test_hand_computed_points(x, y, expected, where):
    value = interpolate(SLEWS, LOADS, TABLE, x, y)
    print(f"{where}: ({x}, {y}) -> {value} expected {expected}")
    assert value == pytest.approx(expected, rel=1e-12)


def test_values_in_either_order():
    rising = interpolate_1d([1.0, 3.0], [10.0, 30.0], 1.5)
    falling = interpolate_1d([1.0, 3.0], [30.0, 10.0], 1.5)
    print("rising", rising, "falling", falling)
    assert rising == pytest.approx(15.0)
    assert falling == pytest.approx(25.0)

    # swap the rows and the columns of the table
    swapped = [list(reversed(row)) for row in reversed(TABLE)]
    for x, y, forward_expected, backward_expected in [
        (1.5, 12.5, 0.375 * (21 + 34) + 0.125 * (61 + 84), 0.375 * (466 + 354) + 0.125 * (136 + 84)),
        (3.0, 35.0, (84 + 354 + 136 + 466) / 4, (84 + 34 + 61 + 21) / 4),
    ]:
        forward = interpolate(SLEWS, LOADS, TABLE, x, y)
        backward = interpolate(SLEWS, LOADS, swapped, x, y)
        print(f"({x}, {y}) forward {forward} backward {backward}")
        assert forward == pytest.approx(forward_expected)
        assert backward == pytest.approx(backward_expected)


def test_between_nodes_stays_within_cell():
    for i in range(2):
        for j in range(2):
            x = SLEWS[i] + 0.3 * (SLEWS[i + 1] - SLEWS[i])
            y = LOADS[j] + 0.6 * (LOADS[j + 1] - LOADS[j])
            corners = [TABLE[i][j], TABLE[i + 1][j], TABLE[i][j + 1], TABLE[i + 1][j + 1]]
            value = interpolate(SLEWS, LOADS, TABLE, x, y)
            print(f"cell ({i}, {j}): {value} within {min(corners)}..{max(corners)}")
            assert min(corners) < value < max(corners)


def test_one_dimensional():
    index = [0.01, 0.05, 0.25]
    values = [0.10, 0.20, 0.80]
    cases = [(0.03, 0.15), (0.15, 0.5), (0.05, 0.20), (0.0, 0.075), (0.45, 1.40)]
    for x, expected in cases:
        value = interpolate_1d(index, values, x)
        print(f"1-D {x} -> {value} expected {expected}")
        assert value == pytest.approx(expected)


def test_one_point_axis_is_constant():
    assert interpolate_1d([0.5], [7.0], 3.0) == 7.0
    value = interpolate([0.5], LOADS, [TABLE[0]], 9.0, 12.5)
    print("one-point index_1", value)
    assert value == pytest.approx(0.75 * 21 + 0.25 * 61)
    assert interpolate(SLEWS, [15.0], [[1.0], [2.0], [4.0]], 3.0, -4.0) == pytest.approx(3.0)


@pytest.mark.parametrize("index_1, index_2, values, x, y, message", [
    ([1.0, 1.0, 4.0], LOADS, TABLE, 1.5, 15.0, "strictly increasing"),
    ([4.0, 2.0, 1.0], LOADS, TABLE, 1.5, 15.0, "strictly increasing"),
    (SLEWS, [10.0, 50.0, 20.0], TABLE, 1.5, 15.0, "strictly increasing"),
    (SLEWS, LOADS, TABLE[:2], 1.5, 15.0, "rows"),
    (SLEWS, LOADS, [TABLE[0], TABLE[1], TABLE[2][:2]], 1.5, 15.0, "row 2"),
    ([], LOADS, [], 1.5, 15.0, "empty"),
    (SLEWS, [], [[], [], []], 1.5, 15.0, "empty"),
    (SLEWS, LOADS, [TABLE[0], [34.0, math.nan, 354.0], TABLE[2]], 1.5, 15.0, "not finite"),
    ([1.0, math.nan, 4.0], LOADS, TABLE, 1.5, 15.0, "not finite"),
    (SLEWS, LOADS, TABLE, math.nan, 15.0, "not finite"),
    (SLEWS, LOADS, TABLE, 1.5, math.inf, "not finite"),
])
def test_garbled_table_fails(index_1, index_2, values, x, y, message):
    with pytest.raises(ValueError, match=message) as error:
        interpolate(index_1, index_2, values, x, y)
    print("refused:", error.value)


@pytest.mark.parametrize("index, values, x, message", [
    ([0.1, 0.1], [1.0, 2.0], 0.1, "strictly increasing"),
    ([0.2, 0.1], [1.0, 2.0], 0.1, "strictly increasing"),
    ([0.1, 0.2], [1.0], 0.1, "1 values"),
    ([], [], 0.1, "empty"),
    ([0.1, 0.2], [1.0, math.nan], 0.15, "not finite"),
    ([0.1, 0.2], [1.0, 2.0], math.nan, "not finite"),
])
def test_garbled_axis_fails(index, values, x, message):
    with pytest.raises(ValueError, match=message) as error:
        interpolate_1d(index, values, x)
    print("refused:", error.value)
