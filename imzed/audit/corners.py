"""Kit corners against the typical corner."""

import math
import statistics
from dataclasses import dataclass, field

from imzed.audit.findings import NONE, UNLIKE_CORNER, FindingsError, Row
from imzed.liberty.reader import TABLE_NAMES

UNLIKE_PCT = 10.0

TYPICAL_NOTE = "the typical corner is the reference, so the action is never raised there"


@dataclass
class TableRatio:
    """Kit over measured ratio of one table name on the reference cells, at a corner and at typical."""
    table: str
    corner: float
    typical: float
    entries: tuple[int, int]
    # entries left out of the ratio at the corner and at typical, for a value of zero or below
    skipped: tuple[int, int] = (0, 0)
    by_cell: dict[str, tuple[float, float]] = field(default_factory=dict)

    @property
    def shift(self) -> float:
        return self.corner / self.typical - 1


@dataclass
class CornerJudgement:
    kit: str
    corner: str
    typical: str
    cells: list[str]
    ratios: dict[str, TableRatio] = field(default_factory=dict)
    # why the corner is not judged, or None when it is
    note: str | None = None

    @property
    def counted(self) -> bool:
        """True where a count of the action stands for a verdict: a judged corner, or the typical one."""
        return self.note is None or self.note == TYPICAL_NOTE

    def text(self) -> str:
        if self.note:
            return f"{self.kit} {self.corner}: {UNLIKE_CORNER} not judged: {self.note}"
        moved = [name for name, ratio in self.ratios.items() if abs(ratio.shift) > UNLIKE_PCT / 100]
        return (f"{self.kit} {self.corner}: {UNLIKE_CORNER} judged on {', '.join(self.cells)} against "
                f"{self.typical}; tables moved by more than {UNLIKE_PCT:g}%: {', '.join(moved) or 'none'}")


def ratios_of(rows: list[Row], cell: str) -> tuple[dict[str, list[float]], dict[str, int]]:
    """Kit over measured ratios of one cell's timing tables, by table name, and the entries left out.

    An entry where either value is zero or negative has no meaningful ratio: a delay near zero,
    as an inverter's at a slow input edge and a small load, where the output crosses half the
    swing before the input does. Such entries are counted and left out."""
    found, skipped = {}, {}
    for row in rows:
        if row.cell != cell or row.table not in TABLE_NAMES:
            continue
        for entry in row.entries:
            if not (math.isfinite(entry.shipped) and math.isfinite(entry.measured)):
                raise FindingsError(f"{cell} {row.table}: kit {entry.shipped} and measured {entry.measured} "
                                    f"give no kit over measured ratio")
            if entry.measured <= 0 or entry.shipped <= 0:
                skipped[row.table] = skipped.get(row.table, 0) + 1
                continue
            found.setdefault(row.table, []).append(entry.shipped / entry.measured)
    return found, skipped


def judge_corner(kit, corner: str, corner_rows: list[Row] | None, typical_rows: list[Row] | None,
                 missing: str | None = None) -> CornerJudgement:
    """The reference cells' ratios at a corner and at the typical corner.

    corner_rows and typical_rows hold at least the reference cells' rows of each corner, in any
    order; missing names what could not be read, and leaves the corner unjudged."""
    cells = kit.reference_names()
    judgement = CornerJudgement(kit.name, corner, kit.typical, cells)
    if corner == kit.typical:
        judgement.note = TYPICAL_NOTE
        return judgement
    if missing or corner_rows is None or typical_rows is None:
        judgement.note = missing or "no reference rows were given"
        return judgement

    # take the pooled median of both cells per table, and each cell's own
    at_corner, at_typical, skipped = {}, {}, {}
    for cell in cells:
        at_corner[cell], skipped_corner = ratios_of(corner_rows, cell)
        at_typical[cell], skipped_typical = ratios_of(typical_rows, cell)
        for name in TABLE_NAMES:
            skipped[name] = skipped.get(name, (0, 0))
            skipped[name] = (skipped[name][0] + skipped_corner.get(name, 0),
                             skipped[name][1] + skipped_typical.get(name, 0))
    for name in TABLE_NAMES:
        lacking = [f"{cell} at {where}" for cell in cells for where, found in ((corner, at_corner), (kit.typical,
                                                                                               at_typical))
                   if not found[cell].get(name)]
        if lacking:
            judgement.ratios = {}
            judgement.note = f"no {name} entries of the reference cells: {', '.join(lacking)}"
            return judgement
        pooled_corner = [ratio for cell in cells for ratio in at_corner[cell][name]]
        pooled_typical = [ratio for cell in cells for ratio in at_typical[cell][name]]
        judgement.ratios[name] = TableRatio(
            table=name, corner=statistics.median(pooled_corner), typical=statistics.median(pooled_typical),
            entries=(len(pooled_corner), len(pooled_typical)), skipped=skipped[name],
            by_cell={cell: (statistics.median(at_corner[cell][name]), statistics.median(at_typical[cell][name]))
                     for cell in cells})
    return judgement


