"""gm/ID sweep of the amplifier's devices on the kit's combined models.

    python3 benches/gmid/sweep.py [--grid full|fixture] [--out build/gmid] [--table FILE] [--jobs N]

One ngspice run a corner, one thread a run, in OUT/run/CORNER. Every device of the
grid sits in the same deck with its own drain sense, and a chain of 1 ohm CCVS adds
the sensed drain currents into one noise output, so one .noise run at 315 MHz gives
every device's drain noise as its own contribution.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
NOISE_HZ = 315e6
VDS = 0.6
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

# width a device: the pair's finger for the lvt nfet, the mirror's finger for the
# nfet, and a width inside one model bin for the pfet
DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "w": 4.0},
    "nfet_01v8": {"polarity": "n", "w": 2.0},
    "pfet_01v8_lvt": {"polarity": "p", "w": 2.0},
}

COLUMNS = ["device", "l[um]", "w[um]", "corner", "temp[C]", "vbs[V]", "vgs[V]", "vds[V]",
           "id_w[A/um]", "gm_id[1/V]", "gm_gds[1]", "ft[Hz]", "cgg_w[F/um]", "cgd_w[F/um]",
           "cdb_w[F/um]", "gamma[1]"]

OPERATING = ["gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "cgd", "cdb", "capbd"]


@dataclass(frozen=True)
class Grid:
    lengths: dict
    corners: tuple
    temps: tuple
    vbs: tuple
    vgs_mv: tuple

    def points(self):
        return [(temp, vbs, vgs) for temp in self.temps for vbs in self.vbs for vgs in self.vgs_mv]


def millivolts(start, stop, step):
    return tuple(range(start, stop + 1, step))


GRIDS = {
    "full": Grid(
        lengths={"nfet_01v8_lvt": (0.15, 0.25, 0.35, 0.5, 1.0),
                 "nfet_01v8": (0.15, 0.35, 0.5, 1.0, 2.0),
                 "pfet_01v8_lvt": (0.35, 0.5, 1.0)},
        corners=("tt", "ss", "ff", "sf", "fs"), temps=(-40, 27, 85), vbs=(0.0, 0.2),
        vgs_mv=millivolts(0, 1200, 10)),
    "fixture": Grid(
        lengths={"nfet_01v8_lvt": (0.15, 0.5), "nfet_01v8": (1.0,), "pfet_01v8_lvt": (0.35,)},
        corners=("tt", "ff"), temps=(27, 85), vbs=(0.0, 0.2),
        vgs_mv=millivolts(0, 1200, 50)),
}


class SweepError(RuntimeError):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    return path


def instances(grid):
    """(index, device, l, w, polarity) for every device of the deck."""
    found = []
    for device, lengths in grid.lengths.items():
        for l in lengths:
            spec = DEVICES[device]
            found.append((len(found) + 1, device, l, spec["w"], spec["polarity"]))
    return found


def probe(index, device):
    return f"m.x{index}.msky130_fd_pr__{device}"


def deck(grid, corner):
    devices = instances(grid)
    lines = [f"gm/ID sweep at corner {corner}",
             f".lib {models()} {corner}",
             "vgn gn 0 dc 0 ac 1",
             "egp gp 0 gn 0 -1",
             "vbn bn 0 dc 0",
             "ebp bp 0 bn 0 -1",
             f"vdn dn 0 dc {VDS}",
             f"vdp dp 0 dc {-VDS}"]

    # drain diffusion as the kit's schematic symbols give it for one finger
    for index, device, l, w, polarity in devices:
        geometry = f"w={w:g} l={l:g} nf=1 ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
        if polarity == "n":
            lines.append(f"vs{index} dn d{index} 0")
            lines.append(f"x{index} d{index} gn 0 bn sky130_fd_pr__{device} {geometry}")
        else:
            lines.append(f"vs{index} d{index} dp 0")
            lines.append(f"x{index} d{index} gp 0 bp sky130_fd_pr__{device} {geometry}")
        lines.append(f"h{index} o{index} {'0' if index == 1 else f'o{index - 1}'} vs{index} 1")

    output = f"o{len(devices)}"
    lines.append(".control")
    for temp in grid.temps:
        lines.append(f"option temp={temp}")
        for vbs in grid.vbs:
            lines.append(f"alter vbn dc={-vbs}")
            for vgs in grid.vgs_mv:
                lines.append(f"alter vgn dc={vgs / 1000}")
                lines.append("op")
                lines.append(f"echo point {temp} {vbs} {vgs}")
                lines.append("print " + " ".join(f"i(vs{i})" for i, *_ in devices))
                lines.append(f"noise v({output}) vgn lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1")
                lines.append("setplot noise1")
                lines.append("print " + " ".join(f"onoise.{probe(i, d)}" for i, d, *_ in devices))
                for index, device, *_ in devices:
                    lines.append("print " + " ".join(f"@{probe(index, device)}[{name}]" for name in OPERATING))
                lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# anything ngspice says that is not a value, a point marker or known chatter fails the run
CHATTER = [re.compile(pattern) for pattern in [
    r"^$", r"^Note: ", r"^Circuit: ", r"^option SCALE: ", r"^Doing analysis at TEMP", r"^Using SPARSE",
    r"^Using KLU", r"^No\. of Data Rows", r"^Note: Simulation executed", r"^\s*$", r"^\*+$",
    r"^\*\* ngspice", r"^\*\* The U\. C\. Berkeley", r"^\*\* Please", r"^\*\* Creation Date",
]]
VALUE = re.compile(r"^(\S+) = (\S+)$")
POINT = re.compile(r"^point (\S+) (\S+) (\d+)$")


def parse(text, grid, corner):
    """{(temp, vbs, vgs_mv): {name: value}} from one run's standard output."""
    points = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        marker = POINT.match(line)
        if marker:
            key = (int(marker.group(1)), float(marker.group(2)), int(marker.group(3)))
            if key in points:
                raise SweepError(f"{corner}: point {key} printed twice (line {number})")
            current = points[key] = {}
            continue
        value = VALUE.match(line)
        if value:
            if current is None:
                raise SweepError(f"{corner}: value before the first point at line {number}: {line!r}")
            try:
                current[value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise SweepError(f"{corner}: cannot read line {number}: {line!r}") from None
            continue
        if any(pattern.match(line) for pattern in CHATTER):
            continue
        raise SweepError(f"{corner}: ngspice said at line {number}: {line!r}")

    missing = [point for point in grid.points() if point not in points]
    if missing:
        raise SweepError(f"{corner}: {len(missing)} points not printed, the first {missing[0]}")
    return points


def rows(points, grid, corner):
    devices = instances(grid)
    for (temp, vbs, vgs), values in sorted(points.items()):
        kelvin = temp + 273.15
        for index, device, l, w, polarity in devices:
            name = probe(index, device)

            def get(key):
                key = key.lower()
                if key not in values:
                    raise SweepError(f"{corner}: {key} missing at temp {temp} vbs {vbs} vgs {vgs} mV")
                number = values[key]
                if not math.isfinite(number):
                    raise SweepError(f"{corner}: {key} is {number} at temp {temp} vbs {vbs} vgs {vgs} mV")
                return number

            drain = get(f"i(vs{index})")
            gm = get(f"@{name}[gm]")
            gds = get(f"@{name}[gds]")
            noise = get(f"onoise.{name}")

            # the op values leave out the overlap and junction parts, which the
            # capacitance test holds against an ac run
            cgg = get(f"@{name}[cgg]") + get(f"@{name}[cgso]") + get(f"@{name}[cgdo]") + get(f"@{name}[cgbo]")
            cgd = get(f"@{name}[cgdo]") - get(f"@{name}[cgd]")
            cdb = get(f"@{name}[capbd]") - get(f"@{name}[cdb]")

            if drain <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
                raise SweepError(f"{corner}: {device} l {l} at temp {temp} vbs {vbs} vgs {vgs} mV: "
                                 f"id {drain:g} gm {gm:g} gds {gds:g} cgg {cgg:g}, every one must be positive")
            yield [device, f"{l:g}", f"{w:g}", corner, f"{temp:d}", f"{vbs:g}", f"{vgs / 1000:g}", f"{VDS:g}",
                   f"{drain / w:.6e}", f"{gm / drain:.6e}", f"{gm / gds:.6e}", f"{gm / (2 * math.pi * cgg):.6e}",
                   f"{cgg / w:.6e}", f"{cgd / w:.6e}", f"{cdb / w:.6e}",
                   f"{noise ** 2 / (4 * BOLTZMANN * kelvin * gm):.6e}"]


def run_corner(grid, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(grid, corner))
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)
    if done.returncode != 0:
        raise SweepError(f"{corner}: ngspice exited with {done.returncode}, see {folder}/stderr.txt")
    for line in done.stderr.splitlines():
        if line.strip() and not any(pattern.match(line) for pattern in CHATTER):
            raise SweepError(f"{corner}: ngspice said on stderr: {line!r}")
    return parse(done.stdout, grid, corner)


