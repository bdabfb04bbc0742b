"""Device cells drawn by Magic's sky130 generators, one GDS per parameter set."""

import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

DEFAULT_KIT = "sky130A"
DEVICE_DIR = Path("build/devices")

# parameters checked here before Magic runs; anything else goes to the generator as given
MOSFETS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
RESISTOR_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
RESISTORS = ("res_generic_po",) + tuple(
    f"{kind}_{width}" for kind in ("res_high_po", "res_xhigh_po") for width in RESISTOR_WIDTHS)
CAPACITORS = ("cap_mim_m3_1",)


class DeviceError(RuntimeError):
    pass


def kit_paths(kit=None):
    """Return (magicrc, tcl library) of a kit under PDK_ROOT, or raise."""
    kit = kit or os.environ.get("PDK") or DEFAULT_KIT
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so the kit's Magic set-up cannot be found")
    magic_dir = Path(root) / kit / "libs.tech" / "magic"
    magicrc = magic_dir / f"{kit}.magicrc"
    library = magic_dir / f"{kit}.tcl"
    if not magicrc.is_file() or not library.is_file():
        raise DeviceError(f"kit {kit!r} is not installed under PDK_ROOT={root} (no {magicrc})")
    return magicrc, library


def _tcl_words(text):
    words, depth, current = [], 0, ""
    for char in text:
        if char == "{":
            if depth:
                current += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth:
                current += char
            else:
                words.append(current)
                current = ""
        elif char.isspace() and depth == 0:
            if current:
                words.append(current)
                current = ""
        elif char != "\\":
            current += char
    if current:
        words.append(current)
    return words


def kit_defaults(device, kit=None):
    """The generator's default parameters, read from the kit's Tcl library."""
    _, library = kit_paths(kit)
    source = library.read_text()
    match = re.search(
        r"proc sky130::sky130_fd_pr__%s_defaults \{\} \{\s*return \{(.*?)\}\s*\n\}" % re.escape(device),
        source,
        re.S,
    )
    if not match:
        raise DeviceError(f"the kit has no generator for sky130_fd_pr__{device}")
    words = _tcl_words(match.group(1))
    if len(words) % 2:
        raise DeviceError(f"cannot read the defaults of sky130_fd_pr__{device}")
    return dict(zip(words[0::2], words[1::2]))


def _number(value):
    text = f"{float(value):.4f}".rstrip("0").rstrip(".")
    return text if text not in ("-0", "") else "0"


def parameter_text(value):
    """A parameter as the generators, the cell names and the wrapper symbols write it."""
    return _number(value) if isinstance(value, (int, float)) else str(value)


def check_mosfet(device, params, kit=None):
    defaults = kit_defaults(device, kit)
    wmin = float(defaults["wmin"])
    lmin = max(float(defaults["lmin"]), 0.15)
    w, l, nf = params.get("w"), params.get("l"), params.get("nf", 1)
    if w is None or l is None:
        raise DeviceError(f"{device}: w and l are required")
    if float(w) < wmin - 1e-9:
        raise DeviceError(f"{device}: w = {w} um is under the kit's minimum of {wmin} um")
    if float(l) < lmin - 1e-9:
        raise DeviceError(f"{device}: l = {l} um is under the minimum of {lmin} um")
    if int(nf) != nf or nf < 1:
        raise DeviceError(f"{device}: nf = {nf} must be a whole number of at least 1")
    for key in ("w", "l"):
        _on_grid(device, key, params[key])


def _on_grid(device, key, value):
    # Magic's generators draw a device centred on its origin, so a size that is an odd
    # multiple of 5 nm comes out 5 nm larger than asked
    units = float(value) * 1000
    if abs(units - round(units)) > 1e-6 or round(units) % 10:
        raise DeviceError(f"{device}: {key} = {value} um is not a multiple of 10 nm, which Magic's generator "
                          "needs to draw the size exactly")


def check_bounds(device, params, keys, kit=None):
    """Hold w and l within the generator's own wmin, wmax, lmin and lmax.

    Magic's generators clamp an out-of-range size with no more than a message,
    so the size is refused here instead.
    """
    defaults = kit_defaults(device, kit)
    for key in keys:
        value = params.get(key)
        if value is None:
            raise DeviceError(f"{device}: {key} is required")
        low, high = defaults.get(f"{key}min"), defaults.get(f"{key}max")
        if low is not None and float(value) < float(low) - 1e-9:
            raise DeviceError(f"{device}: {key} = {value} um is under the kit's minimum of {float(low):g} um")
        if high is not None and float(value) > float(high) + 1e-9:
            raise DeviceError(f"{device}: {key} = {value} um is over the kit's maximum of {float(high):g} um")
        _on_grid(device, key, value)


def _single(device, params, keys):
    for key in keys:
        if key in params and params[key] != 1:
            raise DeviceError(f"{device}: {key} = {params[key]}, but a primitive places each unit itself")


def check_resistor(device, params, kit=None):
    _single(device, params, ("nx", "m"))
    # the fixed-width types take l only, their width is in the name
    if device != "res_generic_po" and "w" in params:
        raise DeviceError(f"{device}: the width is fixed by the type, so w is not taken")
    check_bounds(device, params, ("w", "l") if device == "res_generic_po" else ("l",), kit)


def check_capacitor(device, params, kit=None):
    _single(device, params, ("nx", "ny"))
    check_bounds(device, params, ("w", "l"), kit)


def cell_name(device, params):
    parts = [device]
    for key in sorted(params):
        value = params[key]
        text = parameter_text(value)
        parts.append(key + text.replace(".", "p").replace("-", "m"))
    return "_".join(parts)


def tcl_script(device, params, gds_path, cell):
    pairs = " ".join(f"{key} {parameter_text(value)}"
                     for key, value in sorted(params.items()))
    return f"""\
load {cell} -silent
box 0 0 0 0
set params [dict merge [sky130::sky130_fd_pr__{device}_defaults] {{{pairs}}}]
sky130::sky130_fd_pr__{device}_draw $params
gds write {{{gds_path}}}
quit -noprompt
"""


def generate(device, directory=DEVICE_DIR, kit=None, **params):
    """Draw one device with Magic and return the path of its GDS.

    The file is reused when this build already made it.  Magic exits 0 after
    a Tcl error and writes nothing, so only a GDS that is new counts.
    """
    if device in MOSFETS:
        check_mosfet(device, params, kit)
    elif device in RESISTORS:
        check_resistor(device, params, kit)
    elif device in CAPACITORS:
        check_capacitor(device, params, kit)
    magicrc, _ = kit_paths(kit)
    magic = shutil.which("magic")
    if not magic:
        raise DeviceError("magic is not on PATH")

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    cell = cell_name(device, params)
    gds = directory / f"{cell}.gds"
    if gds.is_file():
        return gds

    with tempfile.TemporaryDirectory(prefix=f"{cell}.", dir=directory) as work:
        work = Path(work).resolve()
        partial = work / f"{cell}.gds"
        script = work / "draw.tcl"
        script.write_text(tcl_script(device, params, partial.resolve(), cell))
        started = time.time()
        run = subprocess.run(
            [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
        )
        (work / "magic.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not partial.is_file() or partial.stat().st_mtime < started - 1:
            tail = "\n".join((run.stdout + run.stderr).strip().splitlines()[-8:])
            raise DeviceError(f"Magic wrote no GDS for {cell} (exit {run.returncode}):\n{tail}")
        os.replace(partial, gds)
    return gds
