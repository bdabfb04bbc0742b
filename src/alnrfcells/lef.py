"""LEF abstracts of the sized cells, written by Magic from their layouts."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

from . import cells, devices

GDS_DIR = Path("build/gds")
LEF_DIR = Path("build/lef")
NETLIST = Path("build/xschem/primitives.spice")
COMMAND = "make lef (python3 -m alnrfcells.lef)"

# li and met1 to met5, pin purpose: Magic's GDS input turns a label here into a port
PIN_LAYERS = {(67, 16), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}

# direction and use of each port, by the family that starts the cell's name
SUPPLIES = {
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
DIRECTIONS = {
    "pair": {
        "G1": ("INPUT", "ANALOG"), "G2": ("INPUT", "ANALOG"),
        "D1": ("OUTPUT", "ANALOG"), "D2": ("OUTPUT", "ANALOG"),
        "S": ("INOUT", "ANALOG"), "S1": ("INOUT", "ANALOG"), "S2": ("INOUT", "ANALOG"),
    },
    "mirror": {
        "IN": ("INPUT", "ANALOG"),
        "OUT1": ("OUTPUT", "ANALOG"), "OUT2": ("OUTPUT", "ANALOG"), "OUT3": ("OUTPUT", "ANALOG"),
    },
    "resistors": {
        "A1": ("INOUT", "ANALOG"), "A2": ("INOUT", "ANALOG"),
        "B1": ("INOUT", "ANALOG"), "B2": ("INOUT", "ANALOG"),
    },
    "mim": {
        "T1": ("INOUT", "ANALOG"), "T2": ("INOUT", "ANALOG"), "T3": ("INOUT", "ANALOG"),
        "B1": ("INOUT", "ANALOG"), "B2": ("INOUT", "ANALOG"), "B3": ("INOUT", "ANALOG"),
    },
    "ladder": {
        "A": ("INOUT", "ANALOG"), "B": ("INOUT", "ANALOG"),
        "G1": ("INPUT", "SIGNAL"), "G2": ("INPUT", "SIGNAL"), "G3": ("INPUT", "SIGNAL"),
    },
    "ring": {
        "D": ("OUTPUT", "ANALOG"), "G": ("INPUT", "ANALOG"), "S": ("INOUT", "ANALOG"),
    },
    "stage": {
        "INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"),
        "OUTP": ("OUTPUT", "ANALOG"), "OUTN": ("OUTPUT", "ANALOG"),
        "ENCLK": ("INPUT", "SIGNAL"), "GAIN2": ("INPUT", "SIGNAL"), "GAIN1": ("INPUT", "SIGNAL"),
        "GAIN0": ("INPUT", "SIGNAL"), "VBN": ("INPUT", "ANALOG"),
    },
}

# the amplifier's stage cells, drawn by python3 -m alnrfcells.stage
STAGE_CELLS = tuple(f"stage{index}" for index in (1, 2, 3, 4, 5))

# Magic's names for the LEF directions
PORT_CLASSES = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


class LefError(RuntimeError):
    pass


def family(cell):
    if cell in STAGE_CELLS:
        return "stage"
    return next((name for name in DIRECTIONS if cell.startswith(name + "_")), None)


def direction(cell, port):
    """(DIRECTION, USE) of a cell's port, or None where the library does not say."""
    if port in SUPPLIES:
        return SUPPLIES[port]
    return DIRECTIONS.get(family(cell), {}).get(port)


def netlist_ports(netlist, cell):
    """Port order of a cell's subcircuit in a SPICE netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LefError(f"{netlist} is missing, so the ports of {cell} are unknown; run make netlists")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not found:
        raise LefError(f"{netlist} has no subcircuit {cell}")
    ports = []
    for word in found.group(1).split():
        if "=" in word:
            break
        ports.append(word)
    if not ports:
        raise LefError(f"the subcircuit {cell} in {netlist} has no ports")
    return ports


def read_layout(gds, cell):
    """Port names and bounding box in um of a layout.

    The ports are the labels of its top cell on a pin layer, each over a pin shape.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds} is missing; run make layouts")
    if gds.stat().st_size == 0:
        raise LefError(f"{gds} is empty")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds} cannot be read: {error}") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise LefError(f"{gds} must hold exactly one top cell {cell}, but its top cells are {tops or 'none'}")

    top = layout.cell(cell)
    names = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in PIN_LAYERS:
            continue
        shapes = list(top.shapes(index).each())
        boxes = [shape.bbox() for shape in shapes if not shape.is_text()]
        for shape in shapes:
            if not shape.is_text():
                continue
            if not any(box.contains(shape.text.position()) for box in boxes):
                raise LefError(f"{gds}: label {shape.text_string} on {info.layer}/{info.datatype} "
                               "has no pin shape under it")
            names.append(shape.text_string)
    if not names:
        raise LefError(f"{gds}: {cell} has no pin labels")
    box = top.dbbox()
    return sorted(set(names)), (box.left, box.bottom, box.right, box.top)


