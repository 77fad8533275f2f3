"""CI sample of cells and corners."""

import sys
import tomllib
from dataclasses import dataclass

from imzed.flow import UsageError, configured_corners
from imzed.kits import KitError, get_kit


class SampleError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    kit: str
    corner: str
    cells: tuple[str, ...]
    run_unseen: tuple[str, ...]
    # True where the signoff configuration judges the corner's libraries
    written: bool


def read_sample(path=".ci/sample.toml") -> list[Entry]:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SampleError(f"cannot read the sample {path}: {error}") from None
    entries = []
    for number, raw in enumerate(data.get("sample", []), 1):
        unknown = set(raw) - {"kit", "corner", "cells", "run_unseen"}
        if unknown:
            raise SampleError(f"{path}: entry {number} has unknown keys {sorted(unknown)}")
        try:
            kit = get_kit(raw["kit"])
            kit.corner(raw["corner"])
            cells = tuple(kit.full_name(cell) for cell in raw["cells"])
            run_unseen = tuple(kit.full_name(cell) for cell in raw["run_unseen"])
        except (KeyError, KitError) as error:
            raise SampleError(f"{path}: entry {number}: {error}") from None
        if not cells:
            raise SampleError(f"{path}: entry {number} names no cell")
        if not set(run_unseen) <= set(cells):
            raise SampleError(f"{path}: entry {number}: run_unseen names a cell that the entry does not characterise")
        try:
            written = configured_corners(kit).get(raw["corner"], False)
        except UsageError as error:
            raise SampleError(f"{path}: entry {number}: {error}") from None
        entries.append(Entry(kit.name, raw["corner"], cells, run_unseen, written))
    if not entries:
        raise SampleError(f"{path} names no sample")
    return entries


def main(argv=None) -> int:
    """Print one line per entry: kit, corner, its cells and those whose unseen-point check runs, comma-separated,
    and whether the corner's libraries are written or left out."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        entries = read_sample(argv[0] if argv else ".ci/sample.toml")
    except SampleError as error:
        print(f"sample: {error}", file=sys.stderr)
        return 2
    for entry in entries:
        print(entry.kit, entry.corner, ",".join(entry.cells), ",".join(entry.run_unseen) or "-",
              "written" if entry.written else "left-out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
