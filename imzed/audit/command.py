"""Audit command."""

import json
import os
import subprocess
from pathlib import Path

from imzed.audit.capacitance import pin_capacitances, plain_note
from imzed.audit.corners import CornerJudgement, judge_corner, note_lines, ratio_lines, release_note, unlike_rule
from imzed.audit.findings import (ACTIONS, CornerMedian, FindingsError, action_counts, convention_notes,
                                  corner_findings, corner_lines, count_text, own_median, read_inputs,
                                  read_reference, reference_check, write_csv, write_entries, write_markdown,
                                  write_summary)
from imzed.audit.histogram import CLASSES as HISTOGRAM_CLASSES
from imzed.audit.histogram import HistogramError, class_errors, text_histogram, write_png
from imzed.characterise import Conventions
from imzed.flow import CONFIGURATIONS, configured_cells, left_out_corner, release_cells, say
from imzed.kits import get_kit
from imzed.liberty.reader import LibertyError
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
    failures, rows, medians, histograms, pool, kit_libraries = [], [], [], [], None, {}

    # weigh each corner's reference cells against the typical corner first, whatever the cells asked
    left_out = {corner: left_out_corner(kit, corner) for corner in {*arguments.corner, kit.typical}}
    try:
        judgements = corner_judgements(kit, arguments.corner, libs, out, left_out)
    except (FindingsError, LibertyError) as error:
        say(f"FAILED: {error}")
        return 1
    for judgement in judgements.values():
        say(judgement.text())
    ratio_table = ratio_lines(list(judgements.values()), kit)
    unjudged = {corner for corner, judgement in judgements.items() if not judgement.counted}

    for corner in arguments.corner:
        reason = left_out[corner]
        say(f"{kit.name} {corner}: reading the kit's Liberty, the libraries in {libs} and the results in {out}"
            + (f"; the corner is left out of the libraries ({reason})" if reason else ""))
        try:
            inputs = read_inputs(kit, corner, cells, libs, out, reason)
        except (FindingsError, LibertyError) as error:
            say(f"FAILED: {error}")
            return 1
        kit_libraries[corner] = inputs.kit_library
        notes = convention_notes({corner: inputs.kit_library}) + [note for note in [plain_note(kit)] if note]
        for note in notes:
            say(f"{kit.name} {corner}: {note}")

        # measure the three-state pin capacitance
        pool = pool or Pool(root=scratch, jobs=arguments.jobs)
        say(f"{kit.name} {corner}: measuring three-state pin capacitance")
        capacitances = pin_capacitances(kit, corner, cells, scratch, pool, None if reason else libs)

        # build the rows
        try:
            corner_rows = corner_findings(kit, corner, cells, inputs, capacitances)
        except FindingsError as error:
            say(f"FAILED: {error}")
            return 1
        for row in corner_rows:
            unlike_rule(row, judgements[corner], kit)
        say(f"{kit.name} {corner}: {len(corner_rows)} rows, "
            + ", ".join(f"{action} {count_text(count, action, corner, unjudged)}"
                        for action, count in action_counts(corner_rows).items()))
        for item, reason_text in inputs.left_out.checks:
            say(f"{kit.name} {corner}: failed check listed as left out: {item}: {reason_text}")

        # compare with signoff's reference entries, or give the own median alone
        median = CornerMedian(corner, reason)
        median.own, median.own_entries = own_median(corner_rows, corner, reason is not None)
        if reason is None:
            lines, failure = signoff_lines(kit, corner, corner_rows, inputs, Path(arguments.signoff), median)
        else:
            lines, failure = [f"{kit.name} {corner}: no signoff figure, since the corner is left out; "
                              f"this audit's median |error| "
                              + (f"{100 * median.own:.3f}% over {median.own_entries} kit grid points inside the "
                                 f"measured data and enable tables" if median.own is not None else "has no entries")], None
        medians.append(median)
        for line in lines:
            say(line)
        if failure:
            failures.append(failure)
            say(f"FAILED: {failure}")

        # write the corner's tables and histogram
        stem = f"findings.{kit.name}.{corner}"
        write_csv(corner_rows, reports / f"{stem}.csv")
        write_entries(corner_rows, reports / f"{stem}.entries.csv")
        section = corner_lines([median], ratio_table_of(ratio_table, corner), note_lines([judgements[corner]]))
        write_markdown(corner_rows, reports / f"{stem}.md", kit.name, corner,
                       [failure for failure in failures if failure.startswith(f"{corner}:")], section, notes,
                       unjudged)
        say(f"wrote {stem}.csv, {stem}.md and {stem}.entries.csv in {reports}")
        try:
            texts, png = corner_histogram(kit, corner, corner_rows, reason, reports)
        except HistogramError as error:
            say(f"FAILED: {error}")
            return 1
        histograms += texts
        say(f"wrote {png}")
        rows += corner_rows

    # write the short copy per kit
    try:
        commit = commit_text()
    except FindingsError as error:
        say(f"FAILED: {error}")
        return 1
    summary = Path(arguments.summary) / f"findings.{kit.name}.md"
    section = corner_lines(medians, ratio_table, note_lines([judgements[corner] for corner in arguments.corner]))
    write_summary(rows, summary, kit.name, command_text(kit, arguments.corner, libs), commit, failures,
                  list(arguments.corner), section, histograms,
                  convention_notes(kit_libraries) + [note for note in [plain_note(kit)] if note], unjudged)
    say(f"wrote {summary}")
    for corner in arguments.corner:
        counts = action_counts([row for row in rows if row.corner == corner])
        say(f"{kit.name} {corner}: " + ", ".join(f"{action} {count_text(counts[action], action, corner, unjudged)}"
                                                 for action in ACTIONS))
    if failures:
        say(f"audit FAILED: {len(failures)} checks could not run or disagree")
        return 1
    return 0


