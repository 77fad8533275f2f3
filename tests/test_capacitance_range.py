"""Driver-off capacitance range."""

import os
import re
import shutil
import subprocess
import time

import numpy
import pytest

from imzed.characterise import CharacteriseError, Conventions, Plan, capacitance_ranges, collect
from imzed.kits import get_kit
from imzed.netlist import prepare
from imzed.run import Deck

PICOFARAD = 1e-12
CELL = "sky130_fd_sc_hd__einvp_1"


def state_line(state: str, full_rise: str, full_fall: str, half_rise: str, half_fall: str) -> list[str]:
    return ["Z", state, full_rise, full_fall, half_rise, half_fall]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_from_the_threshold_and_from_the_full_swing(order):
    # rise: the least is state A=0 up to the threshold, fall: the least is state A=1 over the full swing
    lines = [state_line("A=0,TE=0", "2.9e-15", "2.7e-15", "1.6e-15", "2.6e-15"),
             state_line("A=1,TE=0", "2.5e-15", "2.2e-15", "2.4e-15", "2.3e-15")]
    lines = [lines[number] for number in order]
    print(f"states in order {order}")
    ranges = capacitance_ranges(lines, PICOFARAD)
    assert ranges[("Z", "rise")] == pytest.approx((0.0016, 0.0029))
    assert ranges[("Z", "fall")] == pytest.approx((0.0022, 0.0027))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_is_the_full_swing_of_the_greater_state(order):
    # the threshold value above the full swing never sets the largest
    lines = [state_line("A=0,TE=0", "2.0e-15", "2.0e-15", "3.5e-15", "3.5e-15"),
             state_line("A=1,TE=0", "3.0e-15", "3.1e-15", "2.9e-15", "3.0e-15")]
    lines = [lines[number] for number in order]
    ranges = capacitance_ranges(lines, PICOFARAD)
    assert ranges[("Z", "rise")] == pytest.approx((0.0020, 0.0030))
    assert ranges[("Z", "fall")] == pytest.approx((0.0020, 0.0031))


@pytest.mark.parametrize("line, message", [
    (["Z", "A=0", "2e-15", "2e-15", "1e-15"], "has 5 fields"),
    (["Z", "A=0", "2e-15", "2e-15", "1e-15", "1e-15", "1e-15"], "has 7 fields"),
    (["Z", "A=0", "2e-15", "$&crp0s0", "1e-15", "1e-15"], "not a number"),
    (["Z", "A=0", "2e-15", "2e-15", "0", "1e-15"], "expected two positive numbers"),
    (["Z", "A=0", "0", "2e-15", "1e-15", "1e-15"], "expected two positive numbers"),
    (["Z", "A=0", "2e-15", "-2e-15", "1e-15", "1e-15"], "expected two positive numbers"),
    (["Z", "A=0", "2e-15", "2e-15", "1e-15", "-1e-15"], "expected two positive numbers"),
    (["Z", "A=0", "nan", "2e-15", "1e-15", "1e-15"], "expected two positive numbers"),
    (["Z", "A=0", "2e-15", "2e-15", "inf", "1e-15"], "expected two positive numbers"),
    (["Z", "A=0", "2e-15", "2e-15", "1e-15", "-inf"], "expected two positive numbers"),
])
@pytest.mark.parametrize("position", ["first", "last"])
def test_garbled_state_line_is_refused(line, message, position):
    good = state_line("A=1,TE=0", "2.5e-15", "2.2e-15", "2.4e-15", "2.1e-15")
    lines = [line, good] if position == "first" else [good, line]
    print(f"garbled line {line} placed {position}")
    with pytest.raises(CharacteriseError, match=message):
        capacitance_ranges(lines, PICOFARAD)


# collect on the pin capacitance segment alone

STATES = ("A=0,TE=0", "A=1,TE=0")


def conventions() -> Conventions:
    return Conventions(vdd=1.8, time=1e-9, cap=PICOFARAD, input_rise=0.5, input_fall=0.5, output_rise=0.5,
                       output_fall=0.5, lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8, derate=1.0)


def plan() -> Plan:
    # the deck's echo lines name the states it measures, as build_deck writes them
    text = "\n".join(f'echo "IMZED capstate Z {state} $&crp2s{number} $&cfp2s{number} $&hrp2s{number} $&hfp2s{number}"'
                     for number, state in enumerate(STATES))
    return Plan("sky130hd", "tt", CELL, arcs=[], grids=[], three_state_pins={"Z": {"A": 0, "TE": 0}},
                deck=Deck(name=f"sky130hd/tt/{CELL}", text=text + "\n", spiceinit=[], env={}))


def output(echoes: list[list[str]]) -> dict:
    return {"segments": [{"label": "start"}, {"label": "pincap", "echoes": echoes}]}


def measured(largest_rise="2.9e-15", largest_fall="2.7e-15", states=STATES) -> list[list[str]]:
    lines = {"A=0,TE=0": ["capstate", "Z", "A=0,TE=0", "2.9e-15", "2.7e-15", "1.6e-15", "2.6e-15"],
             "A=1,TE=0": ["capstate", "Z", "A=1,TE=0", "2.5e-15", "2.2e-15", "2.4e-15", "2.3e-15"]}
    return ([["cap", "Z", "rise", largest_rise], ["cap", "Z", "fall", largest_fall]]
            + [lines[state] for state in states])


