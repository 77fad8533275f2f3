"""Liberty writer."""

import math
from pathlib import Path

from imzed.liberty.model import ArcModel, CellModel, PinModel
from imzed.liberty.reader import PG_PIN_KEYS, THRESHOLDS, KitLibrary, LibertyError

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")

NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

DISABLE_TABLES = ("cell_rise", "cell_fall")

TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall",
                "three_state_enable", "three_state_disable",
                "three_state_enable_rise", "three_state_enable_fall",
                "three_state_disable_rise", "three_state_disable_fall")

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")

DIRECTIONS = ("input", "output", "inout", "internal")

INDENT = "    "


def write_library(path, kit_lib: KitLibrary, cell: CellModel, comment: str) -> Path:
    text = library_text(kit_lib, cell, comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def library_text(kit_lib: KitLibrary, cell: CellModel, comment: str) -> str:
    _check_cell(kit_lib, cell)
    if "*/" in comment:
        raise LibertyError(f"cell {cell.name}: the header comment must not contain */")
    lines = ["/*"] + [f"  {line}".rstrip() for line in comment.strip("\n").splitlines()] + ["*/"]
    lines += _library_lines(kit_lib, cell)
    return "\n".join(lines) + "\n"


def library_name(kit_lib: KitLibrary, cell_name: str) -> str:
    # keep the kit's corner words after the prefix shared with the cell name
    cell_words = cell_name.split("_")
    library_words = kit_lib.name.split("_")
    shared = 0
    while (shared < min(len(cell_words), len(library_words)) - 1
           and cell_words[shared] == library_words[shared]):
        shared += 1
    corner = "_".join(library_words[shared:]).strip("_")
    return f"imzed_{cell_name}_{corner}"


def template_name(rows: int, columns: int) -> str:
    return f"imzed_del_{rows}x{columns}"


def number(value: float) -> str:
    return f"{value:.10g}"


def _library_lines(kit_lib: KitLibrary, cell: CellModel) -> list[str]:
    attributes = kit_lib.attributes
    body = []

    # write header values
    body.append('technology ("cmos");')
    body.append('delay_model : "table_lookup";')
    for key in UNITS:
        if key in attributes:
            body.append(_simple(key, attributes[key]))
    load_value, load_unit = kit_lib.capacitive_load_unit
    body.append(f'capacitive_load_unit ({number(load_value)}, "{load_unit}");')
    for key in THRESHOLDS + NOMINALS:
        if key in attributes:
            body.append(_simple(key, attributes[key]))

    # write operating conditions
    for name, conditions in kit_lib.operating_conditions.items():
        body.append(f'operating_conditions ("{name}") {{')
        body += [INDENT + _simple(key, value) for key, value in conditions.items()]
        body.append("}")
    default_conditions = attributes.get("default_operating_conditions")
    if default_conditions is not None:
        if default_conditions not in kit_lib.operating_conditions:
            raise LibertyError(f"{kit_lib.name}: default_operating_conditions {default_conditions} "
                               f"names no operating_conditions group")
        body.append(_simple("default_operating_conditions", default_conditions))
    for name, voltage in kit_lib.voltage_map.items():
        body.append(f'voltage_map ("{name}", {number(voltage)});')

    # write templates
    shapes = sorted({(len(arc.index_1), len(arc.index_2)) for arc in cell.arcs})
    for rows, columns in shapes:
        body.append(f'lu_table_template ("{template_name(rows, columns)}") {{')
        body.append(INDENT + 'variable_1 : "input_net_transition";')
        body.append(INDENT + 'variable_2 : "total_output_net_capacitance";')
        body.append(INDENT + _index("index_1", range(1, rows + 1)))
        body.append(INDENT + _index("index_2", range(1, columns + 1)))
        body.append("}")
    if kit_lib.driver_waveform is not None:
        body += _waveform_lines(kit_lib)

    body += _cell_lines(kit_lib, cell)
    return [f'library ("{library_name(kit_lib, cell.name)}") {{'] + [INDENT + line for line in body] + ["}"]


def _waveform_lines(kit_lib: KitLibrary) -> list[str]:
    waveform = kit_lib.driver_waveform
    if waveform.name not in kit_lib.templates:
        raise LibertyError(f"{kit_lib.name}: normalized_driver_waveform names template {waveform.name!r}, "
                           f"which the kit does not define")
    variables, indexes = kit_lib.templates[waveform.name]
    lines = [f'lu_table_template ("{waveform.name}") {{']
    for k, variable in enumerate(variables, start=1):
        lines.append(INDENT + f'variable_{k} : "{variable}";')
    for k, index in enumerate(indexes, start=1):
        if index:
            lines.append(INDENT + _index(f"index_{k}", index))
    lines.append("}")
    lines.append(f'normalized_driver_waveform ("{waveform.name}") {{')
    if waveform.driver_waveform_name is not None:
        lines.append(INDENT + _simple("driver_waveform_name", waveform.driver_waveform_name))
    lines.append(INDENT + _index("index_1", waveform.index_1))
    lines.append(INDENT + _index("index_2", waveform.index_2))
    lines += [INDENT + line for line in _values(waveform.values)]
    lines.append("}")
    return lines


def _cell_lines(kit_lib: KitLibrary, cell: CellModel) -> list[str]:
    body = [_simple("area", cell.area)]
    if cell.footprint is not None:
        body.append(_simple("cell_footprint", cell.footprint))
    if cell.driver_waveform_rise is not None:
        body.append(_simple("driver_waveform_rise", cell.driver_waveform_rise))
    if cell.driver_waveform_fall is not None:
        body.append(_simple("driver_waveform_fall", cell.driver_waveform_fall))

    # write supply pins
    for name, attributes in cell.pg_pins.items():
        body.append(f'pg_pin ("{name}") {{')
        body += [INDENT + _simple(key, attributes[key]) for key in PG_PIN_KEYS if key in attributes]
        body.append("}")

    for pin in cell.pins:
        body += _pin_lines(pin, [arc for arc in cell.arcs if arc.output == pin.name])
    return [f'cell ("{cell.name}") {{'] + [INDENT + line for line in body] + ["}"]


def _pin_lines(pin: PinModel, arcs: list[ArcModel]) -> list[str]:
    body = [_simple("direction", pin.direction)]
    for key in ("function", "three_state"):
        if getattr(pin, key) is not None:
            body.append(_simple(key, getattr(pin, key)))
    if pin.rise_capacitance is not None:
        body.append(_simple("capacitance", (pin.rise_capacitance + pin.fall_capacitance) / 2))
        body.append(_simple("rise_capacitance", pin.rise_capacitance))
        body.append(_simple("fall_capacitance", pin.fall_capacitance))
    for key in ("rise_capacitance_range", "fall_capacitance_range"):
        if getattr(pin, key) is not None:
            body.append(f"{key} ({', '.join(number(value) for value in getattr(pin, key))});")
    for key in ("max_capacitance", "max_transition", "related_power_pin", "related_ground_pin"):
        if getattr(pin, key) is not None:
            body.append(_simple(key, getattr(pin, key)))
    for arc in arcs:
        body += _timing_lines(arc)
    return [f'pin ("{pin.name}") {{'] + [INDENT + line for line in body] + ["}"]


def _timing_lines(arc: ArcModel) -> list[str]:
    body = [
        _simple("related_pin", arc.related_pin),
        _simple("timing_sense", arc.timing_sense),
        _simple("timing_type", arc.timing_type),
    ]
    if arc.when is not None:
        body.append(_simple("when", arc.when))
    if arc.sdf_cond is not None:
        body.append(_simple("sdf_cond", arc.sdf_cond))
    template = template_name(len(arc.index_1), len(arc.index_2))
    for name in TABLE_ORDER:
        if name not in arc.tables:
            continue
        body.append(f'{name} ("{template}") {{')
        body.append(INDENT + _index("index_1", arc.index_1))
        body.append(INDENT + _index("index_2", arc.index_2))
        body += [INDENT + line for line in _values(arc.tables[name])]
        body.append("}")

    # add zero slews to disable arcs
    # OpenSTA warns on a disable arc without transition tables, while the slew of a released output
    # belongs to the external pull and load, so zero scalars are written as the sky130 kit does.
    if arc.timing_type.startswith("three_state_disable"):
        for name in ("rise_transition", "fall_transition"):
            body += [f'{name} ("scalar") {{', INDENT + 'values ("0");', "}"]
    return ["timing () {"] + [INDENT + line for line in body] + ["}"]


def _simple(key: str, value) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise LibertyError(f"attribute {key} has value {value!r}, not a number or text")
    if isinstance(value, str):
        return f'{key} : "{value}";'
    return f"{key} : {number(value)};"


def _index(key: str, values) -> str:
    return f'{key} ("{", ".join(number(value) for value in values)}");'


def _values(rows: list[list[float]]) -> list[str]:
    quoted = ['"' + ", ".join(number(value) for value in row) + '"' for row in rows]
    if len(quoted) == 1:
        return [f"values ({quoted[0]});"]
    lines = [f"values ({quoted[0]}, \\"]
    lines += [INDENT + f"{row}, \\" for row in quoted[1:-1]]
    lines.append(INDENT + f"{quoted[-1]});")
    return lines


def _check_cell(kit_lib: KitLibrary, cell: CellModel) -> None:
    where = f"cell {cell.name}"

    def fail(message: str):
        raise LibertyError(f"{where}: {message}")

    def check_number(value, what: str, positive: bool = False) -> None:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{what} is {value!r}, not a finite number")
        if value < 0 or (positive and value == 0):
            fail(f"{what} is {value}, which is not {'positive' if positive else 'non-negative'}")

    check_number(cell.area, "area")

    # check supply pins
    for name, attributes in cell.pg_pins.items():
        unknown = set(attributes) - set(PG_PIN_KEYS)
        if unknown:
            fail(f"pg_pin {name} has unknown attributes {sorted(unknown)}")
        if "pg_type" not in attributes or "voltage_name" not in attributes:
            fail(f"pg_pin {name} lacks pg_type or voltage_name")
        if attributes["voltage_name"] not in kit_lib.voltage_map:
            fail(f"pg_pin {name} voltage_name {attributes['voltage_name']} is not in the kit's voltage_map")
        bias = attributes.get("related_bias_pin")
        if bias is not None and bias not in cell.pg_pins:
            fail(f"pg_pin {name} related_bias_pin {bias} is not a pg_pin of the cell")
    for waveform in (cell.driver_waveform_rise, cell.driver_waveform_fall):
        if waveform is None:
            continue
        if kit_lib.driver_waveform is None or kit_lib.driver_waveform.driver_waveform_name != waveform:
            fail(f"driver waveform {waveform} is not the kit's normalized_driver_waveform")

    # check signal pins
    pins = {}
    for pin in cell.pins:
        if pin.name in pins or pin.name in cell.pg_pins:
            fail(f"pin {pin.name} is given twice")
        pins[pin.name] = pin
        if pin.direction not in DIRECTIONS:
            fail(f"pin {pin.name} direction {pin.direction!r} is not one of {', '.join(DIRECTIONS)}")
        if (pin.rise_capacitance is None) != (pin.fall_capacitance is None):
            fail(f"pin {pin.name} has only one of rise_capacitance and fall_capacitance")
        for key in ("rise_capacitance", "fall_capacitance"):
            if getattr(pin, key) is not None:
                check_number(getattr(pin, key), f"pin {pin.name} {key}")
        for key in ("max_transition", "max_capacitance"):
            if getattr(pin, key) is not None:
                check_number(getattr(pin, key), f"pin {pin.name} {key}", positive=True)
        for edge in ("rise", "fall"):
            span = getattr(pin, f"{edge}_capacitance_range")
            if span is None:
                continue
            if len(span) != 2:
                fail(f"pin {pin.name} {edge}_capacitance_range has {len(span)} values, expected the least and the largest")
            for value in span:
                check_number(value, f"pin {pin.name} {edge}_capacitance_range", positive=True)
            if span[0] > span[1] or span[1] != getattr(pin, f"{edge}_capacitance"):
                fail(f"pin {pin.name} {edge}_capacitance_range ({span[0]:g}, {span[1]:g}) must run from its least "
                     f"value up to {edge}_capacitance {getattr(pin, f'{edge}_capacitance')}")
        for key in ("related_power_pin", "related_ground_pin"):
            related = getattr(pin, key)
            if cell.pg_pins and related is None:
                fail(f"pin {pin.name} has no {key}, but the cell has pg_pin groups")
            if related is not None and related not in cell.pg_pins:
                fail(f"pin {pin.name} {key} {related} is not a pg_pin of the cell")

    # check arcs
    seen = set()
    for arc in cell.arcs:
        arc_where = f"{arc.timing_type} arc {arc.related_pin} to {arc.output}"
        if arc.output not in pins or pins[arc.output].direction not in ("output", "inout"):
            fail(f"{arc_where}: {arc.output} is not an output pin of the cell")
        if arc.related_pin not in pins:
            fail(f"{arc_where}: {arc.related_pin} is not a pin of the cell")
        if arc.timing_type not in TIMING_TYPES:
            fail(f"{arc_where}: unknown timing_type")
        if arc.timing_sense not in TIMING_SENSES:
            fail(f"{arc_where}: timing_sense {arc.timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
        if arc.timing_type.startswith("three_state") and pins[arc.output].three_state is None:
            fail(f"{arc_where}: {arc.output} has no three_state")
        key = (arc.output, arc.related_pin, arc.timing_type, arc.timing_sense, arc.when)
        if key in seen:
            fail(f"{arc_where} (when {arc.when}) is given twice")
        seen.add(key)
        if (arc.when is None) != (arc.sdf_cond is None):
            fail(f"{arc_where}: when and sdf_cond must be given together")
        if not arc.tables:
            fail(f"{arc_where} has no tables")
        allowed = DISABLE_TABLES if arc.timing_type.startswith("three_state_disable") else TABLE_ORDER
        extra = set(arc.tables) - set(allowed)
        if extra:
            fail(f"{arc_where} cannot carry {', '.join(sorted(extra))}")
        for name, index in (("index_1", arc.index_1), ("index_2", arc.index_2)):
            if not index:
                fail(f"{arc_where}: {name} is empty")
            for value in index:
                check_number(value, f"{arc_where} {name} entry")
            if any(b <= a for a, b in zip(index, index[1:])):
                fail(f"{arc_where}: {name} is not strictly increasing")
        for name, rows in arc.tables.items():
            if len(rows) != len(arc.index_1) or any(len(row) != len(arc.index_2) for row in rows):
                fail(f"{arc_where} {name}: values do not match the {len(arc.index_1)}x{len(arc.index_2)} index")
            for row in rows:
                for value in row:
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                        fail(f"{arc_where} {name}: entry {value!r} is not a finite number")
