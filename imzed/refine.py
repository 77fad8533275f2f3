"""Grid refinement."""

import fcntl
import math
import re
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

from imzed.accuracy import allowed_error
from imzed.characterise import DELAYS, TABLES, TIMED, Conventions, collect, plan_cell
from imzed.flow import arc_name, command_setup, grids_path, plan_corner, say
from imzed.grid import toml_value
from imzed.interp import interpolate

PASSES = 6
# passes of a finished table written before the count was kept, when the limit was three
UNRECORDED_PASSES = 3
PCT = 5.0
PS = 2.0
FIELDS = ("cell", "corner", "output", "related_pin", "timing_type", "note", "passes", "added", "misses", "worst",
          "index_1", "index_2")


def midpoints(index) -> list[float]:
    """Geometric midpoint of every interval."""
    axis = [float(value) for value in index]
    if any(not (math.isfinite(value) and value > 0) for value in axis):
        raise ValueError(f"index {axis} must hold finite positive values for geometric midpoints")
    if any(not high > low for low, high in zip(axis, axis[1:])):
        raise ValueError(f"index {axis} is not strictly increasing")
    return [round(math.sqrt(low * high), 7) for low, high in zip(axis, axis[1:])]


def trial_grid(index_1, index_2) -> tuple[list[float], list[float]]:
    return sorted(set(index_1) | set(midpoints(index_1))), sorted(set(index_2) | set(midpoints(index_2)))


def choose(index_1, index_2, fine_1, fine_2, tables: dict, pct=PCT, ps=PS, time_unit_s=1e-9, names=TABLES,
           worst_point=None):
    """Midpoints to add, from tables measured on the grid and its midpoints.

    Returns the slews and loads to add and the misses found, each miss as
    (table, slew, load, table value, reference). A list given as worst_point
    receives the midpoint of largest error over its bound, as
    (share of the bound, table, slew, load, table value, reference)."""
    rows = [fine_1.index(value) for value in index_1]
    columns = [fine_2.index(value) for value in index_2]
    middle_1, middle_2 = midpoints(index_1), midpoints(index_2)
    points = ([(slew, load) for slew in middle_1 for load in index_2]
              + [(slew, load) for slew in index_1 for load in middle_2]
              + [(slew, load) for slew in middle_1 for load in middle_2])
    misses = []
    for name in names:
        if name not in tables:
            raise ValueError(f"table {name} was not measured")
        fine = tables[name]
        coarse = [[fine[row][column] for column in columns] for row in rows]
        for slew, load in points:
            reference = fine[fine_1.index(slew)][fine_2.index(load)]
            if reference is None or not math.isfinite(reference):
                raise ValueError(f"{name} has no value at slew {slew} load {load}")
            value = interpolate(index_1, index_2, coarse, slew, load)
            bound = allowed_error(reference, pct, ps, time_unit_s)
            if abs(value - reference) > bound:
                misses.append((name, slew, load, value, reference))
            if worst_point is not None and (not worst_point or abs(value - reference) / bound > worst_point[0][0]):
                worst_point[:] = [(abs(value - reference) / bound, name, slew, load, value, reference)]

    # a miss between grid lines adds its own axis; a miss in the middle of a cell adds
    # both of its coordinates only where no miss on a grid line explains it already
    slews = {slew for _, slew, load, _, _ in misses if slew in middle_1 and load in index_2}
    loads = {load for _, slew, load, _, _ in misses if load in middle_2 and slew in index_1}
    for _, slew, load, _, _ in misses:
        if slew in middle_1 and load in middle_2 and slew not in slews and load not in loads:
            slews.add(slew)
            loads.add(load)
    return sorted(slews), sorted(loads), misses


def describe_worst(point, time_unit_s=1e-9) -> str:
    share, name, slew, load, value, reference = point
    return (f"{share:.2f} of its bound, {name} {(value - reference) * time_unit_s / 1e-12:+.3f} ps "
            f"at slew {slew:g} load {load:g}")


def worst(misses, time_unit_s=1e-9) -> str:
    name, slew, load, value, reference = max(misses, key=lambda miss: abs(miss[3] - miss[4]) / abs(miss[4]))
    return (f"{name} {100 * (value - reference) / abs(reference):+.2f}% ({(value - reference) * time_unit_s / 1e-12:+.3f} ps) "
            f"at slew {slew:g} load {load:g}")


