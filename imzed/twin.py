"""Twin report of ebufn_2 in sky130hd and sky130hdll."""

import argparse
import csv
import io
import math
import os
import re
import shlex
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from imzed.arcs import ArcError, cell_arcs
from imzed.characterise import DELAYS, TABLES, CharacteriseError, Conventions, collect, plan_cell
from imzed.flow import plan_corner
from imzed.kits import Corner, Kit, KitError, get_kit, pdk_root
from imzed.liberty.reader import KitLibrary, LibertyError, read_kit
from imzed.measure import RunError
from imzed.netlist import NetlistError
from imzed.pull import LEVEL_SHARE, PullError
from imzed.run import Pool, ngspice_version

CELL = "ebufn_2"
SIDES = {"hd": "sky130hd", "hdll": "sky130hdll"}

# hd corner and hdll corner of each condition
CONDITIONS = {
    "ff": ("ff_100C_1v95", "ff_100C_1v95"),
    "tt": ("tt", "tt_025C_1v80"),
    "ss": ("ss_n40C_1v44", "ss_n40C_1v44"),
}

# The hd kit reads its layouts from .mag views and so names no LEF of its own.
HD_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

KINDS = {"combinational": "data", "three_state_enable": "enable", "three_state_disable": "disable"}
CSV_NAME = "twin.sky130hdll.csv"
CSV_FIELDS = ("condition", "arc", "table", "slew_ps", "load_ff", "hd_ps", "hdll_ps", "difference_ps",
              "difference_pct")


class TwinError(Exception):
    pass


@dataclass
class Twin:
    side: str
    kit: Kit
    corner: Corner
    library: KitLibrary
    conventions: Conventions
    cell: str
    area: float


@dataclass
class Condition:
    name: str
    label: str
    hd: Twin
    hdll: Twin

    @property
    def twins(self) -> tuple[Twin, Twin]:
        return self.hd, self.hdll


@dataclass
class Grid:
    slews: list
    hdll_slews: list
    loads: list


@dataclass
class Point:
    condition: str
    arc: str
    table: str
    slew: float
    load: float
    hd: float
    hdll: float

    @property
    def difference(self) -> float:
        return self.hdll - self.hd

    @property
    def percent(self) -> float:
        # weigh by the magnitude, since a delay may be negative on a slow edge
        return 100 * self.difference / abs(self.hd) if self.hd else math.nan


@dataclass
class Summary:
    median: float
    median_percent: float
    worst: Point


@dataclass
class Measured:
    tables: dict
    capacitance: dict
    pulls: dict


def say(message: str):
    print(message, flush=True)


# kits, corners and layout

def lef_path(kit: Kit) -> Path:
    return pdk_root() / (kit.lef or HD_LEF)


def macro_area(path: Path, macro: str) -> float:
    """Area in square microns from the SIZE of a LEF macro."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TwinError(f"{path}: cannot read LEF ({error.strerror or error})") from None
    block = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise TwinError(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", block.group(1), re.MULTILINE)
    if not size:
        raise TwinError(f"{path}: MACRO {macro} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def resolve(names: list[str]) -> list[Condition]:
    kits = {side: get_kit(name) for side, name in SIDES.items()}
    areas = {side: macro_area(lef_path(kit), kit.full_name(CELL)) for side, kit in kits.items()}
    conditions = []
    for name in names:
        twins = {}
        for side, corner_name in zip(SIDES, CONDITIONS[name]):
            kit = kits[side]
            corner = kit.corner(corner_name)
            library = read_kit(kit, corner.name, [CELL])
            twins[side] = Twin(side, kit, corner, library, Conventions.from_library(library, corner.vdd),
                               kit.full_name(CELL), areas[side])

        # check that both twins share the condition and the library units
        hd, hdll = twins["hd"], twins["hdll"]
        if (hd.corner.process, hd.corner.vdd, hd.corner.temp) != (hdll.corner.process, hdll.corner.vdd,
                                                                  hdll.corner.temp):
            raise TwinError(f"condition {name}: {hd.kit.name} {hd.corner.name} and {hdll.kit.name} "
                            f"{hdll.corner.name} are not the same process, voltage and temperature")
        for unit in ("time", "cap"):
            if getattr(hd.conventions, unit) != getattr(hdll.conventions, unit):
                raise TwinError(f"condition {name}: the two Liberty files differ in their {unit} unit")
        label = f"{hd.corner.process} {hd.corner.temp:g} C {hd.corner.vdd:.2f} V"
        conditions.append(Condition(name, label, hd, hdll))
        say(f"{name}: {label}, {hd.kit.name} {hd.corner.name} against {hdll.kit.name} {hdll.corner.name}")
    return conditions


# arc sets

def arc_key(arc) -> tuple:
    return arc.output, arc.related_pin, arc.timing_type, arc.timing_sense


def arc_label(key: tuple) -> str:
    output, related_pin, timing_type, _ = key
    return f"{related_pin} to {output} {KINDS.get(timing_type, timing_type)}"


def arc_sets(hd_cell, hdll_cell) -> tuple[list, list, list]:
    """Arc keys of both twins, of hd only and of hdll only, each in its cell's order."""
    hd = list(dict.fromkeys(arc_key(arc) for arc in cell_arcs(hd_cell)))
    hdll = list(dict.fromkeys(arc_key(arc) for arc in cell_arcs(hdll_cell)))
    return ([key for key in hd if key in hdll], [key for key in hd if key not in hdll],
            [key for key in hdll if key not in hd])


