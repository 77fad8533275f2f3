"""Kit corner spread against two model sets."""

import argparse
import json
import math
import re
import shlex
import statistics
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from imzed.arcs import ArcError, cell_arcs
from imzed.characterise import TABLES, CharacteriseError, Conventions, collect, plan_cell
from imzed.kits import KitError, get_kit
from imzed.liberty.reader import LibertyError, read_kit
from imzed.measure import RunError
from imzed.netlist import NetlistError, copy_subckt
from imzed.run import Pool, ngspice_version

CELLS = ("inv_1", "buf_1")
CORNERS = ("ff", "tt", "ss")
MODEL_SETS = {
    "combined": "sky130A/libs.tech/combined/sky130.lib.spice",
    "ngspice": "sky130A/libs.tech/ngspice/sky130.lib.spice",
}
RELATED_PIN = "A"
POINTS = ("first", "middle", "last")
MIDDLE = POINTS.index("middle")
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
DEVICE_CELL = "inv_1"
DEVICE_TABLES = ("cell_rise", "cell_fall")

# The older set's 20 V and 16 V device subcircuits carry m= on their .subckt lines, and ngspice warns of it
# on every run. Accept that one warning on the decks of that set only, since neither cell uses those devices.
SUBCKT_MULTIPLIER = re.compile(r"^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$")


class SpreadError(Exception):
    pass


@dataclass
class Entry:
    cell: str
    output: str
    model_set: str
    corner: str
    slews: list
    loads: list
    kit: dict
    measured: dict = field(default_factory=dict)


def say(message: str):
    print(message, flush=True)


# pure parts

