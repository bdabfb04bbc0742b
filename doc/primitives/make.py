#!/usr/bin/env python3
"""Layout pictures and figure tables of the primitives manual, from one signoff run and its GDS files.

    python3 doc/primitives/make.py RUN GDS --run DESCRIPTION

RUN is the run's folder (build/signoff/primitives), GDS the folder of the layouts
that the run read, and DESCRIPTION names the run in the tables and their heading.
"""

import argparse
import hashlib
import json
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from alnrfcells.cells import SIZES

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

LIMITS = ROOT / "signoff" / "primitives.limits.toml"
WIDTH = 640
MARGIN = 0.06

# every testbench echoes this line ahead of a cell's figures
CELL_LINE = re.compile(r"^figures of (\S+)\s*$")


class DocError(RuntimeError):
    pass


@dataclass(frozen=True)
class Family:
    bench: str | None
    cells: tuple
    extras: tuple = ()
    spread: tuple = ()


# extras are (figure, heading, unit) read from the tt log beside the
# specification rows, spread the same read at every corner into a table of its
# own, and a family without a bench gets the layout table alone
FAMILIES = {
    "pair": Family("pair", ("pair_s", "pair_m", "pair_l", "pair_split_s", "pair_split_m", "pair_split_l")),
    "mirror": Family("mirror", ("mirror_s", "mirror_m", "mirror_l")),
    "resistors": Family("resistors", ("resistors_s", "resistors_m", "resistors_l"),
                        (("half_a_ohm", "R_A at tt", "ohm"), ("half_b_ohm", "R_B at tt", "ohm")),
                        (("half_a_ohm", "R_A", "ohm"),)),
    "mim": Family("mim", ("mim_s", "mim_m", "mim_l")),
    "ladder": Family("ladder", ("ladder_s", "ladder_m", "ladder_l"),
                     (("r011_kohm", "R at 011, tt", "kohm"), ("r001_kohm", "R at 001, tt", "kohm"),
                      ("r000_kohm", "R at 000, tt", "kohm")),
                     (("r000_kohm", "R at 000", "kohm"),)),
    "ring": Family(None, ("ring_p_s", "ring_p_m", "ring_p_l", "ring_n_s", "ring_n_m", "ring_n_l")),
}

# fallback when the kit's layer properties do not load: (layer, datatype, colour, dither pattern)
COLOURS = {
    "nwell": (64, 20, 0x268c6b, 1),
    "diff": (65, 20, 0x00cc66, 5),
    "tap": (65, 44, 0x00a050, 9),
    "poly": (66, 20, 0xff0000, 9),
    "li": (67, 20, 0xffa040, 13),
    "met1": (68, 20, 0x0000ff, 5),
    "met2": (69, 20, 0xff00ff, 9),
    "met3": (70, 20, 0x00bfbf, 13),
    "met4": (71, 20, 0x7f00ff, 5),
    "met5": (72, 20, 0xd9cc00, 9),
    "capm": (89, 44, 0x008080, 2),
}
PIN_DATATYPE = 16

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-visible": "true",
    "text-color": "#000000",
    "text-font": "0",
    "default-font-size": "2",
}


def kit_layer_properties():
    kit = os.environ.get("PDK") or "sky130A"
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) / kit / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"


# specification

