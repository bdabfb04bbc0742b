"""The library's sized cells and the command that builds their layouts."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import devices
from .guard import guard_ring
from .ladder import ladder
from .layout import new_layout, write_gds
from .mirror import mirror
from .mim import mim
from .pair import pair
from .resistors import resistors

SIZES = {
    "pair_s": (pair, {"w": 2.0, "l": 0.15, "nf": 4}),
    "pair_m": (pair, {"w": 4.0, "l": 0.15, "nf": 8}),
    "pair_l": (pair, {"w": 4.0, "l": 0.15, "nf": 16}),
    "pair_split_s": (pair, {"w": 2.0, "l": 0.15, "nf": 4, "split": True}),
    "pair_split_m": (pair, {"w": 4.0, "l": 0.15, "nf": 8, "split": True}),
    "pair_split_l": (pair, {"w": 4.0, "l": 0.15, "nf": 16, "split": True}),
    "mirror_s": (mirror, {"w": 2.0, "l": 0.5, "diode": 2, "ratios": (1, 1), "device": "nfet_01v8_lvt"}),
    "mirror_m": (mirror, {"w": 2.0, "l": 1.0, "diode": 2, "ratios": (2, 2), "device": "nfet_01v8",
                          "switch": {"w": 2.0, "l": 0.15, "nf": 2}}),
    "mirror_l": (mirror, {"w": 2.0, "l": 2.0, "diode": 1, "ratios": (8,), "device": "nfet_01v8"}),
    "resistors_s": (resistors, {"kind": "res_xhigh_po_0p35", "l": 0.71, "segments": 2, "join": "series"}),
    "resistors_m": (resistors, {"kind": "res_xhigh_po_0p35", "l": 7.1, "segments": 4, "join": "parallel"}),
    "resistors_l": (resistors, {"kind": "res_high_po_2p85", "l": 3.66, "segments": 4, "join": "parallel"}),
    "mim_s": (mim, {"w": 5.0, "l": 5.0, "counts": (2, 2)}),
    "mim_m": (mim, {"w": 10.0, "l": 10.0, "counts": (4, 8)}),
    "mim_l": (mim, {"w": 11.0, "l": 11.0, "counts": (16, 8, 4), "columns": 7}),
    "ladder_s": (ladder, {"w": (0.42, 0.6, 0.84), "l": 1.0, "nf": (1, 1, 1)}),
    "ladder_m": (ladder, {"w": (0.42, 0.45, 0.48), "l": 0.5, "nf": (1, 1, 1)}),
    "ladder_l": (ladder, {"w": (0.6, 0.6, 0.6), "l": 0.35, "nf": (1, 3, 5)}),
    "ring_p_s": (guard_ring, {"kind": "p", "inner_width": 4.0, "inner_height": 4.0, "rows": 1}),
    "ring_p_m": (guard_ring, {"kind": "p", "inner_width": 12.0, "inner_height": 8.0, "rows": 1}),
    "ring_p_l": (guard_ring, {"kind": "p", "inner_width": 30.0, "inner_height": 16.0, "rows": 2}),
    "ring_n_s": (guard_ring, {"kind": "n", "inner_width": 4.0, "inner_height": 4.0, "rows": 1}),
    "ring_n_m": (guard_ring, {"kind": "n", "inner_width": 12.0, "inner_height": 8.0, "rows": 1}),
    "ring_n_l": (guard_ring, {"kind": "n", "inner_width": 30.0, "inner_height": 16.0, "rows": 2}),
}


FAMILIES = {"pair": pair, "mirror": mirror, "resistors": resistors, "mim": mim, "ladder": ladder,
            "guard_ring": guard_ring}

# list parameters of a case file that the primitives take as tuples
TUPLES = ("ratios", "counts", "w", "nf")

# the families' xschem symbols and schematics, which a case cell's own wrapper must not shadow
SYMBOLS = Path(__file__).resolve().parents[2] / "xschem" / "primitives"


class CaseError(ValueError):
    pass


def load_cases(path):
    """Cells of a case file: {name: (function, params)} for [[cell]], and the [[refused]] entries.

    A cell is {name, family, params}; a refused entry is {family, params, message}, a
    parameter set that the family must refuse with that message.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from None
    unknown = set(data) - {"cell", "refused"}
    if unknown or not data.get("cell"):
        raise CaseError(f"{path}: needs [[cell]] entries, and takes only [[cell]] and [[refused]]")

    def entry(item, keys, where):
        if not isinstance(item, dict) or set(item) != keys:
            raise CaseError(f"{path}: {where} needs exactly {', '.join(sorted(keys))}")
        if item["family"] not in FAMILIES:
            raise CaseError(f"{path}: {where}: unknown family {item['family']!r}")
        if not isinstance(item["params"], dict):
            raise CaseError(f"{path}: {where}: params is not a table")
        params = {key: tuple(value) if key in TUPLES and isinstance(value, list) else value
                  for key, value in item["params"].items()}
        return FAMILIES[item["family"]], params

    found = {}
    for index, item in enumerate(data["cell"], 1):
        function, params = entry(item, {"name", "family", "params"}, f"cell {index}")
        name = item["name"]
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise CaseError(f"{path}: cell {index}: {name!r} is not a cell name")
        if name in found or name in SIZES:
            raise CaseError(f"{path}: cell {name} is named twice")
        if (SYMBOLS / f"{name}.sym").exists() or (SYMBOLS / f"{name}.sch").exists():
            raise CaseError(f"{path}: cell {name} is named like a schematic of xschem/primitives, "
                            "which xschem would take for its wrapper")
        found[name] = (function, params)
    refused = []
    for index, item in enumerate(data.get("refused", []), 1):
        function, params = entry(item, {"family", "params", "message"}, f"refused entry {index}")
        refused.append((function, params, item["message"]))
    return found, refused


def build(name, out_dir="build/gds", device_dir=devices.DEVICE_DIR, kit=None, sizes=SIZES):
    function, params = sizes[name]
    layout = new_layout()
    primitive = function(name=name, layout=layout, kit=kit, device_dir=device_dir, **params)
    return write_gds(layout, primitive.cell, Path(out_dir) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alnrfcells", description="build the library's layouts")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--devices", default=str(devices.DEVICE_DIR))
    parser.add_argument("--kit", default=None)
    parser.add_argument("--cases", help="build the cells of this case file instead of the sized cells")
    args = parser.parse_args(argv)
    try:
        sizes = load_cases(args.cases)[0] if args.cases else SIZES
    except CaseError as error:
        print(f"alnrfcells: {error}", file=sys.stderr)
        return 1
    names = args.cells or list(sizes)
    unknown = [n for n in names if n not in sizes]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    try:
        for name in names:
            print(build(name, args.out, args.devices, args.kit, sizes))
    except (devices.DeviceError, ValueError) as error:
        print(f"alnrfcells: {error}", file=sys.stderr)
        return 1
    return 0
