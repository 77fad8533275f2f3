"""Path playback."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from imzed.arcs import ArcError, evaluate
from imzed.characterise import CharacteriseError, fill, template
from imzed.flow import ROOT, UsageError, left_out_corner
from imzed.kits import KitError, get_kit
from imzed.liberty.reader import LibertyError, read_kit_liberty
from imzed.measure import RunError
from imzed.run import Deck, Pool
from imzed.sdf.model import annotate
from imzed.sdf.reader import Iopath, SdfError, read

# the specification's bound per timed path
BOUND_PCT = 10.0

PATH_DECK = ROOT / "sta" / "path_deck.tcl"
PATH_ARRIVAL = ROOT / "sta" / "path_arrival.tcl"
PATHS = {"sky130hd": "designs/bus/paths_sky130hd.toml", "ihp-sg13g2": "designs/bus/paths_ihp-sg13g2.toml"}
SUPPLIES = {"sky130hd": ("VPWR", "VGND"), "ihp-sg13g2": ("VDD", "VSS")}

# an enable edge starts late enough for the hold switch to open 100 ps before it
ENABLE_START = 0.2e-9
HOLD_LEAD = 100e-12
SETTLE = 2.5e-9
STEP = "1p"

# ngspice's fallbacks to a transient operating point, which the check of the bus level before the edge
# then judges
OPERATING_POINT = tuple(re.compile(pattern) for pattern in (
    r"^Warning: Dynamic gmin stepping failed$", r"^Note: Starting true gmin stepping$",
    r"^Warning: True gmin stepping failed$", r"^Note: Starting source stepping$",
    r"^Warning: source stepping failed$", r"^Note: Transient op started$",
    r"^Note: Transient op finished successfully$"))

# share of the supply within which the bus must sit at the rail it leaves, before the edge
SETTLED = 0.1

# the two playbacks of a bus path: the switched-off drivers' data at the level of the rail the bus leaves,
# then at the level of the rail it goes to
LEAVES, GOES, SIDE = "leaves", "goes", "side"
OUTPUT_SLOTS = {"rise": "01", "fall": "10"}
ENABLE_SLOTS = {"rise": "Z1", "fall": "Z0"}

ARRIVAL = re.compile(r"^path (\S+) arrival (\S+)(?: bus (\S+) own_slew (\S+) merged_slew (\S+) stage_sum (\S+))?$")
SOURCE = re.compile(r"^v1 (\S+) 0 pwl\(\n((?:\+.*\n)+)", re.M)
INCLUDE = re.compile(r'^\.include "([^"]+)"\n', re.M)
GATE = re.compile(r"^\* Gate (\S+) (\S+) -> ([^\s,]+)", re.M)
TITLE = re.compile(r"^\* (?:Enable path|Path) from .* to (\S+) ([v^])(?:,.*)?$", re.M)
TIE = re.compile(r"^v\w* (\S+)/([^/\s]+) 0 (\S+)$", re.M | re.I)


class PathError(Exception):
    pass


@dataclass
class TimedPath:
    name: str
    select: str
    driver: str | None = None
    bus: str | None = None
    enable: bool = False
    ties: dict[str, int] = field(default_factory=dict)


@dataclass
class EnableGate:
    instance: str
    cell: str
    input: str
    output: str
    inverting: bool


@dataclass
class Driver:
    instance: str
    cell: str
    data: str
    enable: str
    on: int
    inverting: bool
    output: str
    net: str
    port: str
    gate: EnableGate | None = None


@dataclass(frozen=True)
class Stage:
    instance: str
    source: str
    sink: str
    slot: str

    def __str__(self) -> str:
        return f"{self.instance} {self.source}->{self.sink} {self.slot}"


@dataclass
class Played:
    path: TimedPath
    arrival: float | None = None
    stage_sum: float | None = None
    bus_arrival: float | None = None
    own_slew: float | None = None
    merged_slew: float | None = None
    delay: float | None = None
    stages: dict = field(default_factory=dict)
    failure: str | None = None
    goes_delay: float | None = None
    levels: dict = field(default_factory=dict)
    early: float | None = None
    late: float | None = None
    sdf_stages: list = field(default_factory=list)
    window_failure: str | None = None

    @property
    def error(self) -> float | None:
        if self.delay is None or self.stage_sum is None:
            return None
        return (self.delay - self.stage_sum) / self.stage_sum

    @property
    def passed(self) -> bool:
        return self.failure is None and self.error is not None and abs(self.error) <= BOUND_PCT / 100

    @property
    def playbacks(self) -> dict[str, float | None]:
        if self.path.driver:
            return {LEAVES: self.delay, GOES: self.goes_delay}
        return {SIDE: self.delay}

    @property
    def faster(self) -> float | None:
        values = list(self.playbacks.values())
        return None if None in values else min(values)

    @property
    def slower(self) -> float | None:
        values = list(self.playbacks.values())
        return None if None in values else max(values)

    @property
    def early_error(self) -> float | None:
        if self.faster is None or not self.early:
            return None
        return (self.faster - self.early) / self.early

    @property
    def late_error(self) -> float | None:
        if self.slower is None or not self.late:
            return None
        return (self.slower - self.late) / self.late

    @property
    def inside(self) -> bool:
        """The faster playback at most the bound below the SDF's early sum, the slower at most the bound above
        its late sum."""
        if self.failure or self.window_failure or self.early_error is None or self.late_error is None:
            return False
        return self.early_error >= -BOUND_PCT / 100 and self.late_error <= BOUND_PCT / 100


# the path list

def read_paths(path: Path) -> tuple[str, list[TimedPath]]:
    """The receiver pin on the bus and the timed paths of a kit's bus design."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"cannot read the paths {path}: {error}") from None
    receiver = data.get("receiver")
    entries = data.get("path")
    if not isinstance(receiver, str) or not isinstance(entries, list) or not entries:
        raise PathError(f"{path}: needs a receiver and at least one [[path]]")
    paths = []
    for number, entry in enumerate(entries, 1):
        unknown = set(entry) - {"name", "select", "driver", "bus", "enable", "ties"}
        if unknown or not isinstance(entry.get("name"), str) or not isinstance(entry.get("select"), str):
            raise PathError(f"{path}: path {number} needs a name and a select, and has no other keys than "
                            f"driver, bus, enable and ties ({sorted(unknown)})")
        found = TimedPath(entry["name"], entry["select"], entry.get("driver"), entry.get("bus"),
                          bool(entry.get("enable", False)), dict(entry.get("ties", {})))
        if (found.driver is None) != (found.bus is None) or found.bus not in (None, "rise", "fall"):
            raise PathError(f"{path}: path {found.name} needs both a driver and a bus edge of rise or fall")
        if found.enable and found.driver is None:
            raise PathError(f"{path}: enable path {found.name} names no driver")
        if any(level not in (0, 1) for level in found.ties.values()):
            raise PathError(f"{path}: path {found.name} ties a pin to other than 0 or 1")
        paths.append(found)
    names = [item.name for item in paths]
    if len(set(names)) != len(names):
        raise PathError(f"{path}: a path name is used twice")
    for item in paths:
        if item.enable and base_path(item, paths) is None:
            raise PathError(f"{path}: enable path {item.name} has no data path of {item.driver} with a {item.bus} "
                            f"bus to be played on")
    return receiver, paths


