"""SDF slot check."""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from imzed.sdf.model import Triple, delval_slots
from imzed.sdf.opensta import ReportEdge
from imzed.sdf.reader import Iopath, parse
from imzed.sdf.writer import ORDER

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "dcalc.tcl"

# the specification's bound of the slot check
BOUND_PCT = 0.5
BOUND_PS = 0.1

# the analysis of report_dcalc that each part of a triple is checked against
ANALYSIS = {"min": "min", "typ": "max", "max": "max"}

# the report's output edges of each slot, by the role of its arc
SLOT_EDGES = {"01": ("combinational", "^"), "10": ("combinational", "v"), "Z1": ("tristate enable", "Z1"),
              "Z0": ("tristate enable", "Z0"), "0Z": ("tristate disable", "0Z"), "1Z": ("tristate disable", "1Z")}
DATA_ROLES = ("combinational", "tristate enable")


class SlotError(Exception):
    pass


@dataclass
class SlotLine:
    instance: str
    path: str
    slot: str
    part: str
    written: float | None
    reference: float | None
    reason: str = ""
    listed: bool = False

    @property
    def bound(self) -> float | None:
        if self.reference is None:
            return None
        return max(BOUND_PCT / 100 * abs(self.reference), BOUND_PS)

    @property
    def passed(self) -> bool:
        if self.written is None:
            return self.listed
        return self.reference is not None and abs(self.written - self.reference) <= self.bound

    @property
    def difference(self) -> float | None:
        if self.written is None or self.reference is None:
            return None
        return self.written - self.reference


@dataclass
class SlotCheck:
    lines: list[SlotLine] = field(default_factory=list)
    unordered: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.failures and bool(self.lines) and all(line.passed for line in self.lines)

    def worst(self, part: str) -> SlotLine | None:
        judged = [line for line in self.lines if line.part == part and line.difference is not None]
        return max(judged, key=lambda line: abs(line.difference) / line.bound, default=None)


# OpenSTA runs

def run_dcalc(libs: Path, netlist: Path, top: str, sdc: Path, report: Path, min_slews: list | None = None,
              sdf: Path | None = None, annotated: Path | None = None) -> tuple[str, str]:
    """Run sta/dcalc.tcl; returns the report text and the log."""
    env = {**os.environ, "DCALC_LIBS": str(Path(libs).resolve()), "DCALC_NETLIST": str(Path(netlist).resolve()),
           "DCALC_TOP": top, "DCALC_SDC": str(Path(sdc).resolve()), "DCALC_REPORT": str(Path(report).resolve()),
           "DCALC_MIN_SLEWS": " ".join(f"{pin} {edge} {seconds!r}" for pin, edge, seconds in min_slews or []),
           "DCALC_SDF": str(Path(sdf).resolve()) if sdf else "",
           "DCALC_ANNOTATED": str(Path(annotated).resolve()) if annotated else ""}
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                              text=True, env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SlotError("sta is not installed") from None
    log = done.stdout + done.stderr
    problems = [line for line in log.splitlines() if line.lower().startswith(("warning", "error"))]
    if done.returncode != 0 or problems:
        raise SlotError(f"sta on {libs} exited {done.returncode}: " + "; ".join(problems or log.splitlines()[-3:]))
    if not Path(report).is_file():
        raise SlotError(f"sta wrote no report {report}")
    return Path(report).read_text(), log


def least_bus_slews(edges: list[ReportEdge], design) -> list[tuple[str, str, float]]:
    """The least data or enable slew over the drivers of each net with several drivers, at each load pin,
    in seconds, from the report's own min analysis."""
    found = []
    for net, pins in design.nets().items():
        drivers = [(name, pin) for name, pin in pins
                   if any(edge.instance == name and edge.to_pin == pin for edge in edges)]
        if len(drivers) < 2:
            continue
        least = {}
        for edge in edges:
            if (edge.instance, edge.to_pin) not in drivers or edge.role not in DATA_ROLES:
                continue
            for output_edge, slew in edge.slews.get("min", {}).items():
                rising = output_edge in ("^", "Z1")
                key = "rise" if rising else "fall"
                least[key] = slew if key not in least else min(least[key], slew)
        if set(least) != {"rise", "fall"}:
            raise SlotError(f"net {net}: the report gives no data or enable slew of each edge")
        loads = [(name, pin) for name, pin in pins if (name, pin) not in drivers]
        for name, pin in loads:
            for edge_name, slew in sorted(least.items()):
                found.append((f"{name}/{pin}", edge_name, slew * 1e-12))
    return found


# the comparison

def iopath_entries(sdf):
    for cell in sdf.cells:
        for block in cell.delays:
            for entry in block.entries:
                if isinstance(entry, Iopath):
                    yield cell, block, entry


def squeeze(text: str) -> str:
    return "".join(text.split())