def load_spec(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise DocError(f"{path}: no specification")
    spec = tomllib.loads(path.read_text())
    corners = [corner["name"] for corner in spec.get("corner", [])]
    if "tt" not in corners:
        raise DocError(f"{path}: no tt corner among {corners}")
    return corners, spec.get("spec", [])


def bench_rows(rows, bench):
    """The bench's figure rows and sigma rows of the specification."""
    figures, sigmas = [], []
    for row in rows:
        name, _, figure = row["figure"].partition(".")
        if name != bench:
            continue
        statistic = row.get("statistic")
        if statistic is None:
            if ("max" in row) == ("min" in row):
                raise DocError(f"row {row['name']} needs exactly one of max and min for a worst value")
            figures.append(row)
        elif statistic == "sigma":
            if "samples" not in row:
                raise DocError(f"row {row['name']} gives no sample count")
            sigmas.append(row)
        else:
            raise DocError(f"row {row['name']}: statistic {statistic!r} is not one the manual shows")
    if not figures:
        raise DocError(f"bench {bench} has no row in the specification")
    return figures, sigmas


def limit_text(row):
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def worst(values, row):
    """The worst of {corner: value} under the row's limit and its corner; the first corner wins a tie."""
    if not values:
        raise DocError(f"row {row['name']}: no values")
    pick = max if "max" in row else min
    corner = pick(values, key=values.get)
    return values[corner], corner


# run logs

def read_cells(log, figure, cells):
    """The figure's value for each of the cells, in the order given, each from the lines under its name."""
    line_format = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    starts = re.compile(rf"^{re.escape(figure)}\b")
    printed = []
    cell = None
    for line in Path(log).read_text().splitlines():
        named = CELL_LINE.match(line)
        if named:
            cell = named.group(1)
            continue
        if not starts.match(line):
            continue
        match = line_format.match(line)
        if not match:
            raise DocError(f"{log}: cannot read {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise DocError(f"{log}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise DocError(f"{log}: {figure} {value} is not a number")
        printed.append((cell, value))
    if len(printed) != len(cells):
        raise DocError(f"{log}: {figure} printed {len(printed)} times, {len(cells)} expected")

    found = {}
    for cell, value in printed:
        if cell is None:
            raise DocError(f"{log}: {figure} is printed before any 'figures of CELL' line")
        if cell not in cells:
            raise DocError(f"{log}: {figure} is printed for {cell}, which is not one of {', '.join(cells)}")
        if cell in found:
            raise DocError(f"{log}: {figure} is printed twice for {cell}")
        found[cell] = value
    return [found[name] for name in cells]


def read_log(run, bench, corner, figure, cells):
    log = Path(run) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise DocError(f"{log}: missing")
    return read_cells(log, figure, cells)


@dataclass
class Figures:
    columns: list
    table: dict
    worst: dict
    rows: list
    sigma_figures: list
    corners: list
    spread: dict = None


def sigma_columns(report, rows, cells):
    """{heading: {cell: sigma}} from the run's report, a column for each figure that the rows take per cell."""
    columns = {}
    for row in rows:
        cell = row.get("cell")
        if cell not in cells:
            raise DocError(f"row {row['name']} is for {cell}, which is not one of {', '.join(cells)}")
        figure = row["figure"].partition(".")[2]
        if not figure.endswith(f"_{cell}"):
            raise DocError(f"row {row['name']}: figure {figure} does not end in its cell's name")
        key = f"spec.{row['name']}"
        if key not in report["figures"]:
            raise DocError(f"the run's report has no figure {key}")
        heading = (figure.removesuffix(f"_{cell}"), f"sigma, {row['samples']} samples at tt ({row.get('unit', '')})")
        column = columns.setdefault(heading, {})
        if cell in column:
            raise DocError(f"two rows give the sigma of {heading[0]} for {cell}")
        column[cell] = report["figures"][key]
    for (figure, _), column in columns.items():
        missing = [cell for cell in cells if cell not in column]
        if missing:
            raise DocError(f"no row gives the sigma of {figure} for {' '.join(missing)}")
    return columns


def characterise(run, family, corners, rows, report):
    """Each cell's entries under the column headings, and its worst value and corner for each row."""
    figure_rows, sigma_rows = bench_rows(rows, family.bench)
    cells = family.cells
    result = Figures([], {cell: {} for cell in cells}, {}, figure_rows, [], list(corners))

    for row in figure_rows:
        figure = row["figure"].partition(".")[2]
        by_corner = {corner: read_log(run, family.bench, corner, figure, cells) for corner in corners}
        unit = row.get("unit", "")
        prefix = f"{row['name']} " if len(figure_rows) > 1 else ""
        headings = [f"{prefix}tt ({unit})", f"{prefix}worst ({unit})", f"{prefix}corner", f"{prefix}limit ({unit})"]
        result.columns += headings
        for index, cell in enumerate(cells):
            value, corner = worst({c: by_corner[c][index] for c in corners}, row)
            result.worst[(cell, row["name"])] = (value, corner)
            entries = [number(by_corner["tt"][index]), number(value), corner, limit_text(row)]
            result.table[cell].update(zip(headings, entries))

    for (figure, heading), found in sigma_columns(report, sigma_rows, cells).items():
        result.columns.append(heading)
        result.sigma_figures.append(figure)
        for cell in cells:
            result.table[cell][heading] = number(found[cell])

    for figure, heading, unit in family.extras:
        values = read_log(run, family.bench, "tt", figure, cells)
        heading = f"{heading} ({unit})"
        result.columns.append(heading)
        for cell, value in zip(cells, values):
            result.table[cell][heading] = number(value)

    result.spread = {}
    for figure, heading, unit in family.spread:
        by_corner = {corner: read_log(run, family.bench, corner, figure, cells) for corner in corners}
        result.spread[(heading, unit)] = {cell: {corner: by_corner[corner][index] for corner in corners}
                                          for index, cell in enumerate(cells)}
    return result


def spread_rows(values, corners):
    """A cell's value at each corner, then its highest over its lowest."""
    rows = []
    for cell, by_corner in values.items():
        lowest, highest = min(by_corner.values()), max(by_corner.values())
        if lowest <= 0:
            raise DocError(f"{cell}: a value of {lowest:g} has no ratio over the corners")
        rows.append([cell] + [number(by_corner[corner]) for corner in corners] + [number(highest / lowest)])
    return rows


def cross_check(report, figures):
    """Hold the worst over the bench's cells to the run's own figure for each row."""
    for row in figures.rows:
        key = f"spec.{row['name']}"
        if key not in report["figures"]:
            raise DocError(f"the run's report has no figure {key}")
        found = [value for (cell, name), (value, _) in figures.worst.items() if name == row["name"]]
        mine = max(found) if "max" in row else min(found)
        theirs = report["figures"][key]
        if not math.isclose(mine, theirs, rel_tol=1e-6, abs_tol=1e-12):
            raise DocError(f"worst {row['name']} read from the logs is {mine:g}, the run's report says {theirs:g}")


# report

def load_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DocError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DocError(f"{path}: {error}") from None
    for key in ("name", "figures", "checks", "inputs"):
        if key not in report:
            raise DocError(f"{path}: no {key!r} section")
    if report["name"] != "primitives":
        raise DocError(f"{path} is a run of {report['name']!r}, not of the primitives configuration")
    return report


def check_item(report, check, cell):
    items = report["checks"].get(check, {}).get("items")
    if items is None:
        raise DocError(f"the run's report has no {check} check")
    found = [item["status"] for item in items if item.get("name") == cell]
    if len(found) != 1:
        raise DocError(f"the run's {check} check has {len(found)} items for {cell}")
    return found[0]


def layout_rows(report, cells):
    rows = {}
    for cell in cells:
        entries = []
        for key in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
            if key not in report["figures"]:
                raise DocError(f"the run's report has no figure {key}")
            entries.append(number(report["figures"][key]))
        entries += [check_item(report, "drc", cell), check_item(report, "lvs", cell)]
        rows[cell] = entries
    return rows


def gds_file(report, gds_dir, cell):
    """The cell's GDS, held to the hash that the run recorded for it."""
    gds = Path(gds_dir) / f"{cell}.gds"
    if not gds.is_file():
        raise DocError(f"{gds}: missing")
    recorded = [digest for path, digest in report["inputs"].items() if Path(path).name == gds.name]
    if len(recorded) != 1:
        raise DocError(f"the run's report records {len(recorded)} inputs named {gds.name}")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != recorded[0]:
        raise DocError(f"{gds} is not the file that the run read")
    return gds


# pictures

def top_cell(layout, gds, cell):
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise DocError(f"{gds}: top cells {tops}, expected {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DocError(f"{gds}: {cell} is empty")
    return box


def check_gds(gds, cell):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DocError(f"{gds}: {error}") from None
    top_cell(layout, gds, cell)


def fixed_layers(view):
    import klayout.lay as lay

    view.clear_layers()
    for name, (layer, datatype, colour, dither) in COLOURS.items():
        purposes = [(name, datatype, dither)]
        if name.startswith("met"):
            purposes.append((f"{name}.pin", PIN_DATATYPE, 1))
        for label, purpose, pattern in purposes:
            node = lay.LayerPropertiesNode()
            node.source = f"{layer}/{purpose}@1"
            node.name = label
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = pattern
            view.insert_layer(view.end_layers(), node)


def render(gds, cell, png, layer_properties=None):
    """Draw the cell to png, WIDTH pixels wide; returns True when the kit's layer properties were used."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DocError(f"{gds}: {error}") from None
    box = top_cell(view.cellview(index).layout(), gds, cell)

    kit = True
    try:
        view.load_layer_props(str(layer_properties or kit_layer_properties()))
    except RuntimeError as error:
        print(f"make.py: {error}; {cell} is drawn with the fixed colour table", file=sys.stderr)
        fixed_layers(view)
        kit = False
    view.max_hier()

    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(WIDTH * box.height() / box.width()))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 1, 1, 0, db.DBox(box), False)
    if not png.is_file() or png.stat().st_size == 0:
        raise DocError(f"{png}: no picture written")
    return kit


# rst

def number(value):
    """Four significant digits, without an exponent."""
    value = float(value)
    if not math.isfinite(value):
        raise DocError(f"{value} is not a figure")
    if value == 0:
        return "0"
    places = 3 - math.floor(math.log10(abs(value)))
    if places <= 0:
        return f"{round(value, places):.0f}"
    return f"{value:.{places}f}"


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines + [""]


def heading_comment(command, description, run, gds_dir):
    return [
        f".. Written by {command}",
        f"   from {description} (run folder {run}, GDS folder {gds_dir}).",
        "   Edit the generator rather than this file.",
        "",
    ]


def family_text(name, family, description, figures, layout, pictures):
    lines = [f"Figures from {description}. The pictures are drawn by doc/primitives/make.py from the GDS "
             "files that the run read.", ""]
    if figures:
        parts = [f"{row['name']} at {len(figures.corners)} corners" for row in figures.rows]
        parts += [f"the sigma of {figure}_CELL over the samples at tt" for figure in figures.sigma_figures]
        title = f"Testbench benches/{family.bench}.sp, {' and '.join(parts)}"
        body = [[cell] + [figures.table[cell][column] for column in figures.columns] for cell in family.cells]
        lines += list_table(title, ["cell"] + figures.columns, body)
        for (heading, unit), values in figures.spread.items():
            lines += list_table(f"Testbench benches/{family.bench}.sp, {heading} at each corner ({unit})",
                                ["cell"] + figures.corners + ["highest / lowest"], spread_rows(values, figures.corners))
    body = [[cell] + layout[cell] for cell in family.cells]
    lines += list_table(f"Layout of the {name} cells", ["cell", "area (um2)", "extracted wiring (fF)", "DRC", "LVS"],
                        body)
    for cell in family.cells:
        lines += [f".. figure:: {pictures}/{cell}.png", f"   :alt: layout of {cell}", "", f"   {cell}", ""]
    return lines


def corners_text(path=LIMITS):
    spec = tomllib.loads(Path(path).read_text())
    body = []
    for corner in spec["corner"]:
        body.append([corner["name"], corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return list_table("Corners of the specification", ["corner", "process", "temperature", "VDD", "res", "cap"], body)


def write(path, lines):
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")
    return path


def command_line(argv):
    script = Path(__file__).resolve()
    try:
        shown = script.relative_to(Path.cwd())
    except ValueError:
        shown = script
    return "python3 " + shlex.join([str(shown), *argv])


def check_families(rows):
    """Every sized cell in exactly one family, and every bench of the specification in one."""
    listed = [cell for family in FAMILIES.values() for cell in family.cells]
    unknown = [cell for cell in listed if cell not in SIZES]
    if unknown:
        raise DocError(f"cells not in alnrfcells.cells.SIZES: {' '.join(unknown)}")
    twice = sorted({cell for cell in listed if listed.count(cell) > 1})
    if twice:
        raise DocError(f"cells in more than one family: {' '.join(twice)}")
    left_out = [cell for cell in SIZES if cell not in listed]
    if left_out:
        raise DocError(f"no family of the manual holds {' '.join(left_out)}")
    benches = {family.bench for family in FAMILIES.values() if family.bench}
    orphans = [row["name"] for row in rows if row["figure"].partition(".")[0] not in benches]
    if orphans:
        raise DocError(f"no family of the manual shows the rows {' '.join(orphans)}")


def make(run, gds_dir, description, out=HERE, limits=LIMITS, layer_properties=None, command="make.py"):
    """Write the pictures and tables of every family; returns the files written."""
    out = Path(out)
    corners, rows = load_spec(limits)
    report = load_report(run)
    check_families(rows)

    # everything is read and checked before the first file is written
    results = {}
    for name, family in FAMILIES.items():
        figures = None
        if family.bench:
            figures = characterise(run, family, corners, rows, report)
            cross_check(report, figures)
        gds = {cell: gds_file(report, gds_dir, cell) for cell in family.cells}
        for cell, path in gds.items():
            check_gds(path, cell)
        results[name] = (figures, layout_rows(report, family.cells), gds)

    written = []
    out.mkdir(parents=True, exist_ok=True)
    try:
        shown = Path(limits).resolve().relative_to(ROOT)
    except ValueError:
        shown = limits
    written.append(write(out / "corners.rst", [f".. Written by {command}", f"   from {shown}.",
                                               "   Edit the generator rather than this file.", ""] + corners_text(limits)))
    header = heading_comment(command, description, run, gds_dir)
    for name, family in FAMILIES.items():
        figures, layout, gds = results[name]
        for cell in family.cells:
            render(gds[cell], cell, out / f"{cell}.png", layer_properties)
            written.append(out / f"{cell}.png")
        lines = header + family_text(name, family, description, figures, layout, out.name)
        written.append(write(out / f"figures_{name}.rst", lines))
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="make.py", description="pictures and figure tables of the primitives manual")
    parser.add_argument("run", help="folder of a signoff run of the primitives configuration")
    parser.add_argument("gds", help="folder of the GDS files that the run read")
    parser.add_argument("--run", dest="description", required=True,
                        help="the run as the tables name it: which run, where, of which commit, when")
    parser.add_argument("--out", default=str(HERE), help="folder of the pictures and tables (default: %(default)s)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--layer-properties", default=None, help="KLayout .lyp (default: the kit's)")
    args = parser.parse_args(argv)
    if not args.description.strip():
        parser.error("--run must name the run")

    try:
        written = make(args.run, args.gds, args.description, args.out, args.limits, args.layer_properties,
                       command_line(argv))
    except (DocError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"make.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
