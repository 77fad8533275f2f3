"""Direct disable runs against the ebufn_2 sample."""

import re
from pathlib import Path

import pytest

from direct_run import CELL, ROOT, SAMPLE, DirectRunError, simulate
from imzed.liberty.reader import read_kit_liberty

DECK = Path(__file__).parent / "cases" / "ebufn_2_disable.sp"

SLEW = 0.0531329
LOAD = 0.0106732
TOLERANCE = 0.03
VDD = 1.8
MOVE = 0.1 * VDD
ARC = ("TE_B", "three_state_disable")

# numbers the deck writes by hand
RISE_CAPACITANCE = 0.00522277
FALL_CAPACITANCE = 0.00476646
PULL_RESISTOR = 50000.0

# delay measure, level measure, table, driven rail
POINTS = [
    ("d_fall", "b_fall", "cell_fall", VDD),
    ("d_rise", "b_rise", "cell_rise", 0.0),
]

PULL_NOTE = re.compile(r"Pull resistor of Z: ([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?) ohm")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    try:
        return simulate(DECK, tmp_path_factory.mktemp("ebufn_2_disable"),
                        [name for delay, level, *_ in POINTS for name in (level, delay)])
    except DirectRunError as error:
        return error


@pytest.fixture(scope="module")
def sample():
    print(f"reading {SAMPLE.relative_to(ROOT)}")
    return read_kit_liberty(SAMPLE, [CELL]).cells[CELL]


def measured(run, name: str) -> float:
    if isinstance(run, Exception):
        pytest.fail(str(run))
    return run[name]


def table_value(cell, table: str) -> float:
    related_pin, timing_type = ARC
    timings = [timing for timing in cell.pins["Z"].timings
               if timing.related_pin == related_pin and timing.timing_type == timing_type]
    assert len(timings) == 1, f"sample has {len(timings)} {timing_type} arcs from {related_pin}"
    assert table in timings[0].tables, f"sample's {timing_type} arc has no {table}"
    found = timings[0].tables[table]
    assert SLEW in found.index_1, f"{table}: index_1 lacks {SLEW}"
    assert LOAD in found.index_2, f"{table}: index_2 lacks {LOAD}"
    return found.values[found.index_1.index(SLEW)][found.index_2.index(LOAD)]


def test_deck_subtracts_sample_pin_capacitance(sample):
    z = sample.pins["Z"]
    print(f"Z rise_capacitance {z.rise_capacitance} pF, fall_capacitance {z.fall_capacitance} pF")
    assert z.rise_capacitance == RISE_CAPACITANCE
    assert z.fall_capacitance == FALL_CAPACITANCE


def test_deck_uses_sample_pull_resistor():
    notes = PULL_NOTE.findall(SAMPLE.read_text())
    print(f"sample's pull resistor notes: {notes}")
    assert len(notes) == 1, f"sample names {len(notes)} pull resistors for Z"
    assert float(notes[0]) == PULL_RESISTOR


@pytest.mark.spice
@pytest.mark.parametrize("point", POINTS, ids=[point[2] for point in POINTS])
def test_disable_run_matches_sample(run, sample, point):
    delay_name, level_name, table, driven = point

    # check the driven level the delay starts from
    level = measured(run, level_name)
    print(f"{level_name}: Z at {level:.4f} V before the edge, driven to {driven:g} V")
    assert abs(level - driven) <= MOVE, f"{level_name}: pull resistor holds Z {abs(level - driven):.3f} V off its rail"

    # compare the delay with the sample's entry
    direct = measured(run, delay_name) * 1e9
    written = table_value(sample, table)
    error = (direct - written) / written
    print(f"{delay_name}: TE_B->Z disable {table} at {SLEW} ns, {LOAD} pF: direct {direct:.5f} ns, "
          f"Liberty {written:.5f} ns, error {error:+.2%}")
    assert abs(error) <= TOLERANCE, f"{delay_name} misses the sample by {error:+.2%}"
