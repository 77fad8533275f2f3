"""Own checks of three-state outputs."""

import hashlib
import json
import math
import os
from dataclasses import replace
from itertools import product
from pathlib import Path
from types import SimpleNamespace
from string import Template

from imzed.accuracy import check_grid, compare_table, relative_error
from imzed.characterise import (DECKS, DELAYS, FIRST_EDGE, PIN_SLEW, TABLES, TIME_STEP, Conventions, collect, fill,
                                plan_cell, port_nodes, rail, step_seconds, subckt_ports, template)
from imzed.flow import UsageError, arc_name, command_setup, plan_corner, repository_path, say
from imzed.liberty.reader import read_kit, read_kit_liberty
from imzed.measure import RunError, Segment, echo_values
from imzed.run import Deck, Pool, held

ARC_PCT = 5.0
ARC_PS = 2.0
CAP_PCT = 10.0
CHARGE_CURRENT = 20e-6
LEAST_METHOD = "second ramp deck"
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def written_timing(written_cell, arc):
    pin = written_cell.pins.get(arc.output)
    if pin is None:
        return None
    for timing in pin.timings:
        if (timing.related_pin, timing.timing_type, timing.timing_sense, timing.when) == \
                (arc.related_pin, arc.timing_type, arc.timing_sense, arc.when):
            return timing
    return None


def checked_tables(timing_type: str) -> tuple:
    return DELAYS if timing_type == "three_state_disable" else TABLES


def written_arcs(written_cell):
    """Timing arcs on the three-state outputs of a written cell, with the tables the check judges."""
    for name, pin in written_cell.pins.items():
        if pin.direction != "output" or not pin.three_state:
            continue
        for timing in pin.timings:
            arc = SimpleNamespace(output=name, related_pin=timing.related_pin, timing_type=timing.timing_type,
                                  timing_sense=timing.timing_sense, when=timing.when)
            tables = [table for table in checked_tables(timing.timing_type) if table in timing.tables]
            yield arc, timing, tables


def unseen_parts(index_1, index_2) -> list[tuple[list, list]]:
    """Two slew and load grids that hold every unseen point once and no grid point."""
    slews, loads, _ = check_grid(index_1, index_2)
    new_slews = [slew for slew in slews if slew not in index_1]
    new_loads = [load for load in loads if load not in index_2]
    parts = [(slews, new_loads), (new_slews, [float(load) for load in index_2])]
    return [(part_slews, part_loads) for part_slews, part_loads in parts if part_slews and part_loads]


def unseen_planner(kit, corner, cell, kit_library, arcs, grids, netlist, pulls) -> list:
    """One deck per arc and output edge, each measuring the arc's unseen points of that edge."""
    plans = []
    for arc, (index_1, index_2) in zip(arcs, grids):
        parts = unseen_parts(index_1, index_2)
        for edge in ("rise", "fall"):
            if not arc.states.get(edge):
                continue
            one_edge = replace(arc, states={edge: arc.states[edge], OTHER_EDGE[edge]: ()})
            plan = plan_cell(kit, corner, cell, kit_library, [one_edge] * len(parts), parts, netlist, pulls,
                             unseen=True)
            plan.deck = replace(plan.deck, name=f"{plan.deck.name}/{arc.related_pin}/{arc.timing_type}/{edge}")
            plans.append(plan)
    return plans


def planned_unseen(kit, corner: str, kit_library, plan) -> list[Deck]:
    """Unseen-point decks that the check of a planned cell will run, built ahead to count its work."""
    arcs = [(arc, grid) for arc, grid in zip(plan.arcs, plan.grids) if arc.output in plan.three_state_pins]
    if not arcs:
        return []
    plans = unseen_planner(kit, corner, plan.cell, kit_library, [arc for arc, _ in arcs], [grid for _, grid in arcs],
                           plan.netlist, plan.pulls)
    return [unseen.deck for unseen in plans]


