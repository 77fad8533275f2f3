"""Deliberate test bug: doubles the length of ebufn_2's output pull-up in the built netlist.

Run after characterisation, so the Liberty keeps the tables of the real cell
and signoff arcs must fail on the rising Z delays.
"""

import re
import sys
from pathlib import Path

NETLIST = Path("build/extracted/sky130_fd_sc_hd__ebufn_2.spice")
OUTPUT = "Z"
LENGTH = re.compile(r"(?<=\sl=)([0-9.]+(?:e[-+]?\d+)?)", re.IGNORECASE)

if not NETLIST.is_file():
    sys.exit(f"{NETLIST} is missing")

# double l= of each pfet with Z on its drain or source
lines = NETLIST.read_text().splitlines(keepends=True)
changed = 0
for number, line in enumerate(lines):
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or "pfet" not in words[5]:
        continue
    if OUTPUT not in (words[1], words[3]):
        continue
    match = LENGTH.search(line)
    if match is None:
        sys.exit(f"{NETLIST}: {words[0]} has no l= to change")
    doubled = f"{2 * float(match.group(1)):g}"
    lines[number] = line[:match.start()] + doubled + line[match.end():]
    print(f"{words[0]}: l={match.group(1)} to l={doubled}")
    changed += 1

# refuse a netlist with no pull-up on Z
if not changed:
    sys.exit(f"{NETLIST}: no pfet has {OUTPUT} on its drain or source")
NETLIST.write_text("".join(lines))
print(f"{NETLIST}: {changed} pull-up transistors lengthened")
