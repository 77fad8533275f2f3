"""SDF writer."""

from dataclasses import dataclass, field
from pathlib import Path

from imzed.interp import interpolate
from imzed.liberty.reader import LibertyError, read_kit_liberty
from imzed.sdf.design import Design

# the triple's parts by the process of their corner
PARTS = {"ff": "min", "tt": "typ", "ss": "max"}
ORDER = ("min", "typ", "max")

# The min part is taken in OpenSTA's min analysis (smallest slews), typ and max in its max analysis.
ANALYSIS = {"min": "min", "typ": "max", "max": "max"}

EDGES = ("rise", "fall")
DATA, ENABLE, DISABLE = "combinational", "three_state_enable", "three_state_disable"

# the SDF slots of each arc kind, by output edge
SLOTS = {DATA: {"rise": "01", "fall": "10"}, ENABLE: {"rise": "Z1", "fall": "Z0"},
         DISABLE: {"rise": "0Z", "fall": "1Z"}}
DELAY_TABLE = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW_TABLE = {"rise": "rise_transition", "fall": "fall_transition"}
SLEW_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
OTHER = {"rise": "fall", "fall": "rise"}

# slots of an IOPATH in the order of a list of six delvals
SIX = ("01", "10", "0Z", "Z1", "1Z", "Z0")


class WriterError(Exception):
    pass


@dataclass
class CornerLibraries:
    """The written libraries of one corner, or the reason they are not used."""
    corner: str
    part: str
    vdd: float
    temperature: float
    cells: dict = field(default_factory=dict)
    time_unit_ps: float = 1000.0
    cap_unit_pf: float = 1.0
    left_out: str | None = None
    missing: dict[str, str] = field(default_factory=dict)


@dataclass
class WrittenPath:
    """One IOPATH: its pins, condition and the triple of each slot it gives."""
    instance: str
    cell: str
    source: str
    sink: str
    condition: str | None
    otherwise: bool
    slots: dict[str, list]
    kinds: tuple[str, ...]
    when: str = ""

    def key(self) -> tuple:
        return (self.instance, self.source, self.sink, self.condition or ("CONDELSE" if self.otherwise else ""))


@dataclass
class Empty:
    instance: str
    path: str
    slot: str
    part: str
    reason: str
    listed: bool


@dataclass
class Written:
    text: str
    paths: list[WrittenPath]
    empty: list[Empty]
    slews: dict

    @property
    def failing(self) -> list[Empty]:
        return [empty for empty in self.empty if not empty.listed]


def corner_libraries(kit, corner: str, libs: Path, cells: list[str], left_out: str | None) -> CornerLibraries:
    """The written library of each cell at one corner; a missing one is named, not a failure here."""
    conditions = kit.corner(corner)
    if conditions.process not in PARTS:
        raise WriterError(f"corner {corner} of {kit.name} has process {conditions.process}, not ff, tt or ss")
    found = CornerLibraries(corner, PARTS[conditions.process], conditions.vdd, conditions.temp, left_out=left_out)
    if left_out:
        return found
    units = set()
    for cell in sorted(set(cells)):
        path = Path(libs) / kit.name / corner / f"{cell}.lib"
        if not path.is_file():
            found.missing[cell] = f"no written library {path}"
            continue
        try:
            library = read_kit_liberty(path, [cell])
        except LibertyError as error:
            raise WriterError(str(error)) from None
        units.add((library.attributes.get("time_unit"), str(library.attributes.get("capacitive_load_unit"))))
        found.cells[cell] = library.cells[cell]
        for name, (variables, _) in library.templates.items():
            # a driver waveform's template indexes the normalised voltage, not the load
            if len(variables) == 2 and "normalized_voltage" not in variables and tuple(variables) != SLEW_VARIABLES:
                raise WriterError(f"{path}: template {name} has variables {variables}, expected {SLEW_VARIABLES}")
    if len(units) > 1:
        raise WriterError(f"the libraries of {corner} give different units: {sorted(units)}")
    if units:
        time_unit, cap_unit = units.pop()
        if time_unit != "1ns" or cap_unit.replace(" ", "").lower() not in ("(1.0,'pf')", "(1,'pf')"):
            raise WriterError(f"the libraries of {corner} give time unit {time_unit} and load unit {cap_unit}; "
                              f"the writer reads 1ns and 1pF")
    return found


def pin_capacitance(cell, pin: str, edge: str, analysis: str = "max") -> float:
    """A pin's capacitance of one edge, the least of its range in a min analysis and the largest otherwise."""
    found = cell.pins.get(pin)
    if found is None:
        raise WriterError(f"cell {cell.name} has no pin {pin}")
    span = getattr(found, f"{edge}_capacitance_range")
    if span is not None:
        return float(span[0] if analysis == "min" else span[1])
    value = getattr(found, f"{edge}_capacitance")
    if value is None:
        value = found.capacitance
    if value is None:
        # an output that is not three-state has no capacitance of its own in the table model
        if found.direction == "output" and not found.three_state:
            return 0.0
        raise WriterError(f"cell {cell.name} pin {pin} has no capacitance")
    return float(value)