def refine_step(table: dict, number: int, fine_1, fine_2, measured, time_unit_s=1e-9, names=TABLES):
    """One pass on one table: add the midpoints that missed. Returns (done, values added, message).

    measured holds the tables of one arc, or a list of them where several arcs (when arcs,
    their default arc, both senses of a non-unate pin) share the grid."""
    slews, loads, misses, worst_points = set(), set(), [], []
    for tables in (measured if isinstance(measured, list) else [measured]):
        arc_worst = []
        arc_slews, arc_loads, arc_misses = choose(table["index_1"], table["index_2"], fine_1, fine_2, tables,
                                                  time_unit_s=time_unit_s, names=names, worst_point=arc_worst)
        slews.update(arc_slews)
        loads.update(arc_loads)
        misses += arc_misses
        worst_points += arc_worst
    if not misses:
        table.pop("misses", None)
        table["worst"] = describe_worst(max(worst_points), time_unit_s)
        return True, 0, f"pass {number}, every midpoint within {PCT:g}% or {PS:g} ps, worst {table['worst']}"
    table["index_1"] = sorted(set(table["index_1"]) | slews)
    table["index_2"] = sorted(set(table["index_2"]) | loads)
    table["misses"] = f"after pass {number}: {len(misses)} midpoints missed, worst {worst(misses, time_unit_s)}"
    return False, len(slews) + len(loads), f"pass {number}, {len(misses)} midpoints missed, worst " \
        f"{worst(misses, time_unit_s)}; adding {len(slews)} slews and {len(loads)} loads"


def record_pass(table: dict, fine_1, fine_2, measured, time_unit_s=1e-9, names=TABLES, limit=PASSES):
    """Run the next pass of a table and keep its count. Returns (finished, message).

    A table finishes when every midpoint passes, or as still missing once its last
    pass by count has missed."""
    number = passes_run(table) + 1
    if number > limit:
        raise ValueError(f"a table may have {limit} passes, this would be pass {number}")
    done, count, message = refine_step(table, number, fine_1, fine_2, measured, time_unit_s, names)
    table["passes"] = number
    table["added"] = table.get("added", 0) + count
    if done or number == limit:
        finish(table, not done)
        return True, message
    return False, message


def finish(table: dict, still_open: bool):
    base = table["note"].split("; refine")[0]
    table["note"] = f"{base}; refine added {table.pop('added', 0)} index values"
    if still_open:
        table["misses"] = f"still misses after {table['passes']} passes, {table['misses']}"


def passes_run(table: dict) -> int:
    """Passes a table has had, from its count or, in older files, from its notes."""
    if "passes" in table:
        return int(table["passes"])
    match = re.search(r"after pass (\d+)", table.get("misses", ""))
    if match:
        return int(match.group(1))
    return UNRECORDED_PASSES if "; refine added" in table["note"] else 0


def values_added(table: dict) -> int:
    match = re.search(r"; refine added (\d+) index values", table["note"])
    return int(match.group(1)) if match else table.get("added", 0)


def is_open(table: dict, limit: int = PASSES) -> bool:
    """A table not refined to the end, or one that still misses with passes left."""
    if "; refine added" not in table["note"]:
        return True
    return table.get("misses", "").startswith("still misses") and passes_run(table) < limit


def reopen(table: dict):
    """Go on from the last pass of a finished table."""
    table["passes"] = passes_run(table)
    table["added"] = values_added(table)
    table["note"] = table["note"].split("; refine")[0]
    if "misses" in table:
        table["misses"] = re.sub(r"^still misses after \d+ passes, ", "", table["misses"])


def refine_planner(kit, corner, cell, kit_library, arcs, grids, netlist, pulls) -> list:
    """One deck per grid table and output edge, so that the tables of one cell run side by side.

    The arcs that share a table (when arcs and their default arc, both senses of a
    non-unate pin) stay in one deck, which measures each of their states once."""
    groups = {}
    for arc, grid in zip(arcs, grids):
        groups.setdefault((arc.output, arc.related_pin, arc.timing_type), []).append((arc, grid))
    plans = []
    for (output, related_pin, timing_type), members in groups.items():
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            one_edge = [(replace(arc, states={edge: arc.states[edge], other: ()}), grid)
                        for arc, grid in members if arc.states.get(edge)]
            if not one_edge:
                continue
            plan = plan_cell(kit, corner, cell, kit_library, [arc for arc, _ in one_edge],
                             [grid for _, grid in one_edge], netlist, pulls)
            plan.deck = replace(plan.deck, name=f"{plan.deck.name}/{related_pin}/{timing_type}/{edge}")
            plans.append(plan)
    return plans


