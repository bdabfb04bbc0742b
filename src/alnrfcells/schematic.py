"""Sized xschem views of rf_vga, written from the drawn stage and the sizes file.

    python3 -m alnrfcells.schematic [--sizes xschem/rf_vga/sizes.spice] [--out build/xschem/rf_vga]

The folder SIZED under --out gets a wrapper symbol of every primitive at the amplifier's sizes and
stage1 to stage5, the drawn stage.sch with each primitive swapped for its sized wrapper. The drawn
rf_vga.sch and stage.sch are copied beside it, so xschem netlists the block from one folder.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

from . import sizing, wrappers
from .cells import SYMBOLS

DRAWN = Path(__file__).resolve().parents[2] / "xschem" / "rf_vga"
OUT = Path("build/xschem/rf_vga")
SIZED = "sized"
GENERATOR = "python3 -m alnrfcells.schematic"
STAGES = range(1, 6)
STAGE_ROLES = ("pair", "load", "ladder", "switch", "cj", "mirror")
INSTANCE = re.compile(r"^C \{(?P<symbol>[\w.]+)\.sym\} (?P<place>[-\d.]+ [-\d.]+ \d \d) "
                      r"\{name=(?P<name>\w+) role=(?P<role>\w+)\}$")


class SchematicError(ValueError):
    pass


def note(text, what):
    """The generator's note as a text object after the file's header blocks."""
    marker = "E {}\n"
    if marker not in text:
        raise SchematicError(f"{what} has no E block to follow")
    line = f"T {{written by {GENERATOR} {what}; do not edit}} -40 -70 0 0 0.15 0.15 {{}}\n"
    return text.replace(marker, marker + line, 1)


def stage_schematic(drawn, k, parts):
    """The drawn stage with every role swapped for stage k's sized wrapper."""
    found = set()
    lines = []
    for number, line in enumerate(drawn.splitlines(), 1):
        match = INSTANCE.match(line)
        if line.startswith("C {") and "role=" in line and not match:
            raise SchematicError(f"stage.sch, line {number}: cannot read {line!r}")
        if match:
            role = match["role"]
            if role not in STAGE_ROLES:
                raise SchematicError(f"stage.sch, line {number}: unknown role {role}")
            part = f"{role}{k}"
            family, _ = wrappers.template(*parts[part])
            if family != match["symbol"]:
                raise SchematicError(f"stage.sch, line {number}: {role} is drawn as {match['symbol']}, "
                                     f"but stage {k}'s {role} is a {family}")
            found.add(role)
            line = f"C {{{part}.sym}} {match['place']} {{name={match['name']}}}"
        lines.append(line)
    missing = [role for role in STAGE_ROLES if role not in found]
    if missing:
        raise SchematicError(f"stage.sch draws no {', '.join(missing)}")
    return note("\n".join(lines) + "\n", f"from stage.sch at stage {k}'s sizes")


def stage_symbol(drawn, k):
    line = re.compile(r'^template="[^"]*"$', re.M)
    if len(line.findall(drawn)) != 1:
        raise SchematicError("stage.sym has no single template line")
    text = line.sub(lambda _: f'template="name=x{k}"\nschematic=stage{k}.sch', drawn, count=1)
    return note(text, f"from stage.sym for stage{k}.sch")


def write(sizes, out=OUT, drawn=DRAWN, symbols=SYMBOLS):
    """Every sized view under out/SIZED and the drawn schematics in out; returns the written paths."""
    out = Path(out)
    folder = out / SIZED
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    parts = sizing.primitives(sizes)
    written = []
    for name, (function, params) in parts.items():
        schematic, values = wrappers.template(function, params)
        text = note(wrappers.symbol_text(schematic, values, symbols), f"from {schematic}.sym at the sizes of sizes.spice")
        written.append(folder / f"{name}.sym")
        written[-1].write_text(text)
    stage = (drawn / "stage.sch").read_text()
    symbol = (drawn / "stage.sym").read_text()
    for k in STAGES:
        written.append(folder / f"stage{k}.sch")
        written[-1].write_text(stage_schematic(stage, k, parts))
        written.append(folder / f"stage{k}.sym")
        written[-1].write_text(stage_symbol(symbol, k))
    for name in ("rf_vga.sch", "stage.sch"):
        shutil.copyfile(drawn / name, out / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR.split()[-1], description="sized xschem views of rf_vga")
    parser.add_argument("--sizes", default=str(sizing.SIZES))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        written = write(sizing.read_sizes(args.sizes), args.out)
    except (SchematicError, sizing.SizingError, ValueError, KeyError, OSError) as error:
        print(f"alnrfcells.schematic: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(written)} sized views in {Path(args.out) / SIZED}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
