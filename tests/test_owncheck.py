"""Own capacitance comparison."""

import pytest

from imzed.owncheck import CAP_PCT, charge_ranges, compare_capacitance, compare_range


def test_bound_is_the_plan_value():
    assert CAP_PCT == 10.0


@pytest.mark.parametrize("value, passed", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
])
def test_capacitance_bound_on_both_sides(value, passed):
    print(f"Liberty {value} against constant-current 1.0")
    ok, detail = compare_capacitance(value, 1.0)
    assert ok is passed, detail


def test_swapped_edges_fail():
    rise, fall = 0.0050, 0.0040
    assert compare_capacitance(rise, rise)[0]
    assert not compare_capacitance(fall, rise)[0]
    assert not compare_capacitance(rise, fall)[0]


@pytest.mark.parametrize("value, reference", [
    (None, 1.0),
    (1.0, None),
    (1.0, 0.0),
    (1.0, -1.0),
    (1.0, float("nan")),
    (float("nan"), 1.0),
])
def test_missing_or_garbled_input_fails(value, reference):
    ok, detail = compare_capacitance(value, reference)
    assert not ok
    assert "missing" in detail


STATES = [("Z", edge, state) for edge in ("rise", "fall") for state in ("A=0,TE=0", "A=1,TE=0")]


def charges(rise_0=("2.9e-15", "1.6e-15"), rise_1=("2.5e-15", "2.4e-15"),
            fall_0=("2.7e-15", "2.6e-15"), fall_1=("2.2e-15", "2.3e-15")) -> list[list[str]]:
    return [["Z", "rise", "A=0,TE=0", *rise_0], ["Z", "rise", "A=1,TE=0", *rise_1],
            ["Z", "fall", "A=0,TE=0", *fall_0], ["Z", "fall", "A=1,TE=0", *fall_1]]


@pytest.mark.parametrize("reverse", [False, True])
def test_charge_ranges_take_least_and_largest_in_either_order(reverse):
    # rise: least from state A=0 at the threshold, fall: least from state A=1 over the full swing
    values = charges()[::-1] if reverse else charges()
    print(f"states {'reversed' if reverse else 'in deck order'}")
    measured = charge_ranges(values, 1e-12, STATES)
    assert measured[("Z", "rise")] == pytest.approx((0.0016, 0.0029))
    assert measured[("Z", "fall")] == pytest.approx((0.0022, 0.0027))


@pytest.mark.parametrize("reverse", [False, True])
def test_charge_ranges_largest_ignores_the_threshold_value(reverse):
    values = charges(rise_0=("2.0e-15", "3.5e-15"), rise_1=("3.0e-15", "2.9e-15"))
    measured = charge_ranges(values[::-1] if reverse else values, 1e-12, STATES)
    assert measured[("Z", "rise")] == pytest.approx((0.0020, 0.0030))


def test_charge_ranges_keep_a_negative_value_negative():
    measured = charge_ranges(charges(rise_1=("2.5e-15", "-1e-15")), 1e-12, STATES)
    assert measured[("Z", "rise")] == pytest.approx((-0.001, 0.0029))
    passed = [ok for _, ok, _ in compare_range("rise", 0.0029, (0.0016, 0.0029), measured[("Z", "rise")])]
    assert passed == [False, True]


@pytest.mark.parametrize("line, message", [
    (["Z", "rise", "A=1,TE=0", "2.5e-15"], "has 4 fields"),
    (["Z", "rise", "A=1,TE=0", "2.5e-15", "2.4e-15", "1e-15"], "has 6 fields"),
    (["Z", "rise", "A=1,TE=0", "nan?", "2.4e-15"], "is not a number"),
    (["Z", "rise", "A=1,TE=0", "2.5e-15", "$&dqzr1"], "is not a number"),
])
def test_charge_ranges_refuse_a_garbled_line(line, message):
    values = charges()
    values[1] = line
    print(f"charge line {line}")
    with pytest.raises(ValueError, match=message):
        charge_ranges(values, 1e-12, STATES)


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("pair", [("nan", "2e-15"), ("2e-15", "nan"), ("inf", "1e-15"), ("1e-15", "-inf")])
def test_charge_ranges_refuse_a_non_finite_state_in_any_position(pair, position):
    values = charges()
    values[position] = values[position][:3] + list(pair)
    print(f"charges {values}")
    with pytest.raises(ValueError, match="not a finite number"):
        charge_ranges(values, 1e-12, STATES)


@pytest.mark.parametrize("dropped", [0, 1, 2, 3])
def test_charge_ranges_refuse_a_missing_state(dropped):
    values = charges()
    del values[dropped]
    with pytest.raises(ValueError, match="no charge of Z"):
        charge_ranges(values, 1e-12, STATES)