def tcl_script(cell, gds, lef, ports, bbox):
    lines = [
        f"gds read {{{gds}}}",
        f"if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{error \"no cell {cell} in the GDS\"}}",
        f"load {{{cell}}}",
        "select top cell",
    ]
    for index, port in enumerate(ports, 1):
        lines.append(f"if {{[port {{{port}}} exists] != 1}} {{error \"no port {port} in {cell}\"}}")
        lines.append(f"port {{{port}}} index {index}")
        known = direction(cell, port)
        if known:
            lines.append(f"port {{{port}}} class {PORT_CLASSES[known[0]]}")
            lines.append(f"port {{{port}}} use {known[1].lower()}")
    # Magic grows pwell 130 nm around every tap and diffusion, 5 nm past the implant that
    # bounds the GDS, so the wells are left out and the macro takes the GDS's own box
    left, bottom, right, top = bbox
    lines.append("units internal")
    lines.append(f"box values {left:.3f}um {bottom:.3f}um {right:.3f}um {top:.3f}um")
    lines.append("property FIXED_BBOX [box values]")
    # pin geometry is the pin shape alone, so the level above joins a port only where it is
    # labelled; the rest of every net goes into OBS
    lines.append(f"lef write {{{lef}}} -pinonly -nomaster")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


NUMBER = r"(-?\d+(?:\.\d+)?)"


def read_lef(text):
    """Macro name, ORIGIN, SIZE and each PIN's DIRECTION, USE and count of RECTs, from one macro's LEF."""
    macros = re.findall(r"(?m)^MACRO (\S+)\s*$", text)
    if len(macros) != 1:
        raise LefError(f"expected one MACRO, found {len(macros)}")
    macro = macros[0]
    if not re.search(rf"(?m)^END {re.escape(macro)}\s*$", text):
        raise LefError(f"{macro} is not closed")
    origin = re.search(rf"(?m)^\s*ORIGIN {NUMBER} {NUMBER} ;", text)
    size = re.search(rf"(?m)^\s*SIZE {NUMBER} BY {NUMBER} ;", text)
    if not origin or not size:
        raise LefError(f"{macro} has no ORIGIN or no SIZE")

    pins = {}
    for match in re.finditer(r"(?ms)^  PIN (\S+)\s*$(.*?)^  END \1\s*$", text):
        name, body = match.groups()
        if name in pins:
            raise LefError(f"{macro} has PIN {name} twice")
        found = {key: re.search(rf"(?m)^\s*{key} (\S+) ;", body) for key in ("DIRECTION", "USE")}
        pins[name] = {
            "direction": found["DIRECTION"] and found["DIRECTION"].group(1),
            "use": found["USE"] and found["USE"].group(1),
            "rects": len(re.findall(r"(?m)^\s*RECT ", body)),
        }
    if len(pins) != len(re.findall(r"(?m)^  PIN ", text)):
        raise LefError(f"{macro} has a PIN that is not closed")
    return {
        "macro": macro,
        "origin": (float(origin.group(1)), float(origin.group(2))),
        "size": (float(size.group(1)), float(size.group(2))),
        "pins": pins,
    }