def net_loads(design: Design, constraints, libraries: CornerLibraries,
              analysis: str = "max") -> dict[str, dict[str, float]]:
    """Load of each net per output edge in one analysis: every pin on it, each driver's own included, and
    its set_load."""
    cells = {instance.name: instance for instance in design.instances}
    loads = {}
    for net, pins in design.nets().items():
        for edge in EDGES:
            total = constraints.net_loads.get(net, 0.0) + constraints.port_loads.get(net, 0.0)
            for name, pin in pins:
                total += pin_capacitance(libraries.cells[cells[name].cell], pin, edge, analysis)
            loads.setdefault(net, {})[edge] = total
    return loads


def _table(timing, name: str, where: str):
    table = timing.tables.get(name)
    if table is None or not table.index_1 or not table.index_2:
        raise WriterError(f"{where}: no two-dimensional {name} table")
    return table


def _look_up(table, slew: float, load: float, where: str) -> float:
    try:
        return interpolate(table.index_1, table.index_2, table.values, slew, load)
    except ValueError as error:
        raise WriterError(f"{where}: {error}") from None


def input_edges(sense: str, output_edge: str, kind: str = DATA) -> tuple[str, ...]:
    # One enable edge drives both Z1 and Z0, and one disable edge both 0Z and 1Z, so a three-state arc
    # takes its input edge from its sense alone (rising when positive_unate, falling when negative_unate).
    if kind != DATA:
        output_edge = "rise"
    if sense == "positive_unate":
        return (output_edge,)
    if sense == "negative_unate":
        return (OTHER[output_edge],)
    if sense == "non_unate":
        return EDGES
    raise WriterError(f"timing_sense {sense!r} is not read")


def corner_values(design: Design, constraints, libraries: CornerLibraries, analysis: str | None = None):
    """Delays of every arc of every instance at one corner, in the library's time unit, with the net
    slews and loads.

    Returns {(instance, source, sink, when, kind, sense): {output edge: delay}} in the corner's
    analysis, {net: {edge: (least, greatest)}} and {net: {edge: load}}. A net driven by several
    cells takes the least and the greatest slew over its drivers' data and enable arcs. The analysis is
    that of the corner's part unless given."""
    analysis = analysis or ANALYSIS[libraries.part]
    loads = net_loads(design, constraints, libraries, analysis)
    drivers = {}
    for instance in design.instances:
        cell = libraries.cells[instance.cell]
        for pin, net in instance.pins.items():
            if cell.pins[pin].direction == "output":
                drivers.setdefault(net, []).append(instance.name)

    # give each input port its transition, then take the instances whose inputs are known
    slews = {port: {edge: (constraints.transitions[port],) * 2 for edge in EDGES} for port in design.inputs}
    found_slews: dict[str, dict[str, list[float]]] = {}
    delays, done, pending = {}, set(), list(design.instances)
    while pending:
        ready = [instance for instance in pending
                 if all(net in slews for pin, net in instance.pins.items()
                        if libraries.cells[instance.cell].pins[pin].direction != "output")]
        if not ready:
            raise WriterError(f"no slew reaches {', '.join(instance.name for instance in pending)}: a loop")
        for instance in ready:
            pending.remove(instance)
            done.add(instance.name)
            delays.update(instance_delays(instance, libraries, slews, loads, analysis, found_slews))
        for net, names in drivers.items():
            if net not in slews and all(name in done for name in names):
                if not found_slews.get(net) or set(found_slews[net]) != set(EDGES):
                    raise WriterError(f"net {net} has no data or enable arc to give it a slew of each edge")
                slews[net] = {edge: (min(values), max(values)) for edge, values in found_slews[net].items()}
    return delays, slews, loads