def base_path(path: TimedPath, paths: list[TimedPath]) -> TimedPath | None:
    """The data path whose deck an enable path is played on: same driver, same bus edge."""
    if not path.enable:
        return path
    found = [item for item in paths if not item.enable and (item.driver, item.bus) == (path.driver, path.bus)]
    return found[0] if found else None


def bus_drivers(design, cells: dict) -> dict[str, Driver]:
    """The three-state drivers of the design, with their data and enable pins read from the Liberty, the net
    each drives and the input port that enables it."""
    drivers = {}
    for instance in design.instances:
        cell = cells[instance.cell]
        outputs = [pin for pin in cell.pins.values() if pin.direction == "output" and pin.three_state]
        if not outputs:
            continue
        output = outputs[0]
        inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
        enables = [name for name in inputs if re.search(rf"\b{name}\b", output.three_state)]
        data = [name for name in inputs if name not in enables]
        if len(enables) != 1 or len(data) != 1:
            raise PathError(f"{instance.cell}: expected one data and one enable pin, found {data} and {enables}")
        try:
            on = next(level for level in (0, 1) if not evaluate(output.three_state, {enables[0]: level}))
            inverting = bool(evaluate(output.function, {data[0]: 0}))
        except (ArcError, StopIteration) as error:
            raise PathError(f"{instance.cell}: cannot read its enable level or sense: {error}") from None
        net, enable_net = instance.pins.get(output.name), instance.pins.get(enables[0])
        if net is None or enable_net is None:
            raise PathError(f"{instance.name}: pin {output.name if net is None else enables[0]} is not connected")
        port, gate = enable_source(design, cells, instance.name, enable_net)
        drivers[instance.name] = Driver(instance.name, instance.cell, data[0], enables[0], on, inverting, output.name,
                                        net, port, gate)
    return drivers


def enable_source(design, cells: dict, name: str, net: str) -> tuple[str, EnableGate | None]:
    """The input port behind a driver's enable net, and the one-input gate between them if there is one."""
    if net in design.inputs:
        return net, None
    sources = [(instance, pin) for instance in design.instances for pin, found in instance.pins.items()
               if found == net and cells[instance.cell].pins[pin].direction == "output"]
    if len(sources) != 1:
        raise PathError(f"{name}: its enable net {net} is neither an input port nor driven by one gate")
    instance, output = sources[0]
    inputs = [pin for pin, found in cells[instance.cell].pins.items() if found.direction == "input"]
    if len(inputs) != 1 or instance.pins.get(inputs[0]) not in design.inputs:
        raise PathError(f"{name}: its enable net {net} comes from {instance.name} ({instance.cell}), which is not "
                        f"a one-input gate on an input port, and the playback plays one gate before an enable")
    try:
        levels = [evaluate(cells[instance.cell].pins[output].function, {inputs[0]: level}) for level in (0, 1)]
    except ArcError as error:
        raise PathError(f"{instance.cell}: cannot read its function: {error}") from None
    if levels not in ([0, 1], [1, 0]):
        raise PathError(f"{instance.cell}: {output} is neither {inputs[0]} nor its inverse")
    return instance.pins[inputs[0]], EnableGate(instance.name, instance.cell, inputs[0], output, levels == [1, 0])