def test_charge_ranges_refuse_a_state_twice_or_unplanned():
    with pytest.raises(ValueError, match="measured twice"):
        charge_ranges(charges() + [charges()[0]], 1e-12, STATES)
    with pytest.raises(ValueError, match="which the deck does not measure"):
        charge_ranges(charges() + [["Z", "rise", "A=1,TE=1", "1e-15", "1e-15"]], 1e-12, STATES)


# both ends of a written range against the second ramp deck (least) and the constant current (largest)

@pytest.mark.parametrize("least, passed", [
    (1.0999, True),
    (1.1001, False),
    (0.9001, True),
    (0.8999, False),
])
def test_range_least_bound_on_both_sides(least, passed):
    print(f"written least {least} against the second ramp deck 1.0")
    lines = compare_range("rise", 3.0, (least, 3.0), (1.0, 3.0))
    assert [(end, ok) for end, ok, _ in lines] == [("least", passed), ("largest", True)], lines


@pytest.mark.parametrize("largest, passed", [
    (3.2997, True),
    (3.3003, False),
    (2.7003, True),
    (2.6997, False),
])
def test_range_largest_bound_on_both_sides(largest, passed):
    print(f"written largest {largest} against constant-current 3.0")
    lines = compare_range("fall", largest, (1.0, largest), (1.0, 3.0))
    assert [(end, ok) for end, ok, _ in lines] == [("least", True), ("largest", passed)], lines


def test_range_without_written_range_fails_both_ends():
    lines = compare_range("rise", 3.0, None, (1.0, 3.0))
    assert [(end, ok) for end, ok, _ in lines] == [("least", False), ("largest", False)]
    assert all("no rise_capacitance_range written" in detail for _, _, detail in lines)


@pytest.mark.parametrize("span", [(1.0, 3.1), (1.0, 2.9)])
def test_range_largest_must_equal_the_capacitance(span):
    lines = compare_range("fall", 3.0, span, (1.0, 3.0))
    assert [(end, ok) for end, ok, _ in lines] == [("least", True), ("largest", False)]
    assert "is not fall_capacitance" in lines[1][2]


@pytest.mark.parametrize("reference", [None, (None, 3.0), (1.0, None), (float("nan"), 3.0), (0.0, 3.0)])
def test_range_without_measured_value_fails(reference):
    lines = compare_range("rise", 3.0, (1.0, 3.0), reference)
    missing = [end for end, ok, _ in lines if not ok]
    print(f"reference {reference}: failing ends {missing}")
    assert missing
    if reference is None or reference[0] is None or not reference[0] > 0:
        assert "least" in missing


@pytest.mark.parametrize("reverse", [False, True])
def test_range_lines_from_unequal_states(reverse):
    # the written least is the threshold value of A=0; a least taken from A=1 would miss by 50%
    values = charges()[::-1] if reverse else charges()
    measured = charge_ranges(values, 1e-12, STATES)
    good = compare_range("rise", 0.0029, (0.00165, 0.0029), measured[("Z", "rise")])
    wrong = compare_range("rise", 0.0029, (0.0024, 0.0029), measured[("Z", "rise")])
    assert [ok for _, ok, _ in good] == [True, True]
    assert [ok for _, ok, _ in wrong] == [False, True]


def test_swap_on_ebufn_2_z_is_caught():
    # constant-current references of ebufn_2 Z at tt from `imzed check`, written values swapped
    rise, fall = 0.00522277, 0.00476646
    reference_rise, reference_fall = 0.00514789, 0.00461002
    assert compare_capacitance(rise, reference_rise)[0] and compare_capacitance(fall, reference_fall)[0]
    assert not compare_capacitance(rise, reference_fall)[0]


@pytest.mark.xfail(strict=True, reason="listed miss: einvp_1 Z rise and fall lie closer than the two methods agree")
def test_swap_on_einvp_1_z_is_caught():
    rise, fall = 0.00287909, 0.00270396
    reference_rise, reference_fall = 0.00282296, 0.00283588
    assert not (compare_capacitance(fall, reference_rise)[0] and compare_capacitance(rise, reference_fall)[0])


# least values against a constant current of 20 uA, measured by the own check before it took a second ramp
@pytest.mark.parametrize("item, written, reference", [
    ("sky130hd tt einvn_8 Z fall", 0.00769589, 0.0109254),
    ("ihp-sg13g2 fast sg13g2_ebufn_2 Z rise", 0.00272171, 0.00387406),
    ("ihp-sg13g2 fast sg13g2_ebufn_2 Z fall", 0.00251409, 0.00349094),
])
@pytest.mark.xfail(strict=True, reason="listed miss: the charge up to the delay threshold depends on the edge; the "
                                       "20 uA current reaches the threshold later than the 100 ps ramp (490 ps against "
                                       "83 ps on einvn_8, 128 ps on sg13g2_ebufn_2 at fast), and the stack node takes "
                                       "more charge on the slower edge, so the own check compares the least value "
                                       "with a second ramp deck")
def test_least_within_bound(item, written, reference):
    passed, detail = compare_capacitance(written, reference)
    print(f"{item}: {detail}")
    assert passed
