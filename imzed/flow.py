"""Characterisation and own-check commands."""

import json
import shlex
import sys
import tomllib
from pathlib import Path

from imzed.arcs import cell_arcs
from imzed.characterise import TIMED, Conventions, collect, plan_cell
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
            (table["index_1"], table["index_2"]) for table in tables}


def arc_grid(kit_library, grids, corner, cell, arc):
    key = (cell, corner, arc.output, arc.related_pin, arc.timing_type)
    if key in grids:
        return grids[key]
    return kit_library.arc_index(cell, arc.output, arc.related_pin, arc.timing_type)


def arc_name(kit, corner, cell, arc) -> str:
    when = f"/when={arc.when}" if arc.when else ""
    return f"{kit}/{corner}/{cell}/{arc.output}/{arc.related_pin}/{arc.timing_type}/{arc.timing_sense}{when}"


def plan_corner(kit_name, corner, cells, out: Path, grids=None, override=None):
    kit_library = read_kit(kit_name, corner, cells)
    grids = committed_grids(kit_name) if grids is None else grids
    plans, skipped = [], []
    for cell in cells:
        netlist = prepare(kit_name, cell, out_dir=out / "extracted")
        arcs, arc_grids = [], []
        for arc in cell_arcs(kit_library.cells[cell]):
            if arc.timing_type not in TIMED:
                skipped.append((arc_name(kit_name, corner, cell, arc), "no deck for this arc kind yet"))
                continue
            grid = override(cell, arc) if override else arc_grid(kit_library, grids, corner, cell, arc)
            if grid is None:
                continue
            arcs.append(arc)
            arc_grids.append(grid)
        plans.append(plan_cell(kit_name, corner, cell, kit_library, arcs, arc_grids, netlist))
    return kit_library, plans, skipped


def characterise_command(arguments) -> int:
    kit = get_kit(arguments.kit)
    out = Path(arguments.out)
    cells = [kit.full_name(cell) for cell in (arguments.cell or configured_cells(kit.name))]
    pool = Pool(root=out, jobs=arguments.jobs)
    command = "imzed " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    left_out = []

    for corner in arguments.corner:
        say(f"{kit.name} {corner}: planning {len(cells)} cells")
        kit_library, plans, skipped = plan_corner(kit.name, corner, cells, out)
        left_out += skipped
        say(f"{kit.name} {corner}: {sum(len(plan.arcs) for plan in plans)} arcs in {len(plans)} decks, "
            f"{sum(len(plan.slews) for plan in plans)} transients")
        outputs = pool.run([plan.deck for plan in plans])
        conventions = Conventions.from_library(kit_library, kit.corner(corner).vdd)

        for plan, output in zip(plans, outputs):
            result = collect(plan, conventions, output)
            results = out / "results" / kit.name / corner
            results.mkdir(parents=True, exist_ok=True)
            (results / f"{plan.cell}.json").write_text(json.dumps(result, indent=1))
            if result["error"]:
                left_out.append((f"{kit.name}/{corner}/{plan.cell}", result["error"]))
                say(f"{plan.cell}: FAILED, left out: {result['error']}")
                continue
            for arc in result["arcs"]:
                if arc["error"]:
                    name = f"{kit.name}/{corner}/{plan.cell}/{arc['output']}/{arc['related_pin']}/{arc['timing_type']}/{arc['timing_sense']}"
                    left_out.append((name, arc["error"]))
                    say(f"{name}: left out: {arc['error']}")
            from imzed.library import write_cell
            path = write_cell(out, kit, corner, plan.cell, kit_library, result, command)
            say(f"wrote {path}")

    report = out / "reports" / f"left_out.{kit.name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("".join(f"imzed:arc:{name}\t{reason}\n" for name, reason in left_out))
    say(f"{len(left_out)} items left out, listed in {report}")
    return 0


def check_command(arguments) -> int:
    from imzed.owncheck import run_checks
    return run_checks(arguments)
