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


# alterations that a bench test reads back

GATE_INDEX = {"G1": 2, "G2": 3}


def in_series(deck, cell, gate, volts):
    """The deck with a source of volts between the bench's gate node and the cell's pin, positive at the pin."""
    found = list(re.finditer(rf"(?m)^(x\S+)[ \t]+(.*?)[ \t]+{cell}[ \t]*$", deck))
    assert len(found) == 1, f"the bench instantiates {cell} {len(found)} times"
    name, nodes = found[0][1], found[0][2].split()
    driven = nodes[GATE_INDEX[gate]]
    nodes[GATE_INDEX[gate]] = pin = f"{driven}_{cell}_series"
    lines = f"{name} {' '.join(nodes)} {cell}\nvseries_{cell} {pin} {driven} {volts}"
    return deck[:found[0].start()] + lines + deck[found[0].end():]


def widened(netlist, cell, device, factor):
    """The netlist with one device of a cell's subcircuit made wider by factor."""
    block = subcircuit(netlist, cell)
    line = re.search(rf"(?m)^X{device} .* W=(\S+) ", block[0])
    assert line, f"no device X{device} in {cell}"
    width = float(line[1]) * factor
    text = block[0][:line.start(1)] + f"{width:.6g}" + block[0][line.end(1):]
    return netlist[:block.start()] + text + netlist[block.end():]


def segment_ohms(kind, w, l, temp=27.0):
    """One segment at tt from the kit's resistor model equations, voltage coefficients left out."""
    crowding = 0.0672 * max(0.69 - w, 0.0)
    if kind == "res_xhigh_po":
        # two heads of 188.2 / (weff + 1.41), body 2000 ohm/sq over l - 0.0592; ngspice applies no tc here
        weff = w - 0.056 - crowding
        return 2 * 188.2 / (weff + 1.41) + 2000.0 * (l - 0.0592) / weff
    if kind == "res_high_po":
        # one head of 345.8312 ohm/sq over weff + 0.1558, body 325 ohm/sq over l + 0.247 with tc from 30 C
        weff = w - 0.001 - crowding
        tc = 1 + 0.514e-3 * (temp - 30) + 0.122e-5 * (temp - 30) ** 2
        return 345.8312 / (weff + 0.1558) + 325.0 * (l + 0.247) / weff * tc
    raise ValueError(kind)


def lengthen(netlist, cell, half, extra):
    """The netlist with one segment of a half made longer by extra um, and the expected R_A / R_B - 1."""
    block = subcircuit(netlist, cell)
    text = block.group(0)
    lines = re.findall(rf"(?m)^(XR{half}\d?) (\S+) (\S+) (\S+) (sky130_fd_pr__(\S+) W=(\S+)) L=(\S+) mult=(\d+) m=\d+$",
                       text)
    assert lines, f"{cell} has no segment of half {half}"
    name, node1, node2, body, model, kind, width, length, mult = lines[0]
    width, length, mult = float(width), float(length), int(mult)
    unit, long = segment_ohms(kind, width, length), segment_ohms(kind, width, length + extra)

    old = re.search(rf"(?m)^{re.escape(name)} .*$", text).group(0)
    if mult > 1:
        new = (f"{name} {node1} {node2} {body} {model} L={length} mult={mult - 1} m={mult - 1}\n"
               f"{name}long {node1} {node2} {body} {model} L={length + extra} mult=1 m=1")
        changed = 1 / ((mult - 1) / unit + 1 / long)
        same = unit / mult
    else:
        new = f"{name} {node1} {node2} {body} {model} L={length + extra} mult=1 m=1"
        count = len(lines)
        changed = (count - 1) * unit + long
        same = count * unit
    ratio = changed / same if half == "A" else same / changed
    patched = netlist[:block.start()] + text.replace(old, new) + netlist[block.end():]
    return patched, 100 * (ratio - 1)


def edited(netlist, cell, changes):
    """The netlist with parameters of devices of one cell changed: {device: {key: value}}."""
    block = subcircuit(netlist, cell)
    body = block.group(0)
    for device, values in changes.items():
        line = re.search(rf"(?m)^{device} .*$", body).group(0)
        changed = line
        for key, value in values.items():
            changed, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", changed)
            assert count == 1, f"{device} has no {key}"
        body = body.replace(line, changed)
    return netlist[:block.start()] + body + netlist[block.end():]


def stand_in(conductances):
    """A netlist of ideal ladders: for each cell (off, g1, g2, g3) in siemens, segment k on with Gk low."""
    lines = []
    for cell, (off, *on) in conductances.items():
        lines.append(f".subckt {cell} A B G1 G2 G3 VDD")
        lines.append(f"Boff A B I = {off:.6e} * (v(A) - v(B))")
        for k, value in enumerate(on, 1):
            lines.append(f"Bseg{k} A B I = (v(G{k}) < 0.6) * {value:.6e} * (v(A) - v(B))")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def expected_steps(off, g1, g2, g3):
    totals = [off, off + g1, off + g1 + g2, off + g1 + g2 + g3]
    return [100 * (1 - low / high) for low, high in zip(totals, totals[1:])]