def check_lef(text, cell, ports, bbox):
    """Refuse a LEF that is not the layout's box, lacks a port or holds another, or
    misses a direction that the library gives."""
    lef = read_lef(text)
    if lef["macro"] != cell:
        raise LefError(f"the LEF holds MACRO {lef['macro']}, not {cell}")
    left, bottom, right, top = bbox
    expected = (round(-left, 3), round(-bottom, 3), round(right - left, 3), round(top - bottom, 3))
    if tuple(round(value, 3) for value in (*lef["origin"], *lef["size"])) != expected:
        raise LefError(f"{cell}: ORIGIN {lef['origin']} and SIZE {lef['size']} are not the layout's box {bbox}")

    missing = [port for port in ports if port not in lef["pins"]]
    extra = [pin for pin in lef["pins"] if pin not in ports]
    if missing or extra:
        raise LefError(f"{cell}: the LEF lacks PIN {' '.join(missing) or '-'} and has extra PIN {' '.join(extra) or '-'}")
    if list(lef["pins"]) != list(ports):
        raise LefError(f"{cell}: the PINs are in the order {' '.join(lef['pins'])}, not {' '.join(ports)}")
    for port in ports:
        pin = lef["pins"][port]
        if not pin["rects"]:
            raise LefError(f"{cell}: PIN {port} has no geometry")
        known = direction(cell, port)
        if known and (pin["direction"], pin["use"]) != known:
            raise LefError(f"{cell}: PIN {port} is {pin['direction']} {pin['use']}, not {' '.join(known)}")
    return lef


def write(cell, gds, out, ports=None, kit=None):
    """Write a cell's LEF from its GDS with Magic and return its path.

    ports, where given, are the ports that the cell must have, in the order of the PINs.
    An old LEF is removed first, so a failed run leaves none behind.
    """
    out = Path(out)
    out.unlink(missing_ok=True)
    labels, bbox = read_layout(gds, cell)
    if ports is None:
        ports = labels
    missing = [port for port in ports if port not in labels]
    extra = [label for label in labels if label not in ports]
    if missing:
        raise LefError(f"{cell}: port {' '.join(missing)} has no pin label in {gds}")
    if extra:
        raise LefError(f"{cell}: label {' '.join(extra)} in {gds} is no port of the cell")
    for port in ports:
        if direction(cell, port) is None:
            print(f"alnrfcells.lef: {cell}: the library gives no direction for {port}, "
                  "so its PIN has none", file=sys.stderr)

    magicrc, _ = devices.kit_paths(kit)
    magic = shutil.which("magic")
    if not magic:
        raise LefError("magic is not on PATH")
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{cell}.", dir=out.parent) as work:
        work = Path(work).resolve()
        partial = work / f"{cell}.lef"
        script = work / "lef.tcl"
        script.write_text(tcl_script(cell, Path(gds).resolve(), partial, ports, bbox))
        started = time.time()
        run = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
        )
        log = run.stdout + run.stderr
        tail = "\n".join(log.strip().splitlines()[-8:])
        # Magic exits 0 after a Tcl error, so only a new file that is not empty counts
        if run.returncode != 0 or not partial.is_file():
            raise LefError(f"Magic wrote no LEF for {cell} (exit {run.returncode}):\n{tail}")
        if partial.stat().st_mtime < started - 1:
            raise LefError(f"Magic left a stale LEF for {cell}:\n{tail}")
        text = partial.read_text()
        if not text.strip():
            raise LefError(f"Magic wrote an empty LEF for {cell}:\n{tail}")
        check_lef(text, cell, ports, bbox)
        header = f"# written by {COMMAND} from {Path(gds).name}, copied to lef/ by make lef-update\n"
        partial.write_text(header + text)
        os.replace(partial, out)
    return out


def remove_strays(folder, names):
    """Remove every LEF in a folder but those of the named cells.

    A cell that has left the library would otherwise keep its LEF among the built ones.
    """
    folder = Path(folder)
    if folder.is_dir():
        for old in sorted(folder.glob("*.lef")):
            if old.stem not in names:
                old.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alnrfcells.lef", description="write the LEF views of the library's cells")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    parser.add_argument("--gds", default=str(GDS_DIR), help="folder of the cells' GDS")
    parser.add_argument("--out", default=str(LEF_DIR))
    parser.add_argument("--netlist", default=str(NETLIST), help="schematic netlist that gives each cell's ports")
    parser.add_argument("--kit", default=None)
    args = parser.parse_args(argv)
    names = args.cells or list(cells.SIZES)
    unknown = [name for name in names if name not in cells.SIZES and name not in STAGE_CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    out = Path(args.out)
    if not args.cells:
        remove_strays(out, names + list(STAGE_CELLS))
    try:
        for name in names:
            ports = netlist_ports(args.netlist, name)
            print(write(name, Path(args.gds) / f"{name}.gds", out / f"{name}.lef", ports, args.kit))
    except (LefError, devices.DeviceError, subprocess.TimeoutExpired) as error:
        print(f"alnrfcells.lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