def merge_edges(kit_name: str, corner: str, results: list) -> tuple[dict, list]:
    """Tables of each arc gathered from its edge decks, and the errors met."""
    arcs, errors = {}, []
    for plan, result in results:
        if result["error"]:
            errors.append((plan.cell, f"{plan.deck.name}: {result['error']}"))
            continue
        for arc in result["arcs"]:
            name = arc_name(kit_name, corner, plan.cell, SimpleNamespace(**arc))
            if arc["error"]:
                errors.append((plan.cell, f"{name}: {arc['error']}"))
                continue
            merged = arcs.setdefault(name, dict(arc, cell=plan.cell, tables={}))
            merged["tables"].update(arc["tables"])
    return arcs, errors


def grid_key(table: dict) -> tuple:
    return table["cell"], table["corner"], table["output"], table["related_pin"], table["timing_type"]


def read_grids(path: Path) -> tuple[list[str], list[dict]]:
    text = path.read_text()
    header = [line for line in text.splitlines() if line.startswith("#")]
    return header, tomllib.loads(text).get("table", [])


def write_grids(path: Path, header: list[str], tables: list[dict]):
    lines = header + [""]
    for table in tables:
        lines += ["[[table]]"] + [f"{name} = {toml_value(table[name])}" for name in FIELDS if name in table] + [""]
    path.write_text("\n".join(lines))


def refine_command(arguments) -> int:
    kit, out, cells, pool = command_setup(arguments)
    path = grids_path(kit)
    _, tables = read_grids(path)
    by_key = {grid_key(table): table for table in tables}

    for corner in arguments.corner:
        mine = {key for key in by_key if key[0] in cells and key[1] == corner}
        if arguments.unseen:
            split_unseen_misses(Path(arguments.unseen), kit.name, corner, by_key, mine)

        if arguments.judge:
            if judge_finished(kit, corner, cells, out, pool, by_key, mine):
                return 1
            save_tables(path, by_key, mine)
            continue

        # a table refined to the end keeps its grid; one cut short or still missing goes on from its last pass
        open_keys = {key for key in mine if key[4] in TIMED and is_open(by_key[key])}
        for key in open_keys:
            if "; refine added" in by_key[key]["note"]:
                reopen(by_key[key])
        while True:
            for key in [key for key in open_keys if passes_run(by_key[key]) >= PASSES]:
                finish(by_key[key], True)
                open_keys.discard(key)

            if not open_keys:
                save_tables(path, by_key, mine)
                break
            say(f"{kit.name} {corner}: {len(open_keys)} tables, passes "
                f"{sorted({passes_run(by_key[key]) + 1 for key in open_keys})}")
            measured = measure_trials(kit, corner, cells, out, pool, by_key, open_keys)
            if measured is None:
                save_tables(path, by_key, mine)
                break
            conventions, sharing, errors = measured
            failed_cells = {cell for cell, _ in errors}

            # arcs that share one grid table are judged together
            for key, members in sorted(sharing.items()):
                if key[0] in failed_cells:
                    continue
                first = members[0]
                names = DELAYS if first["timing_type"] == "three_state_disable" else TABLES
                done, message = record_pass(by_key[key], first["index_1"], first["index_2"],
                                            [arc["tables"] for arc in members], conventions.time, names)
                if done:
                    open_keys.discard(key)
                say(f"{'/'.join(key)} ({len(members)} arcs): {message}")

            # keep each pass, so that a refinement cut short loses no pass it finished
            save_tables(path, by_key, mine)
            say(f"wrote {path}")

            # a failed run is not retried, because the same deck fails the same way
            if errors:
                return 1

    # tables that still miss leave their arcs out of every library
    missing = [key for key, table in by_key.items() if key[0] in cells and key[1] in arguments.corner
               and table.get("misses", "").startswith("still misses")]
    for key in sorted(missing):
        say(f"still missing: {'/'.join(key)}: {by_key[key]['misses']}")
    if missing:
        say(f"FAILED: {len(missing)} tables still miss after {PASSES} passes, so their arcs will be left out")
        return 1
    return 0


