"""Cell model for the Liberty writer."""

from dataclasses import dataclass, field


@dataclass
class PinModel:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    rise_capacitance_range: tuple[float, float] | None = None
    fall_capacitance_range: tuple[float, float] | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass
class ArcModel:
    output: str
    related_pin: str
    timing_type: str
    timing_sense: str
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]]
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class CellModel:
    name: str
    area: float
    pins: list[PinModel]
    arcs: list[ArcModel]
    pg_pins: dict[str, dict] = field(default_factory=dict)
    footprint: str | None = None
    driver_waveform_rise: str | None = None
    driver_waveform_fall: str | None = None