def short(cell: str, kit) -> str:
    return cell.removeprefix(kit.prefix)


def evidence(judgement: CornerJudgement, ratio: TableRatio, kit) -> str:
    cells = "; ".join(f"{short(cell, kit)} {at_corner:.3f} at {judgement.corner}, {at_typical:.3f} at "
                      f"{judgement.typical}" for cell, (at_corner, at_typical) in ratio.by_cell.items())
    return (f"reference cells' kit/measured {ratio.table}: {cells}; together {ratio.corner:.3f} against "
            f"{ratio.typical:.3f}, {100 * ratio.shift:+.1f}%")


def unlike_rule(row: Row, judgement: CornerJudgement, kit):
    """Flag a row whose error points the way the reference cells moved, by more than the bound."""
    if judgement.note or row.corner != judgement.corner:
        return
    ratio = judgement.ratios.get(row.table)
    if ratio is None or not row.entries:
        return
    shift, error = ratio.shift, row.median
    if abs(shift) > UNLIKE_PCT / 100 and error != 0 and (shift > 0) == (error > 0):
        row.act(UNLIKE_CORNER, evidence(judgement, ratio, kit) + f"; this table's median error "
                                                                f"{100 * error:+.2f}%",
                brief=f"reference cells' {ratio.table} {100 * ratio.shift:+.1f}% against {judgement.typical}")
        if NONE in row.actions:
            row.actions.remove(NONE)


def ratio_lines(judgements: list[CornerJudgement], kit) -> list[str]:
    """Markdown table of the reference cells' ratios per corner and table, empty when no corner is judged."""
    lines = [f"| Corner | Table | {' | '.join(short(cell, kit) for cell in kit.reference_names())} | Together "
             f"| Against {kit.typical} | Entries | Left out, a value of zero or below |",
             "|" + "---|" * (len(kit.reference_names()) + 6)]
    for judgement in judgements:
        for name, ratio in ([] if judgement.note else judgement.ratios.items()):
            by_cell = " | ".join(f"{at_corner:.3f} ({at_typical:.3f} at {judgement.typical})"
                                 for at_corner, at_typical in ratio.by_cell.values())
            lines.append(f"| {judgement.corner} | {name} | {by_cell} | {ratio.corner:.3f} | "
                         f"{100 * ratio.shift:+.1f}% | {ratio.entries[0]} ({ratio.entries[1]} at {judgement.typical}) | "
                         f"{ratio.skipped[0]} ({ratio.skipped[1]} at {judgement.typical}) |")
    return lines if len(lines) > 2 else []


def note_lines(judgements: list[CornerJudgement]) -> list[str]:
    """One line per reason that leaves corners unjudged, with the corners it holds for."""
    corners = {}
    for judgement in judgements:
        if judgement.note:
            corners.setdefault(judgement.note, []).append(judgement.corner)
    return [f"- {', '.join(names)}: {UNLIKE_CORNER} is not judged here: {note}." for note, names in corners.items()]


def release_note(kit, release: list[str]) -> str | None:
    """Why no corner of the kit can be judged, where its release lacks a reference cell, else None."""
    absent = [short(cell, kit) for cell in kit.reference_names() if cell not in release]
    if not absent:
        return None
    return (f"the release of {kit.name} ({', '.join(short(cell, kit) for cell in release)}) has no "
            f"{' or '.join(absent)}, the reference cells whose kit tables show how far each corner lies from the "
            f"device models")
