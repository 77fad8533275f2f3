"""Arc enumeration tests."""

import itertools
from types import SimpleNamespace

import pytest

from imzed.arcs import Arc, ArcError, cell_arcs, enumerate_arcs, evaluate, sensitising_states

# Function strings copied from the kit Liberty files
EBUFN_2 = ("(A)", "(TE_B)")
EINVP_1 = ("(!A)", "(TE')")
MUX2I_1 = "(!A0&!S) | (!A1&S)"
XOR3_1 = "(A&!B&!C) | (!A&B&!C) | (!A&!B&C) | (A&B&C)"
SG13G2_A21OI_1 = "!((A1*A2)+B1)"

# B1 arcs of sg13g2_a21oi_1 in the SG13G2 typ Liberty
SG13G2_A21OI_B1_WHEN = {
    "(A1 * !A2)": "(A1 == 1'b1 && A2 == 1'b0)",
    "(!A1 * A2)": "(A1 == 1'b0 && A2 == 1'b1)",
    "(!A1 * !A2)": "(A1 == 1'b0 && A2 == 1'b0)",
}


def summary(arcs: list[Arc]) -> list[tuple]:
    return [(arc.related_pin, arc.timing_type, arc.timing_sense, arc.when) for arc in arcs]


def truth_table(text: str, pins: list[str]) -> list[int]:
    return [evaluate(text, dict(zip(pins, values))) for values in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize(
    "text, reference",
    [
        ("!A", lambda a, b, c: 1 - a),
        ("A'", lambda a, b, c: 1 - a),
        ("A&B", lambda a, b, c: a & b),
        ("A*B", lambda a, b, c: a & b),
        ("A B", lambda a, b, c: a & b),
        ("(A)(B)", lambda a, b, c: a & b),
        ("A|B", lambda a, b, c: a | b),
        ("A+B", lambda a, b, c: a | b),
        ("A^B", lambda a, b, c: a ^ b),
        ("(A&B)'", lambda a, b, c: 1 - (a & b)),
        ("!A&B", lambda a, b, c: (1 - a) & b),
        ("A|B&C", lambda a, b, c: a | (b & c)),
        ("A&B^C", lambda a, b, c: a & (b ^ c)),
        ("(!A&!B) | (!C)", lambda a, b, c: ((1 - a) & (1 - b)) | (1 - c)),
        ("1", lambda a, b, c: 1),
        ("0 | C", lambda a, b, c: c),
    ],
)
def test_evaluate_matches_reference(text, reference):
    print(f"checking {text!r}")
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert evaluate(text, {"A": a, "B": b, "C": c}) == reference(a, b, c)


@pytest.mark.parametrize(
    "text, message",
    [
        ("A &", "expression ends"),
        ("(A", "expected '\\)'"),
        ("A $ B", "unexpected character '\\$' at column 3"),
        ("A)", "found '\\)' at column 2"),
        ("A B |", "expression ends"),
        ("", "empty expression"),
        ("A|2", "unexpected character '2'"),
    ],
)
def test_garbled_expression_fails(text, message):
    print(f"checking garbled {text!r}")
    with pytest.raises(ArcError, match=message):
        evaluate(text, {"A": 1, "B": 0})
    with pytest.raises(ArcError, match=message):
        enumerate_arcs("Y", text, None, ["A", "B"])


def test_unknown_pin_fails():
    with pytest.raises(ArcError, match="pin C, which has no level"):
        evaluate("A&C", {"A": 1, "B": 1})
    with pytest.raises(ArcError, match="uses C, not an input"):
        enumerate_arcs("Y", "A&C", None, ["A", "B"])
    with pytest.raises(ArcError, match="three_state of Z .* uses EN"):
        enumerate_arcs("Z", "A", "EN", ["A", "TE_B"])
    with pytest.raises(ArcError, match="pin D is not an input"):
        sensitising_states("A&B", None, ["A", "B"], "D")


def test_bad_level_fails():
    with pytest.raises(ArcError, match="must be 0 or 1"):
        evaluate("A", {"A": 2})


def test_bad_pin_lists_fail():
    with pytest.raises(ArcError, match="repeat: A"):
        enumerate_arcs("Y", "A&B", None, ["A", "B", "A"])
    with pytest.raises(ArcError, match="output Y is also listed"):
        enumerate_arcs("Y", "A&B", None, ["A", "B", "Y"])
    with pytest.raises(ArcError, match="output Y has no function"):
        enumerate_arcs("Y", None, None, ["A", "B"])


def test_ebufn_2():
    arcs = enumerate_arcs("Z", *EBUFN_2, ["A", "TE_B"])
    print(summary(arcs))
    assert arcs == [
        Arc("Z", "A", "combinational", "positive_unate", None, None, {"rise": ({"TE_B": 0},), "fall": ({"TE_B": 0},)}),
        Arc("Z", "TE_B", "three_state_enable", "negative_unate", None, None, {"rise": ({"A": 1},), "fall": ({"A": 0},)}),
        Arc("Z", "TE_B", "three_state_disable", "positive_unate", None, None, {"rise": ({"A": 0},), "fall": ({"A": 1},)}),
    ]


def test_einvp_1():
    arcs = enumerate_arcs("Z", *EINVP_1, ["A", "TE"])
    print(summary(arcs))
    assert arcs == [
        Arc("Z", "A", "combinational", "negative_unate", None, None, {"rise": ({"TE": 1},), "fall": ({"TE": 1},)}),
        Arc("Z", "TE", "three_state_enable", "positive_unate", None, None, {"rise": ({"A": 0},), "fall": ({"A": 1},)}),
        Arc("Z", "TE", "three_state_disable", "negative_unate", None, None, {"rise": ({"A": 1},), "fall": ({"A": 0},)}),
    ]


def test_mux2i_1_select_matches_kit():
    arcs = [arc for arc in enumerate_arcs("Y", MUX2I_1, None, ["A0", "A1", "S"]) if arc.related_pin == "S"]
    print(summary(arcs))

    # The hd tt Liberty has one negative_unate and one positive_unate S arc, neither with when
    assert {(arc.timing_type, arc.timing_sense, arc.when, arc.sdf_cond) for arc in arcs} == {
        ("combinational", "negative_unate", None, None),
        ("combinational", "positive_unate", None, None),
    }
    states = {arc.timing_sense: arc.states for arc in arcs}
    assert states["positive_unate"] == {"rise": ({"A0": 1, "A1": 0},), "fall": ({"A0": 1, "A1": 0},)}
    assert states["negative_unate"] == {"rise": ({"A0": 0, "A1": 1},), "fall": ({"A0": 0, "A1": 1},)}


def test_a21oi_1_when_arcs_match_kit():
    arcs = [arc for arc in enumerate_arcs("Y", SG13G2_A21OI_1, None, ["A1", "A2", "B1"]) if arc.related_pin == "B1"]
    print(summary(arcs))
    assert summary(arcs) == [
        ("B1", "combinational", "negative_unate", "A1&!A2"),
        ("B1", "combinational", "negative_unate", "!A1&A2"),
        ("B1", "combinational", "negative_unate", "!A1&!A2"),
        ("B1", "combinational", "negative_unate", None),
    ]
    assert [arc.sdf_cond for arc in arcs[:3]] == [text.strip("()") for text in SG13G2_A21OI_B1_WHEN.values()]

    # Match the kit's when conditions by truth table, since the kit writes them with * and spaces
    ours = sorted(truth_table(arc.when, ["A1", "A2"]) for arc in arcs[:3])
    kit = sorted(truth_table(when, ["A1", "A2"]) for when in SG13G2_A21OI_B1_WHEN)
    assert ours == kit

    default = arcs[-1]
    assert default.states["rise"] == default.states["fall"] == tuple(arc.states["rise"][0] for arc in arcs[:3])


def test_a21oi_1_single_state_inputs_have_no_when():
    arcs = [arc for arc in enumerate_arcs("Y", SG13G2_A21OI_1, None, ["A1", "A2", "B1"]) if arc.related_pin != "B1"]
    assert summary(arcs) == [
        ("A1", "combinational", "negative_unate", None),
        ("A2", "combinational", "negative_unate", None),
    ]
    assert arcs[0].states["rise"] == ({"A2": 1, "B1": 0},)


def test_non_unate_with_several_states_per_sense():
    arcs = [arc for arc in enumerate_arcs("X", XOR3_1, None, ["A", "B", "C"]) if arc.related_pin == "A"]
    print(summary(arcs))
    assert summary(arcs) == [
        ("A", "combinational", "positive_unate", "B&C"),
        ("A", "combinational", "positive_unate", "!B&!C"),
        ("A", "combinational", "positive_unate", None),
        ("A", "combinational", "negative_unate", "B&!C"),
        ("A", "combinational", "negative_unate", "!B&C"),
        ("A", "combinational", "negative_unate", None),
    ]
    assert arcs[2].states["rise"] == ({"B": 1, "C": 1}, {"B": 0, "C": 0})
    assert arcs[5].states["fall"] == ({"B": 1, "C": 0}, {"B": 0, "C": 1})


def test_state_order_ignores_pin_order():
    forward = enumerate_arcs("Y", SG13G2_A21OI_1, None, ["A1", "A2", "B1"])
    backward = enumerate_arcs("Y", SG13G2_A21OI_1, None, ["B1", "A2", "A1"])
    default_forward = next(arc for arc in forward if arc.related_pin == "B1" and arc.when is None)
    default_backward = next(arc for arc in backward if arc.related_pin == "B1" and arc.when is None)
    print(default_forward.states["rise"], default_backward.states["rise"])

    expected = [{"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 0, "A2": 0}]
    assert list(default_forward.states["rise"]) == expected
    assert list(default_backward.states["rise"]) == expected

    # Keep the when text in the cell's pin order
    whens = [arc.when for arc in backward if arc.related_pin == "B1" and arc.when]
    assert whens == ["!A2&A1", "A2&!A1", "!A2&!A1"]


def test_three_state_lists_every_data_state():
    arcs = enumerate_arcs("Z", "!(A&B)", "TE_B", ["A", "B", "TE_B"])
    enable = next(arc for arc in arcs if arc.timing_type == "three_state_enable")
    disable = next(arc for arc in arcs if arc.timing_type == "three_state_disable")
    print(enable.states, disable.states)
    assert enable.states == {"rise": ({"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 0, "B": 0}), "fall": ({"A": 1, "B": 1},)}
    assert disable.states == {"rise": enable.states["fall"], "fall": enable.states["rise"]}
    assert (enable.timing_sense, disable.timing_sense) == ("negative_unate", "positive_unate")


def test_disabled_states_are_not_sensitising():
    states = sensitising_states("A", "TE_B | B", ["A", "B", "TE_B"], "A")
    assert states == {"positive_unate": ({"B": 0, "TE_B": 0},)}


def test_three_state_output_that_never_rises_fails():
    with pytest.raises(ArcError, match="never drives 1 when TE_B enables"):
        enumerate_arcs("Z", "0", "TE_B", ["A", "TE_B"])


def test_input_without_effect_has_no_arcs():
    arcs = enumerate_arcs("X", "A", None, ["A", "B"])
    assert {arc.related_pin for arc in arcs} == {"A"}


def test_mux2i_1_data_arcs_split_on_unused_side_input():
    arcs = [arc for arc in enumerate_arcs("Y", MUX2I_1, None, ["A0", "A1", "S"]) if arc.related_pin == "A0"]
    print(summary(arcs))

    # The kit writes one A0 arc without when; A1 does not reach Y while S is low but still counts as a state
    assert summary(arcs) == [
        ("A0", "combinational", "negative_unate", "A1&!S"),
        ("A0", "combinational", "negative_unate", "!A1&!S"),
        ("A0", "combinational", "negative_unate", None),
    ]


def test_cell_arcs_from_pins():
    cell = SimpleNamespace(
        name="ebufn_2",
        pins={
            "A": SimpleNamespace(direction="input", function=None, three_state=None),
            "TE_B": SimpleNamespace(direction="input", function=None, three_state=None),
            "Z": SimpleNamespace(direction="output", function=EBUFN_2[0], three_state=EBUFN_2[1]),
        },
    )
    assert cell_arcs(cell) == enumerate_arcs("Z", *EBUFN_2, ["A", "TE_B"])

    cell.pins["Z"] = SimpleNamespace(direction="output", function=None, three_state=None)
    with pytest.raises(ArcError, match="output Z of ebufn_2 has no function"):
        cell_arcs(cell)


def test_arcs_hash_without_states():
    arcs = enumerate_arcs("Y", SG13G2_A21OI_1, None, ["A1", "A2", "B1"])
    assert len(set(arcs)) == len(arcs)
