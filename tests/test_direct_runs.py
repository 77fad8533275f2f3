"""Direct runs against the ebufn_2 sample."""

from pathlib import Path

import pytest

from direct_run import CELL, ROOT, SAMPLE, DirectRunError, simulate
from imzed.liberty.reader import read_kit_liberty

DECK = Path(__file__).parent / "cases" / "ebufn_2_direct.sp"

SLEW = 0.0531329
TOLERANCE = 0.03

# pin capacitances the deck subtracts by hand
RISE_CAPACITANCE = 0.00522277
FALL_CAPACITANCE = 0.00476646

DATA = ("A", "combinational")
ENABLE = ("TE_B", "three_state_enable")

# measure name, arc, table, load index
POINTS = [
    ("d_ar1", DATA, "cell_rise", 0.0053),
    ("d_ar2", DATA, "cell_rise", 0.0106732),
    ("s_ar1", DATA, "rise_transition", 0.0053),
    ("s_ar2", DATA, "rise_transition", 0.0106732),
    ("d_af1", DATA, "cell_fall", 0.0053),
    ("d_af2", DATA, "cell_fall", 0.0106732),
    ("s_af1", DATA, "fall_transition", 0.0053),
    ("s_af2", DATA, "fall_transition", 0.0106732),
    ("d_er1", ENABLE, "cell_rise", 0.0053),
    ("d_er2", ENABLE, "cell_rise", 0.0106732),
    ("s_er1", ENABLE, "rise_transition", 0.0053),
    ("s_er2", ENABLE, "rise_transition", 0.0106732),
    ("d_ef1", ENABLE, "cell_fall", 0.0053),
    ("d_ef2", ENABLE, "cell_fall", 0.0106732),
    ("s_ef1", ENABLE, "fall_transition", 0.0053),
    ("s_ef2", ENABLE, "fall_transition", 0.0106732),
]

# same points with the full index as external capacitor
WRONG_POINTS = [
    ("d_wr1", DATA, "cell_rise", 0.0053),
    ("d_wr2", DATA, "cell_rise", 0.0106732),
    ("s_wr1", DATA, "rise_transition", 0.0053),
    ("s_wr2", DATA, "rise_transition", 0.0106732),
    ("d_wf1", DATA, "cell_fall", 0.0053),
    ("d_wf2", DATA, "cell_fall", 0.0106732),
    ("s_wf1", DATA, "fall_transition", 0.0053),
    ("s_wf2", DATA, "fall_transition", 0.0106732),
]
MUST_MISS = ("d_wr2", "d_wf2")



@pytest.fixture(scope="module")
def run(tmp_path_factory):
    try:
        return simulate(DECK, tmp_path_factory.mktemp("ebufn_2_direct"), [name for name, *_ in POINTS + WRONG_POINTS])
    except DirectRunError as error:
        return error


@pytest.fixture(scope="module")
def sample():
    print(f"reading {SAMPLE.relative_to(ROOT)}")
    return read_kit_liberty(SAMPLE, [CELL]).cells[CELL]


def measured(run, name: str) -> float:
    if isinstance(run, Exception):
        pytest.fail(str(run))
    return run[name] * 1e9


def table_value(cell, arc, table: str, load: float) -> float:
    related_pin, timing_type = arc
    timings = [timing for timing in cell.pins["Z"].timings
               if timing.related_pin == related_pin and timing.timing_type == timing_type]
    assert len(timings) == 1, f"sample has {len(timings)} {timing_type} arcs from {related_pin}"
    found = timings[0].tables[table]
    assert SLEW in found.index_1, f"{table}: index_1 lacks {SLEW}"
    assert load in found.index_2, f"{table}: index_2 lacks {load}"
    return found.values[found.index_1.index(SLEW)][found.index_2.index(load)]


def compare(run, sample, point) -> float:
    name, arc, table, load = point
    direct = measured(run, name)
    written = table_value(sample, arc, table, load)
    error = (direct - written) / written
    print(f"{name}: {arc[0]}->Z {table} at {SLEW} ns, {load} pF: direct {direct:.5f} ns, "
          f"Liberty {written:.5f} ns, error {error:+.2%}")
    return error


def test_deck_subtracts_sample_pin_capacitance(sample):
    z = sample.pins["Z"]
    print(f"Z rise_capacitance {z.rise_capacitance} pF, fall_capacitance {z.fall_capacitance} pF")
    assert z.rise_capacitance == RISE_CAPACITANCE
    assert z.fall_capacitance == FALL_CAPACITANCE


@pytest.mark.spice
@pytest.mark.parametrize("point", POINTS, ids=[point[0] for point in POINTS])
def test_direct_run_matches_sample(run, sample, point):
    error = compare(run, sample, point)
    assert abs(error) <= TOLERANCE, f"{point[0]} misses the sample by {error:+.2%}"


@pytest.mark.spice
def test_full_index_load_is_caught(run, sample):
    errors = {point[0]: compare(run, sample, point) for point in WRONG_POINTS}
    for name in MUST_MISS:
        assert abs(errors[name]) > TOLERANCE, f"{name} with the full index still agrees ({errors[name]:+.2%})"