# common grid

def external_loads(hd_index: list, hd_pin: float, hdll_last: float, hdll_pin: float) -> list[float]:
    """External loads of the hd index, cut at the largest external load of the hdll index."""
    largest = hdll_last - hdll_pin
    loads = [load - hd_pin for load in hd_index]
    if loads[0] <= 0:
        raise TwinError(f"the first hd index {hd_index[0]:g} is not above the hd pin capacitance {hd_pin:g}")
    kept = [load for load in loads if load <= largest]
    if not kept or not math.isclose(kept[-1], largest, rel_tol=1e-9):
        kept.append(largest)
    return kept


def twin_slews(slews: list, derate: float, twin_derate: float) -> list[float]:
    """Slew index of the twin whose library has twin_derate, at the same physical 20-80% time."""
    return [slew * derate / twin_derate for slew in slews]


def pin_capacitance(twin: Twin, output: str) -> float:
    value = twin.library.cells[twin.cell].pins[output].capacitance
    if value is None:
        raise TwinError(f"{twin.library.path}: {twin.cell} pin {output} has no capacitance")
    return value


def arc_grid(condition: Condition, key: tuple) -> Grid:
    hd, hdll = condition.twins
    output, related_pin, timing_type, _ = key
    slews, hd_index = hd.library.arc_index(hd.cell, output, related_pin, timing_type, DELAYS[0])
    hdll_last = min(hdll.library.arc_index(hdll.cell, output, related_pin, timing_type, table)[1][-1]
                    for table in DELAYS)
    loads = external_loads(hd_index, pin_capacitance(hd, output), hdll_last, pin_capacitance(hdll, output))
    return Grid(list(slews), twin_slews(slews, hd.conventions.derate, hdll.conventions.derate), loads)


# runs

def plan_twin(twin: Twin, grids: dict, out: Path, pool):
    def override(cell, arc):
        # run each arc once, by the arc without a when condition
        if arc.when is not None or arc_key(arc) not in grids:
            return None
        grid = grids[arc_key(arc)]
        return (grid.slews if twin.side == "hd" else grid.hdll_slews), grid.loads

    def planner(kit, corner, cell, kit_library, arcs, arc_grids, netlist, pulls):
        return [plan_cell(kit, corner, cell, kit_library, arcs, arc_grids, netlist, pulls, external=True)]

    _, plans, skipped = plan_corner(twin.kit, twin.corner.name, [twin.cell], out, grids={}, override=override,
                                    pool=pool, planner=planner)
    plan = plans[0]
    missing = [key for key in grids if key not in {arc_key(arc) for arc in plan.arcs}]
    if missing:
        reasons = "; ".join(f"{name}: {reason}" for name, reason in skipped) or "no reason given"
        raise TwinError(f"{twin.kit.name} {twin.corner.name}: cannot run {', '.join(map(arc_label, missing))} "
                        f"({reasons})")
    return plan


