import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "primitives.spice"
CASES = ROOT / "tests" / "cases"


def models():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def subcircuit(netlist, cell):
    """The match of one cell's .subckt block in a netlist's text."""
    found = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends$", netlist)
    assert found, f"{cell} is not in the netlist"
    return found


def figures(stdout, name):
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", stdout)]


def cell_figures(stdout, name, cells):
    """{cell: value} of a figure printed as NAME_CELL, in the order printed; a repeated or unknown cell fails."""
    found = re.findall(rf"(?m)^{name}_(\w+) = (\S+)$", stdout)
    printed = [cell for cell, _ in found]
    assert len(set(printed)) == len(printed), f"{name} is printed twice for a cell: {printed}"
    assert set(printed) <= set(cells), f"{name} is printed for a cell outside {cells}: {printed}"
    return {cell: float(value) for cell, value in found}


def run_deck(folder, deck, netlist=NETLIST):
    """Run a testbench at tt with the kit's models and a netlist put ahead of its body.

    The netlist is a path, or a netlist's text that is written beside the deck.
    Returns (exit code, standard output, whole log).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(netlist, str):
        path = folder / "netlist.spice"
        path.write_text(netlist)
        netlist = path
    title, body = deck.split("\n", 1)
    header = [f".lib {models()} tt", f".include {netlist}", ".param vdd=1.2"]
    (folder / "bench.sp").write_text("\n".join([title, *header, body]))
    shutil.copy(CASES / "spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout, done.stdout + done.stderr
