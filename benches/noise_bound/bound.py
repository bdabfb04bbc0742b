"""Lowest noise figure of a shunt-matched input stage over its width and RSH sweep.

    python3 benches/noise_bound/bound.py TOPOLOGY CORNER CURRENT_UA [--out FOLDER]

TOPOLOGY is split_pair, common_source or current_reuse (the deck of that name in
this folder), CORNER a corner of signoff/rf_vga.limits.toml or tt_hot (tt devices,
res and cap typical, 85 C), CURRENT_UA the stage's whole current. Figures are
printed as `name = value`.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff" / "rf_vga.limits.toml"

VDD = 1.2
RSH_RANGE = (50.0, 96.0)
S11_LIMIT_DB = -10.0
TIMEOUT_S = 1800

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

# figures each sweep point prints, in order; the first ones name the point
POINT = {
    "split_pair": ["width_um", "id_ua", "gm_id", "source_v", "rload_ohm", "rb_ohm", "rsh_ohm",
                   "gain_db", "s11_db", "nf_db", "nf_loads_db"],
    "common_source": ["width_um", "id_ua", "gm_id", "source_v", "rload_ohm", "rb_ohm", "rsh_ohm",
                      "gain_db", "s11_db", "nf_db", "nf_loads_db"],
    "current_reuse": ["width_n_um", "width_p_um", "id_ua", "gm_id_n", "gm_id_p", "source_n_v",
                      "source_p_v", "rload_ohm", "rb_ohm", "rsh_ohm", "gain_db", "s11_db", "nf_db",
                      "nf_loads_db"],
}
SIZES = {
    "split_pair": ["width_um"],
    "common_source": ["width_um"],
    "current_reuse": ["width_n_um", "width_p_um"],
}

RES_FILES = {"typical": "nom", "low": "low", "high": "high"}


class BoundError(RuntimeError):
    pass


def corners(temp=85, limits=LIMITS):
    """The specification's corners at one temperature, with tt at that temperature first."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BoundError(f"cannot read the corners: {error}") from None
    found = {"tt_hot": {"name": "tt_hot", "process": "tt", "temp": temp, "res": "typical", "cap": "typical"}}
    for corner in spec.get("corner", []):
        if corner.get("temp") == temp:
            found[corner["name"]] = {"name": corner["name"], "process": corner["process"], "temp": temp,
                                     "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical")}
    if len(found) == 1:
        raise BoundError(f"{limits} has no corner at {temp} C")
    return found


def header(corner, current_ua, pdk_root=None):
    """Model lines of one corner, composed from the combined library's parts as its sections are."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BoundError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in RES_FILES or cap not in RES_FILES:
        raise BoundError(f"corner {corner['name']} cannot be composed: {process}, res {res}, cap {cap}")
    if not math.isfinite(current_ua) or current_ua <= 0:
        raise BoundError(f"stage current {current_ua} uA is not a positive number")
    rescap = f"res_{res}__cap_{cap}"
    parts = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{RES_FILES[res]}.spice",
        f"continuous/parameters_cap_{RES_FILES[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    missing = [part for part in parts if not (library / part).is_file()]
    if missing:
        raise BoundError(f"the kit has no {', '.join(missing)} under {library}")
    lines = [f"* {corner['name']}: {process} devices, res {res}, cap {cap}, {corner['temp']} C"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    lines += [f".include {library / part}" for part in parts]
    lines += [f".temp {corner['temp']}", f".csparam celsius={corner['temp']}",
              f".param celsius={corner['temp']}", f".param vdd={VDD}",
              f".param itotal={current_ua}u"]
    return lines


def deck(topology, corner, current_ua, text=None):
    """The topology's deck, or the given text in its place, with the corner put after its title."""
    path = HERE / f"{topology}.sp"
    if topology not in POINT:
        raise BoundError(f"no deck for topology {topology!r}")
    if text is None:
        if not path.is_file():
            raise BoundError(f"{path} is missing")
        text = path.read_text()
    title, body = text.split("\n", 1)
    return "\n".join([title, *header(corner, current_ua), body])


def points(stdout, topology):
    """The sweep points of a run's output, each a dict of its figures."""
    names = POINT[topology]
    columns = {name: [] for name in names}
    for line in stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match or match.group(1) not in columns:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BoundError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BoundError(f"{match.group(1)} is {match.group(2)}")
        columns[match.group(1)].append(value)
    counts = {len(values) for values in columns.values()}
    if len(counts) != 1 or 0 in counts:
        found = ", ".join(f"{name} {len(values)}" for name, values in columns.items())
        raise BoundError(f"the run printed an uneven or empty sweep: {found}")
    return [dict(zip(names, row)) for row in zip(*columns.values())]


def admissible(point, rsh_range=RSH_RANGE, s11_limit=S11_LIMIT_DB):
    return rsh_range[0] <= point["rsh_ohm"] <= rsh_range[1] and point["s11_db"] <= s11_limit


def lowest(sweep, figure):
    """The admissible point with the least value of a figure."""
    kept = [point for point in sweep if admissible(point)]
    if not kept:
        raise BoundError(f"no point of the sweep has RSH in {RSH_RANGE} ohm and S11 at most {S11_LIMIT_DB} dB")
    return min(kept, key=lambda point: point[figure])


def run(topology, corner, current_ua, folder, text=None):
    """Run one sweep in its own folder. Returns the list of points."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck(topology, corner, current_ua, text))
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT_S, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise BoundError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BoundError(f"ngspice did not finish within {TIMEOUT_S} s") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BoundError(f"ngspice exited {done.returncode}, see {folder / 'run.log'}")
    for line in (done.stdout + done.stderr).splitlines():
        if re.match(r"^\s*(Error|Warning from checkvalid)", line):
            raise BoundError(f"ngspice reported {line.strip()!r}, see {folder / 'run.log'}")
    return points(done.stdout, topology)


def report(topology, sweep):
    """`name = value` lines of the lowest figure with and without the loads' noise."""
    lines = []
    for figure in ("nf_db", "nf_loads_db"):
        best = lowest(sweep, figure)
        lines.append(f"{figure} = {best[figure]:.3f}")
        for name in [*SIZES[topology], "rsh_ohm", "gain_db", "s11_db"]:
            lines.append(f"{figure}_{name} = {best[name]:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise bound of a shunt-matched input stage")
    parser.add_argument("topology", choices=sorted(POINT))
    parser.add_argument("corner")
    parser.add_argument("current_ua", type=float)
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_bound"))
    arguments = parser.parse_args(argv)
    try:
        known = corners()
        if arguments.corner not in known:
            raise BoundError(f"unknown corner {arguments.corner}; known at 85 C: {', '.join(known)}")
        folder = Path(arguments.out) / f"{arguments.topology}_{arguments.corner}_{arguments.current_ua:g}ua"
        sweep = run(arguments.topology, known[arguments.corner], arguments.current_ua, folder)
        print("\n".join(report(arguments.topology, sweep)))
    except BoundError as error:
        print(f"bound: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
