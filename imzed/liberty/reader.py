"""Kit Liberty reader."""

import gzip
import math
import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from imzed.kits import Kit

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SPLIT_BY_EDGE = ("three_state_enable", "three_state_disable")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

REQUIRED_ATTRIBUTES = ("time_unit", "capacitive_load_unit", *THRESHOLDS, "nom_voltage", "nom_temperature")

NUMERIC_ATTRIBUTES = REQUIRED_ATTRIBUTES[2:] + ("nom_process",)

PG_PIN_KEYS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.M)


class LibertyError(Exception):
    pass


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]
    template: str


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None
    tables: dict[str, Table] = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str | None
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    rise_capacitance_range: tuple[float, float] | None = None
    fall_capacitance_range: tuple[float, float] | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    timings: list[Timing] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float | None
    pins: dict[str, Pin]
    pg_pins: dict[str, dict]
    footprint: str | None
    driver_waveform_rise: str | None = None
    driver_waveform_fall: str | None = None


@dataclass
class DriverWaveform:
    name: str
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]
    driver_waveform_name: str | None


@dataclass
class KitLibrary:
    name: str
    attributes: dict
    operating_conditions: dict[str, dict]
    voltage_map: dict[str, float]
    templates: dict[str, tuple[tuple[str, ...], tuple[list[float], ...]]]
    driver_waveform: DriverWaveform | None
    cells: dict[str, Cell]
    path: Path | None = None

    @property
    def time_unit(self) -> str:
        return self.attributes["time_unit"]

    @property
    def capacitive_load_unit(self) -> tuple[float, str]:
        return self.attributes["capacitive_load_unit"]

    @property
    def voltage_unit(self) -> str | None:
        return self.attributes.get("voltage_unit")

    def arc_index(self, cell: str, output: str, related_pin: str, timing_type: str,
                  table: str | None = None) -> tuple[list[float], list[float]]:
        where = f"{self.path or self.name}: cell {cell}"
        if cell not in self.cells:
            raise LibertyError(f"{where} was not read")
        pins = self.cells[cell].pins
        if output not in pins:
            raise LibertyError(f"{where} has no pin {output}")
        for timing in pins[output].timings:
            if timing.related_pin != related_pin or not same_arc_kind(timing.timing_type, timing_type, table):
                continue
            if not timing.tables:
                raise LibertyError(f"{where} pin {output}: {timing_type} arc from {related_pin} has no tables")
            name = table or next(iter(timing.tables))
            if name not in timing.tables:
                raise LibertyError(f"{where} pin {output}: {timing_type} arc from {related_pin} has no {name}")
            found = timing.tables[name]
            if not found.index_1 or not found.index_2:
                raise LibertyError(f"{where} pin {output}: {name} of the {timing_type} arc from {related_pin} "
                                   f"is not a two-dimensional table")
            return list(found.index_1), list(found.index_2)
        raise LibertyError(f"{where} pin {output} has no {timing_type} arc from {related_pin}")


def same_arc_kind(kit_type: str, timing_type: str, table: str | None = None) -> bool:
    """True where a kit arc serves the tables of an arc of timing_type.

    Some kits split three-state arcs by output edge (three_state_enable_rise and _fall), and a
    table of one edge then comes from the arc of that edge alone.
    """
    if kit_type == timing_type:
        return True
    if timing_type not in SPLIT_BY_EDGE:
        return False
    edges = ("rise", "fall") if table is None else ("rise",) if "rise" in table else ("fall",)
    return kit_type in {f"{timing_type}_{edge}" for edge in edges}


def read_kit(kit: Kit, corner: str, cells: list[str]) -> KitLibrary:
    return read_kit_liberty(kit.liberty_path(corner), [kit.full_name(cell) for cell in cells])


def liberty_text(path, errors: str = "strict") -> str:
    """The text of a Liberty file, gzipped or not."""
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", errors=errors) as stream:
                return stream.read()
        return path.read_text(errors=errors)
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror or error})") from None
    except (EOFError, UnicodeDecodeError, zlib.error) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error})") from None


