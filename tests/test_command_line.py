"""Command-line input, grids files and exit status."""

import os
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import pytest

from imzed.flow import GridError, UsageError, grids_path, load_grids, release_cells
from imzed.kits import get_kit
from imzed.refine import read_grids, write_grids

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "grids" / "sky130hd.toml"


def imzed(tmp_path, *words, env=None):
    """Run the command from a folder outside the repository, as a user would."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT), **(env or {})}
    environment = {key: value for key, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, "-m", "imzed", *words], cwd=tmp_path, capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)
    print("$ imzed", " ".join(words))
    print(done.stdout, done.stderr, f"exit {done.returncode}", sep="\n")
    return done


def one_error_line(done):
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 2
    assert len(lines) == 1 and "Traceback" not in done.stderr
    return lines[0]


@pytest.mark.parametrize("words, message", [
    (["--kit", "nokit", "--corner", "tt"], "unknown kit 'nokit'"),
    (["--kit", "sky130hd", "--corner", "typ"], "no corner 'typ'"),
    (["--kit", "sky130hd", "--corner", "tt", "--cell", "einvp_9"],
     "unknown cell einvp_9 for kit sky130hd; the release covers ebufn_2, einvp_1, einvn_8, mux2i_1"),
    (["--kit", "sky130hd", "--corner", "tt", "--cell", "nor2_1"], "give --outside-release"),
    (["--kit", "sky130hd", "--corner", "tt", "--jobs", "0"], "--jobs 0"),
])
def test_bad_input_is_one_line_and_status_2(tmp_path, words, message):
    line = one_error_line(imzed(tmp_path, "characterise", *words))
    assert message in line


@pytest.mark.parametrize("root, message", [(None, "PDK_ROOT is not set"), ("nokit", "is not a folder"),
                                           (".", "holds no sky130A")])
def test_missing_or_wrong_pdk_root(tmp_path, root, message):
    value = None if root is None else str(tmp_path / root) if root != "." else str(tmp_path)
    line = one_error_line(imzed(tmp_path, "characterise", "--kit", "sky130hd", "--corner", "tt",
                                env={"PDK_ROOT": value}))
    assert message in line


def test_help_states_the_default_jobs(tmp_path):
    done = imzed(tmp_path, "characterise", "--help")
    text = " ".join(done.stdout.split())
    assert done.returncode == 0
    assert f"default: every core this process may use, {len(os.sched_getaffinity(0))} here" in text


def test_grids_are_found_from_any_folder(tmp_path):
    assert grids_path(get_kit("sky130hd")) == GOOD
    done = imzed(tmp_path, "check", "--kit", "sky130hd", "--corner", "tt", "--only", "evidence",
                 "--out", str(tmp_path / "build"))
    assert done.returncode == 0
    assert f"reading libraries from {ROOT / 'lib'}" in done.stdout


def test_missing_library_names_where_it_looked(tmp_path):
    line = one_error_line(imzed(tmp_path, "check", "--kit", "sky130hd", "--corner", "tt", "--only", "capacitance",
                                "--out", str(tmp_path / "build")))
    assert f"no library {tmp_path / 'build' / 'lib' / 'sky130hd' / 'tt'}" in line


def damaged(tmp_path, change):
    """A copy of the committed grids with the first einvp_1 tt table changed."""
    header, tables = read_grids(GOOD)
    for table in tables:
        if (table["cell"], table["corner"]) == ("sky130_fd_sc_hd__einvp_1", "tt"):
            change(table)
            break
    path = tmp_path / "grids.toml"
    write_grids(path, header, tables)
    return path


def set_load(position, value):
    def change(table):
        table["index_2"][position] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_load(0, 0.0), "index_2 value 0 is not positive"),
    (set_load(0, -1e-18), "index_2 value -1e-18 is not positive"),
    (lambda table: table["index_2"].__setitem__(1, table["index_2"][0]), "index_2 is not strictly increasing"),
    (lambda table: table["index_2"].reverse(), "index_2 is not strictly increasing"),
    (lambda table: table.update(timing_type="setup_rising"), "timing_type 'setup_rising'"),
    (lambda table: table.update(corner="typ"), "corner 'typ'"),
    (lambda table: table.pop("index_1"), "no index_1"),
])
def test_bad_grid_table_names_file_table_and_value(tmp_path, change, message):
    path = damaged(tmp_path, change)
    with pytest.raises(GridError) as error:
        load_grids(path, get_kit("sky130hd"))
    print(error.value)
    assert str(path) in str(error.value) and "(sky130_fd_sc_hd__einvp_1 " in str(error.value)
    assert message in str(error.value)


def test_smallest_positive_load_and_increasing_values_pass(tmp_path):
    path = damaged(tmp_path, set_load(0, 1e-18))
    assert load_grids(path, get_kit("sky130hd"))


@pytest.mark.parametrize("text, message", [
    ('[[table]]\ncell = "a"\nindex_1 = [0.1, 0.2\n', "cannot read"),
    ('[[table]]\ncell = "sky130_fd_sc_hd__einvp_1"\ncorner = "tt"\noutput = "Z"\nrelated_pin = "A"\n'
     'timing_type = "combinational"\nindex_1 = [0.1, nan]\nindex_2 = [0.001, 0.002]\n', "index_1 value nan is not finite"),
    ('[[table]]\ncell = "sky130_fd_sc_hd__einvp_1"\ncorner = "tt"\noutput = "Z"\nrelated_pin = "A"\n'
     'timing_type = "combinational"\nindex_1 = [0.1, "0.2"]\nindex_2 = [0.001, 0.002]\n', "is not a number"),
])
def test_garbled_grids_file_fails(tmp_path, text, message):
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(GridError, match=message):
        load_grids(path, get_kit("sky130hd"))
    with pytest.raises(GridError, match="no committed grids"):
        load_grids(tmp_path / "none.toml", get_kit("sky130hd"))


def test_bad_grids_stop_the_command_before_any_run(tmp_path):
    path = damaged(tmp_path, set_load(0, -1e-18))
    start = time.perf_counter()
    line = one_error_line(imzed(tmp_path, "characterise", "--kit", "sky130hd", "--corner", "tt", "--cell", "einvp_1",
                                "--grids", str(path), "--out", str(tmp_path / "build")))
    assert str(path) in line and "-1e-18" in line
    assert time.perf_counter() - start < 60
    assert not (tmp_path / "build" / "runs").exists()


def test_release_cells():
    kit = get_kit("sky130hd")
    assert release_cells(kit, "tt", None)[0] == "sky130_fd_sc_hd__ebufn_2"
    assert release_cells(kit, "tt", ["einvp_1", "sky130_fd_sc_hd__mux2i_1"]) == \
        ["sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__mux2i_1"]
    assert release_cells(kit, "tt", ["nor2_1"], outside_release=True) == ["sky130_fd_sc_hd__nor2_1"]
    with pytest.raises(UsageError, match="unknown cell nand2_9"):
        release_cells(kit, "tt", ["nand2_9"], outside_release=True)


def test_left_out_items_fail_the_command(tmp_path, capsys):
    from imzed.commands import left_out_status

    kit = get_kit("sky130hd")
    assert left_out_status(kit, tmp_path, {"tt": [], "ss": []}) == 0
    status = left_out_status(kit, tmp_path, {"tt": [], "ss": [("imzed:arc:a/b", "unseen points: cell_rise FAIL")]})
    lines = capsys.readouterr().out.strip().splitlines()
    assert status == 1
    assert lines[-2] == "left out: imzed:arc:a/b: unseen points: cell_rise FAIL"
    assert lines[-1].startswith("FAILED: 1 items asked for were left out") and "left_out.sky130hd.ss.txt" in lines[-1]


def test_progress_counts_the_plan_and_speaks_while_a_deck_runs(tmp_path, monkeypatch):
    import imzed.run
    from imzed.run import Deck, Pool

    def slow(deck, folder):
        time.sleep(0.5)
        return {"segments": []}

    monkeypatch.setattr(imzed.run, "simulate", slow)
    monkeypatch.setattr(imzed.run, "deck_key", lambda deck: deck.name)
    messages = []
    pool = Pool(root=tmp_path, jobs=1, progress=messages.append, beat=0.1)
    pool.plan(3)
    pool.run([Deck(name="first", text="", spiceinit=[], env={})])
    print("\n".join(messages))
    assert any(message.startswith("running: first") for message in messages)
    assert messages[-1].startswith("[1/3] first: simulated in")
    assert "about 1 s left" in messages[-1]
    pool.run([Deck(name="second", text="", spiceinit=[], env={}), Deck(name="third", text="", spiceinit=[], env={})])
    assert messages[-1].startswith("[3/3]")


@pytest.mark.spice
def test_one_refused_cell_among_good_ones_fails_the_run(tmp_path):
    from imzed.commands import characterise, left_out_status
    from imzed.run import Pool

    # einvp_1's loads start below its own Z capacitance, so its deck refuses; mux2i_1 is written
    kit = get_kit("sky130hd")
    cells = ["sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__einvp_1"]
    grids = {("sky130_fd_sc_hd__mux2i_1", "tt", "Y", pin, "combinational"): ([0.05, 0.4], [0.005, 0.02], None)
             for pin in ("A0", "A1", "S")}
    grids.update({("sky130_fd_sc_hd__einvp_1", "tt", "Z", pin, kind): ([0.05, 0.4], [0.0005, 0.02], None)
                  for pin, kind in (("A", "combinational"), ("TE", "three_state_enable"),
                                    ("TE", "three_state_disable"))})
    out = tmp_path / "build"
    left_out = characterise(kit, ["tt"], cells, out, Pool(root=out, jobs=2), grids=grids)
    print(left_out)
    assert (out / "lib" / "sky130hd" / "tt" / "sky130_fd_sc_hd__mux2i_1.lib").is_file()
    assert not (out / "lib" / "sky130hd" / "tt" / "sky130_fd_sc_hd__einvp_1.lib").exists()
    assert "sky130hd:liberty:sky130_fd_sc_hd__einvp_1/tt/present" in dict(left_out["tt"])
    assert left_out_status(kit, out, left_out) == 1


@pytest.mark.spice
def test_cell_outside_the_release_is_marked_in_its_library(tmp_path):
    from imzed.commands import OUTSIDE_NOTE

    done = imzed(tmp_path, "characterise", "--kit", "sky130hd", "--corner", "tt", "--cell", "nor2_1",
                 "--outside-release", "--jobs", "2", "--out", str(tmp_path / "build"))
    library = (tmp_path / "build" / "lib" / "sky130hd" / "tt" / "sky130_fd_sc_hd__nor2_1.lib").read_text()
    assert "outside the release of sky130hd" in done.stdout
    assert " ".join(OUTSIDE_NOTE.split()) in " ".join(library.split())
    assert done.returncode == 0 and done.stdout.strip().splitlines()[-1] == "every cell and arc asked for was written"


def test_a_kit_with_another_grids_file(tmp_path):
    kit = replace(get_kit("sky130hd"), grids_file=str(tmp_path / "other.toml"))
    assert grids_path(kit) == tmp_path / "other.toml"
