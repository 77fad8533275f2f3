"""Per-cell characterisation."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from imzed.arcs import evaluate
from imzed.liberty.reader import TABLE_NAMES
from imzed.measure import Segment, echo_values
from imzed.run import Deck

DECKS = Path(__file__).parent / "decks"
TIMED = ("combinational", "three_state_enable", "three_state_disable")
TABLES = TABLE_NAMES
DELAYS = TABLE_NAMES[:2]
DISABLE_MOVE = 0.1
PARKED = 1.0
TIME_STEP = "5p"
PIN_OUTPUT_STEP = "1p"
PIN_STEP = "20p"
FIRST_EDGE = 0.2e-9
PIN_SLEW = 0.1e-9
PIN_SETTLE = 2e-9
SETTLED = 0.02


class CharacteriseError(Exception):
    pass


def template(kind: str) -> dict[str, Template]:
    sections, name = {}, None
    for line in (DECKS / f"{kind}.sp").read_text().splitlines():
        if line.startswith("*@"):
            name = line[2:].strip()
            sections[name] = []
        elif name:
            sections[name].append(line)
    return {key: Template("\n".join(lines)) for key, lines in sections.items()}


def fill(section: Template, **values) -> str:
    try:
        return section.substitute(**values)
    except KeyError as error:
        raise CharacteriseError(f"deck template wants {error}")


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist} has no subcircuit {cell}")


def unit_scale(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*(\d*\.?\d*)\s*([munpf]?)" + base + r"\s*", str(text), re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"cannot read the unit {text!r}")
    prefixes = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1) or 1) * prefixes[match.group(2).lower()]


@dataclass
class Conventions:
    vdd: float
    time: float
    cap: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def from_library(cls, library, vdd: float):
        attributes = library.attributes
        cap_value, cap_unit = attributes["capacitive_load_unit"]
        return cls(
            vdd=vdd,
            time=unit_scale(attributes["time_unit"], "s"),
            cap=float(cap_value) * unit_scale(cap_unit, "f"),
            input_rise=float(attributes["input_threshold_pct_rise"]) / 100,
            input_fall=float(attributes["input_threshold_pct_fall"]) / 100,
            output_rise=float(attributes["output_threshold_pct_rise"]) / 100,
            output_fall=float(attributes["output_threshold_pct_fall"]) / 100,
            lower_rise=float(attributes["slew_lower_threshold_pct_rise"]) / 100,
            upper_rise=float(attributes["slew_upper_threshold_pct_rise"]) / 100,
            lower_fall=float(attributes["slew_lower_threshold_pct_fall"]) / 100,
            upper_fall=float(attributes["slew_upper_threshold_pct_fall"]) / 100,
            derate=float(attributes["slew_derate_from_library"]),
        )

    def full_swing(self, rising: bool) -> float:
        span = self.upper_rise - self.lower_rise if rising else self.upper_fall - self.lower_fall
        return self.derate / span


@dataclass
class Experiment:
    arcs: list
    edge: str
    state: dict
    number: int
    slews: list
    loads: list


@dataclass
class Plan:
    kit: str
    corner: str
    cell: str
    arcs: list
    grids: list
    experiments: list = field(default_factory=list)
    slews: list = field(default_factory=list)
    deck: Deck | None = None
    three_state_pins: dict = field(default_factory=dict)
    pulls: dict = field(default_factory=dict)
    netlist: Path | None = None


def rail(level: int) -> str:
    return "vpwr" if level else "0"


def port_nodes(ports, kit, cell, pin_nodes: dict) -> str:
    nodes = []
    for port in ports:
        if port in pin_nodes:
            nodes.append(pin_nodes[port])
        elif port in kit.power:
            nodes.append("vpwr" if kit.power[port] == "vdd" else "0")
        else:
            raise CharacteriseError(f"{cell}: port {port} is neither a pin nor a supply")
    return " ".join(nodes)


def settle_time(kit_cell, conventions: Conventions) -> float:
    longest = 0.0
    for pin in kit_cell.pins.values():
        for timing in pin.timings:
            delays = [value for name in ("cell_rise", "cell_fall") if name in timing.tables
                      for row in timing.tables[name].values for value in row]
            slews = [value for name in ("rise_transition", "fall_transition") if name in timing.tables
                     for row in timing.tables[name].values for value in row]
            if delays and slews:
                longest = max(longest, max(delays) + max(slews))
    return max(1e-9, 2 * longest * conventions.time)


def plan_cell(kit, corner_name, cell, kit_library, arcs, grids, netlist: Path, pulls=None, unseen=False,
              external=False) -> Plan:
    """The deck of a cell's arcs on their grids.

    With external set, each load value is the capacitor placed outside the cell, and a three-state
    output's own capacitance is not taken off it, so two cells can be run at equal external load.
    """
    corner = kit.corner(corner_name)
    kit_cell = kit_library.cells[cell]
    conventions = Conventions.from_library(kit_library, corner.vdd)
    ports = subckt_ports(netlist, cell)
    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    plan = Plan(kit.name, corner_name, cell, arcs, grids, pulls=dict(pulls or {}), netlist=netlist)

    # three-state outputs and the state that turns each off
    for name, pin in kit_cell.pins.items():
        if pin.direction == "output" and pin.three_state:
            off = first_state(inputs, lambda levels: evaluate(pin.three_state, levels) == 1)
            if off is None:
                raise CharacteriseError(f"{cell}: {name} is never disabled")
            plan.three_state_pins[name] = off

    # experiments, one set of loads each
    # A default arc measures the same states as its when arcs, so each state is run once and shared.
    shared = {}
    for number, (arc, (index_1, index_2)) in enumerate(zip(arcs, grids)):
        if arc.timing_type not in TIMED:
            raise CharacteriseError(f"{cell}: no deck for {arc.timing_type}")
        if arc.timing_type == "three_state_disable" and arc.output not in plan.pulls:
            raise CharacteriseError(f"{cell}: no pull resistor for the disable arcs of {arc.output}")
        for edge in ("rise", "fall"):
            for state in arc.states[edge]:
                key = (arc.output, arc.related_pin, arc.timing_type, arc.timing_sense, edge,
                       tuple(sorted(state.items())), tuple(index_1), tuple(index_2))
                if key in shared:
                    shared[key].arcs.append(number)
                    continue
                shared[key] = Experiment([number], edge, dict(state), len(plan.experiments),
                                         list(index_1), list(index_2))
                plan.experiments.append(shared[key])
    plan.slews = sorted({slew for experiment in plan.experiments for slew in experiment.slews})

    # smallest load per three-state pin and edge
    smallest = {}
    for experiment in plan.experiments:
        arc = arcs[experiment.arcs[0]]
        if arc.output in plan.three_state_pins:
            key = (arc.output, experiment.edge)
            smallest[key] = min(smallest.get(key, float("inf")), min(experiment.loads))

    settle = settle_time(kit_cell, conventions)
    plan.deck = build_deck(kit, corner, cell, kit_cell, conventions, plan, ports, inputs, netlist, settle,
                           {} if external else smallest, unseen, external)
    return plan


def all_states(inputs, predicate) -> list[dict]:
    states = []
    for code in range(2 ** len(inputs)):
        levels = {pin: (code >> bit) & 1 for bit, pin in enumerate(inputs)}
        if predicate(levels):
            states.append(levels)
    return states


def first_state(inputs, predicate):
    states = all_states(inputs, predicate)
    return states[0] if states else None


def cap_param(pin: str, edge: str) -> str:
    return f"cp_{pin.lower()}_{edge}"


def edge_param(experiment: Experiment) -> str:
    return f"t1e{experiment.number}"


def stop_time(slew: float, conventions: Conventions, settle: float) -> float:
    ramp = slew * max(conventions.full_swing(True), conventions.full_swing(False))
    return FIRST_EDGE + ramp + settle


def build_deck(kit, corner, cell, kit_cell, conventions, plan, ports, inputs, netlist, settle, smallest,
               unseen=False, external=False) -> Deck:
    vdd = conventions.vdd
    header = Template((DECKS / "header.sp").read_text())
    pincap = template("pincap")
    parts = {kind: template(kind) for kind in TIMED}
    params = " ".join(f"{cap_param(pin, edge)}=0" for pin in plan.three_state_pins for edge in ("rise", "fall"))

    # An unseen-point deck gives each experiment its own first-edge time, and parks the
    # instances of every experiment that a transient does not measure, holding their inputs still.
    if unseen:
        params += "".join(f" {edge_param(experiment)}={PARKED:g}" for experiment in plan.experiments)
    first_slew = plan.slews[0] * conventions.time if plan.slews else PIN_SLEW
    lines = [fill(header, cell=cell, corner=corner.name, models="\n".join(kit.model_lines(corner.name)),
                  netlist=netlist.resolve(), temp=corner.temp, vdd=vdd, tr=first_slew,
                  params=f".param {params}" if params else "")]

    # pin capacitance instances, every off state of a three-state pin
    pin_ramp = PIN_SLEW * conventions.full_swing(True)
    pin_t2 = FIRST_EDGE + pin_ramp + PIN_SETTLE
    pin_end = pin_t2 + pin_ramp + PIN_SETTLE
    pin_measures = []
    instances = 0
    measured_pins = list(plan.three_state_pins) if unseen else inputs + list(plan.three_state_pins)
    for number, pin in enumerate(measured_pins):
        if pin in plan.three_state_pins:
            states = all_states(inputs, lambda levels: evaluate(kit_cell.pins[pin].three_state, levels) == 1)
        else:
            states = [{name: 0 for name in inputs}]
        tags = []
        for state_number, levels in enumerate(states):
            tag = f"p{number}s{state_number}"
            tags.append(tag)
            instances += 1
            nodes = {name: rail(levels.get(name, 0)) for name in inputs}
            nodes[pin] = f"{tag}_pin"
            for other, pin_data in kit_cell.pins.items():
                if pin_data.direction == "output" and other != pin:
                    nodes[other] = f"{tag}_{other.lower()}"
            state_text = ",".join(f"{name}={level}" for name, level in levels.items() if name != pin)
            values = dict(tag=tag, node=f"{tag}_pin", t1=FIRST_EDGE, t2=pin_t2, tend=pin_end, ramp=pin_ramp,
                          t1half=f"{FIRST_EDGE + pin_ramp * conventions.output_rise:.6g}",
                          t2half=f"{pin_t2 + pin_ramp * (1 - conventions.output_fall):.6g}",
                          vrise=f"{vdd * conventions.output_rise:.6g}", vfall=f"{vdd * (1 - conventions.output_fall):.6g}",
                          vdd=vdd, name=tag, ports=port_nodes(ports, kit, cell, nodes), cell=cell, pin=pin,
                          state=state_text or "-")
            lines.append(fill(pincap["source"], **values))
            pin_measures.append(fill(pincap["measure"], **values))

        # keep the largest over the states
        for edge, prefix in (("rise", "cr"), ("fall", "cf")):
            total = f"{prefix}p{number}"
            pin_measures.append(f"let {total} = {prefix}{tags[0]}")
            for tag in tags[1:]:
                pin_measures += [f"if {prefix}{tag} > {total}", f"let {total} = {prefix}{tag}", "end"]
            pin_measures.append(f'echo "IMZED cap {pin} {edge} $&{total}"')
            if pin in plan.three_state_pins:
                pin_measures.append(f"alterparam {cap_param(pin, edge)} = $&{total}")
                limit = smallest.get((pin, edge))
                if limit is not None:
                    farads = limit * conventions.cap
                    pin_measures += [f"if {total} > {farads:.6g}",
                                     f'echo "IMZED refuse {pin} {edge} capacitance $&{total} F is above the smallest index {farads:.6g} F"',
                                     "quit", "end"]

    # arc stimulus and loads
    measures = {}
    for experiment in plan.experiments:
        arc = plan.arcs[experiment.arcs[0]]
        part = parts[arc.timing_type]
        tag = f"e{experiment.number}"
        node = f"{tag}_in"
        enable = arc.timing_type in ("three_state_enable", "three_state_disable")
        disable = arc.timing_type == "three_state_disable"

        # one input edge per instance, the one that moves its output the measured way
        if enable:
            rising_input = arc.timing_sense == "positive_unate"
        else:
            rising_input = (experiment.edge == "rise") == (arc.timing_sense == "positive_unate")
        input_edge = "rise" if rising_input else "fall"
        source = dict(tag=tag, node=node, start=0 if rising_input else vdd, end=vdd if rising_input else 0,
                      t1=edge_param(experiment) if unseen else "t1", full=conventions.full_swing(rising_input))
        lines.append(fill(part["source"], **source))
        output_rises = experiment.edge == "rise"
        instances += len(experiment.loads)
        for load_number, load in enumerate(experiment.loads):
            name = f"{tag}l{load_number}"
            out = f"{name}_out"
            nodes = {pin: rail(level) for pin, level in experiment.state.items()}
            nodes[arc.related_pin] = node
            nodes[arc.output] = out
            for other, pin_data in kit_cell.pins.items():
                if pin_data.direction == "output" and other not in nodes:
                    nodes[other] = f"{name}_{other.lower()}"
            own = arc.output in plan.three_state_pins and not external
            pincap_term = cap_param(arc.output, experiment.edge) if own else "0"
            # an enable arc holds the output at the rail it leaves, a disable arc pulls it to the one it goes to
            hold = "0" if output_rises else "vpwr"
            pull = "vpwr" if output_rises else "0"
            lines.append(fill(part["load"], name=name, ports=port_nodes(ports, kit, cell, nodes), cell=cell,
                              out=out, index=f"{load * conventions.cap:.6g}", pincap=pincap_term,
                              rail=pull if disable else hold, tag=tag,
                              pull=f"{plan.pulls[arc.output][0]:g}" if disable else ""))
            measures[(experiment.number, load_number)] = dict(
                name=name, node=node, out=out,
                vin=vdd * (conventions.input_rise if input_edge == "rise" else conventions.input_fall),
                vout=vdd * (conventions.output_rise if output_rises else conventions.output_fall),
                in_edge=input_edge, out_edge=experiment.edge,
                vfrom=vdd * (conventions.lower_rise if output_rises else conventions.upper_fall),
                vto=vdd * (conventions.upper_rise if output_rises else conventions.lower_fall),
                sign="+" if output_rises else "-", move=f"{DISABLE_MOVE * vdd:.6g}")
    part_for = {experiment.number: parts[plan.arcs[experiment.arcs[0]].timing_type] for experiment in plan.experiments}

    # control: pin capacitance first, then one transient per slew
    # every transient's vectors are destroyed once measured, since a deck keeps them all otherwise
    control = [".control", 'echo "IMZED segment pincap"', f"tran {PIN_OUTPUT_STEP} {pin_end:.6g} 0 {PIN_STEP}"]
    control += pin_measures
    points = pin_end / step_seconds(PIN_OUTPUT_STEP)
    control += ["destroy all", "alterparam pinon = 0"]
    for slew_number, slew in enumerate(plan.slews):
        seconds = slew * conventions.time
        stop = stop_time(seconds, conventions, settle)
        points += stop / step_seconds(TIME_STEP)
        if unseen:
            control.append(f"alterparam tr = {seconds:.6g}")
            control += [f"alterparam {edge_param(experiment)} = {FIRST_EDGE if slew in experiment.slews else PARKED:.6g}"
                        for experiment in plan.experiments]
        else:
            control += [f"alterparam tr = {seconds:.6g}", f"alterparam t1 = {FIRST_EDGE:.6g}"]
        control += ["reset", f'echo "IMZED segment slew {slew_number}"', f"tran {TIME_STEP} {stop:.6g}"]
        for experiment in plan.experiments:
            if slew not in experiment.slews:
                continue
            for load_number in range(len(experiment.loads)):
                values = measures[(experiment.number, load_number)]
                before, after = FIRST_EDGE, stop - 1e-12
                control.append(fill(part_for[experiment.number]["measure"], tbefore=f"{before:.6g}",
                                    tafter=f"{after:.6g}", **values))
        control.append("destroy all")
    control += [".endc", ".end"]
    text = "\n".join(lines + control) + "\n"

    # weigh the deck by its instances times the output points of its transients, each of which simulates them all
    return Deck(name=f"{kit.name}/{corner.name}/{cell}", text=text, spiceinit=kit.spiceinit_lines(), env=dict(kit.env),
                work=instances * points)


def step_seconds(step: str) -> float:
    return unit_scale(step + "s", "s")


def collect(plan: Plan, conventions: Conventions, output) -> dict:
    if isinstance(output, Exception):
        return failed_result(plan, str(output))
    segments = [Segment(**segment) for segment in output["segments"]]
    by_label = {segment.label: segment for segment in segments}
    if "pincap" not in by_label:
        return failed_result(plan, "no pin capacitance segment in the output")

    # pin capacitance in library units, and the range of a three-state output over its off states
    pins = {}
    for pin, edge, value in echo_values(by_label["pincap"], "cap"):
        pins.setdefault(pin, {})[f"{edge}_capacitance"] = float(value) / conventions.cap
    states = echo_values(by_label["pincap"], "capstate")
    try:
        ranges = capacitance_ranges(states, conventions.cap)
    except CharacteriseError as error:
        return failed_result(plan, str(error))

    # a state whose line is lost would leave a range that the deck's own largest cannot reveal
    planned = re.findall(r'IMZED capstate (\S+) (\S+) ', plan.deck.text) if plan.deck else []
    missing = [f"{pin} {state}" for pin, state in planned if [pin, state] not in [words[:2] for words in states]]
    if missing:
        return failed_result(plan, f"no driver-off capacitance of {', '.join(missing)}")
    for pin in plan.three_state_pins:
        for edge in ("rise", "fall"):
            largest = pins.get(pin, {}).get(f"{edge}_capacitance")
            if (pin, edge) not in ranges or largest is None:
                return failed_result(plan, f"no driver-off capacitance of {pin} {edge}")
            least, greatest = ranges[(pin, edge)]
            if not math.isclose(greatest, largest, rel_tol=1e-4):
                return failed_result(plan, f"{pin} {edge}: the largest state {greatest:.6g} is not the written "
                                           f"capacitance {largest:.6g}")
            pins[pin][f"{edge}_capacitance_range"] = [least, largest]

    # tables per arc, slowest state per entry
    arcs = []
    for number, (arc, (index_1, index_2)) in enumerate(zip(plan.arcs, plan.grids)):
        entry = dict(output=arc.output, related_pin=arc.related_pin, timing_type=arc.timing_type,
                     timing_sense=arc.timing_sense, when=arc.when, sdf_cond=arc.sdf_cond,
                     index_1=list(index_1), index_2=list(index_2), tables=None, error=None)
        try:
            entry["tables"] = arc_tables(plan, conventions, number, by_label)
        except CharacteriseError as error:
            entry["error"] = str(error)
        arcs.append(entry)
    return dict(kit=plan.kit, corner=plan.corner, cell=plan.cell, vdd=conventions.vdd, pins=pins, arcs=arcs,
                pulls={output: list(pull) for output, pull in plan.pulls.items()}, error=None)


def capacitance_ranges(states, cap_unit: float) -> dict:
    """Least and largest capacitance per pin and edge over the states, in library units.

    The least takes each state's charge up to the output delay threshold as well as over the full swing,
    because a switched-off driver whose data input turns its stack node on draws most of its charge late
    in the swing. The largest is the full-swing value, which the load index is built on."""
    found = {}
    for words in states:
        if len(words) != 6:
            raise CharacteriseError(f"pin capacitance line {' '.join(words)!r} has {len(words)} fields, expected 6")
        pin, _, *numbers = words
        try:
            full_rise, full_fall, half_rise, half_fall = (float(number) / cap_unit for number in numbers)
        except ValueError:
            raise CharacteriseError(f"pin capacitance line {' '.join(words)!r} holds a value that is not a number")
        for edge, full, half in (("rise", full_rise, half_rise), ("fall", full_fall, half_fall)):
            if not (math.isfinite(full) and math.isfinite(half) and full > 0 and half > 0):
                raise CharacteriseError(f"{pin} {edge}: capacitance {full:.6g} over the full swing and {half:.6g} "
                                        f"up to the delay threshold, expected two positive numbers")
            least, greatest = found.get((pin, edge), (math.inf, 0.0))
            found[(pin, edge)] = (min(least, full, half), max(greatest, full))
    return found


def arc_tables(plan: Plan, conventions: Conventions, number: int, by_label: dict) -> dict:
    vdd = conventions.vdd
    disable = plan.arcs[number].timing_type == "three_state_disable"
    tables = {}
    for experiment in plan.experiments:
        if number not in experiment.arcs:
            continue
        delay_name = "cell_rise" if experiment.edge == "rise" else "cell_fall"
        slew_name = "rise_transition" if experiment.edge == "rise" else "fall_transition"
        start, finish = (0.0, vdd) if experiment.edge == "rise" else (vdd, 0.0)
        delays = tables.setdefault(delay_name, [[None] * len(experiment.loads) for _ in experiment.slews])
        if not disable:
            slews = tables.setdefault(slew_name, [[None] * len(experiment.loads) for _ in experiment.slews])
        for row, slew in enumerate(experiment.slews):
            segment = by_label.get(f"slew {plan.slews.index(slew)}")
            if segment is None:
                raise CharacteriseError(f"no transient for slew {slew}")
            for column in range(len(experiment.loads)):
                name = f"e{experiment.number}l{column}"
                where = f"at slew {slew} load {experiment.loads[column]} ({experiment.edge}, state {experiment.state})"
                values = {}
                for prefix in ("bd" if disable else "dsba"):
                    key = f"{prefix}{name}"
                    if key in segment.failed:
                        raise CharacteriseError(f"measure {key} failed {where}")
                    if key not in segment.values:
                        raise CharacteriseError(f"measure {key} missing {where}")
                    values[prefix] = segment.values[key]
                    if not math.isfinite(values[prefix]):
                        raise CharacteriseError(f"measure {key} is not a finite number {where}")

                    # judge the driven level before the delay, which an overpowered output never gives
                    if disable and prefix == "b":
                        driven_level(values["b"], start, vdd, where)
                if disable:
                    delays[row][column] = max_or_first(delays[row][column], disable_delay(values, start, vdd, where)
                                                       / conventions.time)
                    continue
                if abs(values["b"] - start) > SETTLED * vdd:
                    raise CharacteriseError(f"output at {values['b']:.3f} V, not at its start level, {where}")
                if abs(values["a"] - finish) > SETTLED * vdd:
                    raise CharacteriseError(f"output at {values['a']:.3f} V, not settled, {where}")
                # a delay may be negative on a slow input edge and a light load, a slew may not
                if values["s"] <= 0:
                    raise CharacteriseError(f"non-positive slew {where}")
                delays[row][column] = max_or_first(delays[row][column], values["d"] / conventions.time)
                slews[row][column] = max_or_first(slews[row][column],
                                                  values["s"] / conventions.derate / conventions.time)
    return tables


def max_or_first(previous, value):
    return value if previous is None else max(previous, value)


def driven_level(level: float, driven: float, vdd: float, where: str = ""):
    if abs(level - driven) > DISABLE_MOVE * vdd:
        raise CharacteriseError(f"pull resistor overpowers the driver: output at {level:.3f} V before "
                                f"the edge, more than {DISABLE_MOVE:.0%} of VDD from {driven:g} V, {where}")


def disable_delay(values: dict, driven: float, vdd: float, where: str = "") -> float:
    """Disable delay in seconds, refused where the pull resistor held the output off its driven rail."""
    driven_level(values["b"], driven, vdd, where)
    return values["d"]


def failed_result(plan: Plan, reason: str) -> dict:
    return dict(kit=plan.kit, corner=plan.corner, cell=plan.cell, pins={}, arcs=[], error=reason)