def write_table(path, table_rows, comment=None):
    # written beside the table and renamed, so an interrupted run leaves no partial table
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as stream:
        if comment:
            stream.write(f"# {comment}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(table_rows)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep.py", description="gm/ID sweep on the kit's combined models")
    parser.add_argument("--grid", choices=sorted(GRIDS), default="full")
    parser.add_argument("--out", default="build/gmid", help="run folders go to OUT/run")
    parser.add_argument("--table", help="default OUT/table.csv")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once")
    args = parser.parse_args(argv)

    grid = GRIDS[args.grid]
    out = Path(args.out)
    table = Path(args.table) if args.table else out / "table.csv"
    if table.exists():
        table.unlink()
    runs = out / "run"
    if runs.exists():
        shutil.rmtree(runs)

    begin = os.times()
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {corner: pool.submit(run_corner, grid, corner, runs / corner) for corner in grid.corners}
            results = {corner: future.result() for corner, future in futures.items()}
        table_rows = []
        for corner in grid.corners:
            table_rows.extend(rows(results[corner], grid, corner))
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1

    command = " ".join(["python3", "benches/gmid/sweep.py", *(argv if argv is not None else sys.argv[1:])])
    write_table(table, table_rows, f"made by {command}, on {models()}")
    end = os.times()
    cpu = end.children_user + end.children_system - begin.children_user - begin.children_system
    print(f"{table}: {len(table_rows)} rows from {len(grid.corners)} ngspice runs, "
          f"{cpu:.0f} core-seconds in ngspice, {end.elapsed - begin.elapsed:.0f} s elapsed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