def instance_delays(instance, libraries: CornerLibraries, slews: dict, loads: dict, analysis: str,
                    found_slews: dict) -> dict:
    cell = libraries.cells[instance.cell]
    delays = {}
    for pin_name, pin in cell.pins.items():
        if pin.direction != "output" or pin_name not in instance.pins:
            continue
        net = instance.pins[pin_name]
        for timing in pin.timings:
            kind = timing.timing_type
            where = f"{instance.name} ({instance.cell}) {timing.related_pin} to {pin_name} {kind}"
            if kind not in SLOTS:
                raise WriterError(f"{where}: this timing_type is not written")
            source_net = instance.pins.get(timing.related_pin)
            if source_net is None:
                raise WriterError(f"{where}: pin {timing.related_pin} is not connected")
            values = {}
            for edge in EDGES:
                load = loads[net][edge]
                candidates = []
                for in_edge in input_edges(timing.timing_sense, edge, kind):
                    least, greatest = slews[source_net][in_edge]
                    slew = least if analysis == "min" else greatest
                    candidates.append(_look_up(_table(timing, DELAY_TABLE[edge], where), slew, load, where))
                    # a disable arc gives the net no slew: its transition is a zero placeholder
                    if kind != DISABLE:
                        found_slews.setdefault(net, {}).setdefault(edge, []).append(
                            _look_up(_table(timing, SLEW_TABLE[edge], where), slew, load, where))
                values[edge] = min(candidates) if analysis == "min" else max(candidates)
            delays[(instance.name, timing.related_pin, pin_name, timing.when or "", kind,
                    timing.timing_sense)] = values
    return delays


# IOPATHs

def iopaths(design: Design, reference: CornerLibraries) -> list[WrittenPath]:
    """The IOPATHs of every instance, from the arcs of the cells in one corner's libraries."""
    found = []
    for instance in design.instances:
        cell = reference.cells[instance.cell]
        for pin_name, pin in cell.pins.items():
            if pin.direction != "output":
                continue
            pairs = {}
            for timing in pin.timings:
                pairs.setdefault(timing.related_pin, []).append(timing)
            for source, timings in pairs.items():
                kinds = {timing.timing_type for timing in timings}
                if kinds & {ENABLE, DISABLE}:
                    if DATA in kinds or any(timing.when for timing in timings):
                        raise WriterError(f"{instance.name} {source} to {pin_name}: an enable pin with data or "
                                          f"conditional arcs is not written")
                    found.append(WrittenPath(instance.name, instance.cell, source, pin_name, None, False, {},
                                       tuple(sorted(kinds))))
                    continue
                whens = {timing.when or "" for timing in timings}
                for when in sorted(whens):
                    group = [timing for timing in timings if (timing.when or "") == when]
                    conditions = {timing.sdf_cond for timing in group}
                    if when and (len(conditions) != 1 or not group[0].sdf_cond):
                        raise WriterError(f"{instance.name} {source} to {pin_name} when {when}: "
                                          f"{len(conditions)} sdf_cond, expected one")
                    found.append(WrittenPath(instance.name, instance.cell, source, pin_name,
                                       group[0].sdf_cond if when else None, not when and len(whens) > 1, {},
                                       (DATA,), when))
    return found


def path_slots(path: WrittenPath, delays: dict, part: str, scale_ps: float) -> dict[str, float]:
    """The slots that one corner's delays give a path, in ps."""
    pick = min if part == "min" else max
    found = {}
    for (instance, source, sink, arc_when, kind, _), values in delays.items():
        if (instance, source, sink) != (path.instance, path.source, path.sink) or kind not in path.kinds:
            continue
        if kind == DATA and arc_when != path.when:
            continue
        for edge, value in values.items():
            slot = SLOTS[kind][edge]
            found[slot] = value * scale_ps if slot not in found else pick(found[slot], value * scale_ps)
    return found


def fill(paths: list[WrittenPath], corners: list[CornerLibraries], design: Design, constraints, pending_key) -> tuple:
    """Give every path its triples and list each empty part with its reason."""
    empty, slews = [], {}
    by_part = {corner.part: corner for corner in corners}
    for part in ORDER:
        corner = by_part.get(part)
        reason, listed = None, False
        if corner is None:
            reason = f"the kit has no corner of the {part} part"
        elif corner.left_out:
            reason, listed = f"the {corner.corner} corner is left out (pending row {pending_key(corner.corner)})", True
        elif corner.missing:
            reason = "; ".join(f"{cell}: {text}" for cell, text in sorted(corner.missing.items())) \
                + ", and no pending row leaves the corner out"
        delays = {}
        if reason is None:
            delays, slews[part], _ = corner_values(design, constraints, corner)
        for path in paths:
            given = {} if reason else path_slots(path, delays, part, corner.time_unit_ps)
            for slot in path_slot_names(path):
                path.slots.setdefault(slot, [None, None, None])
                if slot in given:
                    path.slots[slot][ORDER.index(part)] = given[slot]
                else:
                    empty.append(Empty(path.instance, f"IOPATH {path.source} {path.sink}"
                                       + (f" COND {path.condition}" if path.condition else "")
                                       + (" CONDELSE" if path.otherwise else ""), slot, part,
                                       reason or "no arc gives this slot", listed and reason is not None))
    return empty, slews


def path_slot_names(path: WrittenPath) -> tuple[str, ...]:
    if DATA in path.kinds:
        return ("01", "10")
    return tuple(slot for slot in SIX if any(slot in SLOTS[kind].values() for kind in path.kinds))


