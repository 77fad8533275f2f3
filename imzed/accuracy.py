"""Table check at unseen points."""

import math
from dataclasses import dataclass, field

from imzed.interp import interpolate

CHECK_FRACTIONS = (0.5, 0.75)


def _axis(index, name: str) -> list[float]:
    axis = [float(value) for value in index]
    if not axis:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(value) for value in axis):
        raise ValueError(f"{name} holds a value that is not finite: {axis}")
    for low, high in zip(axis, axis[1:]):
        if not high > low:
            raise ValueError(f"{name} is not strictly increasing: {axis}")
    return axis


def check_points(index) -> list[float]:
    """Points at one half and three quarters of every interval, on a linear scale."""
    axis = _axis(index, "index")
    points = []
    for low, high in zip(axis, axis[1:]):
        points.extend(low + fraction * (high - low) for fraction in CHECK_FRACTIONS)
    return points


def check_grid(index_1, index_2) -> tuple[list[float], list[float], list[tuple[float, float]]]:
    nodes_1 = _axis(index_1, "index_1")
    nodes_2 = _axis(index_2, "index_2")
    slews = sorted(set(nodes_1) | set(check_points(nodes_1)))
    loads = sorted(set(nodes_2) | set(check_points(nodes_2)))

    # keep every pair except the grid nodes themselves
    grid_1 = set(nodes_1)
    grid_2 = set(nodes_2)
    points = [(slew, load) for slew in slews for load in loads
              if slew not in grid_1 or load not in grid_2]
    if not points:
        raise ValueError(f"a table on index_1 {nodes_1} and index_2 {nodes_2} has no unseen points")
    return slews, loads, points


def _finite(value, name: str) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} {value} is not finite")
    return value


def relative_error(table_value, reference) -> float:
    """Signed error of the table as a fraction of the reference."""
    table_value = _finite(table_value, "table value")
    reference = _finite(reference, "reference")
    if reference == 0:
        raise ValueError("relative error against a reference of zero")
    return (table_value - reference) / abs(reference)


def allowed_error(reference, pct: float = 5.0, ps: float = 2.0, time_unit_s: float = 1e-9) -> float:
    """Larger of pct% of the reference and ps picoseconds, in the table's time unit."""
    reference = _finite(reference, "reference")
    if not (math.isfinite(pct) and pct >= 0 and math.isfinite(ps) and ps >= 0):
        raise ValueError(f"bounds must be finite and not negative: {pct}% and {ps} ps")
    if not (math.isfinite(time_unit_s) and time_unit_s > 0):
        raise ValueError(f"time unit {time_unit_s} s is not a positive number")
    return max(pct / 100 * abs(reference), ps * 1e-12 / time_unit_s)


def entry_miss(table_value, reference, pct: float = 5.0, ps: float = 2.0, time_unit_s: float = 1e-9) -> bool:
    table_value = _finite(table_value, "table value")
    bound = allowed_error(reference, pct, ps, time_unit_s)
    return abs(table_value - float(reference)) > bound


@dataclass
class Report:
    count: int
    misses: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    invalid: list = field(default_factory=list)
    worst_point: tuple | None = None
    worst_table: float | None = None
    worst_reference: float | None = None
    worst_error_pct: float | None = None
    worst_error_ps: float | None = None
    worst_ratio: float | None = None

    @property
    def passed(self) -> bool:
        return self.count > 0 and not self.misses and not self.missing and not self.invalid

    def summary(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        text = (f"{verdict}: {self.count} points, {len(self.misses)} misses, "
                f"{len(self.missing)} missing, {len(self.invalid)} not finite")
        if self.worst_point is not None:
            slew, load = self.worst_point
            text += (f"; worst at slew {slew:g} load {load:g}: table {self.worst_table:g} "
                     f"reference {self.worst_reference:g} ({self.worst_error_pct:+.2f}%, "
                     f"{self.worst_error_ps:+.3f} ps, {self.worst_ratio:.2f} of its bound)")
        return text


def _match(point: tuple[float, float], measured: dict) -> tuple | None:
    for key in measured:
        if all(math.isclose(a, float(b), rel_tol=1e-9, abs_tol=0.0) for a, b in zip(point, key)):
            return key
    return None


def compare_table(index_1, index_2, values, measured: dict, pct: float = 5.0, ps: float = 2.0,
                  time_unit_s: float = 1e-9) -> Report:
    _, _, points = check_grid(index_1, index_2)

    # check the bounds before any point
    allowed_error(1.0, pct, ps, time_unit_s)

    # refuse measurements taken off the check grid
    for key in measured:
        if not (isinstance(key, tuple) and len(key) == 2):
            raise ValueError(f"measured key {key!r} is not a (slew, load) pair")
    unused = dict(measured)
    keys = {}
    for point in points:
        key = _match(point, unused)
        if key is not None:
            keys[point] = key
            del unused[key]
    if unused:
        raise ValueError(f"measured points not on the check grid: {sorted(unused)}")

    # judge each point against its own bound
    report = Report(count=len(points))
    for point in points:
        if point not in keys:
            report.missing.append(point)
            continue
        reference = float(measured[keys[point]])
        if not math.isfinite(reference):
            report.invalid.append(point)
            continue
        table_value = interpolate(index_1, index_2, values, *point)
        error = table_value - reference
        bound = allowed_error(reference, pct, ps, time_unit_s)
        if abs(error) > bound:
            report.misses.append(point)

        # keep the first of equal ratios, in check-grid order
        ratio = abs(error) / bound if bound > 0 else (0.0 if error == 0 else math.inf)
        if report.worst_ratio is None or ratio > report.worst_ratio:
            report.worst_point = point
            report.worst_table = table_value
            report.worst_reference = reference
            if reference != 0:
                report.worst_error_pct = 100 * error / abs(reference)
            else:
                report.worst_error_pct = 0.0 if error == 0 else math.copysign(math.inf, error)
            report.worst_error_ps = error * time_unit_s / 1e-12
            report.worst_ratio = ratio
    return report