def measured(twin: Twin, plan, output) -> Measured:
    result = collect(plan, twin.conventions, output)
    if result["error"]:
        raise TwinError(f"{plan.deck.name}: {result['error']}")
    tables = {}
    for planned, arc in zip(plan.arcs, result["arcs"]):
        if arc["error"]:
            raise TwinError(f"{plan.deck.name}: {arc_label(arc_key(planned))}: {arc['error']}")
        for name, rows in arc["tables"].items():
            if any(value is None for row in rows for value in row):
                raise TwinError(f"{plan.deck.name}: {name} has points without a value")
        tables[arc_key(planned)] = arc["tables"]
    capacitance = {}
    for output in plan.three_state_pins:
        found = result["pins"].get(output, {})
        if not {"rise_capacitance", "fall_capacitance"} <= set(found):
            raise TwinError(f"{plan.deck.name}: no driver-off capacitance of {output}")
        capacitance[output] = {key: found[key] for key in ("rise_capacitance", "fall_capacitance")}
    return Measured(tables, capacitance, {output: pull[0] for output, pull in result["pulls"].items()})


def run(conditions: list[Condition], out: Path, pool) -> tuple[dict, dict, dict]:
    """Grids, measured results and arc sets of every condition, with every characterisation deck in one pool run."""
    grids, sets, plans = {}, {}, {}
    pool.plan(4 * len(conditions))
    for condition in conditions:
        hd, hdll = condition.twins
        sets[condition.name] = arc_sets(hd.library.cells[hd.cell], hdll.library.cells[hdll.cell])
        common, hd_only, hdll_only = sets[condition.name]
        for key in hd_only + hdll_only:
            say(f"{condition.name}: {arc_label(key)} ({key[3]}) is present in "
                f"{'hd' if key in hd_only else 'hdll'} only and is not run")
        grids[condition.name] = {key: arc_grid(condition, key) for key in common}
        for key, grid in grids[condition.name].items():
            say(f"{condition.name}: {arc_label(key)} on {len(grid.slews)} slews by {len(grid.loads)} external loads "
                f"up to {grid.loads[-1] * hd.conventions.cap * 1e15:.2f} fF")

        # plan both twins, each with its own pull resistor
        for twin in condition.twins:
            say(f"{condition.name}: planning {twin.cell} at {twin.kit.name} {twin.corner.name}")
            plans[(condition.name, twin.side)] = plan_twin(twin, grids[condition.name], out, pool)

    say(f"running {len(plans)} characterisation decks, {pool.jobs} at once")
    outputs = pool.run([plan.deck for plan in plans.values()])
    results = {}
    for ((name, side), plan), output in zip(plans.items(), outputs):
        condition = next(condition for condition in conditions if condition.name == name)
        results[(name, side)] = measured(getattr(condition, side), plan, output)
    return grids, results, sets


# comparison

def table_points(condition: str, arc: str, table: str, slews: list, loads: list, hd_rows, hdll_rows) -> list[Point]:
    return [Point(condition, arc, table, slew, load, hd_rows[row][column], hdll_rows[row][column])
            for row, slew in enumerate(slews) for column, load in enumerate(loads)]


def summarise(points: list[Point]) -> Summary:
    if not points:
        raise TwinError("no points to summarise")
    percents = [point.percent for point in points if not math.isnan(point.percent)]
    return Summary(statistics.median(point.difference for point in points),
                   statistics.median(percents) if percents else math.nan,
                   max(points, key=lambda point: abs(point.difference)))


def picoseconds(twin: Twin, table: str, rows) -> list[list[float]]:
    """Table values as physical times in ps, transitions as 20-80% times."""
    scale = twin.conventions.time * 1e12
    if "transition" in table:
        scale *= twin.conventions.derate
    return [[value * scale for value in row] for row in rows]


def compare(conditions: list[Condition], grids: dict, results: dict) -> dict:
    """Points per condition, arc and table."""
    found = {}
    for condition in conditions:
        hd, hdll = condition.twins
        for key, grid in grids[condition.name].items():
            hd_tables = results[(condition.name, "hd")].tables[key]
            hdll_tables = results[(condition.name, "hdll")].tables[key]
            if set(hd_tables) != set(hdll_tables):
                raise TwinError(f"{condition.name} {arc_label(key)}: the twins have tables {sorted(hd_tables)} "
                                f"and {sorted(hdll_tables)}")
            slews = [slew * hd.conventions.derate * hd.conventions.time * 1e12 for slew in grid.slews]
            loads = [load * hd.conventions.cap * 1e15 for load in grid.loads]
            for table in (name for name in TABLES if name in hd_tables):
                found[(condition.name, key, table)] = table_points(
                    condition.name, arc_label(key), table, slews, loads,
                    picoseconds(hd, table, hd_tables[table]), picoseconds(hdll, table, hdll_tables[table]))
    return found


# report

def listed(words: list[str]) -> str:
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def figure(value: float, digits: int = 1) -> str:
    return "n/a" if math.isnan(value) else f"{value:+.{digits}f}"


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |"
                                                                             for row in rows]


