"""xschem wrapper symbols of drawn primitives, for LVS of cells that are not among the sized ones."""

import argparse
import re
import sys
from pathlib import Path

from . import mim as mim_module
from . import pair as pair_module
from .cells import SYMBOLS, CaseError, load_cases
from .devices import parameter_text
from .guard import TEST_DEVICES
from .mirror import unit_counts


def _pair(params):
    nf = params.get("nf", 4)
    order = pair_module.unit_order(nf)
    if params.get("split"):
        runs = 1 + sum(a != b for a, b in zip(order, order[1:]))
        return "pair_split", {"w": params["w"], "l": params["l"], "fingers": nf, "dummies": runs + 1}
    return "pair", {"w": params["w"], "l": params["l"], "fingers": nf, "dummies": 2}


def _mirror(params):
    counts = unit_counts(params["diode"], params["ratios"])
    device = params.get("device", "nfet_01v8_lvt")
    switch = params.get("switch")
    template = {"w": params["w"], "l": params["l"], "diode": 2 * counts[0]}
    template.update({f"out{k}": 2 * count for k, count in enumerate(counts[1:], 1)})
    template["dummies"] = 2

    # each schematic holds one device type, one switch type and one number of outputs
    outputs = len(counts) - 1
    if switch:
        switch_device = switch.get("device", "nfet_01v8_lvt")
        schematics = {("nfet_01v8_lvt", 2): "mirror_switch", ("nfet_01v8", 2): "mirror_replica",
                      ("nfet_01v8", 1): "mirror_replica_single"}
        schematic = schematics.get((switch_device, outputs)) if device == "nfet_01v8" else None
        if schematic is None:
            raise ValueError(f"no mirror schematic has {device} with a {switch_device} switch and "
                             f"{outputs} outputs")
        template.update({"switch_w": switch["w"], "switch_l": switch["l"], "switch_nf": switch.get("nf", 1)})
        return schematic, template
    if device == "nfet_01v8_lvt" and outputs == 2:
        return "mirror", template
    if device == "nfet_01v8" and outputs == 1:
        return "mirror_single", template
    raise ValueError(f"no mirror schematic has {device} with {outputs} outputs and no switch")


def _resistors(params):
    kind = params["kind"]
    segments = params["segments"]
    # the schematics draw the kit's three-terminal symbol, and res_generic_po's model has two
    if kind == "res_generic_po":
        raise ValueError("no resistor-array schematic holds res_generic_po")
    base, _, code = kind.rpartition("_")
    width = float(code.replace("p", "."))
    if params.get("join", "parallel") == "series":
        if segments != 2:
            raise ValueError(f"the series schematic holds two segments a half, not {segments}")
        symbol = "resistors_series"
    else:
        symbol = "resistors"
    return symbol, {"kind": base, "w": width, "l": params["l"], "segments": segments, "dummies": 2}


def _mim(params):
    counts = tuple(params["counts"])
    schematics = {1: "mim1", 2: "mim", 3: "mim3"}
    if len(counts) not in schematics:
        raise ValueError(f"no MIM schematic holds {len(counts)} capacitors")
    rows, columns, _ = mim_module.plan(counts, params.get("rows"), params.get("columns"))
    template = {"w": params["w"], "l": params["l"]}
    template.update({f"n{k}": count for k, count in enumerate(counts, 1)})
    template["dummies"] = (rows + 2) * (columns + 2) - sum(counts)
    return schematics[len(counts)], template


def _ladder(params):
    template = {"l": params["l"]}
    for k, (width, fingers) in enumerate(zip(params["w"], params["nf"]), 1):
        template.update({f"w{k}": width, f"nf{k}": fingers})
    return "ladder", template


def _guard_ring(params):
    kind = params["kind"]
    test = TEST_DEVICES[kind]
    return f"ring_{kind}", {"w": test["w"], "l": test["l"], "inner_width": params["inner_width"],
                            "inner_height": params["inner_height"], "rows": params.get("rows", 1)}


TEMPLATES = {"pair": _pair, "mirror": _mirror, "resistors": _resistors, "mim": _mim, "ladder": _ladder,
             "guard_ring": _guard_ring}


def template(function, params):
    """The schematic (without .sch) and the template parameters of a primitive drawn with params."""
    return TEMPLATES[function.__name__](params)


def template_text(values):
    words = ["name=x1"]
    for key, value in values.items():
        words.append(f"{key}={parameter_text(value)}")
    return " ".join(words)


def symbol_text(schematic, values, symbols=SYMBOLS):
    """A wrapper symbol: the schematic's own symbol with these values and the schematic named."""
    base = (symbols / f"{schematic}.sym").read_text()
    line = re.compile(r'^template="[^"]*"$', re.M)
    if len(line.findall(base)) != 1:
        raise ValueError(f"{schematic}.sym has no single template line")
    return line.sub(lambda _: f'template="{template_text(values)}"\nschematic={schematic}.sch', base, count=1)


def write(cases, out, top, title, symbols=SYMBOLS):
    """One wrapper symbol a cell and the schematic top.sch that places them all, in the folder out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 0 -100 0 0 0.3 0.3 {{}}"]
    for index, (name, (function, params)) in enumerate(cases.items(), 1):
        schematic, values = template(function, params)
        (out / f"{name}.sym").write_text(symbol_text(schematic, values, symbols))
        lines.append(f"C {{{name}.sym}} {200 * ((index - 1) % 5)} {300 * ((index - 1) // 5)} 0 0 {{name=x{index}}}")
    path = out / f"{top}.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alnrfcells.wrappers",
                                     description="xschem wrapper symbols of the cells of a case file")
    parser.add_argument("cases")
    parser.add_argument("--out", required=True, help="folder of the symbols and the schematic")
    parser.add_argument("--top", required=True, help="name of the schematic that places every cell")
    args = parser.parse_args(argv)
    try:
        cells, _ = load_cases(args.cases)
        print(write(cells, args.out, args.top, f"cells of {args.cases}, written by alnrfcells.wrappers"))
    except (CaseError, ValueError, KeyError) as error:
        print(f"alnrfcells.wrappers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