def unseen_checks(kit, corner, cells, out: Path, pool: Pool, libraries: dict,
                  planned: str = "") -> list[tuple[str, bool, str]]:
    def override(cell, arc):
        written = libraries[cell].cells[cell]
        pin = written.pins.get(arc.output)
        if pin is None or not pin.three_state:
            return None
        timing = written_timing(written, arc)
        if timing is None or not timing.tables:
            return None
        table = next(iter(timing.tables.values()))
        return table.index_1, table.index_2

    kit_library, plans, skipped = plan_corner(kit, corner, cells, out / "owncheck", grids={}, override=override,
                                              pool=pool, planner=unseen_planner)
    arcs = {arc_name(kit.name, corner, plan.cell, plan.arcs[0]) for plan in plans}
    say(f"{kit.name} {corner}: unseen points on {len(arcs)} "
        f"three-state arcs, {len(plans)} decks, {sum(len(plan.slews) for plan in plans)} transients")
    outputs = pool.run([plan.deck for plan in plans], planned=planned)
    conventions = Conventions.from_library(kit_library, kit.corner(corner).vdd)

    # gather the measured points of every arc and table, and the errors of every edge
    points, errors = {}, {}
    for plan, output in zip(plans, outputs):
        arc = plan.arcs[0]
        name = arc_name(kit.name, corner, plan.cell, arc)
        edge = "rise" if arc.states.get("rise") else "fall"
        result = collect(plan, conventions, output)
        if result["error"]:
            errors[(name, edge)] = result["error"]
            continue
        for measured in result["arcs"]:
            if measured["error"]:
                errors[(name, edge)] = measured["error"]
                continue
            for table_name, rows in measured["tables"].items():
                found = points.setdefault((name, table_name), {})
                for row, slew in enumerate(measured["index_1"]):
                    for column, load in enumerate(measured["index_2"]):
                        found[(slew, load)] = rows[row][column]

    # judge every table of every written three-state arc
    reasons = dict(skipped)
    lines = []
    for cell in cells:
        written = libraries[cell].cells[cell]
        for arc, timing, tables in written_arcs(written):
            name = arc_name(kit.name, corner, cell, arc)
            for table_name in tables:
                item = f"{name}/{table_name}"
                edge = "rise" if table_name in ("cell_rise", "rise_transition") else "fall"
                table = timing.tables[table_name]
                if (name, edge) in errors:
                    lines.append((item, False, f"check run failed: {errors[(name, edge)]}"))
                elif (name, table_name) not in points:
                    reason = reasons.get(name, "the check planned no run for this arc")
                    lines.append((item, False, f"not checked: {reason}"))
                else:
                    report = compare_table(table.index_1, table.index_2, table.values, points[(name, table_name)],
                                           pct=ARC_PCT, ps=ARC_PS, time_unit_s=conventions.time)
                    lines.append((item, report.passed, report.summary()))
    return lines


def off_states(kit_cell) -> dict:
    """Input states that turn off each three-state output of a cell, as the charge deck names them."""
    from imzed.arcs import evaluate
    from imzed.characterise import all_states

    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    found = {}
    for name, pin in kit_cell.pins.items():
        if pin.direction == "output" and pin.three_state:
            states = all_states(inputs, lambda levels: evaluate(pin.three_state, levels) == 1)
            found[name] = [(",".join(f"{other}={level}" for other, level in state.items()), state) for state in states]
    return found