def finite(value, where: str) -> float:
    if value is None:
        raise SpreadError(f"{where}: no value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpreadError(f"{where}: {value!r} is not a finite number")
    return float(value)


def ratio(numerator, denominator, where: str = "ratio") -> float:
    numerator = finite(numerator, f"{where} numerator")
    denominator = finite(denominator, f"{where} denominator")
    if numerator <= 0 or denominator <= 0:
        raise SpreadError(f"{where}: {numerator:g} over {denominator:g} needs two positive values")
    return numerator / denominator


def median(values, where: str = "median") -> float:
    checked = [finite(value, where) for value in values]
    if not checked:
        raise SpreadError(f"{where}: no values")
    return statistics.median(checked)


def positions(index: list) -> tuple[int, int, int]:
    if len(index) < 3:
        raise SpreadError(f"index {index} has fewer than three values")
    return 0, len(index) // 2, len(index) - 1


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    for row in rows:
        if len(row) != len(header):
            raise SpreadError(f"row {row} has {len(row)} cells, the header {len(header)}")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def figure(value: float) -> str:
    return f"{value:.3f}"


# kit tables and model sets

def model_kit(kit, model_set: str):
    """Kit whose corners read the named model set, through the models field that Kit.model_lines honours."""
    line = f'.lib "{{root}}/{MODEL_SETS[model_set]}" {{process}}'
    return replace(kit, corners={name: replace(corner, models=(line,)) for name, corner in kit.corners.items()})


def data_arc(kit_cell):
    arcs = [arc for arc in cell_arcs(kit_cell)
            if arc.related_pin == RELATED_PIN and arc.timing_type == "combinational" and arc.when is None]
    if len(arcs) != 1:
        raise SpreadError(f"{kit_cell.name}: {len(arcs)} combinational arcs from {RELATED_PIN}, expected 1")
    return arcs[0]


def kit_diagonal(kit_library, cell: str, arc) -> tuple[list, list, dict]:
    """Slews, loads and kit values at the first, middle and last grid point of the arc's own tables."""
    where = f"{kit_library.path}: {cell} {arc.related_pin} to {arc.output}"
    timings = [timing for timing in kit_library.cells[cell].pins[arc.output].timings
               if (timing.related_pin, timing.timing_type, timing.timing_sense, timing.when)
               == (arc.related_pin, arc.timing_type, arc.timing_sense, arc.when)]
    if len(timings) != 1:
        raise SpreadError(f"{where}: {len(timings)} matching timing groups, expected 1")
    tables = timings[0].tables

    # check the tables share one index of slew by load
    missing = [name for name in TABLES if name not in tables]
    if missing:
        raise SpreadError(f"{where}: no {', '.join(missing)}")
    first = tables[TABLES[0]]
    for name in TABLES:
        table = tables[name]
        if (table.index_1, table.index_2) != (first.index_1, first.index_2):
            raise SpreadError(f"{where}: {name} has another index than {TABLES[0]}")
        variables = kit_library.templates.get(table.template, ((), ()))[0]
        if tuple(variables) != VARIABLES:
            raise SpreadError(f"{where}: {name} template {table.template} has variables {variables}, "
                              f"expected {VARIABLES}")

    # read the three diagonal entries
    rows, columns = positions(first.index_1), positions(first.index_2)
    slews = [first.index_1[row] for row in rows]
    loads = [first.index_2[column] for column in columns]
    values = {name: [finite(tables[name].values[row][column], f"{where} kit {name}")
                     for row, column in zip(rows, columns)] for name in TABLES}
    return slews, loads, values


def plain_netlists(kit, cells: list[str], folder: Path) -> dict[str, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in cells:
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(copy_subckt(kit, cell))
        say(f"wrote {paths[cell]} from {kit.spice_path().name}")
    return paths


# measurement

def plan_points(kit, model_set: str, corner: str, cell: str, kit_library, arc, netlist: Path, slews, loads):
    plan = plan_cell(model_kit(kit, model_set), corner, cell, kit_library, [arc], [(list(slews), list(loads))],
                     netlist)
    quiet = (SUBCKT_MULTIPLIER,) if model_set == "ngspice" else ()
    plan.deck = replace(plan.deck, name=f"{kit.name}/{corner}/{cell}/{model_set}", quiet=quiet)
    return plan


def measured_tables(plan, conventions: Conventions, output) -> dict:
    result = collect(plan, conventions, output)
    if result["error"]:
        raise SpreadError(f"{plan.deck.name}: {result['error']}")
    if len(result["arcs"]) != 1:
        raise SpreadError(f"{plan.deck.name}: {len(result['arcs'])} arcs collected, expected 1")
    entry = result["arcs"][0]
    if entry["error"]:
        raise SpreadError(f"{plan.deck.name}: {entry['error']}")
    missing = [name for name in TABLES if name not in (entry["tables"] or {})]
    if missing:
        raise SpreadError(f"{plan.deck.name}: no measured {', '.join(missing)}")
    return entry["tables"]


def measure(kit, out: Path, pool) -> list[Entry]:
    cells = [kit.full_name(cell) for cell in CELLS]
    netlists = plain_netlists(kit, cells, out / "plain")
    libraries = {corner: read_kit(kit, corner, cells) for corner in CORNERS}

    # plan one deck per cell, corner and model set
    entries, plans = [], []
    for model_set in MODEL_SETS:
        for corner in CORNERS:
            for cell in cells:
                arc = data_arc(libraries[corner].cells[cell])
                slews, loads, values = kit_diagonal(libraries[corner], cell, arc)
                plans.append(plan_points(kit, model_set, corner, cell, libraries[corner], arc, netlists[cell],
                                         slews, loads))
                entries.append(Entry(cell, arc.output, model_set, corner, slews, loads, values))
    say(f"{kit.name}: {len(plans)} decks, {len(CELLS)} cells at {', '.join(CORNERS)} on {', '.join(MODEL_SETS)}")
    outputs = pool.run([plan.deck for plan in plans])

    # keep the diagonal of every measured table
    for entry, plan, output in zip(entries, plans, outputs):
        conventions = Conventions.from_library(libraries[entry.corner], kit.corner(entry.corner).vdd)
        tables = measured_tables(plan, conventions, output)
        entry.measured = {name: [finite(tables[name][point][point], f"{plan.deck.name} {name} {POINTS[point]}")
                                 for point in range(len(POINTS))] for name in TABLES}
    return entries


# report

def kit_over_measured(entries: list[Entry]) -> dict:
    found = {}
    for entry in entries:
        for name in TABLES:
            where = f"{entry.cell} {entry.model_set} {entry.corner} {name}"
            ratios = [ratio(kit_value, measured, f"{where} {point}")
                      for kit_value, measured, point in zip(entry.kit[name], entry.measured[name], POINTS, strict=True)]
            found[(entry.cell, entry.model_set, entry.corner, name)] = (ratios, median(ratios, where))
    return found


def report_lines(kit, entries: list[Entry], command: str, version: str) -> list[str]:
    by_key = {(entry.cell, entry.model_set, entry.corner): entry for entry in entries}
    cells = list(dict.fromkeys(entry.cell for entry in entries))
    short = {cell: cell.split("__")[-1] for cell in cells}
    ratios = kit_over_measured(entries)
    outputs = {entry.cell: entry.output for entry in entries}
    lines = [f"Generated by `{command}` from the kit's plain netlists of {' and '.join(CELLS)}. Do not edit.", "",
             f"# Kit corner spread, {kit.name}", ""]

    # runs
    lines += [f"Every measured value comes from {version}, one thread per process, through the decks that "
              f"characterise every cell. Both model sets were run at the corners {', '.join(CORNERS)}, on the "
              + " and ".join(f"{RELATED_PIN} to {outputs[cell]} arc of {short[cell]}" for cell in cells)
              + ". The ngspice set warns on every run that m= on a .subckt "
              "line overrides the multiplier, from its 20 V and 16 V device subcircuits, and these runs accept that "
              "one warning.", ""]
    lines += markdown_table(["model set", "file"],
                            [[name, f"`$PDK_ROOT/{path}`"] for name, path in MODEL_SETS.items()]) + [""]
    corner_rows = []
    for corner in CORNERS:
        conditions = kit.corner(corner)
        corner_rows.append([corner, conditions.process, f"{conditions.vdd:g}", f"{conditions.temp:g}",
                            conditions.liberty])
    lines += markdown_table(["corner", "model section", "VDD (V)", "temperature (C)", "kit Liberty"],
                            corner_rows) + [""]

    # grid points
    lines += ["The points are the first, middle and last entries of the diagonal of the kit's own table for each "
              "corner, in ns of input transition and pF of total output net capacitance.", ""]
    point_rows = []
    for cell in cells:
        for corner in CORNERS:
            entry = by_key[(cell, next(iter(MODEL_SETS)), corner)]
            point_rows += [[short[cell], corner, point, f"{slew:g}", f"{load:g}"]
                           for point, slew, load in zip(POINTS, entry.slews, entry.loads)]
    lines += markdown_table(["cell", "corner", "point", "slew", "load"], point_rows) + [""]

    # kit over measured
    lines += ["## Kit over measured", "",
              "Each figure is the kit's table entry over the measured value at the same grid point, and the "
              "median is taken over the three points.", ""]
    rows = []
    for cell in cells:
        for model_set in MODEL_SETS:
            for corner in CORNERS:
                for name in TABLES:
                    values, middle = ratios[(cell, model_set, corner, name)]
                    rows.append([short[cell], model_set, corner, name, *map(figure, values), figure(middle)])
    lines += markdown_table(["cell", "model set", "corner", "table", *POINTS, "median"], rows) + [""]

    # spread from tt
    lines += ["## Corner over tt", "",
              "Each figure is the median kit over measured ratio at ff or ss over the same at tt. Below 1 the "
              "kit's corner is faster than the model set makes it, relative to tt, and above 1 slower.", ""]
    rows = []
    for cell in cells:
        for model_set in MODEL_SETS:
            for name in TABLES:
                typical = ratios[(cell, model_set, "tt", name)][1]
                rows.append([short[cell], model_set, name,
                             *(figure(ratio(ratios[(cell, model_set, corner, name)][1], typical,
                                            f"{cell} {model_set} {name} {corner} over tt"))
                               for corner in ("ff", "ss"))])
    lines += markdown_table(["cell", "model set", "table", "ff over tt", "ss over tt"], rows) + [""]

    # device figure
    device = next(cell for cell in cells if short[cell] == DEVICE_CELL)
    lines += ["## Device speed from tt", "",
              f"Each figure is the {DEVICE_CELL} delay at tt over the delay at the corner, at the middle point, "
              "measured on each model set and read from the kit's own tables. The middle point moves with the "
              "kit's index from corner to corner, and the measured and kit figures share it.", ""]
    rows = []
    for model_set in MODEL_SETS:
        typical = by_key[(device, model_set, "tt")]
        for corner in ("ff", "ss"):
            entry = by_key[(device, model_set, corner)]
            row = [model_set, corner]
            for name in DEVICE_TABLES:
                where = f"{device} {model_set} {name} tt over {corner}"
                row += [figure(ratio(typical.measured[name][MIDDLE], entry.measured[name][MIDDLE], where)),
                        figure(ratio(typical.kit[name][MIDDLE], entry.kit[name][MIDDLE], where))]
            rows.append(row)
    header = ["model set", "corner"]
    for name in DEVICE_TABLES:
        header += [f"{name} measured", f"{name} kit"]
    lines += markdown_table(header, rows)
    return lines


def write_values(entries: list[Entry], path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([entry.__dict__ for entry in entries], indent=1) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m imzed.audit.spread",
                                     description="Compare the kit's corner spread with two model sets")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build/spread")
    parser.add_argument("--report", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "imzed.audit.spread", *(sys.argv[1:] if argv is None else argv)])

    start = time.perf_counter()
    try:
        kit = get_kit(arguments.kit)
        if kit.name != "sky130hd":
            raise SpreadError(f"the model sets are known for sky130hd only, not {kit.name}")
        version = re.search(r"ngspice-\S+", ngspice_version()).group()
        out = Path(arguments.out)
        entries = measure(kit, out, Pool(root=out, jobs=arguments.jobs, progress=say))
        lines = report_lines(kit, entries, command, version)
    except (SpreadError, KitError, LibertyError, NetlistError, CharacteriseError, ArcError, RunError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    # print the report, then write it and the values behind it
    print("\n".join(lines), flush=True)
    write_values(entries, out / "spread.json")
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    say(f"wrote {report} and {out / 'spread.json'} in {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
