"""Cell netlist preparation."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from imzed.kits import Kit, KitError, get_kit, pdk_root

SCRIPT = Path(__file__).resolve().parents[1] / "extract" / "extract.tcl"
GDS_SCRIPT = Path(__file__).resolve().parents[1] / "extract" / "gds_to_mag.tcl"
MAGIC = "magic"


class NetlistError(Exception):
    pass


def prepare(kit: Kit, cell: str, out_dir: str | Path = "build/extracted") -> Path:
    name = kit.full_name(cell)
    out_dir = Path(out_dir).resolve()
    target = out_dir / f"{name}.spice"

    # Remove the previous result when this run fails, so that nothing stale is left behind
    try:
        ports, _ = kit_subckt(kit, name)
        if kit.netlist_kind == "plain":
            text = copy_subckt(kit, name)
        elif kit.netlist_kind == "extracted":
            work = out_dir / "work" / f"{name}.{os.getpid()}"
            text = extract(kit, name, ports, work)
            shutil.rmtree(work)
        else:
            raise NetlistError(f"kit {kit.name} has unknown netlist kind {kit.netlist_kind!r}")
    except Exception:
        target.unlink(missing_ok=True)
        raise

    # Replace the file whole, since another command may be reading it
    out_dir.mkdir(parents=True, exist_ok=True)
    partial = out_dir / f".{name}.spice.{os.getpid()}"
    partial.write_text(text)
    os.replace(partial, target)
    return target


def kit_subckt(kit: Kit, cell: str) -> tuple[list[str], list[str]]:
    return read_subckt(kit_spice(kit), kit.full_name(cell))


def read_subckt(path: Path, name: str) -> tuple[list[str], list[str]]:
    block = find_block(Path(path).read_text().splitlines(), name, str(path))
    header, *body, _ = join_continuations(block)
    body = [line for line in body if line.strip() and not line.lstrip().startswith("*")]
    return subckt_ports(header), body


def kit_spice(kit: Kit) -> Path:
    path = kit.spice_path()
    if not path.is_file():
        raise NetlistError(f"kit {kit.name} has no SPICE netlist at {path}")
    return path


def copy_subckt(kit: Kit, name: str) -> str:
    path = kit_spice(kit)
    block = find_block(path.read_text().splitlines(), name, str(path))
    header = f"* {name}: copied from the kit SPICE netlist {path.name}"
    return "\n".join([header, *block]) + "\n"


def extract(kit: Kit, name: str, ports: list[str], work: Path) -> str:
    # Clear the scratch folder of an earlier run
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{name}.magic.spice"
    raw.unlink(missing_ok=True)
    for stale in work.glob("*.ext"):
        stale.unlink()

    # Take the .mag view, or write one from the GDS
    if kit.gds:
        mag_dir = work / "mag"
        run_magic(kit, GDS_SCRIPT, work, {"IMZED_CELL": name, "IMZED_GDS": str(pdk_root() / kit.gds),
                                          "IMZED_LEF": str(pdk_root() / kit.lef), "IMZED_MAG_DIR": str(mag_dir)},
                  f"gds_to_mag on {name}")
    elif kit.mag_dir:
        mag_dir = pdk_root() / kit.mag_dir
    else:
        raise NetlistError(f"kit {kit.name} has no layout to extract from")
    if not (mag_dir / f"{name}.mag").is_file():
        raise NetlistError(f"no layout {name}.mag in {mag_dir}")

    # Run Magic in the scratch folder, where it writes its .ext files
    run_magic(kit, SCRIPT, work, {"IMZED_CELL": name, "IMZED_MAG_DIR": str(mag_dir), "IMZED_OUT": str(raw)}, name)
    if not raw.is_file():
        raise NetlistError(f"Magic wrote no netlist for {name} (log in {work / 'magic.log'})")
    text = reorder_ports(raw.read_text(), name, ports)

    # a layout read from GDS must hold the devices of the kit's netlist
    if kit.gds:
        check_devices(text, name, kit_spice(kit))
    return text


def run_magic(kit: Kit, script: Path, work: Path, settings: dict, what: str):
    if not script.is_file():
        raise NetlistError(f"Magic script {script} is missing")
    env = dict(os.environ, **settings)
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile(kit)), str(script)]
    try:
        run = subprocess.run(command, cwd=work, env=env, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise NetlistError(f"{MAGIC} is not on PATH") from None
    (work / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-5:])
        raise NetlistError(f"Magic failed on {what} with exit {run.returncode}:\n{tail}")


def device_counts(block: list[str]) -> dict[tuple[str, float, float], int]:
    """Transistors of a subcircuit by model, W and L in um, counting m= and mult= as devices."""
    counts = {}
    for line in join_continuations(block)[1:-1]:
        words = line.split()
        if not words or words[0][0].upper() not in "MX":
            continue
        parameters = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if equals:
                parameters[key.lower()] = value
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 5 or "w" not in parameters or "l" not in parameters:
            continue
        try:
            width, length = (float(parameters[key].lower().rstrip("u")) for key in ("w", "l"))
            count = int(float(parameters.get("m", 1))) * int(float(parameters.get("mult", 1)))
        except ValueError:
            raise NetlistError(f"cannot read the device {line.strip()!r}") from None
        model = positional[4].lower().removeprefix("sky130_fd_pr__")
        key = (model, round(width, 4), round(length, 4))
        counts[key] = counts.get(key, 0) + count
    return counts


def check_devices(text: str, name: str, reference: Path):
    extracted = device_counts(find_block(text.splitlines(), name, "the extracted netlist"))
    expected = device_counts(find_block(Path(reference).read_text().splitlines(), name, str(reference)))
    if not expected or extracted != expected:
        raise NetlistError(f"{name}: the extracted devices {sorted(extracted.items())} differ from those of "
                           f"{reference.name} {sorted(expected.items())}")


def magic_rcfile(kit: Kit) -> Path:
    path = pdk_root() / kit.tech / "libs.tech" / "magic" / f"{kit.tech}.magicrc"
    if not path.is_file():
        raise NetlistError(f"no Magic startup file {path}")
    return path


def reorder_ports(text: str, name: str, ports: list[str]) -> str:
    lines = text.splitlines()
    blocks = all_blocks(lines, "Magic output")
    top = [block for block in blocks if block_name(block) == name.lower()]
    if len(top) != 1:
        raise NetlistError(f"Magic output has {len(top)} subcircuits named {name}, expected 1")

    # Check the extracted ports against the kit
    block = top[0]
    header_lines = 1
    while header_lines < len(block) and block[header_lines].startswith("+"):
        header_lines += 1
    header = join_continuations(block[:header_lines])[0]
    found = subckt_ports(header)
    if sorted(found) != sorted(ports):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise NetlistError(
            f"{name}: extracted ports {found} differ from the kit's {ports} "
            f"(missing {missing}, extra {extra})"
        )

    # Write the kit's port order and drop lines outside the subcircuits
    block[:header_lines] = [" ".join([".subckt", header.split()[1], *ports])]
    out = [f"* {name}: Magic extraction of the kit layout, capacitance only"]
    for other in blocks:
        out.extend(sorted_capacitors(other))
    return "\n".join(out) + "\n"


def sorted_capacitors(block: list[str]) -> list[str]:
    """Block with its capacitors sorted by nodes and numbered again."""
    # Magic lists coupling capacitors in a different order on every run, which would change
    # the deck hash and miss the cache, so they are put in one order here
    capacitors = [line.split() for line in block if line[:1].upper() == "C"]
    if any(len(fields) != 4 for fields in capacitors):
        raise NetlistError(f"{block_name(block)}: a capacitor line is not NAME NODE NODE VALUE")
    ordered = iter(f"C{number} {' '.join(fields[1:])}"
                   for number, fields in enumerate(sorted(capacitors, key=lambda fields: fields[1:])))
    return [next(ordered) if line[:1].upper() == "C" else line for line in block]


def find_block(lines: list[str], name: str, source: str) -> list[str]:
    found = [block for block in all_blocks(lines, source) if block_name(block) == name.lower()]
    if not found:
        raise NetlistError(f"{source} has no subcircuit {name}")
    if len(found) > 1:
        raise NetlistError(f"{source} defines subcircuit {name} {len(found)} times")
    return found[0]


def all_blocks(lines: list[str], source: str) -> list[list[str]]:
    blocks = []
    current = None
    for number, line in enumerate(lines, 1):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source} line {number}: .subckt inside {block_name(current)}")
            if len(line.split()) < 2:
                raise NetlistError(f"{source} line {number}: .subckt without a name")
            current = [line]
        elif current is not None:
            current.append(line)
            if keyword == ".ends":
                blocks.append(current)
                current = None
        elif keyword == ".ends":
            raise NetlistError(f"{source} line {number}: .ends without .subckt")
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {block_name(current)} has no .ends")
    return blocks


def block_name(block: list[str]) -> str:
    return block[0].split()[1].lower()


def join_continuations(lines: list[str]) -> list[str]:
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = f"{joined[-1]} {line[1:].strip()}"
        else:
            joined.append(line.rstrip())
    return joined


def subckt_ports(header: str) -> list[str]:
    ports = []
    for token in header.split()[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    return ports


def count_elements(path: Path) -> tuple[int, int]:
    devices = capacitors = 0
    for line in join_continuations(Path(path).read_text().splitlines()):
        letter = line[:1].upper()
        devices += letter in ("X", "M")
        capacitors += letter == "C"
    return devices, capacitors


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m imzed.netlist",
                                     description="Prepare cell netlists for characterisation")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out-dir", default="build/extracted")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    # Prepare each cell and report what was written
    try:
        kit = get_kit(args.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = 0
    for cell in args.cells:
        try:
            path = prepare(kit, cell, args.out_dir)
        except (NetlistError, KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        devices, capacitors = count_elements(path)
        print(f"wrote {path} ({devices} devices, {capacitors} capacitors)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
