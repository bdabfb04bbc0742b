"""Schematic-level check of the sized amplifier: runs the decks of benches/sizing at the corners."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rf_vga.limits.toml"
DECKS = ROOT / "benches" / "sizing"
SIZES = ROOT / "xschem" / "rf_vga" / "sizes.spice"
TIMEOUT = 600

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

# the kit's silicon drift of the res_xhigh_po body, which its ngspice model leaves out
DRIFT = {85: 0.86, -40: 1.17}
SHEET = {"low": "-300.0", "high": "300.0", "nominal": "0.0"}
RES_FACTOR = {"low": 0.85, "high": 1.15, "nominal": 1.0}


class CheckError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The specification's corners by name, in its order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the corners of {path}: {error}") from error
    found = {}
    for corner in table.get("corner", []):
        missing = {"name", "process", "vdd", "temp"} - set(corner)
        if missing:
            raise CheckError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(sorted(missing))}")
        found[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                 "temp": float(corner["temp"]), "res": corner.get("res", "nominal"),
                                 "cap": corner.get("cap", "nominal")}
    if not found:
        raise CheckError(f"{path} names no corner")
    return found


def models_dir():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK", "sky130A")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's models cannot be found")
    combined = Path(root) / kit / "libs.tech" / "combined"
    if not (combined / "sky130.lib.spice").is_file():
        raise CheckError(f"kit {kit!r} has no combined models under PDK_ROOT={root}")
    return combined


def header(corner, drift=1.0):
    """Model lines of one corner: the process section written out, the res and cap cards put in its place.

    A drift other than 1 rewrites the res_xhigh_po sheet parameter after the models in the kit's own
    form, random term kept, because ngspice ignores a constant written there.
    """
    combined = models_dir()
    process = corner["process"]
    res, cap = corner["res"], corner["cap"]
    if res not in SHEET or cap not in SHEET:
        raise CheckError(f"res {res!r} or cap {cap!r} is not low, high or nominal")
    card = {"nominal": "nom"}
    if res == "nominal" and cap == "nominal":
        rescap = "res_typical__cap_typical"
    elif res == "nominal" or cap == "nominal":
        raise CheckError("the kit has no card for one of res and cap at nominal and the other not")
    else:
        rescap = f"res_{res}__cap_{cap}"
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{card.get(res, res)}.spice",
        f".include {combined}/continuous/parameters_cap_{card.get(cap, cap)}.spice",
    ]
    lines += [f".include {combined}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
    ]
    if drift != 1.0:
        lines.append(f".param sw_sky130_fd_pr__res_xhigh_po_rs = {{{drift:.4f}*(2000.0+corner_factor*{SHEET[res]})}}"
                     " + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return lines


def read_figures(text, names):
    """The `name = value` lines of a run; every name asked for must be there exactly once and finite."""
    found = {}
    for match in re.finditer(r"(?m)^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        name, value = match.groups()
        if name not in names:
            continue
        if name in found:
            raise CheckError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CheckError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise CheckError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"the run printed no {', '.join(missing)}")
    return found


def run(deck, corner, folder, names, sizes=SIZES, drift=1.0, params=None):
    """Run one deck at one corner in its own folder; returns the figures named."""
    deck = Path(deck)
    if not deck.is_file():
        raise CheckError(f"no deck {deck}")
    if not Path(sizes).is_file():
        raise CheckError(f"no sizes file {sizes}")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck.read_text().split("\n", 1)
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    lines = [title, *header(corner, drift), f".include {Path(sizes).resolve()}",
             f".include {(DECKS / 'stages.spice').resolve()}", *extra, body]
    (folder / "bench.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(SPICEINIT)
    command = ["ngspice", "-b", "bench.sp"]
    if shutil.which("taskset") and os.environ.get("SIZING_CORES"):
        command = ["taskset", "-c", os.environ["SIZING_CORES"], *command]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve())})
    except subprocess.TimeoutExpired:
        raise CheckError(f"{deck.name} at {folder.name} ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise CheckError(f"{deck.name} in {folder} exited {done.returncode}")
    for pattern in (r"(?im)^error", r"(?i)measure.*failed", r"(?i)no such vector", r"(?i)singular matrix"):
        hit = re.search(pattern, log)
        if hit:
            line = log[hit.start():].splitlines()[0]
            raise CheckError(f"{deck.name} in {folder}: {line}")
    return read_figures(done.stdout, names)
