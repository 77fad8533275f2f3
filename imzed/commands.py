"""Characterise and check commands."""

from pathlib import Path
from types import SimpleNamespace

from imzed.characterise import TABLES, Conventions, collect
from imzed.flow import (CONFIGURATIONS, arc_name, command_setup, left_out_report, outside_cells, plan_corner, say,
                        write_result)
from imzed.liberty.reader import read_kit_liberty
from imzed.owncheck import (EvidenceError, committed_unseen, library_digest, run_checks, unseen_checks,
                             write_unseen_report)


def characterise_command(arguments) -> int:
    kit, out, cells, pool = command_setup(arguments)
    unseen_run = [kit.full_name(cell) for cell in arguments.run_unseen or []]
    notes = {cell: OUTSIDE_NOTE for cell in outside_cells(kit, cells)}
    for cell in notes:
        say(f"{cell}: outside the release of {kit.name}, characterised as asked and marked so in its library")
    try:
        left_out_of = characterise(kit, arguments.corner, cells, out, pool,
                                   unseen_from=Path(arguments.unseen_from) if arguments.unseen_from else None,
                                   unseen_run=unseen_run, notes=notes)
    except EvidenceError as error:
        say(f"FAILED: {error}")
        return 1
    return left_out_status(kit, out, left_out_of)


OUTSIDE_NOTE = "This cell is outside the release of its kit; it was characterised with --outside-release and no signoff configuration judges it."


def left_out_status(kit, out: Path, left_out_of: dict) -> int:
    """Name every item asked for and left out, last, and fail when there is one."""
    count = 0
    for corner, items in left_out_of.items():
        for item, reason in items:
            say(f"left out: {item}: {reason}")
            count += 1
    if count:
        reports = ", ".join(str(left_out_report(out, kit, corner)) for corner, items in left_out_of.items() if items)
        say(f"FAILED: {count} items asked for were left out, listed in {reports}")
        return 1
    say("every cell and arc asked for was written")
    return 0


def characterise(kit, corners, cells, out: Path, pool, grids=None, unseen_from=None, unseen_run=(), notes=None) -> dict:
    """Write the libraries of every cell and corner, and return the items left out per corner.

    With unseen_from, the unseen-point verdicts of every cell not in unseen_run are read
    from that committed report (its KIT.CORNER.txt for each corner) instead of being run,
    and each such library written must be exactly the one the report judged."""
    name = Path(CONFIGURATIONS[kit.name]).stem
    notes = notes or {}
    left_out_of = {}

    # plan every corner first, so that the whole run is counted before it starts
    planned = {}
    for corner in corners:
        say(f"{kit.name} {corner}: planning {len(cells)} cells")
        planned[corner] = plan_corner(kit, corner, cells, out, grids=grids, pool=pool)
    run_cells = [cell for cell in cells if unseen_from is None or cell in unseen_run]
    decks = sum(len(plans) for _, plans, _ in planned.values())
    checks = sum(unseen_deck_count(plan) for _, plans, _ in planned.values() for plan in plans
                 if plan.cell in run_cells)
    pool.plan(decks + checks)
    say(f"{kit.name}: {decks} characterisation decks and about {checks} unseen-point decks planned "
        f"at {', '.join(corners)}, {pool.jobs} at once")

    for corner in corners:
        # name one command per corner in every file written, however the cells were asked for,
        # so that a library rebuilt alone is the same file as one rebuilt with its corner
        command = f"imzed characterise --kit {kit.name} --corner {corner}"
        left_out = []
        kit_library, plans, skipped = planned[corner]
        left_out += [(f"imzed:arc:{arc}", reason) for arc, reason in skipped]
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
                (out / "results" / kit.name / corner / f"{plan.cell}.json").unlink(missing_ok=True)
                left_out.append((f"{name}:liberty:{plan.cell}/{corner}/present", result["error"]))
                say(f"{plan.cell}: FAILED, left out: {result['error']}")
                continue
            for arc in result["arcs"]:
                if arc["error"]:
                    item = f"imzed:arc:{arc_name(kit.name, corner, plan.cell, SimpleNamespace(**arc))}"
                    left_out.append((item, arc["error"]))
                    say(f"{item}: left out: {arc['error']}")
            results[plan.cell] = result
            write_result(out, kit, corner, kit_library, result, command, notes.get(plan.cell, ""))
        if not results:
            left_out.append((f"{name}:liberty:{corner}/present", "no cell of this corner was written"))

        # check unseen points and leave out every arc that misses
        run = [cell for cell in results if cell in run_cells]
        taken = [cell for cell in results if cell not in run]
        lines = unseen_checks(kit, corner, run, out, pool, written_libraries(out, kit, corner, run)) if run else []
        judged = {}
        if taken:
            committed, judged = committed_unseen(Path(unseen_from) / f"{kit.name}.{corner}.txt", kit, corner, taken)
            lines += committed
        left_out += leave_out_misses(out, kit, corner, kit_library, results, lines, command, notes)
        digests = {cell: library_digest(out / "lib" / kit.name / corner / f"{cell}.lib") for cell in results}
        write_unseen_report(out / "reports" / f"unseen.{kit.name}.{corner}.txt", lines, digests, command)

        # a verdict taken from the committed report stands only for the very library it judged
        for cell in taken:
            if digests[cell] != judged[cell]:
                item = f"imzed:check:{kit.name}/{corner}/{cell}/unseen-evidence"
                left_out.append((item, f"the committed unseen-point report judged another library of {cell} "
                                       f"(sha256 {judged[cell][:12]}, written now {digests[cell][:12]})"))
                say(f"{item}: FAILED")

        report = left_out_report(out, kit, corner)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text("".join(f"{item}\t{reason}\n" for item, reason in left_out))
        say(f"{kit.name} {corner}: {len(left_out)} items left out, listed in {report}")
        left_out_of[corner] = left_out
    return left_out_of


def written_libraries(out: Path, kit, corner: str, results: dict) -> dict:
    return {cell: read_kit_liberty(out / "lib" / kit.name / corner / f"{cell}.lib", [cell]) for cell in results}


def unseen_deck_count(plan) -> int:
    """Unseen-point decks that a plan's arcs will need: one per three-state arc and output edge."""
    return sum(1 for arc in plan.arcs if arc.output in plan.three_state_pins
               for edge in ("rise", "fall") if arc.states.get(edge))


def leave_out_misses(out: Path, kit, corner: str, kit_library, results: dict, lines: list, command: str,
                     notes=None) -> list:
    failed = [(name, detail) for name, passed, detail in lines if not passed]
    say(f"{kit.name} {corner}: unseen points, {len(lines) - len(failed)} tables pass, {len(failed)} miss")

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
            write_result(out, kit, corner, kit_library, result, command, (notes or {}).get(cell, ""))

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
    return run_checks(arguments)