def charge_deck(kit, corner, cell, kit_cell, netlist: Path, conventions: Conventions) -> Deck:
    vdd = conventions.vdd
    header = Template((DECKS / "header.sp").read_text())
    part = template("pincap_current")
    ports = subckt_ports(netlist, cell)
    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    lines = [fill(header, cell=cell, corner=corner.name, models="\n".join(kit.model_lines(corner.name)),
                  netlist=netlist.resolve(), temp=corner.temp, vdd=vdd, tr=1e-10, params="")]

    # The constant current runs each edge to the far rail. The charge up to the delay threshold depends on
    # the edge, by up to 30% between the 100 ps ramp and the current, so a second instance takes the ramp
    # of characterisation, times the crossing on its own node and integrates at the deck's own step.
    edges = (("rise", "0", 0.0, vdd, vdd * conventions.output_rise, vdd * conventions.output_rise, True),
             ("fall", "vpwr", vdd, 0.0, vdd * conventions.output_fall, vdd * (1 - conventions.output_fall), False))
    measures = []
    instances = 0
    for name, states in off_states(kit_cell).items():
        for (edge, start, level, target, threshold, swing, rising), (number, (state, off)) in product(edges, enumerate(states)):
            tag = f"q{name.lower()}{edge[0]}{number}"
            nodes = {other: rail(off[other]) for other in inputs}
            ramp_nodes = dict(nodes)
            nodes[name] = f"{tag}_pin"
            ramp_nodes[name] = f"{tag}r_pin"
            values = dict(tag=tag, node=f"{tag}_pin", ports=port_nodes(ports, kit, cell, nodes), cell=cell,
                          start=start, release=FIRST_EDGE, current=CHARGE_CURRENT if edge == "rise" else -CHARGE_CURRENT,
                          target=target, threshold=f"{threshold:.6g}", swing=f"{swing:.6g}", edge=edge, pin=name,
                          state=state, vdd=vdd, ramp_node=f"{tag}r_pin", ramp_ports=port_nodes(ports, kit, cell, ramp_nodes),
                          ramp=f"{PIN_SLEW * conventions.full_swing(rising):.6g}", level=level)
            lines.append(fill(part["source"], **values))
            measures.append(fill(part["measure"], **values))
            instances += 2
    control = [".control", 'echo "IMZED segment charge"', f"tran {TIME_STEP} 20n"] + measures
    control += [".endc", ".end"]
    return Deck(name=f"{kit.name}/{corner.name}/{cell}/charge", text="\n".join(lines + control) + "\n",
                spiceinit=kit.spiceinit_lines(), env=dict(kit.env), work=instances * 20e-9 / step_seconds(TIME_STEP))


def capacitance_checks(kit, corner, cells, out: Path, pool: Pool, libraries: dict, kit_library) -> list:
    conventions = Conventions.from_library(kit_library, kit.corner(corner).vdd)
    decks = [charge_deck(kit, kit.corner(corner), cell, kit_library.cells[cell],
                         out / "extracted" / f"{cell}.spice", conventions) for cell in cells]
    outputs = pool.run(decks)
    lines = []
    for cell, output in zip(cells, outputs):
        if isinstance(output, RunError):
            lines.append((f"{kit.name}/{corner}/{cell}/capacitance", False, f"charge run failed: {output}"))
            continue
        segment = Segment(**output["segments"][-1])
        expected = [(pin, edge, state) for pin, states in off_states(kit_library.cells[cell]).items()
                    for edge in ("rise", "fall") for state, _ in states]
        try:
            measured = charge_ranges(echo_values(segment, "charge"), conventions.cap, expected)
        except ValueError as error:
            lines.append((f"{kit.name}/{corner}/{cell}/capacitance", False, f"charge run unreadable: {error}"))
            continue
        written = libraries[cell].cells[cell]
        for name, pin in written.pins.items():
            if pin.direction != "output" or not pin.three_state:
                continue
            for edge in ("rise", "fall"):
                item = f"{kit.name}/{corner}/{cell}/{name}/{edge}_capacitance"
                for end, passed, detail in compare_range(edge, getattr(pin, f"{edge}_capacitance"),
                                                         getattr(pin, f"{edge}_capacitance_range"),
                                                         measured.get((name, edge))):
                    lines.append((f"{item}/{end}", passed, detail))
    return lines