# text

def number(value: float | None) -> str:
    return "" if value is None else f"{value:.3f}"


def triple_text(parts) -> str:
    if all(part is None for part in parts):
        return "()"
    return "(" + ":".join(number(part) for part in parts) + ")"


def header_triple(values) -> str:
    return ":".join("" if value is None else f"{value:g}" for value in values)


def sdf_text(design: Design, paths: list[WrittenPath], corners: list[CornerLibraries], program: str,
             used: list | None = None) -> str:
    """The file's text; used gives the corner of each position of the triples where it is not the
    three-corner form's."""
    by_part = {corner.part: corner for corner in corners}
    if used is None:
        used = [by_part.get(part) if by_part.get(part) and not by_part[part].left_out and not by_part[part].missing
                else None for part in ORDER]
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design.name}")', '  (VENDOR "imzed")',
             f'  (PROGRAM "{program}")', "  (DIVIDER /)",
             f"  (VOLTAGE {header_triple([corner.vdd if corner else None for corner in used])})",
             '  (PROCESS "' + ":".join(corner.corner if corner else "" for corner in used) + '")',
             f"  (TEMPERATURE {header_triple([corner.temperature if corner else None for corner in used])})",
             "  (TIMESCALE 1ps)"]
    for instance in design.instances:
        own = [path for path in paths if path.instance == instance.name]
        if not own:
            continue
        lines += ["  (CELL", f'    (CELLTYPE "{instance.cell}")', f"    (INSTANCE {instance.name})", "    (DELAY",
                  "      (ABSOLUTE"]
        for path in own:
            if DATA in path.kinds:
                delvals = [path.slots[slot] for slot in ("01", "10")]
            else:
                delvals = [path.slots.get(slot, [None, None, None]) for slot in SIX]
            entry = f"(IOPATH {path.source} {path.sink} " + " ".join(triple_text(parts) for parts in delvals) + ")"
            if path.condition:
                entry = f"(COND {path.condition} {entry})"
            elif path.otherwise:
                entry = f"(CONDELSE {entry})"
            lines.append(f"        {entry}")
        lines += ["      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


# the whole file

DESIGNS = {"sky130hd": ("designs/bus/bus.v", "designs/bus/bus.sdc"),
           "ihp-sg13g2": ("designs/bus/bus_ihp-sg13g2.v", "designs/bus/bus_ihp-sg13g2.sdc")}
TOP = "bus"


def write(kit, design: Design, constraints, libs: Path, left_out: dict, pending_key, program: str) -> Written:
    """The SDF of a design on the written libraries of every corner of the kit."""
    cells = sorted({instance.cell for instance in design.instances})
    corners = [corner_libraries(kit, name, libs, cells, left_out.get(name)) for name in kit.sdf_corners()]
    usable = [corner for corner in corners if corner.cells and not corner.missing and not corner.left_out]
    if not usable:
        raise WriterError(f"no corner of {kit.name} has a written library of every cell of {design.name} in {libs}")
    reference = next((corner for corner in usable if corner.part == "typ"), usable[0])
    paths = iopaths(design, reference)
    empty, slews = fill(paths, corners, design, constraints, pending_key)
    return Written(sdf_text(design, paths, corners, program), paths, empty, slews)


# per-corner files

# the parts of a per-corner triple: early in OpenSTA's min analysis, late in its max analysis
CORNER_PARTS = (("early", 0, "min"), ("late", 2, "max"))


def write_corner(kit, design: Design, constraints, libs: Path, corner: str, program: str) -> Written:
    """The SDF of a design on the written libraries of one corner, every triple (early::late)."""
    cells = sorted({instance.cell for instance in design.instances})
    libraries = corner_libraries(kit, corner, libs, cells, None)
    if libraries.missing:
        raise WriterError(f"{corner}: " + "; ".join(f"{cell}: {text}"
                                                   for cell, text in sorted(libraries.missing.items())))
    paths = iopaths(design, libraries)
    empty, slews = [], {}
    for part, position, analysis in CORNER_PARTS:
        delays, slews[part], _ = corner_values(design, constraints, libraries, analysis)
        for path in paths:
            given = path_slots(path, delays, analysis, libraries.time_unit_ps)
            for slot in path_slot_names(path):
                path.slots.setdefault(slot, [None, None, None])
                if slot in given:
                    path.slots[slot][position] = given[slot]
                else:
                    empty.append(Empty(path.instance, f"IOPATH {path.source} {path.sink}", slot, part,
                                       "no arc gives this slot", False))
    text = sdf_text(design, paths, [libraries], program, used=[libraries, None, libraries])
    return Written(text, paths, empty, slews)
