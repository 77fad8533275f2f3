"""Audit command."""

import json
import os
import statistics
import subprocess
from pathlib import Path

from imzed.audit.capacitance import pin_capacitances
from imzed.audit.findings import (ACTIONS, FindingsError, action_counts, corner_findings, read_inputs,
                                  read_reference, reference_check, write_csv, write_entries, write_markdown,
                                  write_summary)
from imzed.audit.histogram import CLASSES as HISTOGRAM_CLASSES
from imzed.audit.histogram import HistogramError, class_errors, summary_text, text_histogram, write_png
from imzed.characterise import Conventions
from imzed.flow import CONFIGURATIONS, release_cells, say
from imzed.kits import get_kit
from imzed.liberty.reader import TABLE_NAMES, LibertyError
from imzed.run import Pool

# agreement of signoff's median with the one its six-digit entries give, in percentage points
SIX_DIGITS_PCT = 1e-3


def audit_command(arguments) -> int:
    kit = get_kit(arguments.kit)
    for corner in arguments.corner:
        kit.corner(corner)
    out = Path(arguments.out)
    libs = Path(arguments.libs) if arguments.libs else out / "lib"
    scratch = Path(arguments.scratch) if arguments.scratch else out
    cells = release_cells(kit, arguments.corner[0], arguments.cell, arguments.outside_release)
    reports = out / "reports"
    failures, rows, pool = [], [], None

    for corner in arguments.corner:
        say(f"{kit.name} {corner}: reading the kit's Liberty, the libraries in {libs} and the results in {out}")
        try:
            inputs = read_inputs(kit, corner, cells, libs, out)
        except (FindingsError, LibertyError) as error:
            say(f"FAILED: {error}")
            return 1

        # measure the three-state pin capacitance
        pool = pool or Pool(root=scratch, jobs=arguments.jobs)
        say(f"{kit.name} {corner}: measuring three-state pin capacitance")
        capacitances = pin_capacitances(kit, corner, cells, scratch, pool, libs)

        # build the rows
        try:
            corner_rows = corner_findings(kit, corner, cells, inputs, capacitances)
        except FindingsError as error:
            say(f"FAILED: {error}")
            return 1
        say(f"{kit.name} {corner}: {len(corner_rows)} rows, "
            + ", ".join(f"{action} {count}" for action, count in action_counts(corner_rows).items()))
        for item, reason in inputs.left_out.checks:
            say(f"{kit.name} {corner}: failed check listed as left out: {item}: {reason}")

        # compare with signoff's reference entries
        lines, failure = signoff_lines(kit, corner, corner_rows, inputs, Path(arguments.signoff))
        for line in lines:
            say(line)
        if failure:
            failures.append(failure)
            say(f"FAILED: {failure}")

        # write the corner's tables
        stem = f"findings.{kit.name}.{corner}"
        write_csv(corner_rows, reports / f"{stem}.csv")
        write_entries(corner_rows, reports / f"{stem}.entries.csv")
        write_markdown(corner_rows, reports / f"{stem}.md", kit.name, corner,
                       [failure for failure in failures if failure.startswith(f"{corner}:")])
        say(f"wrote {stem}.csv, {stem}.md and {stem}.entries.csv in {reports}")
        rows += corner_rows

    # draw the histograms
    try:
        errors = class_errors(rows)
    except HistogramError as error:
        say(f"FAILED: {error}")
        return 1
    for arc_class in HISTOGRAM_CLASSES:
        say(text_histogram(f"{kit.name} {arc_class}", errors[arc_class]))
    png = write_png(reports / f"histogram.{kit.name}.png",
                    f"{kit.name} {' '.join(arguments.corner)}: kit's tables against Imzed's measurement", errors)
    say(f"wrote {png}")
    for arc_class in HISTOGRAM_CLASSES:
        say(f"{kit.name} {arc_class}: {summary_text(errors[arc_class])}")

    # write the short copy per kit
    try:
        commit = commit_text()
    except FindingsError as error:
        say(f"FAILED: {error}")
        return 1
    summary = Path(arguments.summary) / f"findings.{kit.name}.md"
    write_summary(rows, summary, kit.name, command_text(kit, arguments.corner, libs), commit, failures)
    say(f"wrote {summary}")
    counts = action_counts(rows)
    say(f"{kit.name}: " + ", ".join(f"{action} {counts[action]}" for action in ACTIONS))
    if failures:
        say(f"audit FAILED: {len(failures)} checks could not run or disagree")
        return 1
    return 0


