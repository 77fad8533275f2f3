"""Characterisation and own-check commands."""

import json
import shlex
import sys
import tomllib
from types import SimpleNamespace
from pathlib import Path

from imzed.arcs import cell_arcs
from imzed.characterise import TABLES, TIMED, Conventions, collect, plan_cell
from imzed.kits import get_kit
from imzed.liberty.reader import read_kit
from imzed.netlist import prepare
from imzed.run import Pool

CONFIGURATIONS = {"sky130hd": "signoff/sky130hd.toml", "ihp-sg13g2": "signoff/sg13g2.toml"}


def say(message: str):
    print(message, flush=True)


def configured_cells(kit_name: str) -> list[str]:
    path = Path(CONFIGURATIONS[kit_name])
    with path.open("rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


def committed_grids(kit_name: str) -> dict:
    path = Path("grids") / f"{kit_name}.toml"
    if not path.is_file():
        return {}
    with path.open("rb") as handle:
        tables = tomllib.load(handle).get("table", [])
    return {(table["cell"], table["corner"], table["output"], table["related_pin"], table["timing_type"]):
            (table["index_1"], table["index_2"], table.get("misses")) for table in tables}


def arc_grid(kit_library, grids, corner, cell, arc):
    key = (cell, corner, arc.output, arc.related_pin, arc.timing_type)
    if key in grids:
        return grids[key]
    return (*kit_library.arc_index(cell, arc.output, arc.related_pin, arc.timing_type), None)


def arc_name(kit, corner, cell, arc) -> str:
    when = f"/when={arc.when}" if arc.when else ""
    return f"{kit}/{corner}/{cell}/{arc.output}/{arc.related_pin}/{arc.timing_type}/{arc.timing_sense}{when}"


def plan_corner(kit_name, corner, cells, out: Path, grids=None, override=None, pool=None):
    kit_library = read_kit(kit_name, corner, cells)
    grids = committed_grids(kit_name) if grids is None else grids
    plans, skipped = [], []

    netlists = {cell: prepare(kit_name, cell, out_dir=out / "extracted") for cell in cells}

    # pull resistors of the disable arcs, from a DC operating point
    pulls, failures = {}, {}
    if pool is not None:
        from imzed.pull import corner_pulls
        pulls, failures, _ = corner_pulls(get_kit(kit_name), corner, netlists, pool, kit_library,
                                          lambda cell: cell_arcs(kit_library.cells[cell]))

    for cell, netlist in netlists.items():
        arcs, arc_grids = [], []
        for arc in cell_arcs(kit_library.cells[cell]):
            if arc.timing_type not in TIMED:
                skipped.append((arc_name(kit_name, corner, cell, arc), "no deck for this arc kind yet"))
                continue
            if arc.timing_type == "three_state_disable" and arc.output not in pulls.get(cell, {}):
                reason = failures.get(cell, "no pull resistor was measured")
                skipped.append((arc_name(kit_name, corner, cell, arc), reason))
                continue
            if override:
                grid = override(cell, arc)
            else:
                *grid, misses = arc_grid(kit_library, grids, corner, cell, arc)
                if misses and misses.startswith("still misses"):
                    skipped.append((arc_name(kit_name, corner, cell, arc), f"grid refinement: {misses}"))
                    continue
            if grid is None:
                continue
            arcs.append(arc)
            arc_grids.append(grid)
        plans.append(plan_cell(kit_name, corner, cell, kit_library, arcs, arc_grids, netlist, pulls.get(cell)))
    return kit_library, plans, skipped


def command_setup(arguments):
    """Kit, output folder, full cell names and worker pool of a command."""
    kit = get_kit(arguments.kit)
    out = Path(arguments.out)
    cells = [kit.full_name(cell) for cell in (arguments.cell or configured_cells(kit.name))]
    return kit, out, cells, Pool(root=out, jobs=arguments.jobs)


def characterise_command(arguments) -> int:
    kit, out, cells, pool = command_setup(arguments)
    command = "imzed " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    left_out = []

    for corner in arguments.corner:
        say(f"{kit.name} {corner}: planning {len(cells)} cells")
        kit_library, plans, skipped = plan_corner(kit.name, corner, cells, out, pool=pool)
        left_out += [(f"imzed:arc:{name}", reason) for name, reason in skipped]
        say(f"{kit.name} {corner}: {sum(len(plan.arcs) for plan in plans)} arcs in {len(plans)} decks, "
            f"{sum(len(plan.slews) for plan in plans)} transients")
        outputs = pool.run([plan.deck for plan in plans])
        conventions = Conventions.from_library(kit_library, kit.corner(corner).vdd)

        results = {}
        for plan, output in zip(plans, outputs):
            result = collect(plan, conventions, output)
            if result["error"]:
                # remove an earlier library so that no stale cell is judged
                (out / "lib" / kit.name / corner / f"{plan.cell}.lib").unlink(missing_ok=True)
                left_out.append((f"{Path(CONFIGURATIONS[kit.name]).stem}:liberty:{plan.cell}/{corner}/present",
                                 result["error"]))
                say(f"{plan.cell}: FAILED, left out: {result['error']}")
                continue
            for arc in result["arcs"]:
                if arc["error"]:
                    name = f"imzed:arc:{arc_name(kit.name, corner, plan.cell, SimpleNamespace(**arc))}"
                    left_out.append((name, arc["error"]))
                    say(f"{name}: left out: {arc['error']}")
            results[plan.cell] = result
            write_result(out, kit, corner, kit_library, result, command)

        # check unseen points and leave out every arc that misses
        left_out += leave_out_misses(out, kit, corner, kit_library, results, pool, command)

    report = out / "reports" / f"left_out.{kit.name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("".join(f"{name}\t{reason}\n" for name, reason in left_out))
    say(f"{len(left_out)} items left out, listed in {report}")
    return 0


def write_result(out: Path, kit, corner: str, kit_library, result: dict, command: str):
    from imzed.library import write_cell

    results = out / "results" / kit.name / corner
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{result['cell']}.json").write_text(json.dumps(result, indent=1))
    path = write_cell(out, kit, corner, result["cell"], kit_library, result, command)
    say(f"wrote {path}")


def leave_out_misses(out: Path, kit, corner: str, kit_library, results: dict, pool, command: str) -> list:
    from imzed.liberty.reader import read_kit_liberty
    from imzed.owncheck import unseen_checks

    libraries = {cell: read_kit_liberty(out / "lib" / kit.name / corner / f"{cell}.lib", [cell]) for cell in results}
    lines = unseen_checks(kit, corner, list(results), out, pool, libraries)
    report = out / "reports" / f"unseen.{kit.name}.{corner}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("".join(f"{'pass' if passed else 'FAIL'}  {name}  {detail}\n" for name, passed, detail in lines))
    failed = [(name, detail) for name, passed, detail in lines if not passed]
    say(f"{kit.name} {corner}: unseen points, {len(lines) - len(failed)} tables pass, {len(failed)} miss ({report})")

    # drop each missing arc from its cell and write the cell again
    left_out = []
    attributed = set()
    for cell, result in results.items():
        changed = False
        for arc in result["arcs"]:
            if arc["error"]:
                continue
            name = arc_name(kit.name, corner, cell, SimpleNamespace(**arc))
            misses = arc_misses(name, f"{kit.name}/{corner}/{cell}", failed)
            attributed.update(line for line, _ in misses)
            if misses:
                arc["error"] = "unseen points: " + "; ".join(f"{line.rsplit('/', 1)[-1]} {detail}" for line, detail in misses)
                left_out.append((f"imzed:arc:{name}", arc["error"]))
                say(f"imzed:arc:{name}: left out: {arc['error']}")
                changed = True
        if changed:
            write_result(out, kit, corner, kit_library, result, command)

    # a failure that names no written arc has no row, so the pending check fails on it
    left_out += [(f"imzed:check:{line}", detail) for line, detail in failed if line not in attributed]
    return left_out


def arc_misses(name: str, cell_name: str, failed: list) -> list:
    """Failed check lines that belong to one arc: its own, its tables' and its cell's."""
    found = []
    for line, detail in failed:
        parent, _, last = line.rpartition("/")
        if line in (name, cell_name) or (parent == name and last in TABLES):
            found.append((line, detail))
    return found


def check_command(arguments) -> int:
    from imzed.owncheck import run_checks
    return run_checks(arguments)