def csv_text(points: dict) -> str:
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(CSV_FIELDS)
    for table_points in points.values():
        for point in table_points:
            writer.writerow([point.condition, point.arc, point.table, f"{point.slew:.9g}", f"{point.load:.9g}",
                             f"{point.hd:.9g}", f"{point.hdll:.9g}", f"{point.difference:.9g}",
                             f"{point.percent:.9g}"])
    return stream.getvalue()


def past_index(conditions: list[Condition], grids: dict) -> str:
    """A sentence naming the conditions whose hdll decks run past the hdll kit's last slew index."""
    found = []
    for condition in conditions:
        hdll = condition.hdll
        nanoseconds = hdll.conventions.time * 1e9
        for key, grid in grids[condition.name].items():
            last = hdll.library.arc_index(hdll.cell, *key[:3], DELAYS[0])[0][-1]
            if grid.hdll_slews[-1] > last * (1 + 1e-9):
                found.append(f"{grid.hdll_slews[-1] * nanoseconds:.3g} ns at {condition.name} against its last "
                             f"{last * nanoseconds:.3g} ns")
                break
    if not found:
        return ""
    return (f" The last hd slew gives an hdll slew index of {listed(found)}, so a tool that reads the hdll kit's "
            "Liberty there extrapolates.")


def pull_note(conditions: list[Condition], results: dict) -> list[str]:
    """A sentence for each condition whose twins ran their disable arcs on different pull resistors."""
    lines = []
    for condition in conditions:
        hd, hdll = (results[(condition.name, side)].pulls for side in ("hd", "hdll"))
        for output in hd:
            if hd[output] != hdll.get(output):
                lines.append(f"At {condition.name} the {output} disable arcs ran on {hd[output] / 1e3:g} kohm for hd "
                             f"and {hdll[output] / 1e3:g} kohm for hdll, each the smallest of the series that keeps that "
                             f"cell's driven levels within {LEVEL_SHARE:.0%} of VDD. A disable delay includes the resistor and load's own decay, so these "
                             "differences hold the resistors' difference as well as the cells'.")
    return lines