def signoff_lines(kit, corner: str, rows, inputs, folder: Path) -> tuple[list[str], str | None]:
    """Lines comparing this audit's median with signoff's reference median, and a failure or None."""
    name = Path(CONFIGURATIONS[kit.name]).stem
    ps = Conventions.from_library(inputs.kit_library, kit.corner(corner).vdd).time / 1e-12
    written = {cell: library for cell, library in inputs.written.items() if library is not None}
    try:
        entries = read_reference(folder / name / "models" / f"reference.{corner}.csv")
        check = reference_check(entries, inputs.kit_library, written, ps)
        figure = report_figure(folder / name / "report.json", f"kit_median_error_{corner}_{kit.netlist_kind}_pct")
    except FindingsError as error:
        return [], f"{corner}: signoff's reference median could not be compared: {error}"

    # take this audit's entries of the same tables
    ours = [abs(entry.error) for row in rows if row.in_library and row.arc_class in ("data", "enable")
            and row.table in TABLE_NAMES for entry in row.entries]
    lines = [f"{kit.name} {corner}: signoff reference median {100 * check.signoff_median:.3f}% over {check.count} "
             f"entries at the written grid points, |own - kit| / |kit| (report.json {figure:.3f}%)",
             f"{kit.name} {corner}: the same entries recomputed here {100 * check.recomputed_median:.3f}%; "
             f"own values agree on {check.own_agree} and kit values on {check.kit_agree} of {check.count}"]
    if ours:
        lines.append(f"{kit.name} {corner}: this audit's median |error| {100 * statistics.median(ours):.3f}% over "
                     f"{len(ours)} kit grid points inside the measured data and enable tables, "
                     f"|kit - measured| / |measured|")
    if check.kit_agree < check.count:
        lines.append(f"{kit.name} {corner}: signoff reads its own copy of the kit's Liberty, which differs from "
                     f"the one under $PDK_ROOT on {check.count - check.kit_agree} entries")
    failure = None
    if check.own_agree < check.count:
        lines += [f"  {line}" for line in check.disagreements[:5]]
        failure = (f"{corner}: signoff judged other tables than the libraries read here on "
                   f"{check.count - check.own_agree} entries")
    elif abs(figure - 100 * check.signoff_median) > SIX_DIGITS_PCT:
        failure = f"{corner}: report.json gives {figure}%, its reference entries {100 * check.signoff_median}%"
    return lines, failure


def report_figure(path: Path, key: str) -> float:
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FindingsError(f"{path}: cannot read its figures ({error})") from None
    if not isinstance(figures.get(key), (int, float)):
        raise FindingsError(f"{path}: no figure {key}")
    return float(figures[key])


def commit_text() -> str:
    def git(*words):
        try:
            done = subprocess.run(["git", *words], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise FindingsError("git is not installed") from None
        if done.returncode != 0:
            raise FindingsError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    # count tracked sources only, since the findings copies in reports/ are rewritten by this run
    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports")
    return head + (" with a dirty work tree" if changed else "")


def command_text(kit, corners, libs: Path) -> str:
    text = f"python3 -m imzed audit --kit {kit.name}" + "".join(f" --corner {corner}" for corner in corners)
    folder = Path(os.path.abspath(libs))
    if folder.is_relative_to(Path.cwd()):
        return text + f" --libs {folder.relative_to(Path.cwd())}"
    return text + " --libs LIBS (a folder outside the repository)"
