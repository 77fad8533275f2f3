"""Pull resistor of disable arcs."""

from pathlib import Path
from string import Template

from imzed.characterise import DECKS, Conventions, fill, port_nodes, rail, subckt_ports
from imzed.measure import RunError, Segment, echo_values
from imzed.run import Deck

SERIES = [mantissa * 10 ** exponent for exponent in range(2, 7) for mantissa in (1, 2, 5)]
LEVEL_SHARE = 0.1


class PullError(Exception):
    pass


def driven_levels(arcs, kit_cell) -> list[tuple[str, str, dict]]:
    """Each enabled state that drives a disable arc's output: (output, edge, input levels)."""
    inputs = [name for name, pin in kit_cell.pins.items() if pin.direction == "input"]
    found = []
    for arc in arcs:
        if arc.timing_type != "three_state_disable":
            continue

        # the enable input starts at its enabling level, the one its disabling ramp leaves
        enabling = 0 if arc.timing_sense == "positive_unate" else 1
        for edge in ("rise", "fall"):
            for state in arc.states[edge]:
                levels = {name: state.get(name, 0) for name in inputs}
                levels[arc.related_pin] = enabling
                if (arc.output, edge, levels) not in found:
                    found.append((arc.output, edge, levels))
    return found


def pull_deck(kit, corner, cell, kit_cell, arcs, netlist: Path, conventions: Conventions) -> Deck | None:
    states = driven_levels(arcs, kit_cell)
    if not states:
        return None
    header = Template((DECKS / "header.sp").read_text())
    ports = subckt_ports(netlist, cell)
    lines = [fill(header, cell=cell, corner=corner.name, models="\n".join(kit.model_lines(corner.name)),
                  netlist=netlist.resolve(), temp=corner.temp, vdd=conventions.vdd, tr=1e-10, params="")]
    echoes = []
    for number, (output, edge, levels) in enumerate(states):
        state = ",".join(f"{name}={level}" for name, level in levels.items())
        for ohms in SERIES:
            name = f"u{number}r{ohms}"
            nodes = {pin: rail(level) for pin, level in levels.items()}
            nodes[output] = f"{name}_out"
            lines.append(f"X{name} {port_nodes(ports, kit, cell, nodes)} {cell}")

            # pull towards the rail the output reaches once released
            lines.append(f"R{name} {name}_out {'vpwr' if edge == 'rise' else '0'} {ohms}")
            echoes += [f"let v{name} = v({name}_out)", f'echo "IMZED pull {output} {edge} {state} {ohms} $&v{name}"']
    control = [".control", 'echo "IMZED segment pull"', "op"] + echoes + [".endc", ".end"]
    return Deck(name=f"{kit.name}/{corner.name}/{cell}/pull", text="\n".join(lines + control) + "\n",
                spiceinit=kit.spiceinit_lines(), env=dict(kit.env))


def worst_levels(levels) -> dict:
    """Worst driven level per resistor over the enabled states: {ohms: {0: highest driven 0, 1: lowest driven 1}}.

    levels holds (edge, ohms, volts): "rise" is a driven 0 under a pull-up, "fall" a driven 1
    under a pull-down."""
    worst = {}
    for edge, ohms, volts in levels:
        if edge not in ("rise", "fall"):
            raise PullError(f"unknown edge {edge!r}")
        volts = float(volts)
        if volts != volts:
            raise PullError(f"level {volts!r} at {ohms} ohm is not a number")
        by_level = worst.setdefault(float(ohms), {})
        if edge == "rise":
            by_level[0] = max(by_level.get(0, volts), volts)
        else:
            by_level[1] = min(by_level.get(1, volts), volts)
    return worst


def choose_pull(levels, vdd: float) -> tuple[float | None, str]:
    """Smallest resistor of the series that keeps every driven level within 10% of VDD of its rail."""
    if not levels:
        return None, "no driven level was measured"
    worst = worst_levels(levels)
    for ohms in sorted(worst):
        driven = worst[ohms]
        if set(driven) != {0, 1}:
            continue
        if driven[0] <= LEVEL_SHARE * vdd and vdd - driven[1] <= LEVEL_SHARE * vdd:
            return ohms, f"{ohms:g} ohm: driven 0 at {driven[0]:.3f} V, driven 1 at {driven[1]:.3f} V"
    largest = max(worst)
    return None, f"no resistor up to {largest:g} ohm keeps both driven levels within {LEVEL_SHARE:.0%} of VDD"


def corner_pulls(kit, corner: str, netlists: dict, pool, kit_library, arcs_of) -> tuple[dict, dict, dict]:
    """Pull resistor per cell and output, the reason where none was found, and every resistor's worst levels."""
    conventions = Conventions.from_library(kit_library, kit.corner(corner).vdd)
    decks = {}
    for cell, netlist in netlists.items():
        deck = pull_deck(kit, kit.corner(corner), cell, kit_library.cells[cell], arcs_of(cell), netlist, conventions)
        if deck is not None:
            decks[cell] = deck
    outputs = pool.run(list(decks.values()))
    pulls, failures, levels_of = {}, {}, {}
    for cell, output in zip(decks, outputs):
        if isinstance(output, RunError):
            failures[cell] = f"pull resistor run failed: {output}"
            continue
        segment = Segment(**output["segments"][-1])
        by_output = {}
        for words in echo_values(segment, "pull"):
            if len(words) != 5:
                raise PullError(f"{cell}: garbled pull line {words}")
            name, edge, _, ohms, volts = words
            by_output.setdefault(name, []).append((edge, float(ohms), float(volts)))
        for name, levels in by_output.items():
            levels_of.setdefault(cell, {})[name] = worst_levels(levels)
            ohms, detail = choose_pull(levels, conventions.vdd)
            if ohms is None:
                failures[cell] = f"{name}: {detail}"
            else:
                pulls.setdefault(cell, {})[name] = (ohms, detail)
    return pulls, failures, levels_of