def charge_ranges(values, cap_unit: float, expected) -> dict:
    """Least and largest capacitance per pin and edge over the driver-off states, in library units.

    Each state gives its constant-current full-swing value and its ramp value up to the delay threshold.
    The least is taken over both, the largest over the full-swing values alone."""
    found = {}
    for words in values:
        if len(words) != 5:
            raise ValueError(f"charge line {' '.join(words)!r} has {len(words)} fields, expected 5")
        pin, edge, state, *numbers = words
        try:
            full, threshold = (float(number) / cap_unit for number in numbers)
        except ValueError:
            raise ValueError(f"{pin} {edge} {state}: charge {' '.join(numbers)!r} is not a number") from None

        # refuse a non-finite charge wherever it stands, since min() and max() keep or drop a NaN by its position
        if not (math.isfinite(full) and math.isfinite(threshold)):
            raise ValueError(f"{pin} {edge} {state}: charge {' '.join(numbers)!r} is not a finite number")
        if (pin, edge, state) in found:
            raise ValueError(f"{pin} {edge} {state}: measured twice")
        found[(pin, edge, state)] = (full, threshold)
    missing = [" ".join(key) for key in expected if key not in found]
    if missing:
        raise ValueError(f"no charge of {', '.join(missing)}")
    unplanned = [" ".join(key) for key in found if key not in set(expected)]
    if unplanned:
        raise ValueError(f"charge of {', '.join(unplanned)}, which the deck does not measure")

    ranges = {}
    for (pin, edge, _), (full, threshold) in found.items():
        least, largest = ranges.get((pin, edge), (math.inf, -math.inf))
        ranges[(pin, edge)] = (min(least, full, threshold), max(largest, full))
    return ranges


def compare_range(edge: str, capacitance, span, reference, bound_pct: float = CAP_PCT) -> list[tuple[str, bool, str]]:
    """Both ends of a written capacitance range against the constant-current least and largest values."""
    least_reference, largest_reference = reference if reference is not None else (None, None)
    largest_passed, largest_detail = compare_capacitance(capacitance, largest_reference, bound_pct)
    if span is None:
        missing = f"no {edge}_capacitance_range written"
        least_text = "missing" if least_reference is None else f"{least_reference:.6g}"
        return [("least", False, f"{missing}, {LEAST_METHOD} {least_text}"),
                ("largest", False, f"{largest_detail}, {missing}")]
    least_passed, least_detail = compare_capacitance(span[0], least_reference, bound_pct, LEAST_METHOD)
    if span[1] != capacitance:
        return [("least", least_passed, least_detail),
                ("largest", False, f"{largest_detail}, range's largest {span[1]:.6g} is not {edge}_capacitance")]
    return [("least", least_passed, least_detail), ("largest", largest_passed, largest_detail)]


def compare_capacitance(value, reference, bound_pct: float = CAP_PCT, method: str = "constant-current") -> tuple[bool, str]:
    if value is None or reference is None or not reference > 0 or not math.isfinite(value):
        return False, f"missing: Liberty {value}, {method} {reference}"
    error = 100 * relative_error(value, reference)
    return (abs(error) <= bound_pct,
            f"Liberty {value:.6g}, {method} {reference:.6g} ({error:+.2f}%, bound {bound_pct:g}%)")


def library_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_unseen_report(path: Path, lines: list, digests: dict, command: str):
    """Verdict lines of the unseen-point check, with the SHA-256 of each library they judged."""
    header = [f"# Generated by `{command}`: unseen-point check of three-state output tables."]
    header += [f"# library {cell} sha256 {digest}" for cell, digest in sorted(digests.items())]
    body = [f"{'pass' if passed else 'FAIL'}  {name}  {detail}" for name, passed, detail in lines]
    write_whole(path, "\n".join(header + body) + "\n")