def test_collect_writes_the_range():
    result = collect(plan(), conventions(), output(measured()))
    assert result["error"] is None
    pin = result["pins"]["Z"]
    assert pin["rise_capacitance"] == pytest.approx(0.0029)
    assert pin["rise_capacitance_range"] == pytest.approx([0.0016, 0.0029])
    assert pin["fall_capacitance_range"] == pytest.approx([0.0022, 0.0027])
    assert pin["rise_capacitance_range"][1] == pin["rise_capacitance"]


@pytest.mark.parametrize("edge, rise, fall", [
    ("rise", "3.0e-15", "2.7e-15"),
    ("rise", "2.5e-15", "2.7e-15"),
    ("fall", "2.9e-15", "2.8e-15"),
    ("fall", "2.9e-15", "2.2e-15"),
])
def test_collect_refuses_a_largest_that_is_not_the_ranges(edge, rise, fall):
    print(f"deck's largest {rise} rising, {fall} falling")
    result = collect(plan(), conventions(), output(measured(rise, fall)))
    assert result["error"] and f"Z {edge}: the largest state" in result["error"]
    assert result["pins"] == {}


@pytest.mark.parametrize("kept", [("A=0,TE=0",), ("A=1,TE=0",), ()])
def test_collect_refuses_a_missing_state(kept):
    # the state left out of the output holds the rise least in one case and the rise largest in the other
    print(f"output holds states {kept}")
    result = collect(plan(), conventions(), output(measured(states=kept)))
    assert result["error"], result
    assert "Z" in result["error"]
    assert result["pins"] == {}


def test_collect_refuses_a_garbled_state():
    echoes = measured()
    echoes[2] = echoes[2][:-1]
    result = collect(plan(), conventions(), output(echoes))
    assert result["error"] and "has 5 fields" in result["error"]


# one least value by hand, in a deck of its own

RESULT = re.compile(r"^(\w+)\s+=\s+([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s+from=")

# einvp_1 Z rise_capacitance_range of the sky130hd tt library, in pF. State A=0 gives both ends, the
# least up to the delay threshold and the largest over the full swing. A falling edge at A=0 or a rising
# edge at A=1 draws about 3.25 fF up to the threshold, so a swapped edge or state misses by far.
WRITTEN_LEAST = 0.00159106
WRITTEN_FULL = 0.00287909
HAND_PCT = 3.0

HAND_DECK = """\
* einvp_1 Z rising with the driver off and A low
.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{netlist}"
.temp 25
.option noinit
Vsupply vdd 0 1.8

* 100 ps 20-80% ramp, 166.667 ps rail to rail, crossing 0.9 V at 283.333 ps
Vz z 0 pwl(0 0 0.2n 0 0.3666667n 1.8)

* ports A TE VGND VNB VPB VPWR Z
X1 0 0 0 0 vdd vdd z {cell}

.control
tran 0.1p 2.4n 0 1p
meas tran qhalf integ i(vz) from=0.2n to=0.28333333n
meas tran qfull integ i(vz) from=0.2n to=2.3666667n
wrdata current.txt v(z) i(vz)
.endc
.end
"""


def trapezoid_charge(path, level: float, start: float) -> float:
    """Charge into the pin from start until it first reaches level, from the printed vectors."""
    data = numpy.loadtxt(path)
    times, volts, amperes = data[:, 0], data[:, 1], data[:, 3]
    crossing = int(numpy.argmax(volts >= level))
    if crossing == 0 or volts[crossing] < level:
        raise AssertionError(f"Z never crosses {level} V in {path}")
    before = crossing - 1
    moment = times[before] + (level - volts[before]) * (times[crossing] - times[before]) / (volts[crossing] - volts[before])
    kept = (times >= start) & (times < moment)
    window = numpy.append(times[kept], moment)
    current = numpy.append(amperes[kept], numpy.interp(moment, times, amperes))
    print(f"Z crosses {level} V at {moment * 1e12:.3f} ps, {kept.sum()} points from {start * 1e12:.0f} ps")
    return -float(numpy.trapezoid(current, window))


@pytest.mark.spice
def test_einvp_1_least_by_hand(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, the deck reads the sky130 models through it")

    # extract the cell and run the deck
    print(f"extracting {CELL} into {tmp_path}")
    netlist = prepare(get_kit("sky130hd"), CELL, tmp_path)
    (tmp_path / "deck.sp").write_text(HAND_DECK.format(root=root, netlist=netlist, cell=CELL))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
    print(f"ngspice took {time.perf_counter() - start:.1f} s")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failed" not in done.stdout + done.stderr, done.stdout + done.stderr
    charges = {match.group(1): float(match.group(2)) for match in map(RESULT.match, done.stdout.splitlines()) if match}
    assert set(charges) == {"qhalf", "qfull"}, done.stdout

    # compare the two integrals, then each with the written values
    half_meas = -charges["qhalf"] / 0.9 / PICOFARAD
    half_sum = trapezoid_charge(tmp_path / "current.txt", 0.9, 0.2e-9) / 0.9 / PICOFARAD
    full = -charges["qfull"] / 1.8 / PICOFARAD
    print(f"up to 0.9 V: meas {half_meas:.6g} pF, trapezoid {half_sum:.6g} pF, written least {WRITTEN_LEAST} pF")
    print(f"full swing: {full:.6g} pF, written {WRITTEN_FULL} pF")
    assert half_sum == pytest.approx(half_meas, rel=0.01)
    assert half_meas == pytest.approx(WRITTEN_LEAST, rel=HAND_PCT / 100)
    assert full == pytest.approx(WRITTEN_FULL, rel=HAND_PCT / 100)