def design_output(design) -> str:
    if len(design.outputs) != 1:
        raise PathError(f"design {design.name} has outputs {design.outputs}, expected exactly one for the paths "
                        f"to end at")
    return design.outputs[0]


# OpenSTA

def sta(script: Path, env: dict, log: Path) -> subprocess.CompletedProcess:
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, env={**os.environ, **env}, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PathError("sta is not installed") from None
    log.write_text(done.stdout + done.stderr)
    return done


def problems(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if line.lower().startswith(("warning", "error"))]


def arrivals(design_env: dict, paths: list[TimedPath], receiver: str, drivers: dict, folder: Path,
             output: str) -> dict:
    """OpenSTA's arrival of each path, and for a bus path the stage sum at the driver's own slew, in ns."""
    listing = []
    for path in paths:
        if path.driver:
            pin = drivers[path.driver].enable if path.enable else drivers[path.driver].data
            listing += [path.name, "{" + path.select + "}", f"{path.driver}/{pin}", path.bus]
        else:
            listing += [path.name, "{" + path.select + "}", "-", "-"]
    done = sta(PATH_ARRIVAL, {**design_env, "PATH_LIST": " ".join(listing), "PATH_RECEIVER": receiver,
                              "PATH_OUTPUT": output}, folder / "arrival.log")
    found = problems(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        raise PathError(f"sta's arrivals failed (exit {done.returncode}): {'; '.join(found) or done.stderr[-300:]}")
    values, ended = {}, False
    for line in done.stdout.splitlines():
        if line == "end of paths":
            ended = True
            continue
        match = ARRIVAL.match(line)
        if match:
            numbers = [None if text is None else float(text) for text in match.groups()[1:]]
            values[match[1]] = numbers
    if not ended or set(values) != {path.name for path in paths}:
        raise PathError(f"sta's arrivals name {sorted(values)}, expected every listed path")
    return values


def raw_deck(design_env: dict, path: TimedPath, folder: Path, stubs: Path, models: Path, supplies) -> str:
    prefix = folder / "raw" / path.name
    prefix.parent.mkdir(parents=True, exist_ok=True)
    deck = Path(f"{prefix}_1.sp")
    deck.unlink(missing_ok=True)
    done = sta(PATH_DECK, {**design_env, "PATH_SELECT": path.select, "PATH_DECK": str(prefix),
                           "PATH_STUBS": str(stubs), "PATH_MODELS": str(models), "PATH_POWER": supplies[0],
                           "PATH_GROUND": supplies[1]}, folder / "raw" / f"{path.name}.log")
    found = problems(done.stdout + done.stderr)
    if done.returncode != 0 or found or not deck.is_file() or deck.stat().st_size == 0:
        raise PathError(f"write_path_spice failed on {path.name} (exit {done.returncode}): {'; '.join(found)}")
    return deck.read_text()


# the completed deck

def retie(text: str, node: str, value: str) -> str:
    """Set a source that write_path_spice placed on a side pin, v<n> <node> 0 <level>."""
    return replace_source(text, node, lambda name: f"{name} {node} 0 {value}")


def replace_source(text: str, node: str, lines) -> str:
    """Put the lines that lines(source name) gives in place of the source on a side pin."""
    pattern = re.compile(rf"^(v\d+) {re.escape(node)} 0 \S+$", re.M)
    if len(pattern.findall(text)) != 1:
        raise PathError(f"the deck has {len(pattern.findall(text))} sources on {node}, expected one")
    return pattern.sub(lambda match: lines(match[1]), text)


def input_ramp(text: str) -> tuple[str, str, float, float]:
    """Node, edge, 50% time and full ramp of the deck's input source."""
    match = SOURCE.search(text)
    if not match:
        raise PathError("the deck has no input source v1")
    points = [tuple(float(value) for value in line[1:].split()) for line in match[2].splitlines()
              if line[1:].strip() not in ("", ")")]
    if len(points) < 2:
        raise PathError("the input source has fewer than two points")
    (t0, v0), (t1, v1) = points[:2]
    return match[1], ("rise" if v1 > v0 else "fall"), (t0 + t1) / 2, t1 - t0


def subckt_ports(netlist: Path) -> tuple[str, list[str]]:
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise PathError(f"{netlist} has no subcircuit")


def port_ramp(constraints, data_port: str, enable_port: str, full: float) -> float:
    """The full ramp of an enable port, scaled from the data port's by their input transitions."""
    data, enable = constraints.transitions.get(data_port), constraints.transitions.get(enable_port)
    if not data or enable is None:
        raise PathError(f"the SDC gives no input transition on {data_port if not data else enable_port}")
    return full * enable / data


def gate_lines(kit, sections: dict, driver: Driver, node: str, ramp: str, netlists: dict, vdd: float) -> str:
    """The gate before an enable pin, on its own supplies, with the port's ramp on its input."""
    gate = driver.gate
    cell, ports = subckt_ports(netlists[gate.cell])
    source = f"{gate.instance}/{gate.input}"
    nodes, supplies = [], []
    for port in ports:
        if port == gate.input:
            nodes.append(source)
        elif port == gate.output:
            nodes.append(node)
        elif kit.power.get(port) in ("vdd", "gnd"):
            supply = f"{gate.instance}/{port}"
            nodes.append(supply)
            supplies.append(fill(sections["source"], name=f"play_{gate.instance}_{port}", node=supply,
                                 value=f"{vdd:g}" if kit.power[port] == "vdd" else "0"))
        else:
            raise PathError(f"{gate.instance}: port {port} of {cell} is neither a pin nor a supply")
    return "\n".join([f"* Gate {gate.instance} {gate.input} -> {gate.output}, from port {driver.port}",
                      fill(sections["gate"], name=f"play_{gate.instance}", nodes=" ".join(nodes), cell=cell),
                      fill(sections["source"], name=f"play_{gate.instance}", node=source, value=ramp), *supplies])


def off_levels(path: TimedPath, drivers: dict) -> dict[str, list[tuple[Driver, int]]]:
    """The data level of each other driver of a bus path's net, switched off, in each of its two playbacks."""
    driver = drivers[path.driver]
    others = [other for other in drivers.values() if other.instance != driver.instance and other.net == driver.net]
    if not others:
        raise PathError(f"{path.name}: {driver.instance} drives net {driver.net} alone, so the design has no bus")
    leaves = 0 if path.bus == "rise" else 1
    return {LEAVES: [(other, leaves ^ int(other.inverting)) for other in others],
            GOES: [(other, (1 - leaves) ^ int(other.inverting)) for other in others]}


def levels_text(levels: list[tuple[Driver, int]]) -> str:
    return " ".join(f"{other.instance}/{other.data}={level}" for other, level in levels)


def complete(text: str, kit, corner: str, path: TimedPath, drivers: dict, netlists: dict, constraints,
             design) -> str:
    """The deck of write_path_spice made whole: models and netlists inline, loads, drivers and measures."""
    sections = template("path_playback")
    conditions = kit.corner(corner)
    vdd = conditions.vdd

    # check that the path ends at the design's output
    output = design_output(design)
    header = re.search(r"^\* Path from \S+ [v^] to (\S+) ([v^])", text, re.M)
    if not header or header[1] != output:
        raise PathError(f"{path.name}: the deck's path ends at {header[1] if header else 'no pin'}, not at the "
                        f"design's output {output}")
    output_edge = {"^": "rise", "v": "fall"}[header[2]]

    # put the models and the real netlists in place of the includes
    includes = INCLUDE.findall(text)
    if len(includes) != 2:
        raise PathError(f"{path.name}: the deck has {len(includes)} includes, expected the models and the cells")
    body = "\n".join(kit.model_lines(corner)) + "\n" + fill(sections["head"], temp=f"{conditions.temp:g}") + "\n"
    body += "".join(Path(netlist).read_text() + "\n" for netlist in netlists.values())
    text = INCLUDE.sub("", text, count=2).replace("\n.tran", "\n" + body + ".tran", 1)
    text = re.sub(r"^\.(tran|print tran) .*\n", "", text, flags=re.M)

    # tie the side inputs that the path's arcs are measured at
    for pin, level in sorted(path.ties.items()):
        text = retie(text, pin, f"{vdd * level:g}")
    node, edge, middle, full = input_ramp(text)
    start = middle - full / 2
    extra, alters = [fill(sections["supply"], vdd=f"{vdd:g}")], []

    # drive the path's own driver, its enable or its data
    if path.driver:
        driver = drivers[path.driver]
        enable_node = f"{driver.instance}/{driver.enable}"
        bus = f"{driver.instance}/{driver.output}"
        if path.enable:
            data_level = int(path.bus == "rise") ^ int(driver.inverting)
            text = SOURCE.sub(lambda match: f"v1 {match[1]} 0 {vdd * data_level:g}\n", text, count=1)
            start = ENABLE_START
            full = port_ramp(constraints, node, driver.port, full)
            on = driver.on ^ int(driver.gate.inverting) if driver.gate else driver.on
            ramp = f"pwl(0 {vdd * (1 - on):g} {start:.6g} {vdd * (1 - on):g} {start + full:.6g} {vdd * on:g})"

            # Put the gate before the enable inside the driver's stage subcircuit, where the enable pin's
            # node lives, because write_path_spice ties that pin there and the node is local to it.
            if driver.gate:
                text = replace_source(text, enable_node,
                                      lambda _: gate_lines(kit, sections, driver, enable_node, ramp, netlists, vdd))
            else:
                text = retie(text, enable_node, ramp)
            middle = start + full / 2
            edge = "rise" if on else "fall"
            extra.append(fill(sections["hold"], open=f"{start - HOLD_LEAD:.6g}",
                              opened=f"{start - HOLD_LEAD + 1e-12:.6g}", bus=bus,
                              rail="0" if path.bus == "rise" else "play_vdd"))
        else:
            text = retie(text, enable_node, f"{vdd * driver.on:g}")

        # Switch the other drivers of the net off, each data input on a source of its own. The first run sets
        # it at the level that would drive the rail the bus leaves, the state of the largest driver-off charge,
        # which the Liberty pin capacitance takes, and the second run at the level of the rail the bus goes to.
        levels = off_levels(path, drivers)
        for (other, leaving), (_, going) in zip(levels[LEAVES], levels[GOES]):
            cell, ports = subckt_ports(netlists[other.cell])
            data = f"play_{other.instance}/{other.data}"
            extra.append(fill(sections["source"], name=f"play_data_{other.instance}", node=data,
                              value=f"{vdd * leaving:g}"))
            alters.append(fill(sections["alter"], name=f"play_data_{other.instance}", value=f"{vdd * going:g}"))
            pins = {other.data: data, other.enable: "0" if other.on else "play_vdd"}
            nodes = []
            for port in ports:
                if port == other.output:
                    nodes.append(bus)
                elif port in pins:
                    nodes.append(pins[port])
                elif kit.power.get(port) in ("vdd", "gnd"):
                    nodes.append("play_vdd" if kit.power[port] == "vdd" else "0")
                else:
                    raise PathError(f"{other.instance}: port {port} of {cell} is neither a pin nor a supply")
            extra.append(fill(sections["driver_off"], name=f"play_{other.instance}", nodes=" ".join(nodes), cell=cell))
        extra.append(fill(sections["load"], name="play_bus", node=bus,
                          value=f"{constraints.net_loads.get(driver.net, 0.0) * 1e-12:g}"))

    # add the output port's load, which write_path_spice leaves out like the net's
    extra.append(fill(sections["load"], name="play_output", node=output,
                      value=f"{constraints.port_loads.get(output, 0.0) * 1e-12:g}"))

    # measure from the input's 50% crossing to the output's
    threshold = f"{vdd / 2:g}"
    trigger = f"trig at={middle:.6g}" if path.enable else f"trig v({node}) val={threshold} {edge}=1"
    measures = ""
    if path.driver:
        measures = fill(sections["bus_measures"], trigger=trigger, bus=bus, threshold=threshold, bus_edge=path.bus,
                        output=output, output_edge=output_edge, start=f"{max(start, 1e-12):.6g}")
    runs = [fill(sections["run"], label=label, step=STEP, stop=f"{middle + SETTLE:.6g}", trigger=trigger,
                 output=output, threshold=threshold, output_edge=output_edge, bus_measures=measures)
            for label in ((LEAVES, GOES) if path.driver else (SIDE,))]
    if path.driver:
        runs.insert(1, "\n".join(alters))
    extra.append(fill(sections["control"], runs="\n".join(runs)))

    # name the enable path in the deck's title
    if path.enable:
        marks = {"rise": "^", "fall": "v"}
        origin = f"{enable_node} {marks[edge]}"
        if driver.gate:
            origin = (f"{driver.port} {marks[edge]} through {driver.gate.instance} to {enable_node} "
                      f"{marks['rise' if driver.on else 'fall']}")
        text = re.sub(r"^\* Path from .*$", f"* Enable path from {origin} to {output} {marks[output_edge]}, played on "
                      f"the data path deck of the same driver", text, count=1, flags=re.M)
    ends = list(re.finditer(r"^\.end\s*$", text, re.M))
    if len(ends) != 1:
        raise PathError(f"{path.name}: the deck has {len(ends)} .end lines, expected one")
    return text[:ends[0].start()] + "\n".join(extra) + "\n" + text[ends[0].start():]


# the window of the per-corner SDF

def deck_ties(text: str, vdd: float) -> dict[str, dict[str, int]]:
    """The level of every pin that a source of the completed deck ties to 0 or VDD, per instance."""
    ties: dict[str, dict[str, int]] = {}
    for instance, pin, value in TIE.findall(text):
        try:
            volts = float(value)
        except ValueError:
            continue
        levels = [level for level in (0, 1) if abs(volts - vdd * level) <= 1e-6]
        if not levels:
            raise PathError(f"the deck ties {instance}/{pin} to {value} V, neither 0 nor {vdd:g} V")
        ties.setdefault(instance, {})[pin] = levels[0]
    return ties


def deck_output_edge(text: str, output: str) -> str:
    title = TITLE.search(text)
    if not title or title[1] != output:
        raise PathError(f"the deck's title names no edge of the design's output {output}")
    return {"^": "rise", "v": "fall"}[title[2]]


def sdf_stages(text: str, path: TimedPath, drivers: dict, receiver: str, design) -> list[Stage]:
    """The IOPATH slots that a completed deck's path takes, read from its gates."""
    output = design_output(design)
    edge = deck_output_edge(text, output)
    instances = {instance.name: instance for instance in design.instances}
    driver = drivers[path.driver] if path.driver else None
    stages = []
    for instance, source, sink in GATE.findall(text):
        if driver and instance == driver.instance:
            if not path.enable:
                stages.append(Stage(instance, source, sink, OUTPUT_SLOTS[path.bus]))
                continue
            # the gate before the enable drives it to its on level
            if driver.gate:
                gate = driver.gate
                gate_edge = "rise" if driver.on else "fall"
                stages.append(Stage(gate.instance, gate.input, gate.output, OUTPUT_SLOTS[gate_edge]))
            stages.append(Stage(instance, driver.enable, driver.output, ENABLE_SLOTS[path.bus]))
        elif driver and path.enable and driver.gate and instance == driver.gate.instance:
            continue
        elif instance in instances and instances[instance].pins.get(sink) == output:
            if driver and f"{instance}/{source}" != receiver:
                raise PathError(f"{path.name}: the deck reaches {output} from {instance}/{source}, not from the "
                                f"receiver {receiver}")
            stages.append(Stage(instance, source, sink, OUTPUT_SLOTS[edge]))
        else:
            raise PathError(f"{path.name}: gate {instance} of the deck is neither the path's driver, the gate "
                            f"before its enable nor the gate that drives {output}")

    # check that the stages run from the driver to the output
    reaches = bool(stages) and instances.get(stages[-1].instance) is not None and \
        instances[stages[-1].instance].pins.get(stages[-1].sink) == output
    if not reaches or (driver and driver.instance not in {stage.instance for stage in stages}):
        raise PathError(f"{path.name}: the deck's gates {GATE.findall(text)} do not run from "
                        f"{path.driver or 'a side input'} to {output}")
    return stages


def stage_parts(sdf, stages: list[Stage], ties: dict) -> list[tuple[float, float]]:
    """The early and late part of each stage's slot, in ps, with every COND chosen at the deck's ties."""
    wanted = {(stage.instance, stage.source, stage.sink) for stage in stages}
    cells = []
    for cell in sdf.cells:
        blocks = [replace(block, entries=[entry for entry in block.entries if isinstance(entry, Iopath) and
                                          (cell.instance, entry.source.text, entry.sink.name) in wanted])
                  for block in cell.delays]
        if any(block.entries for block in blocks):
            cells.append(replace(cell, delays=blocks, pulses=[], checks=[], environment=[], labels=[]))
    try:
        annotation = annotate(replace(sdf, cells=cells), {cell.instance: ties.get(cell.instance, {}) for cell in cells})
    except SdfError as error:
        raise PathError(f"{sdf.source}:{error}") from None

    parts = []
    for stage in stages:
        slots = annotation.iopaths.get((stage.instance, stage.source, stage.sink))
        if slots is None:
            raise PathError(f"{sdf.source} has no IOPATH {stage.source} {stage.sink} of {stage.instance}")
        triple = slots.get(stage.slot)
        if triple is None:
            raise PathError(f"{sdf.source} gives no {stage.slot} slot of {stage.instance} IOPATH {stage.source} "
                            f"{stage.sink}")
        if triple.min is None or triple.max is None:
            raise PathError(f"{sdf.source}: the {'early' if triple.min is None else 'late'} part of {stage} is empty")
        parts.append((triple.min, triple.max))
    return parts


def judge_window(item: Played, text: str, sdf, drivers: dict, receiver: str, design, vdd: float) -> None:
    """Add the early and late sums of the SDF along the played path to the item, in ns."""
    try:
        stages = sdf_stages(text, item.path, drivers, receiver, design)
        ties = deck_ties(text, vdd)
        parts = stage_parts(sdf, stages, ties)
    except PathError as error:
        item.window_failure = str(error)
        return
    item.sdf_stages = [(stage, ties.get(stage.instance, {}), early, late)
                       for stage, (early, late) in zip(stages, parts)]
    item.early = sum(early for early, _ in parts) / 1000
    item.late = sum(late for _, late in parts) / 1000


# the run

def design_env(kit, libs: Path, netlist: Path, sdc: Path) -> dict:
    return {"PATH_LIBS": str(Path(libs).resolve()), "PATH_NETLIST": str(Path(netlist).resolve()), "PATH_TOP": "bus",
            "PATH_SDC": str(Path(sdc).resolve())}


def characterised_netlists(kit, cells, folder: Path) -> dict[str, Path]:
    """The netlist that characterisation wrote of each cell, which the decks must simulate."""
    netlists = {}
    for name in sorted(cells):
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise PathError(f"no characterised netlist {path}, which imzed characterise --kit {kit.name} writes")
        cell, _ = subckt_ports(path)
        if cell != name:
            raise PathError(f"{path} holds subcircuit {cell}, not {name}")
        netlists[name] = path
    return netlists


def measured_run(output: dict, label: str, path: TimedPath, vdd: float) -> tuple[float | None, dict, str | None]:
    """The delay in ns and the stage values of one run of a deck, or why it has none."""
    runs = [segment for segment in output["segments"] if segment["label"] == label]
    if len(runs) != 1:
        return None, {}, f"the deck's output has {len(runs)} runs labelled {label}, expected one"
    values, failed = runs[0]["values"], runs[0]["failed"]
    if "delay" not in values:
        return None, {}, f"no delay measured ({failed.get('delay', 'no measure line')})"
    stages = {name: values[name] for name in ("stage1", "stage2", "before") if name in values}

    # the bus must start at the rail it leaves
    if path.driver:
        rail = vdd if path.bus == "fall" else 0.0
        before = stages.get("before")
        if before is None or abs(before - rail) > SETTLED * vdd:
            return values["delay"] * 1e9, stages, (f"the bus sits at {before} V before the edge, not within "
                                                    f"{SETTLED * vdd:g} V of {rail:g} V")
    return values["delay"] * 1e9, stages, None


def corner_sdf(kit, corner: str, libs: Path, out: Path):
    """The per-corner SDF of the bus design that imzed sdf write leaves in OUT, or why it cannot be read."""
    from imzed.sdf.command import corner_sdf_path

    path = corner_sdf_path(kit, corner, Path(out))
    if not path.is_file():
        return None, (f"no SDF file {path}, which python3 -m imzed sdf write --kit {kit.name} --libs {libs} "
                      f"--out {out} writes")
    try:
        return read(path), None
    except SdfError as error:
        return None, f"{path}:{error}"
    except OSError as error:
        return None, f"cannot read {path}: {error.strerror}"


def play(kit, corner: str, libs: Path, out: Path, jobs: int | None = None, progress=print,
         names: list[str] | None = None) -> list[Played]:
    """The listed paths of a kit's bus design at one corner, every one unless names are given, played in
    ngspice, timed by OpenSTA and set in the window of the per-corner SDF."""
    from imzed.sdf.command import design_of

    design, constraints, netlist, sdc = design_of(kit)
    receiver, paths = read_paths(ROOT / PATHS[kit.name])
    unknown = sorted(set(names or ()) - {path.name for path in paths})
    if unknown:
        raise PathError(f"{PATHS[kit.name]} lists no path {', '.join(unknown)}")
    chosen = [path for path in paths if not names or path.name in names]
    folder = Path(out) / "paths" / f"{kit.name}.{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    corner_libs = Path(libs) / kit.name / corner
    cells = {}
    for name in sorted({instance.cell for instance in design.instances}):
        path = corner_libs / f"{name}.lib"
        if not path.is_file():
            raise PathError(f"no written library {path}")
        cells[name] = read_kit_liberty(path, [name]).cells[name]
    drivers = bus_drivers(design, cells)
    for path in paths:
        if path.driver and path.driver not in drivers:
            raise PathError(f"path {path.name} names {path.driver}, not a three-state driver of the design")
    vdd = kit.corner(corner).vdd

    # write the stubs and the model file beside the characterised netlists
    netlists = characterised_netlists(kit, cells, Path(out) / "extracted")
    stubs, models = folder / "stubs.subckt", folder / "models.sp"
    stubs.write_text("".join(f".subckt {cell} {' '.join(ports)}\n.ends\n"
                             for cell, ports in (subckt_ports(netlist) for netlist in netlists.values())))
    models.write_text("\n".join(kit.model_lines(corner)) + "\n")
    env = design_env(kit, corner_libs, netlist, sdc)

    # time the paths in OpenSTA
    progress(f"{kit.name} {corner}: timing {len(chosen)} paths in OpenSTA on {corner_libs}")
    timed = arrivals(env, chosen, receiver, drivers, folder, design_output(design))
    played = []
    for path in chosen:
        arrival, bus_arrival, own, merged, stage_sum = timed[path.name]
        played.append(Played(path, arrival, stage_sum if path.driver else arrival, bus_arrival, own, merged))

    # read the per-corner SDF
    sdf, sdf_failure = corner_sdf(kit, corner, Path(libs), Path(out))
    progress(f"{kit.name} {corner}: {sdf_failure or f'window from {sdf.source}'}")

    # write the decks, one OpenSTA per path, complete them and sum their stages in the SDF
    raws, decks = {}, []
    for item in played:
        base = base_path(item.path, paths)
        try:
            if base.name not in raws:
                raws[base.name] = raw_deck(env, base, folder, stubs, models, SUPPLIES[kit.name])
            text = complete(raws[base.name], kit, corner, item.path, drivers, netlists, constraints, design)
        except (PathError, CharacteriseError) as error:
            item.failure = str(error)
            continue
        if item.path.driver:
            item.levels = {label: levels_text(levels) for label, levels in off_levels(item.path, drivers).items()}
        if sdf_failure:
            item.window_failure = sdf_failure
        else:
            judge_window(item, text, sdf, drivers, receiver, design, vdd)
        (folder / f"{item.path.name}.sp").write_text(text)
        decks.append((item, Deck(f"{kit.name}/{corner}/path/{item.path.name}", text, kit.spiceinit_lines(),
                                 dict(kit.env), OPERATING_POINT)))

    # play them back, a bus path at both data levels of the switched-off drivers
    runs = sum(2 if item.path.driver else 1 for item, _ in decks)
    progress(f"{kit.name} {corner}: playing {len(decks)} decks in ngspice, {runs} runs")
    pool = Pool(root=folder, jobs=jobs)
    outputs = pool.run([deck for _, deck in decks])
    for (item, _), output in zip(decks, outputs):
        if isinstance(output, RunError):
            item.failure = f"ngspice: {output}"
            continue
        item.delay, item.stages, item.failure = measured_run(output, LEAVES if item.path.driver else SIDE,
                                                             item.path, vdd)
        if item.path.driver:
            item.goes_delay, _, failure = measured_run(output, GOES, item.path, vdd)
            if failure:
                failure = f"at the data level of the rail the bus goes to, {failure}"
                item.window_failure = f"{item.window_failure}; {failure}" if item.window_failure else failure
    return played


def number(value: float | None, digits: int = 4) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def share(error: float | None) -> str:
    """An error's share of the bound, toward the limit it is judged against."""
    return "-" if error is None else f"{max(error, 0.0) / (BOUND_PCT / 100):.2f}"


def window_line(kit, corner: str, item: Played) -> str:
    verdict = "pass" if item.inside else "FAIL"
    text = f"{verdict:5} {kit.name} {corner} {item.path.name} window: ngspice "
    if item.path.driver:
        text += (f"{number(item.delay)} with the off drivers' data at the rail the bus leaves "
                 f"({item.levels.get(LEAVES, '-')}), {number(item.goes_delay)} at the rail it goes to "
                 f"({item.levels.get(GOES, '-')})")
    else:
        text += number(item.delay)
    text += f"; SDF early {number(item.early)}, late {number(item.late)}"
    if item.early_error is not None:
        text += (f"; faster {100 * item.early_error:+.2f}% against early ({share(-item.early_error)} of the bound), "
                 f"slower {100 * item.late_error:+.2f}% against late ({share(item.late_error)} of the bound)")
    if item.sdf_stages:
        stages = []
        for stage, ties, early, late in item.sdf_stages:
            tied = " ".join(f"{pin}={level}" for pin, level in sorted(ties.items()) if pin not in kit.power)
            stages.append(f"{stage}{' at ' + tied if tied else ''} ({early:.3f}::{late:.3f})")
        text += f"; stages in ps {', '.join(stages)}"
    failures = [failure for failure in (item.failure, item.window_failure) if failure]
    if failures:
        text += f"; {'; '.join(failures)}"
    return text


def report_lines(kit, corner: str, played: list[Played]) -> list[str]:
    lines = [f"{kit.name} {corner}: ngspice delay from the input's 50% to y's 50% against the path's stages added "
             f"up, with the stage after the bus at the path driver's own slew; bound {BOUND_PCT:g}% per path. "
             f"OpenSTA's arrival takes the bus's worst slew over every driver and is given for information. "
             f"Times in ns.",
             f"{kit.name} {corner}: window of the per-corner SDF, its early and late parts added up along each "
             f"path; the faster playback must lie at most {BOUND_PCT:g}% below the early sum and the slower at most "
             f"{BOUND_PCT:g}% above the late sum. A bus path is played with the switched-off drivers' data at "
             f"the level of the rail the bus leaves and again at the rail it goes to."]
    for item in played:
        verdict = "pass" if item.passed else "FAIL"
        text = (f"{verdict:5} {kit.name} {corner} {item.path.name}: ngspice {number(item.delay)}, stage sum "
                f"{number(item.stage_sum)}")
        if item.error is not None:
            text += f" ({100 * item.error:+.2f}%, {abs(item.error) / (BOUND_PCT / 100):.2f} of the bound)"
        text += f"; OpenSTA arrival {number(item.arrival)}"
        if item.arrival is not None and item.stage_sum is not None:
            text += f" ({item.arrival - item.stage_sum:+.4f} against the stage sum)"
        if item.path.driver and item.own_slew is not None:
            text += f"; bus slew own {number(item.own_slew)}, worst {number(item.merged_slew)}"
        if "before" in item.stages:
            text += f"; bus at {item.stages['before']:.3f} V before the edge"
        if item.failure:
            text += f"; {item.failure}"
        lines += [text, window_line(kit, corner, item)]
    summed = [item for item in played if not item.passed]
    outside = [item for item in played if not item.inside]
    failed = [item for item in played if not item.passed or not item.inside]
    lines.append(f"{kit.name} {corner}: {len(played)} paths, {len(failed)} failed ({len(summed)} against the stage "
                 f"sum, {len(outside)} against the SDF window)")
    return lines


def written_corners(kit) -> list[str]:
    return [corner for corner in kit.corners if left_out_corner(kit, corner) is None]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m imzed.paths",
                                     description="Play back the bus design's timed paths in ngspice.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", action="append", help="default: every corner whose libraries are written")
    parser.add_argument("--libs", default="lib", help="folder of KIT/CORNER/CELL.lib (default: lib)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--path", action="append", metavar="NAME",
                        help="play only this path of the list, repeated for several (default: every path)")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    lines, status = [], 0
    try:
        kit = get_kit(arguments.kit)
        corners = arguments.corner or written_corners(kit)
        for corner in corners:
            kit.corner(corner)
            played = play(kit, corner, Path(arguments.libs), Path(arguments.out), arguments.jobs,
                          names=arguments.path)
            corner_lines = report_lines(kit, corner, played)
            for line in corner_lines:
                print(line, flush=True)
            lines += corner_lines
            if not played or any(not item.passed or not item.inside for item in played):
                status = 1
    except (PathError, KitError, UsageError, LibertyError, CharacteriseError, RunError) as error:
        print(f"FAIL  {error}")
        return 1
    report = Path(arguments.out) / "reports" / f"paths.{kit.name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print(f"wrote {report} in {time.perf_counter() - start:.1f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