def corner_judgements(kit, corners, libs: Path, out: Path, left_out: dict) -> dict:
    """The reference cells' judgement of each corner, from their own rows at it and at the typical corner."""
    note = release_note(kit, configured_cells(kit))
    if note:
        return {corner: CornerJudgement(kit.name, corner, kit.typical, kit.reference_names(), note=note)
                for corner in corners}
    found = {}
    typical_rows, typical_missing = reference_rows(kit, kit.typical, libs, out, left_out[kit.typical])
    for corner in corners:
        if corner == kit.typical:
            found[corner] = judge_corner(kit, corner, None, None)
            continue
        corner_rows, missing = reference_rows(kit, corner, libs, out, left_out[corner])
        found[corner] = judge_corner(kit, corner, corner_rows, typical_rows, missing or typical_missing)
    return found


def reference_rows(kit, corner: str, libs: Path, out: Path, reason):
    """Rows of the reference cells at one corner, or None and what is missing."""
    cells = kit.reference_names()
    paths = [out / "results" / kit.name / corner / f"{cell}.json" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        return None, f"no measured results of the reference cells at {corner} ({', '.join(missing)})"
    inputs = read_inputs(kit, corner, cells, libs, out, reason)
    return corner_findings(kit, corner, cells, inputs, None), None


def ratio_table_of(lines: list[str], corner: str) -> list[str]:
    """The ratio table's lines of one corner, with its head."""
    rows = [line for line in lines[2:] if line.startswith(f"| {corner} |")]
    return lines[:2] + rows if rows else []


def corner_histogram(kit, corner: str, rows, reason, reports: Path) -> tuple[list[str], Path]:
    """Text histograms of one corner per arc class, printed and returned, and the same as a PNG."""
    errors = class_errors(rows)
    marked = f"{kit.name} {corner}" + (" (left out of the libraries)" if reason else "")
    texts = [text_histogram(f"{marked} {arc_class}", errors[arc_class]) for arc_class in HISTOGRAM_CLASSES]
    for text in texts:
        say(text)
    png = write_png(reports / f"histogram.{kit.name}.{corner}.png",
                    f"{marked}: kit's tables against Imzed's measurement", errors)
    return texts, png


def signoff_lines(kit, corner: str, rows, inputs, folder: Path, median: CornerMedian) \
        -> tuple[list[str], str | None]:
    """Lines comparing this audit's median with signoff's reference median, and a failure or None."""
    name = Path(CONFIGURATIONS[kit.name]).stem
    ps = Conventions.from_library(inputs.kit_library, kit.corner(corner).vdd).time / 1e-12
    written = {cell: library for cell, library in inputs.written.items() if library is not None}
    key = f"kit_median_error_{corner}_{kit.netlist_kind}_pct"
    try:
        entries = read_reference(folder / name / "models" / f"reference.{corner}.csv")
        check = reference_check(entries, inputs.kit_library, written, ps)
        figure = report_figure(folder / name / "report.json", key)
    except FindingsError as error:
        return [], f"{corner}: signoff's reference median could not be compared: {error}"
    median.signoff, median.signoff_entries, median.signoff_key = figure / 100, check.count, key

    lines = [f"{kit.name} {corner}: signoff reference median {100 * check.signoff_median:.3f}% over {check.count} "
             f"entries at the written grid points, |own - kit| / |kit| (report.json {figure:.3f}%)",
             f"{kit.name} {corner}: the same entries recomputed here {100 * check.recomputed_median:.3f}%; "
             f"own values agree on {check.own_agree} and kit values on {check.kit_agree} of {check.count}"]
    if median.own is not None:
        lines.append(f"{kit.name} {corner}: this audit's median |error| {100 * median.own:.3f}% over "
                     f"{median.own_entries} kit grid points inside the measured data and enable tables, "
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