def report_lines(command: str, version: str, conditions: list[Condition], grids: dict, results: dict, sets: dict,
                 points: dict) -> list[str]:
    first = conditions[0]
    hd_cell, hdll_cell = first.hd.cell, first.hdll.cell
    left = [name for name in CONDITIONS if name not in {condition.name for condition in conditions}]
    lines = [f"<!-- Generated by {command}; do not edit. -->", "",
             f"# Twin report, {hd_cell} and {hdll_cell}", ""]

    # what was run
    lines += [f"Both cells were run in {version} through the project's own decks on their extracted netlists, "
              f"at {listed([condition.label for condition in conditions])}, on the hd corners "
              f"{listed([condition.hd.corner.name for condition in conditions])} and the hdll corners "
              f"{listed([condition.hdll.corner.name for condition in conditions])}. "
              + (f"The conditions {listed(left)} were not run. " if left else "")
              + "Each condition and arc has one common grid. Its slews are the hd kit's index_1 of the arc, and "
              "its external loads are the hd kit's index_2 less the hd kit's own Z capacitance, cut at the hdll "
              "kit's largest external load (its last index_2 less its own Z capacitance), which ends the list. "
              "Both cells drive exactly these capacitors, and neither output's own capacitance is taken off them. "
              "Each disable arc is measured on its own cell's pull resistor. Each cell had one pull resistor deck "
              f"and one characterisation deck at each condition, {4 * len(conditions)} decks in all. "
              "Slews and output transitions are physical 20-80% times, so each hdll deck runs at the hd slew "
              "times the hd derate over the hdll derate, and each transition is its table value times its "
              "own kit's derate." + past_index(conditions, grids), ""]
    lines += ["Differences are hdll minus hd, in ps and in percent of the magnitude of the hd value. The median is over every "
              "point of the common grid, and the worst is the largest difference in ps, given with its percent "
              f"and its point as slew in ps and external load in fF. Every point is in reports/{CSV_NAME} "
              "under the output folder of the command.", ""]

    # timing
    rows = []
    keys = list(dict.fromkeys(key for _, key, _ in points))
    for key in keys:
        for table in TABLES:
            for condition in conditions:
                if (condition.name, key, table) not in points:
                    continue
                summary = summarise(points[(condition.name, key, table)])
                worst = summary.worst
                rows.append([arc_label(key), table, condition.name, figure(summary.median),
                             figure(summary.median_percent), figure(worst.difference), figure(worst.percent),
                             f"{worst.slew:.1f}, {worst.load:.2f}"])
    lines += ["## Arcs", ""]
    lines += markdown_table(["arc", "table", "condition", "median (ps)", "median (%)", "worst (ps)", "worst (%)",
                             "worst at slew, load"], rows) + [""]
    lines += ["The disable arcs carry delay tables only, so their transitions were not measured.", ""]
    lines += [line for note in pull_note(conditions, results) for line in (note, "")]

    # arcs of one twin only
    single = [(condition.name, key, side) for condition in conditions
              for side, keys_of_side in (("hd", sets[condition.name][1]), ("hdll", sets[condition.name][2]))
              for key in keys_of_side]
    if single:
        lines += ["These arcs are in one twin's arc set only and were not run.", ""]
        lines += [f"- {name}: {arc_label(key)} ({key[3]}), present in {side} only" for name, key, side in single]
    else:
        lines += [f"Both twins have the same arcs, {listed([arc_label(key) for key in keys])}."]
    lines.append("")

    # capacitance, pull resistor and area
    rows = []
    for condition in conditions:
        hd, hdll = (results[(condition.name, side)] for side in ("hd", "hdll"))
        for output in hd.capacitance:
            for edge in ("rise", "fall"):
                values = [result.capacitance[output][f"{edge}_capacitance"] * twin.conventions.cap * 1e15
                          for result, twin in ((hd, condition.hd), (hdll, condition.hdll))]
                rows.append([condition.name, f"{output} {edge} capacitance, driver off (fF)",
                             *(f"{value:.2f}" for value in values), figure(values[1] - values[0], 2)])
        for output in hd.pulls:
            values = [hd.pulls[output] / 1e3, hdll.pulls[output] / 1e3]
            rows.append([condition.name, f"{output} pull resistor (kohm)", *(f"{value:g}" for value in values),
                         figure(values[1] - values[0], 0)])
        rows.append([condition.name, "area (um2)", f"{condition.hd.area:.4f}", f"{condition.hdll.area:.4f}",
                     figure(condition.hdll.area - condition.hd.area, 4)])
    lines += ["## Capacitance, pull resistor and area", "",
              "The driver-off capacitance is the largest over the data-input states, measured in the same runs as "
              "the arcs. The area is the SIZE of each cell's LEF macro, from "
              f"`$PDK_ROOT/{HD_LEF}` and `$PDK_ROOT/{first.hdll.kit.lef}`.", ""]
    lines += markdown_table(["condition", "quantity", "hd", "hdll", "hdll - hd"], rows)
    return lines


def write_whole(path: Path, text: str):
    """Write a file under a temporary name and rename it, so that no reader sees half of it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m imzed.twin",
                                     description=f"Compare {CELL} of sky130hd with its sky130hdll twin")
    parser.add_argument("--condition", action="append", choices=list(CONDITIONS),
                        help="ff, tt or ss, once per condition (default: all three)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--report", default="reports/twin.sky130hdll.md")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "imzed.twin", *(sys.argv[1:] if argv is None else argv)])
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs}: give at least 1")
    names = [name for name in CONDITIONS if name in (arguments.condition or CONDITIONS)]
    out = Path(arguments.out)
    values = out / "reports" / CSV_NAME
    report = Path(arguments.report)

    # drop an earlier run's outputs, so that a failed run leaves none
    for path in (values, report):
        path.unlink(missing_ok=True)

    start = time.perf_counter()
    try:
        version = re.search(r"ngspice-\S+", ngspice_version()).group()
        conditions = resolve(names)
        pool = Pool(root=out, jobs=arguments.jobs, progress=say)
        grids, results, sets = run(conditions, out, pool)
        points = compare(conditions, grids, results)
        lines = report_lines(command, version, conditions, grids, results, sets, points)
        table = csv_text(points)
    except (TwinError, KitError, LibertyError, NetlistError, CharacteriseError, ArcError, RunError, PullError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        say("FAILED: no report written")
        return 1

    # write the points, then the report
    write_whole(values, table)
    write_whole(report, "\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    say(f"wrote {values} and {report} in {time.perf_counter() - start:.1f} s: {pool.simulated} decks simulated "
        f"in {pool.seconds:.1f} core-seconds, {pool.done - pool.simulated} from cache")
    return 0


if __name__ == "__main__":
    sys.exit(main())
