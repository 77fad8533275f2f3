"""Design netlist and constraints."""

import re
from dataclasses import dataclass, field
from pathlib import Path

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^)]*)\)$", re.S)
DECLARATION = re.compile(rf"^(input|output|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})\s*\)$")

SDC_COMMAND = re.compile(r"^(set_input_transition|set_load)\s+(\S+)\s+\[(all_inputs|get_ports|get_nets)"
                         r"((?:\s+\{[^}]*\}|\s+\S+)?)\s*\]$")


class DesignError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


@dataclass
class Design:
    name: str
    inputs: list[str]
    outputs: list[str]
    wires: list[str]
    instances: list[Instance]

    def nets(self) -> dict[str, list[tuple[str, str]]]:
        """Every net with the instance pins on it."""
        found = {net: [] for net in self.inputs + self.outputs + self.wires}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                found[net].append((instance.name, pin))
        return found


@dataclass
class Constraints:
    # input transition per input port and load per net or port, in the library's units
    transitions: dict[str, float] = field(default_factory=dict)
    net_loads: dict[str, float] = field(default_factory=dict)
    port_loads: dict[str, float] = field(default_factory=dict)


def strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_netlist(path: Path, top: str) -> Design:
    """One flat module of gate instances with named connections."""
    try:
        text = strip_comments(Path(path).read_text())
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    modules = re.findall(r"\bmodule\b.*?\bendmodule\b", text, flags=re.S)
    rest = re.sub(r"\bmodule\b.*?\bendmodule\b", "", text, flags=re.S)
    if rest.strip():
        raise DesignError(f"{path}: text outside a module: {rest.strip()[:60]!r}")
    found = [module for module in modules if re.match(rf"module\s+{top}\b", module)]
    if len(found) != 1:
        raise DesignError(f"{path}: {len(found)} modules {top}, expected one")
    statements = [statement.strip() for statement in found[0][:-len("endmodule")].split(";")]
    head = MODULE.match(statements[0])
    if not head:
        raise DesignError(f"{path}: cannot read the module header {statements[0][:60]!r}")
    ports = [port.strip() for port in head[2].split(",") if port.strip()]
    declared = {"input": [], "output": [], "wire": []}
    instances = []
    for statement in statements[1:]:
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            declared[declaration[1]] += [name.strip() for name in declaration[2].split(",")]
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise DesignError(f"{path}: cannot read {statement[:60]!r}")
        pins = {}
        for part in instance[3].split(","):
            connection = CONNECTION.match(part.strip())
            if not connection:
                raise DesignError(f"{path}: instance {instance[2]}: cannot read the connection {part.strip()!r}")
            if connection[1] in pins:
                raise DesignError(f"{path}: instance {instance[2]}: pin {connection[1]} connected twice")
            pins[connection[1]] = connection[2]
        instances.append(Instance(instance[2], instance[1], pins))

    # check the names
    if sorted(ports) != sorted(declared["input"] + declared["output"]):
        raise DesignError(f"{path}: ports {ports} differ from the inputs and outputs declared")
    nets = set(declared["input"] + declared["output"] + declared["wire"])
    for instance in instances:
        unknown = sorted(set(instance.pins.values()) - nets)
        if unknown:
            raise DesignError(f"{path}: instance {instance.name} connects undeclared nets {', '.join(unknown)}")
    names = [instance.name for instance in instances]
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: an instance name is used twice")
    if not instances:
        raise DesignError(f"{path}: module {top} has no instance")
    return Design(top, declared["input"], declared["output"], declared["wire"], instances)


def read_constraints(path: Path, design: Design) -> Constraints:
    """set_input_transition and set_load, the only commands of the design's constraints."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error.strerror}") from None
    constraints = Constraints()
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        command = SDC_COMMAND.match(text)
        if not command:
            raise DesignError(f"{path} line {number}: not a command the writer reads: {text!r}")
        try:
            value = float(command[2])
        except ValueError:
            raise DesignError(f"{path} line {number}: {command[2]!r} is not a number") from None
        if not value >= 0:
            raise DesignError(f"{path} line {number}: {value} is below zero")
        kind, names = command[3], command[4].strip().strip("{}").split()
        if kind == "all_inputs":
            if names:
                raise DesignError(f"{path} line {number}: all_inputs takes no names")
            names = list(design.inputs)
        if not names:
            raise DesignError(f"{path} line {number}: {kind} names nothing")
        if command[1] == "set_input_transition":
            if kind == "get_nets":
                raise DesignError(f"{path} line {number}: set_input_transition applies to ports")
            unknown = sorted(set(names) - set(design.inputs))
            target = constraints.transitions
        elif kind == "get_nets":
            unknown = sorted(set(names) - set(design.nets()))
            target = constraints.net_loads
        else:
            unknown = sorted(set(names) - set(design.inputs + design.outputs))
            target = constraints.port_loads
        if unknown:
            raise DesignError(f"{path} line {number}: {kind} names {', '.join(unknown)}, not in {design.name}")
        for name in names:
            target[name] = value
    missing = sorted(set(design.inputs) - set(constraints.transitions))
    if missing:
        raise DesignError(f"{path}: no input transition on {', '.join(missing)}")
    return constraints
