"""Reading ngspice batch output."""

import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

MEASURE = re.compile(rf"^(\w+)\s+=\s+({NUMBER})(?:\s+(?:targ|from|at)=.*)?$")
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s+.*$")
MEASURE_FAILED = re.compile(r"^meas\s+\w+\s+(\w+)\s.*failed!$")
ECHO = re.compile(r"^IMZED\s+(.*)$")

# ngspice's own chatter in batch mode, for both kits
KNOWN = [re.compile(pattern) for pattern in (
    r"^$",
    r"^Note: Compatibility modes selected: .*$",
    r"^Note: No compatibility mode selected!$",
    r"^Note: Simulation executed from \.control section\s*$",
    r"^Circuit: .*$",
    r"^option SCALE: Scale is set to .*$",
    r"^Doing analysis at TEMP = .*$",
    r"^Using SPARSE 1\.3 as Direct Linear Solver$",
    r"^Using KLU as Direct Linear Solver$",
    r"^Reference value : .*$",
    r"^No\. of Data Rows : \d+$",
    r"^Reset re-loads circuit .*$",
    r"^\*+$",
    r"^\*\* ngspice-\d+.*$",
    r"^\*\* The U\. C\. Berkeley CAD Group$",
    r"^\*\* Copyright .*$",
    r"^\*\* Please .*$",
    r"^\*\* Creation Date: .*$",
    r"^Warning: OSDI.*already loaded.*$",
    r"^Note: Starting dynamic gmin stepping$",
    r"^Note: Dynamic gmin stepping completed$",
)]


class RunError(Exception):
    pass


@dataclass
class Segment:
    label: str
    values: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)
    echoes: list = field(default_factory=list)


def parse_output(stdout: str, stderr: str = "", quiet=()) -> list[Segment]:
    known = KNOWN + list(quiet)
    segments = [Segment("start")]
    for number, raw in enumerate(stdout.splitlines(), 1):
        line = raw.strip()

        # label the transient that follows
        echo = ECHO.match(line)
        if echo:
            words = echo.group(1).split()
            if words and words[0] == "segment":
                segments.append(Segment(" ".join(words[1:])))
            elif words and words[0] == "refuse":
                raise RunError(f"deck refused: {' '.join(words[1:])}")
            else:
                segments[-1].echoes.append(words)
            continue

        # keep results and failed measures
        match = MEASURE.match(line)
        if match:
            segments[-1].values[match.group(1).lower()] = float(match.group(2))
            continue
        match = MEASURE_FAILED.match(line)
        if match:
            segments[-1].failed.setdefault(match.group(1).lower(), line)
            continue

        if any(pattern.match(line) for pattern in known):
            continue
        raise RunError(f"unrecognised ngspice output at line {number}: {raw!r}")

    # ngspice writes measure errors to stderr, out of step with stdout, so they only explain a missing value
    for number, raw in enumerate(stderr.splitlines(), 1):
        line = raw.strip()
        match = MEASURE_ERROR.match(line)
        if match:
            segments[-1].failed.setdefault(match.group(1).lower(), line)
            continue
        if any(pattern.match(line) for pattern in known) or re.match(r"^ngspice-\d+ done$", line):
            continue
        raise RunError(f"unrecognised ngspice error output at line {number}: {raw!r}")
    return segments


def echo_values(segment: Segment, key: str) -> list[list[str]]:
    return [words[1:] for words in segment.echoes if words and words[0] == key]
