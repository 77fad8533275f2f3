"""The sky130hdll kit: its gzipped Liberty and its extraction from GDS."""

import gzip
from dataclasses import replace

import pytest

from imzed.kits import get_kit, pdk_root
from imzed.liberty.reader import LibertyError, read_kit, read_kit_liberty
from imzed.netlist import NetlistError, check_devices, device_counts, find_block, prepare

HDLL = get_kit("sky130hdll")
CELL = "sky130_fd_sc_hdll__ebufn_2"

CDL = """.SUBCKT cell A Z VGND VNB VPB VPWR
*.PININFO A:I Z:O
MMN0 Z A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265
MMP0 Z A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
.ENDS cell
"""

EXTRACTED = """.subckt cell A Z VGND VNB VPB VPWR
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15
X1 VGND A Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18
C0 Z VGND 0.1f
.ends
"""


def test_every_corner_of_the_gzipped_liberty_reads():
    for corner in HDLL.corners:
        library = read_kit(HDLL, corner, ["ebufn_2"])
        cell = library.cells[CELL]
        print(corner, library.attributes.get("nom_voltage"), [pin.name for pin in cell.pins.values()])
        assert {"A", "TE_B", "Z"} <= set(cell.pins)
    assert HDLL.typical == "tt_025C_1v80"


def test_missing_hdll_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read_kit_liberty(tmp_path / "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz", [CELL])


@pytest.mark.parametrize("damage", ["not gzip", "truncated", "garbled inside"])
def test_garbled_gzipped_liberty_fails(tmp_path, damage):
    source = pdk_root() / HDLL.liberty_dir / "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
    path = tmp_path / "garbled.lib.gz"
    if damage == "not gzip":
        path.write_bytes(b"library (x) {\n")
    elif damage == "truncated":
        path.write_bytes(source.read_bytes()[:5000])
    else:
        with gzip.open(source, "rt") as stream:
            text = stream.read()
        start = text.index(f'cell ("{CELL}")')
        with gzip.open(path, "wt") as stream:
            stream.write(text[:start + 200] + " {{{ " + text[start + 200:])
    with pytest.raises(LibertyError):
        read_kit_liberty(path, [CELL])


def test_device_counts_expand_multipliers():
    cdl = device_counts(find_block(CDL.splitlines(), "cell", "cdl"))
    extracted = device_counts(find_block(EXTRACTED.splitlines(), "cell", "extracted"))
    print(cdl, extracted)
    assert cdl == extracted == {("nfet_01v8", 0.65, 0.15): 2, ("pfet_01v8_hvt", 1.0, 0.18): 1}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("X2 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18\n", ""),
    lambda text: text.replace("l=0.18", "l=0.15"),
    lambda text: text.replace("w=1 ", "w=2 "),
])
def test_other_devices_fail(tmp_path, change):
    reference = tmp_path / "cells.cdl"
    reference.write_text(CDL)
    check_devices(EXTRACTED, "cell", reference)
    with pytest.raises(NetlistError, match="differ"):
        check_devices(change(EXTRACTED), "cell", reference)


@pytest.mark.tools
def test_ebufn_2_extracted_from_gds(tmp_path):
    path = prepare(HDLL, "ebufn_2", out_dir=tmp_path)
    text = path.read_text()
    print(text[:400])
    header = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert header.split()[2:] == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    assert sum(device_counts(find_block(text.splitlines(), CELL, "extracted")).values()) == 12
    assert sum(1 for line in text.splitlines() if line.startswith("C")) > 0


@pytest.mark.tools
def test_missing_gds_fails(tmp_path):
    kit = replace(HDLL, gds="sky130_fd_sc_hdll/gds/nokit.gds")
    with pytest.raises(NetlistError, match="no file"):
        prepare(kit, "ebufn_2", out_dir=tmp_path)
    assert not (tmp_path / f"{CELL}.spice").exists()