def read_kit_liberty(path, cells: list[str]) -> KitLibrary:
    path = Path(path)
    text = liberty_text(path)

    # cut header and requested cells
    # The text is cut before parsing because liberty-parser takes about 7 s on the whole sky130 file.
    # Cells that were not asked for are therefore never checked.
    cut = _Cut(path, text)
    wanted = list(dict.fromkeys(cells))
    for name in wanted:
        cut.add_cell(name)
    try:
        group = parse_liberty(cut.text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse {cut.locate(error)}") from None
    if group.group_name != "library":
        raise LibertyError(f"{path}: top group is {group.group_name}, not library")

    # build header
    reader = _Reader(path)
    library = reader.library(group)

    # build cells in request order
    found = {str(plain(cell.args[0])): cell for cell in group.get_groups("cell") if cell.args}
    for name in wanted:
        if name not in found:
            raise LibertyError(f"{path}: cell {name} was cut but not parsed")
        library.cells[name] = reader.cell(found[name])
    return library


class _Cut:
    def __init__(self, path: Path, text: str):
        self.path = path
        self.source = text
        first = FIRST_CELL.search(text)
        header_end = first.start() if first else self._library_end()
        if not re.search(r"\blibrary\s*\(", text[:header_end]):
            raise LibertyError(f"{path}: no library group before the first cell")
        self.pieces = [(0, text[:header_end])]

    def add_cell(self, name: str) -> None:
        pattern = re.compile(r'^[ \t]*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', re.M)
        matches = list(pattern.finditer(self.source))
        if not matches:
            raise LibertyError(f"{self.path}: no cell {name}")
        if len(matches) > 1:
            raise LibertyError(f"{self.path}: cell {name} is defined {len(matches)} times")
        start = matches[0].start()
        end = self._group_end(matches[0].end() - 1, f"cell {name}")
        self.pieces.append((start, self.source[start:end] + "\n"))

    def text(self) -> str:
        return "".join(piece for _, piece in self.pieces) + "}\n"

    def locate(self, error: Exception) -> str:
        detail = getattr(error, "e", error)
        message = f"({type(detail).__name__}: {detail})"
        line = getattr(error, "line_num", None)
        if line is None:
            return message

        # map the cut text's line back to the file
        text = self.text()
        position = 0
        for _ in range(line):
            position = text.find("\n", position) + 1
        offset = 0
        for source_start, piece in self.pieces:
            if position < offset + len(piece):
                file_line = self.source.count("\n", 0, source_start + position - offset) + 1
                return f"at line {file_line} {message}"
            offset += len(piece)
        return f"at the end of the library group {message}"

    def _group_end(self, brace: int, what: str) -> int:
        depth = 0
        for token in TOKEN.finditer(self.source, brace):
            if token.group() == "{":
                depth += 1
            elif token.group() == "}":
                depth -= 1
                if depth == 0:
                    return token.end()
        line = self.source.count("\n", 0, brace) + 1
        raise LibertyError(f"{self.path}: {what} at line {line} has no closing brace")

    def _library_end(self) -> int:
        last = self.source.rfind("}")
        if last < 0:
            raise LibertyError(f"{self.path}: no library group")
        return last


class _Reader:
    def __init__(self, path: Path):
        self.path = path
        self.templates = {}

    def fail(self, message: str):
        raise LibertyError(f"{self.path}: {message}")

    def library(self, group: Group) -> KitLibrary:
        name = self.name_of(group, "library")
        attributes = {}
        voltage_map = {}
        for attribute in group.attributes:
            value = plain(attribute.value)
            if attribute.name == "voltage_map":
                if len(value) != 2 or not isinstance(value[1], float):
                    self.fail(f"voltage_map {value} is not (name, voltage)")
                voltage_map[str(value[0])] = value[1]
                continue
            if attribute.name in attributes:
                self.fail(f"library attribute {attribute.name} is given twice")
            attributes[attribute.name] = value

        # check required header values
        for key in REQUIRED_ATTRIBUTES:
            if key not in attributes:
                self.fail(f"library {name} has no {key}")
        for key in NUMERIC_ATTRIBUTES:
            if key in attributes and not isinstance(attributes[key], float):
                self.fail(f"{key} is {attributes[key]!r}, not a number")
        load_unit = attributes["capacitive_load_unit"]
        if (not isinstance(load_unit, tuple) or len(load_unit) != 2 or not isinstance(load_unit[0], float)
                or str(load_unit[1]).lower() not in ("ff", "pf")):
            self.fail(f"capacitive_load_unit {load_unit!r} is not (value, ff|pf)")
        attributes["capacitive_load_unit"] = (load_unit[0], str(load_unit[1]))
        if not re.fullmatch(r"1(0|00)?(ps|ns)", str(attributes["time_unit"])):
            self.fail(f"time_unit {attributes['time_unit']!r} is not 1, 10 or 100 ps or ns")

        # collect header groups
        operating_conditions = {}
        for conditions in group.get_groups("operating_conditions"):
            operating_conditions[self.name_of(conditions, "operating_conditions")] = {
                attribute.name: plain(attribute.value) for attribute in conditions.attributes
            }
        templates = {}
        for template in group.get_groups("lu_table_template"):
            templates[self.name_of(template, "lu_table_template")] = self.template(template)
        self.templates = templates
        waveforms = group.get_groups("normalized_driver_waveform")
        if len(waveforms) > 1:
            self.fail(f"{len(waveforms)} normalized_driver_waveform groups, only one is supported")
        driver_waveform = self.driver_waveform(waveforms[0]) if waveforms else None

        return KitLibrary(name=name, attributes=attributes, operating_conditions=operating_conditions,
                          voltage_map=voltage_map, templates=templates, driver_waveform=driver_waveform,
                          cells={}, path=self.path)

    def template(self, group: Group):
        name = self.name_of(group, "lu_table_template")
        variables = []
        indexes = []
        for k in (1, 2, 3):
            variable = group.get_attributes(f"variable_{k}")
            if not variable:
                break
            variables.append(str(plain(variable[0])))
            indexes.append(self.index(group, f"index_{k}", f"lu_table_template {name}") or [])
        return tuple(variables), tuple(indexes)

    def driver_waveform(self, group: Group) -> DriverWaveform:
        where = "normalized_driver_waveform"
        index_1 = self.index(group, "index_1", where)
        index_2 = self.index(group, "index_2", where)
        if index_1 is None or index_2 is None:
            self.fail(f"{where} lacks index_1 or index_2")
        values = self.rows(group, where)
        self.check_shape(values, index_1, index_2, where)
        name = group.args[0] if group.args else None
        waveform_name = group.get_attributes("driver_waveform_name")
        return DriverWaveform(name=str(plain(name)) if name is not None else "", index_1=index_1,
                              index_2=index_2, values=values,
                              driver_waveform_name=str(plain(waveform_name[0])) if waveform_name else None)

    def cell(self, group: Group) -> Cell:
        name = self.name_of(group, "cell")
        pins = {}
        for pin_group in group.get_groups("pin"):
            for pin_name in pin_group.args:
                pins[str(plain(pin_name))] = self.pin(pin_group, str(plain(pin_name)), name)
        pg_pins = {}
        for pg_group in group.get_groups("pg_pin"):
            pg_name = self.name_of(pg_group, f"cell {name} pg_pin")
            pg_pins[pg_name] = {key: self.text(pg_group, key, f"cell {name} pg_pin {pg_name}")
                                for key in PG_PIN_KEYS if key in pg_group}
        return Cell(name=name, area=self.number(group, "area", f"cell {name}"), pins=pins, pg_pins=pg_pins,
                    footprint=self.text(group, "cell_footprint", f"cell {name}"),
                    driver_waveform_rise=self.text(group, "driver_waveform_rise", f"cell {name}"),
                    driver_waveform_fall=self.text(group, "driver_waveform_fall", f"cell {name}"))

    def pin(self, group: Group, name: str, cell: str) -> Pin:
        where = f"cell {cell} pin {name}"
        pin = Pin(name=name, direction=self.text(group, "direction", where))
        for key in ("function", "three_state", "related_power_pin", "related_ground_pin"):
            setattr(pin, key, self.text(group, key, where))
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
            setattr(pin, key, self.number(group, key, where))
        for key in ("rise_capacitance_range", "fall_capacitance_range"):
            setattr(pin, key, self.capacitance_range(group, key, where))
        for timing_group in group.get_groups("timing"):
            pin.timings.append(self.timing(timing_group, where))
        return pin

    def timing(self, group: Group, pin_where: str) -> Timing:
        related_pin = self.text(group, "related_pin", pin_where + " timing")
        if related_pin is None:
            self.fail(f"{pin_where}: timing group without related_pin")
        timing_type = self.text(group, "timing_type", pin_where) or "combinational"
        where = f"{pin_where} {timing_type} arc from {related_pin}"
        timing = Timing(related_pin=related_pin, timing_type=timing_type,
                        timing_sense=self.text(group, "timing_sense", where),
                        when=self.text(group, "when", where), sdf_cond=self.text(group, "sdf_cond", where))
        for table_group in group.groups:
            if table_group.group_name in TABLE_NAMES:
                if table_group.group_name in timing.tables:
                    self.fail(f"{where} has two {table_group.group_name} tables")
                timing.tables[table_group.group_name] = self.table(table_group, f"{where} {table_group.group_name}")
        return timing

    def table(self, group: Group, where: str) -> Table:
        template = str(plain(group.args[0])) if group.args else ""
        default_indexes = self.templates.get(template, ((), ()))[1]
        index_1 = self.index(group, "index_1", where)
        index_2 = self.index(group, "index_2", where)
        if index_1 is None:
            index_1 = list(default_indexes[0]) if len(default_indexes) > 0 else []
        if index_2 is None:
            index_2 = list(default_indexes[1]) if len(default_indexes) > 1 else []
        rows = self.rows(group, where)

        # give one-dimensional tables one column per row
        if index_1 and not index_2 and len(rows) == 1 and len(rows[0]) == len(index_1):
            rows = [[value] for value in rows[0]]
        self.check_shape(rows, index_1, index_2, where)
        return Table(index_1=index_1, index_2=index_2, values=rows, template=template)

    def check_shape(self, rows, index_1, index_2, where: str) -> None:
        expected_rows = len(index_1) or 1
        expected_columns = len(index_2) or 1
        if len(rows) != expected_rows or any(len(row) != expected_columns for row in rows):
            shape = "x".join(str(n) for n in (len(rows), len(rows[0]) if rows else 0))
            self.fail(f"{where}: values are {shape}, index is {expected_rows}x{expected_columns}")

    def index(self, group: Group, key: str, where: str) -> list[float] | None:
        if key not in group:
            return None
        value = self.single(group, key, where)
        numbers = self.numbers(value, f"{where} {key}")
        if len(numbers) != 1:
            self.fail(f"{where} {key} has {len(numbers)} rows, expected one")
        index = numbers[0]
        if any(b <= a for a, b in zip(index, index[1:])):
            self.fail(f"{where} {key} is not increasing: {index}")
        return index

    def rows(self, group: Group, where: str) -> list[list[float]]:
        if "values" not in group:
            self.fail(f"{where} has no values")
        return self.numbers(self.single(group, "values", where), f"{where} values")

    def numbers(self, value, where: str) -> list[list[float]]:
        strings = value if isinstance(value, list) else [value]
        rows = []
        for item in strings:
            item = plain(item)
            if isinstance(item, float):
                rows.append([item])
                continue
            try:
                rows.append([float(part) for part in str(item).replace("\\", "").split(",") if part.strip()])
            except ValueError:
                self.fail(f"{where}: {item!r} is not a list of numbers")
        return rows

    def single(self, group: Group, key: str, where: str):
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(f"{where} has {key} {len(values)} times")
        return values[0] if values else None

    def text(self, group: Group, key: str, where: str) -> str | None:
        value = self.single(group, key, where)
        return None if value is None else str(plain(value))

    def number(self, group: Group, key: str, where: str) -> float | None:
        value = self.single(group, key, where)
        if value is None:
            return None
        value = plain(value)
        if not isinstance(value, float):
            self.fail(f"{where} {key} is {value!r}, not a number")
        return value

    def capacitance_range(self, group: Group, key: str, where: str) -> tuple[float, float] | None:
        value = self.single(group, key, where)
        if value is None:
            return None
        values = [plain(item) for item in (value if isinstance(value, list) else [value])]
        if len(values) != 2 or not all(isinstance(item, float) and math.isfinite(item) for item in values):
            self.fail(f"{where} {key} is {value!r}, not the least and the largest capacitance")
        if not 0 <= values[0] <= values[1]:
            self.fail(f"{where} {key} ({values[0]:g}, {values[1]:g}) does not run from a least to a largest value")
        return values[0], values[1]

    def name_of(self, group: Group, what: str) -> str:
        if not group.args:
            self.fail(f"{what} group has no name")
        return str(plain(group.args[0]))


def plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, bool):
        return value
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, list):
        return tuple(plain(item) for item in value)
    if isinstance(value, (str, type(None))):
        return value
    return str(value)
