"""Runner, output reader and cache."""

import pytest

from imzed.measure import RunError, parse_output
from imzed.run import Deck, Pool, deck_key

RC = """* rc
.include "{netlist}"
.option noinit
V1 a 0 pwl(0 0 1n 1)
X1 a b stage
.control
echo "IMZED segment one"
tran 10p 5n
meas tran t1 when v(b)=0.5 rise=1
meas tran t2 when v(b)={target} rise=1
{extra}
.endc
.end
"""

STAGE = ".subckt stage a b\nR1 a b 1k\nC1 b 0 1p\n.ends\n"


def rc_deck(tmp_path, target=0.8, extra="", name="rc"):
    netlist = tmp_path / "stage.spice"
    if not netlist.exists():
        netlist.write_text(STAGE)
    text = RC.format(netlist=netlist, target=target, extra=extra)
    return Deck(name=name, text=text, spiceinit=["set ngbehavior=hsa"], env={})


def pool(tmp_path):
    return Pool(root=tmp_path / "build", jobs=2, progress=print)


@pytest.mark.spice
def test_good_run_is_read_and_cached(tmp_path):
    runs = pool(tmp_path)
    first = runs.run([rc_deck(tmp_path)])[0]
    values = first["segments"][1]["values"]
    print("t1", values["t1"], "t2", values["t2"])

    # compare with the RC step response after the 1 ns ramp ends at 1 - exp(-1) volts
    import math
    expected = 1e-9 * (1 + math.log((1 - math.exp(-1)) / 0.5))
    assert values["t1"] == pytest.approx(expected, rel=1e-3)
    assert values["t2"] > values["t1"]
    assert len(list((tmp_path / "build/cache").glob("*.json"))) == 1
    messages = []
    runs.progress = messages.append
    runs.run([rc_deck(tmp_path)])
    assert "from cache" in messages[-1]


@pytest.mark.spice
def test_failed_measure_fails_only_that_value(tmp_path):
    result = pool(tmp_path).run([rc_deck(tmp_path, target=2.0)])[0]
    segment = result["segments"][-1]
    assert "t1" in segment["values"]
    assert "t2" not in segment["values"]
    assert "t2" in segment["failed"]


@pytest.mark.spice
def test_nonzero_exit_fails_and_is_not_cached(tmp_path):
    result = pool(tmp_path).run([rc_deck(tmp_path, extra="quit 3")])[0]
    assert isinstance(result, RunError)
    assert "exited with 3" in str(result)
    assert not list((tmp_path / "build/cache").glob("*.json"))


@pytest.mark.spice
def test_error_line_fails_the_run(tmp_path):
    deck = rc_deck(tmp_path)
    deck.text = deck.text.replace("X1 a b stage", "X1 a b stage\nR9 a")
    result = pool(tmp_path).run([deck])[0]
    assert isinstance(result, RunError)
    assert "unrecognised" in str(result)


@pytest.mark.spice
def test_unrecognised_line_fails_the_run(tmp_path):
    result = pool(tmp_path).run([rc_deck(tmp_path, extra="echo something else")])[0]
    assert isinstance(result, RunError)


def test_refusal_fails_the_run():
    with pytest.raises(RunError, match="refused"):
        parse_output('IMZED segment pincap\nIMZED refuse Z rise capacitance 3e-15\n')


def test_garbled_measure_line_fails():
    with pytest.raises(RunError):
        parse_output("IMZED segment one\nt1 = 1.2e-9x\n")


def test_key_changes_with_netlist_and_spiceinit(tmp_path):
    deck = rc_deck(tmp_path)
    base = deck_key(deck)
    assert deck_key(rc_deck(tmp_path)) == base

    # edit the included subcircuit
    (tmp_path / "stage.spice").write_text(STAGE.replace("1k", "2k"))
    assert deck_key(deck) != base
    (tmp_path / "stage.spice").write_text(STAGE)
    assert deck_key(deck) == base

    # edit the .spiceinit
    deck.spiceinit = ["set ngbehavior=hs"]
    assert deck_key(deck) != base


def test_missing_include_fails(tmp_path):
    deck = rc_deck(tmp_path)
    deck.text = deck.text.replace(str(tmp_path / "stage.spice"), str(tmp_path / "none.spice"))
    with pytest.raises(RunError, match="not found"):
        deck_key(deck)


def test_quiet_lines_are_accepted_only_where_a_deck_names_them():
    import re

    from imzed.measure import RunError, parse_output

    warning = "Warning: m=xx on .subckt line will override multiplier m hierarchy!"
    pattern = re.compile(r"^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$")
    assert parse_output("", warning, (pattern,))
    with pytest.raises(RunError, match="unrecognised"):
        parse_output("", warning)
    with pytest.raises(RunError, match="unrecognised"):
        parse_output(warning)
