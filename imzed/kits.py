"""Kit and corner table."""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str
    models: tuple[str, ...] | None = None


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    netlist_kind: str
    liberty_dir: str
    liberty_pattern: str
    spice: str
    mag_dir: str | None
    power: dict
    corners: dict = field(default_factory=dict)
    env: dict = field(default_factory=dict)
    # a grids file other than the repository's, from --grids
    grids_file: str | None = None
    # an inverter and a buffer, whose kit tables show how far each corner of the kit lies from the
    # device models at that corner, relative to the typical corner
    reference_cells: tuple[str, ...] = ("inv_1", "buf_1")
    # a library without .mag views is extracted from its GDS, with the pins of its LEF
    gds: str | None = None
    lef: str | None = None
    # the process whose Magic setup extracts the layout
    tech: str = "sky130A"
    # the corners whose libraries give the min, typ and max parts of an SDF triple, where the kit has more
    triple_corners: tuple[str, ...] | None = None

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name!r} (known: {', '.join(self.corners)})")
        return self.corners[name]

    @property
    def typical(self) -> str:
        """The corner of typical process, against which the other corners are weighed."""
        found = [name for name, corner in self.corners.items() if corner.process == "tt"]
        if len(found) != 1:
            raise KitError(f"kit {self.name} has {len(found)} corners of typical process, expected one")
        return found[0]

    def sdf_corners(self) -> list[str]:
        return list(self.triple_corners or self.corners)

    def reference_names(self) -> list[str]:
        return [self.full_name(cell) for cell in self.reference_cells]

    def liberty_path(self, corner: str) -> Path:
        return pdk_root() / self.liberty_dir / self.liberty_pattern.format(self.corner(corner).liberty)

    def spice_path(self) -> Path:
        return pdk_root() / self.spice

    def full_name(self, cell: str) -> str:
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    @property
    def prefix(self) -> str:
        return "sg13g2_" if self.library == "sg13g2_stdcell" else self.library + "__"

    def model_lines(self, corner: str) -> list[str]:
        process = self.corner(corner).process
        root = pdk_root()
        if self.corner(corner).models is not None:
            return [line.format(root=root, process=process) for line in self.corner(corner).models]
        if self.name.startswith("sky130"):
            return [f'.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" {process}']
        if self.name == "ihp-sg13g2":
            return [f'.lib "{root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_{process}']
        raise KitError(f"no models for kit {self.name}")

    def spiceinit_lines(self) -> list[str]:
        if self.name.startswith("sky130"):
            return ["set ngbehavior=hsa", "set ng_nomodcheck"]
        if self.name == "ihp-sg13g2":
            text = (pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
            return text.splitlines()
        raise KitError(f"no .spiceinit for kit {self.name}")

    def supply_levels(self, corner: str) -> dict[str, float]:
        vdd = self.corner(corner).vdd
        return {pin: (vdd if level == "vdd" else 0.0) for pin, level in self.power.items()}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        library="sky130_fd_sc_hd",
        netlist_kind="extracted",
        liberty_dir="sky130A/libs.ref/sky130_fd_sc_hd/lib",
        liberty_pattern="sky130_fd_sc_hd__{}.lib",
        spice="sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        mag_dir="sky130A/libs.ref/sky130_fd_sc_hd/mag",
        power={"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"},
        corners={
            "ff": Corner("ff", "ff", 1.95, -40, "ff_n40C_1v95"),
            "tt": Corner("tt", "tt", 1.80, 25, "tt_025C_1v80"),
            "ss": Corner("ss", "ss", 1.60, 100, "ss_100C_1v60"),
            # the hdll kit's own conditions, for the twin comparison of ebufn_2
            "ff_100C_1v95": Corner("ff_100C_1v95", "ff", 1.95, 100, "ff_100C_1v95"),
            "ss_n40C_1v44": Corner("ss_n40C_1v44", "ss", 1.44, -40, "ss_n40C_1v44"),
        },
        triple_corners=("ff", "tt", "ss"),
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        library="sg13g2_stdcell",
        netlist_kind="plain",
        liberty_dir="ihp-sg13g2/libs.ref/sg13g2_stdcell/lib",
        liberty_pattern="sg13g2_stdcell_{}.lib",
        spice="ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        mag_dir=None,
        power={"VDD": "vdd", "VSS": "gnd"},
        corners={
            "fast": Corner("fast", "ff", 1.32, -40, "fast_1p32V_m40C"),
            "typ": Corner("typ", "tt", 1.20, 25, "typ_1p20V_25C"),
            "slow": Corner("slow", "ss", 1.08, 125, "slow_1p08V_125C"),
        },
        env={"PDK": "ihp-sg13g2"},
    ),
}


# the hdll library lies outside libs.ref, with gzipped Liberty and no .mag views
KITS["sky130hdll"] = Kit(
    name="sky130hdll",
    library="sky130_fd_sc_hdll",
    netlist_kind="extracted",
    liberty_dir="sky130_fd_sc_hdll/nldm",
    liberty_pattern="sky130_fd_sc_hdll__{}.lib.gz",
    spice="sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
    mag_dir=None,
    power={"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"},
    corners={
        "ff_100C_1v95": Corner("ff_100C_1v95", "ff", 1.95, 100, "ff_100C_1v95"),
        "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25, "tt_025C_1v80"),
        "ss_n40C_1v44": Corner("ss_n40C_1v44", "ss", 1.44, -40, "ss_n40C_1v44"),
    },
    gds="sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
    lef="sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
)


def get_kit(name: str) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r} (known: {', '.join(KITS)})")
    return KITS[name]