def measure_trials(kit, corner, cells, out: Path, pool, by_key: dict, keys: set):
    """Measure these tables on their grids and geometric midpoints, one deck per table and edge.

    Returns the conventions, the measured arcs grouped by the grid table they share, and
    the errors met as (cell, message), or None when no table needs a run."""
    def override(cell, arc):
        key = (cell, corner, arc.output, arc.related_pin, arc.timing_type)
        return trial_grid(by_key[key]["index_1"], by_key[key]["index_2"]) if key in keys else None

    kit_library, plans, _ = plan_corner(kit, corner, cells, out / "refine", grids={}, override=override, pool=pool,
                                        planner=refine_planner)
    plans = [plan for plan in plans if plan.arcs]
    if not plans:
        return None
    outputs = pool.run([plan.deck for plan in plans])
    conventions = Conventions.from_library(kit_library, kit.corner(corner).vdd)
    arcs, errors = merge_edges(kit.name, corner, [(plan, collect(plan, conventions, output))
                                                  for plan, output in zip(plans, outputs)])
    for _, error in errors:
        say(f"trial run failed: {error}")
    sharing = {}
    for arc in arcs.values():
        sharing.setdefault((arc["cell"], corner, arc["output"], arc["related_pin"], arc["timing_type"]), []).append(arc)
    return conventions, sharing, errors


def judge_finished(kit, corner, cells, out: Path, pool, by_key: dict, keys: set) -> bool:
    """Measure the midpoints of finished tables again and keep their worst. Returns True on a failure.

    The grid does not change. A table that now misses at a midpoint fails, since its
    grid was accepted on a run that no longer stands."""
    chosen = {key for key in keys if key[4] in TIMED and not is_open(by_key[key])
              and not by_key[key].get("misses", "").startswith("still misses")}

    say(f"{kit.name} {corner}: judging {len(chosen)} finished tables")
    measured = measure_trials(kit, corner, cells, out, pool, by_key, chosen)
    if measured is None:
        return False
    conventions, sharing, errors = measured
    failed = bool(errors)
    for key, members in sorted(sharing.items()):
        names = DELAYS if key[4] == "three_state_disable" else TABLES
        trial = dict(by_key[key])
        done, _, message = refine_step(trial, passes_run(trial), members[0]["index_1"], members[0]["index_2"],
                                       [arc["tables"] for arc in members], conventions.time, names)
        say(f"{'/'.join(key)}: {message}")
        if done:
            by_key[key]["worst"] = trial["worst"]
        else:
            failed = True
    return failed


def split_unseen_misses(report: Path, kit_name: str, corner: str, by_key: dict, keys: set) -> int:
    """Add the geometric midpoint of each interval that holds a missed unseen point, and reopen its table.

    The unseen points lie at one half and three quarters of an interval on a linear scale,
    so a miss there is never a point that refinement tested."""
    from imzed.owncheck import read_unseen_report

    lines, _ = read_unseen_report(report)
    found = 0
    for name, passed, detail in lines:
        parts = name.split("/")
        if passed or parts[:2] != [kit_name, corner] or len(parts) < 8:
            continue
        key = (parts[2], corner, parts[3], parts[4], parts[5])
        if key not in keys:
            continue
        match = re.search(r"(\d+) misses, .*worst at slew (\S+) load (\S+):", detail)
        if not match:
            raise ValueError(f"{report}: no miss count or worst point in the line of {name}")

        # a line that failed on missing or unreadable points has nothing that a finer grid mends
        if int(match.group(1)) == 0:
            say(f"{name}: failed without a miss, no interval to refine: {detail}")
            continue
        table = by_key[key]
        if passes_run(table) >= PASSES:
            say(f"{name}: no pass left to refine the interval of its unseen miss")
            continue
        point = (float(match.group(2)), float(match.group(3)))
        added = 0
        for axis, value in zip(("index_1", "index_2"), point):
            middle = interval_midpoint(table[axis], value)
            if middle is not None and middle not in table[axis]:
                table[axis] = sorted(table[axis] + [middle])
                added += 1
        if "; refine added" in table["note"]:
            reopen(table)
        table["added"] = table.get("added", 0) + added
        found += 1
        say(f"{name}: unseen miss at slew {point[0]:g} load {point[1]:g}, {added} index values added")
    return found


def interval_midpoint(index, value) -> float | None:
    """Geometric midpoint of the interval that holds value strictly inside, or None on a grid point."""
    axis = [float(number) for number in index]
    for low, high in zip(axis, axis[1:]):
        if math.isclose(value, low, rel_tol=1e-9) or math.isclose(value, high, rel_tol=1e-9):
            return None
        if low < value < high:
            return round(math.sqrt(low * high), 7)
    raise ValueError(f"{value:g} lies outside the index {axis}")


def save_tables(path: Path, by_key: dict, keys: set):
    """Replace these tables in the file and keep the others, which other commands may be refining."""
    with open(path, "r+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        header, current = read_grids(path)
        write_grids(path, header, [by_key[grid_key(table)] if grid_key(table) in keys else table
                                   for table in current])