def reference_value(edges: list[ReportEdge], slot: str, part: str) -> float | None:
    """The report's value of one slot and part: the least over the matching arcs in the min analysis,
    the greatest in the max analysis."""
    role, output_edge = SLOT_EDGES[slot]
    analysis = ANALYSIS[part]
    values = [edge.delays[analysis][output_edge] for edge in edges
              if edge.role == role and output_edge in edge.delays.get(analysis, {})]
    if not values:
        return None
    return min(values) if analysis == "min" else max(values)


def compare(sdf_text: str, reports: dict, empty_reasons: dict, source: str = "<sdf>") -> SlotCheck:
    """Every slot of every IOPATH against the report of its part's corner.

    reports holds the parsed report of each part whose corner ran; empty_reasons the reason of
    each part without one, with True where a pending row lists it."""
    check = SlotCheck()
    sdf = parse(sdf_text, source)
    if sdf.header.timescale_ps is None:
        check.failures.append("the SDF gives no timescale")
        return check
    scale = float(sdf.header.timescale_ps)
    seen = set()
    for cell, block, entry in iopath_entries(sdf):
        if block.kind != "ABSOLUTE":
            check.failures.append(f"SDF line {entry.line}: {block.kind} IOPATH, the writer writes ABSOLUTE only")
            continue
        condition = "CONDELSE" if entry.otherwise else (entry.condition.text if entry.condition else "")
        path = f"IOPATH {entry.source.text} {entry.sink.text}" + (f" {'COND ' if entry.condition else ''}"
                                                                   f"{condition}" if condition else "")
        key = (cell.instance, entry.source.text, entry.sink.text, squeeze(condition))
        if key in seen:
            check.failures.append(f"{cell.instance} {path}: written twice")
        seen.add(key)
        values = [None if delval.value.parts is None else
                  Triple(*(None if part is None else float(part) * scale for part in delval.value.parts))
                  for delval in entry.delvals]
        slots = delval_slots(values, entry.line, entry.column)
        names = ("01", "10") if len(values) == 2 else ("01", "10", "0Z", "Z1", "1Z", "Z0")
        for slot in names:
            if slots[slot] is None:
                continue
            parts = slots[slot].parts
            given = [part for part in parts if part is not None]
            if any(low > high for low, high in zip(given, given[1:])):
                shown = ":".join("" if part is None else f"{part:.3f}" for part in parts)
                check.unordered.append(f"{cell.instance} {path} {slot} ({shown})")
            for part, written in zip(ORDER, parts):
                if part not in reports:
                    reason, listed = empty_reasons.get(part, (f"no report of the {part} part", False))
                    line = SlotLine(cell.instance, path, slot, part, written, None, reason, listed)
                    if written is not None:
                        line.reason = f"written, but {reason}"
                        line.listed = False
                    check.lines.append(line)
                    continue
                pair = [edge for edge in reports[part].edges
                        if (edge.instance, edge.from_pin, edge.to_pin) == key[:3]]
                if entry.condition:
                    edges = [edge for edge in pair if squeeze(edge.sdf_cond) == key[3]]
                else:
                    edges = [edge for edge in pair if not edge.when]
                reference = reference_value(edges, slot, part)
                line = SlotLine(cell.instance, path, slot, part, written, reference)
                if reference is None:
                    line.reason = "no report_dcalc arc of this slot"
                elif written is None:
                    line.reason = "empty in the SDF"
                check.lines.append(line)
    if not check.lines:
        check.failures.append("the SDF holds no IOPATH slot")
    return check


def number(value: float | None) -> str:
    return "-" if value is None else f"{value:.3f}"


def report_lines(check: SlotCheck) -> list[str]:
    lines = [f"bound: {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger; min against report_dcalc -min on "
             f"the fast corner's libraries, typ against -max on the typical corner's, max against -max on the "
             f"slow corner's"]
    lines += check.notes
    for line in check.lines:
        if line.written is None and line.reference is None:
            verdict = "listed" if line.listed else "FAIL"
        else:
            verdict = "pass" if line.passed else "FAIL"
        text = (f"{verdict:6}  {line.instance} {line.path} {line.slot} {line.part}: SDF {number(line.written)} ps, "
                f"report_dcalc {number(line.reference)} ps")
        if line.difference is not None:
            text += f" ({line.difference:+.3f} ps, bound {line.bound:.3f} ps)"
        if line.reason:
            text += f"; {line.reason}"
        lines.append(text)
    lines += [f"unordered  {text}" for text in check.unordered]
    lines += [f"FAIL    {text}" for text in check.failures]
    for part in ORDER:
        worst = check.worst(part)
        if worst is not None:
            lines.append(f"worst {part}: {worst.instance} {worst.path} {worst.slot} {worst.difference:+.3f} ps "
                         f"({abs(worst.difference) / worst.bound:.2f} of its bound)")
    failed = sum(1 for line in check.lines if not line.passed)
    listed = sum(1 for line in check.lines if line.written is None and line.listed)
    lines.append(f"{len(check.lines)} slot parts, {failed} failed, {listed} empty and listed, "
                 f"{len(check.unordered)} triples not ordered min <= typ <= max")
    return lines