def write_whole(path: Path, text: str):
    """Write a file under a temporary name and rename it, so that no reader finds half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)


def read_unseen_report(path: Path) -> tuple[list, dict]:
    lines, digests = [], {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EvidenceError(f"cannot read unseen-point report {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if line.startswith("# library "):
            if len(words) != 5 or words[3] != "sha256" or len(words[4]) != 64:
                raise EvidenceError(f"{path}:{number}: garbled library line {line!r}")
            digests[words[2]] = words[4]
        elif line.startswith("#"):
            continue
        elif len(words) >= 3 and words[0] in ("pass", "FAIL"):
            verdict, name, detail = line.split(None, 2)
            lines.append((name, verdict == "pass", detail))
        else:
            raise EvidenceError(f"{path}:{number}: unparsed line {line!r}")
    return lines, digests


class EvidenceError(Exception):
    pass


def committed_unseen(path: Path, kit, corner: str, cells: list) -> tuple[list, dict]:
    """Verdicts of the committed unseen-point report for these cells, and their library digests."""
    lines, digests = read_unseen_report(path)
    missing = [cell for cell in cells if cell not in digests]
    if missing:
        raise EvidenceError(f"{path} holds no check of {', '.join(missing)}")
    names = [f"{kit.name}/{corner}/{cell}" for cell in cells]
    kept = [line for line in lines if any(line[0] == name or line[0].startswith(name + "/") for name in names)]
    return kept, {cell: digests[cell] for cell in cells}


def evidence_checks(kit, corner: str, cells: list, lib_dir: Path, report: Path) -> list:
    """Every three-state table of every committed library has a passing line of a report that judged exactly it."""
    try:
        lines, digests = read_unseen_report(report)
    except EvidenceError as error:
        return [(f"{kit.name}/{corner}/unseen-report", False, str(error))]
    verdicts = {name: (passed, detail) for name, passed, detail in lines}
    found = []
    for cell in cells:
        path = lib_dir / kit.name / corner / f"{cell}.lib"
        item = f"{kit.name}/{corner}/{cell}/evidence"
        if not path.is_file():
            found.append((item, False, f"no library {path} (from --libs, or the repository's lib/ without it)"))
            continue
        if digests.get(cell) != library_digest(path):
            found.append((item, False, f"{report} judged another version of {path} "
                                       f"(sha256 {digests.get(cell, 'none')[:12]}, file {library_digest(path)[:12]})"))
            continue
        written = read_kit_liberty(path, [cell]).cells[cell]
        count = 0
        for arc, _, tables in written_arcs(written):
            for table_name in tables:
                line = f"{arc_name(kit.name, corner, cell, arc)}/{table_name}"
                passed, detail = verdicts.get(line, (False, f"no line in {report}"))
                found.append((line, passed, f"committed check: {detail}"))
                count += 1
        found.append((item, True, f"{path} matches the report's sha256, {count} three-state tables"))
    return found


def run_checks(arguments) -> int:
    kit, out, cells, pool = command_setup(arguments)

    # remove the reports of an earlier run, so that an interrupted run leaves none
    stem = f"owncheck.{kit.name}." + "-".join(arguments.corner) + (f".{arguments.only}" if arguments.only else "")
    report = out / "reports" / f"{stem}.txt"
    for path in (report, report.with_suffix(".json")):
        path.unlink(missing_ok=True)

    # evidence judges the committed libraries, every other check the ones just written
    if arguments.libs:
        lib_dir = Path(arguments.libs)
    else:
        lib_dir = repository_path("lib") if arguments.only == "evidence" else out / "lib"
    say(f"reading libraries from {lib_dir}")
    lines = []
    for corner in arguments.corner:
        if arguments.only == "evidence":
            lines += evidence_checks(kit, corner, cells, lib_dir,
                                     repository_path(Path("reports") / "unseen" / f"{kit.name}.{corner}.txt"))
            continue
        libraries = {}
        for cell in cells:
            path = lib_dir / kit.name / corner / f"{cell}.lib"
            if not path.is_file():
                raise UsageError(f"no library {path}; libraries are read from --libs, or from OUT/lib without it")
            libraries[cell] = read_kit_liberty(path, [cell])
        kit_library = read_kit(kit, corner, cells)
        if arguments.only in (None, "unseen"):
            lines += unseen_checks(kit, corner, cells, out, pool, libraries)
        if arguments.only in (None, "capacitance"):
            lines += capacitance_checks(kit, corner, cells, out, pool, libraries, kit_library)

    text = "".join(f"{'pass' if passed else 'FAIL'}  {name}  {detail}\n" for name, passed, detail in lines)
    with held():
        write_whole(report, text)
        write_whole(report.with_suffix(".json"), json.dumps(lines, indent=1))
    print(text, end="")
    failed = sum(1 for _, passed, _ in lines if not passed)
    say(f"own checks: {len(lines) - failed} passed, {failed} failed ({report})")
    return 1 if failed or not lines else 0
