"""Noise figure of a shunt-resistor-matched input stage, by hand from the gm/ID table.

    python3 -m alnrfcells.noise TABLE [--current-ua 135] [--temp 85]

The shunt match gives F = 1 + (T/T0) RS/RSH + vn^2/(4 k T0 RS) ((RS + RSH)/RSH)^2,
where vn^2 is the amplifier's input-referred noise density at RFIN and T the
temperature of RSH. The stage functions below give vn^2 for the three input
topologies from gm, the channel-noise factor gamma, the loads and the division of
the coupling capacitor against the gate.
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

from alnrfcells.gmid import Table, TableError

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
FREQUENCY = 315e6
S11_BAND = (300e6, 315e6, 330e6)
S11_LIMIT_DB = -10.0
RSH_RANGE = (50.0, 96.0)
TARGET_DB = 9.0

# the later stage's noise, referred to RFIN, is held to this share of the first stage's
NEXT_SHARE = 0.2

TOPOLOGIES = ("split_pair", "common_source", "current_reuse")

# the 85 C corners of the rf_vga specification, and tt at 85 C: table corner and res corner
HOT_CORNERS = {
    "tt_hot": ("tt", "typical"),
    "ss_hot": ("ss", "low"),
    "ff_hot": ("ff", "low"),
    "sf_hot": ("sf", "high"),
    "fs_hot": ("fs", "high"),
}

# res_xhigh_po sheet at the res corners over its typical 2000 ohm/sq, from the kit's card;
# the loads are drawn for their value at tt, so they follow the sheet
LOAD_FACTOR = {"typical": 1.0, "low": 1700 / 2000, "high": 2300 / 2000}


class NoiseError(ValueError):
    pass


def _number(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NoiseError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise NoiseError(f"{name} is {value:g}, it must be a finite number above zero")
    return value


def _divider(name, value):
    value = _number(name, value)
    if value > 1:
        raise NoiseError(f"{name} is {value:g}, a capacitive divider lies in (0, 1]")
    return value


def _load_term(gm, rload):
    """Load noise over the device's own 4kT, referred to the gate: 1/(gm^2 RL), none without a load."""
    if rload is None:
        return 0.0
    return 1 / (gm * gm * _number("rload", rload))


def kelvin(celsius):
    if isinstance(celsius, bool) or not isinstance(celsius, (int, float)) or not math.isfinite(celsius):
        raise NoiseError(f"temperature must be a number of degrees C, not {celsius!r}")
    if celsius <= -273.15:
        raise NoiseError(f"temperature {celsius:g} C is below absolute zero")
    return celsius + 273.15


def shunt_match_factor(amplifier_noise, rsh, rs=SOURCE_OHM, temp_k=T0):
    """Noise factor of an amplifier of input-referred noise density amplifier_noise (V^2/Hz)
    behind a shunt resistor rsh at temp_k, from a source rs at T0."""
    vn2 = _number("amplifier_noise", amplifier_noise, allow_zero=True)
    rsh = _number("rsh", rsh)
    rs = _number("rs", rs)
    temp_k = _number("temp_k", temp_k)
    return 1 + (temp_k / T0) * (rs / rsh) + vn2 / (4 * BOLTZMANN * T0 * rs) * ((rs + rsh) / rsh) ** 2


def decibels(factor):
    factor = _number("noise factor", factor)
    if factor < 1:
        raise NoiseError(f"noise factor {factor:g} is below 1")
    return 10 * math.log10(factor)


def bench_figure_db(inoise, rs=SOURCE_OHM):
    """NF of the noise bench from .noise's input-referred density (V/sqrt(Hz)) at the source's EMF."""
    inoise = _number("inoise", inoise, allow_zero=True)
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * _number("rs", rs)))


def pair_noise(gm, gamma, temp_k, rload=None, divider=1.0):
    """A pair driven on one gate, the other gate held: both devices' channel noise and both
    loads reach the differential output, which carries gm of the signal."""
    gm = _number("gm", gm)
    gamma = _number("gamma", gamma)
    temp_k = _number("temp_k", temp_k)
    divider = _divider("divider", divider)
    return 2 * 4 * BOLTZMANN * temp_k * (gamma / gm + _load_term(gm, rload)) / divider ** 2


def common_source_noise(gm, gamma, temp_k, rload=None, divider=1.0):
    gm = _number("gm", gm)
    gamma = _number("gamma", gamma)
    temp_k = _number("temp_k", temp_k)
    divider = _divider("divider", divider)
    return 4 * BOLTZMANN * temp_k * (gamma / gm + _load_term(gm, rload)) / divider ** 2


def current_reuse_noise(gm_n, gamma_n, gm_p, gamma_p, temp_k, rload=None, divider_n=1.0, divider_p=1.0):
    """An nfet and a pfet on one current, each gate behind its own coupling capacitor."""
    gm_n = _number("gm_n", gm_n)
    gm_p = _number("gm_p", gm_p)
    gamma_n = _number("gamma_n", gamma_n)
    gamma_p = _number("gamma_p", gamma_p)
    temp_k = _number("temp_k", temp_k)
    divider_n = _divider("divider_n", divider_n)
    divider_p = _divider("divider_p", divider_p)
    load = 0.0 if rload is None else 1 / _number("rload", rload)
    drive = gm_n * divider_n + gm_p * divider_p
    return 4 * BOLTZMANN * temp_k * (gamma_n * gm_n + gamma_p * gm_p + load) / drive ** 2


def s11_db(rsh, branches, frequencies=S11_BAND, rs=SOURCE_OHM):
    """Worst |S11| of RSH beside capacitive branches (F), each a coupling capacitor in series
    with its gate."""
    rsh = _number("rsh", rsh)
    worst = -math.inf
    for frequency in frequencies:
        admittance = 1 / rsh + sum(2j * math.pi * _number("frequency", frequency) * _number("branch", c)
                                   for c in branches)
        reflection = abs((1 - rs * admittance) / (1 + rs * admittance))
        worst = max(worst, 20 * math.log10(reflection))
    return worst


def _series(a, b):
    return a * b / (a + b)


@dataclass(frozen=True)
class Design:
    """Fixed parts of the test circuits, as in benches/noise_bound."""
    current: float = 135e-6
    temp: float = 85.0
    nfet: str = "nfet_01v8_lvt"
    pfet: str = "pfet_01v8_lvt"
    length_n: float = 0.15
    length_p: float = 0.35
    coupling: float = 3.98e-12
    drop: float = 0.25
    reuse_load: float = 20e3
    load_drift: float = 1.0
    wiring: float = 40e-15
    pair_vbs: float = 0.2
    next_current: float = 35e-6
    vgs_step: float = 0.01
    width_range: tuple = (1.0, 5000.0)


@dataclass(frozen=True)
class Point:
    topology: str
    corner: str
    current: float
    widths: tuple
    vgs: tuple
    gm_id: tuple
    gamma: tuple
    rload: float
    rsh: float
    divider: tuple
    gain_db: float
    s11_db: float
    nf_db: float
    nf_loads_db: float
    nf_next_db: float
    nf_chain_db: float
    stage_noise: float
    next_noise: float

    def next_current(self, design, share=NEXT_SHARE):
        """Current of stage 2 that holds its noise at RFIN to the given share of this stage's."""
        return design.next_current * self.next_noise / (_number("share", share) * self.stage_noise)


def admissible(point, rsh_range=RSH_RANGE, s11_limit=S11_LIMIT_DB):
    return rsh_range[0] <= point.rsh <= rsh_range[1] and point.s11_db <= s11_limit


def lowest(points, figure):
    """The admissible point with the least value of a figure."""
    kept = [point for point in points if admissible(point)]
    if not kept:
        raise NoiseError(f"no point has RSH in {RSH_RANGE[0]:g} to {RSH_RANGE[1]:g} ohm and S11 at most "
                         f"{S11_LIMIT_DB:g} dB")
    return min(kept, key=lambda point: getattr(point, figure))


def _vgs_grid(table, device, length, corner, temp, vbs, step):
    """VGS values from the gm/ID peak upward, on the given step."""
    values = []
    vgs = step
    while vgs <= 1.2 + 1e-9:
        try:
            point = table.at(device, length, corner, temp, vbs, vgs=round(vgs, 6))
        except TableError:
            vgs += step
            continue
        values.append(point)
        vgs += step
    if not values:
        raise NoiseError(f"the table holds no {device} l {length:g} um at {corner}, {temp:g} C")
    peak = max(range(len(values)), key=lambda index: values[index]["gm_id"])
    return values[peak:]


def _rsh_grid(step=1.0):
    low, high = RSH_RANGE
    count = int(round((high - low) / step))
    return [low + index * (high - low) / count for index in range(count + 1)]


@dataclass(frozen=True)
class Stage:
    """One sizing of a topology at one corner, ahead of the choice of RSH. Noise densities
    are referred to RFIN (V^2/Hz); gain is from RFIN to the output at 315 MHz."""
    topology: str
    corner: str
    current: float
    temp_k: float
    widths: tuple
    vgs: tuple
    gm_id: tuple
    gamma: tuple
    rload: float
    divider: tuple
    gain: float
    branches: tuple
    device_noise: float
    loads_noise: float
    next_noise: float


def _context(table, topology, corner, design):
    if topology not in TOPOLOGIES:
        raise NoiseError(f"unknown topology {topology!r}; known: {', '.join(TOPOLOGIES)}")
    if corner not in HOT_CORNERS:
        raise NoiseError(f"unknown corner {corner!r}; known: {', '.join(HOT_CORNERS)}")
    _number("current", design.current)
    process, res = HOT_CORNERS[corner]
    next_curve = _vgs_grid(table, design.nfet, design.length_n, process, design.temp, design.pair_vbs,
                           design.vgs_step)
    return process, res, kelvin(design.temp), next_curve


def _next_stage(curve, gm_id, temp_k, res, design):
    """Input noise of stage 2 of the budget, a pair of the next current at the table point
    whose gm/ID is nearest stage 1's."""
    data = min(curve, key=lambda point: abs(point["gm_id"] - gm_id))
    half = design.next_current / 2
    rload = design.drop / half * LOAD_FACTOR[res] * design.load_drift
    return pair_noise(data["gm_id"] * half, data["gamma"], temp_k, rload)


def _stage(topology, corner, datas, res, temp_k, next_curve, design):
    """The stage made of table points datas (one nfet, or an nfet and a pfet), or None when a
    width falls outside design.width_range."""
    current = design.current
    omega = 2 * math.pi * FREQUENCY
    pair = topology == "split_pair"
    device_current = current / 2 if pair else current
    widths = tuple(device_current / data["id_w"] for data in datas)
    if not all(design.width_range[0] <= width <= design.width_range[1] for width in widths):
        return None
    gms = [data["gm_id"] * device_current for data in datas]
    gds = sum(gm / data["gm_gds"] for gm, data in zip(gms, datas))
    cout = sum((abs(data["cdb_w"]) + abs(data["cgd_w"])) * width for data, width in zip(datas, widths))
    drawn = design.reuse_load if topology == "current_reuse" else design.drop / device_current
    rload = drawn * LOAD_FACTOR[res] * design.load_drift
    zout = 1 / complex(gds + 1 / rload, omega * (cout + design.wiring))

    # the driven drain swings by half the differential output in the pair; the Miller part of
    # cgd is taken on the low-frequency magnitude of that swing
    swing = abs(sum(gms) * zout) / (2 if pair else 1)
    cins = [data["cgg_w"] * width + abs(data["cgd_w"]) * width * swing for data, width in zip(datas, widths)]
    dividers = tuple(design.coupling / (design.coupling + cin) for cin in cins)
    branches = tuple(_series(design.coupling, cin) for cin in cins)

    if topology == "current_reuse":
        (n, p), (gm_n, gm_p), (divider_n, divider_p) = datas, gms, dividers
        device = current_reuse_noise(gm_n, n["gamma"], gm_p, p["gamma"], temp_k, None, divider_n, divider_p)
        loads = current_reuse_noise(gm_n, n["gamma"], gm_p, p["gamma"], temp_k, rload, divider_n, divider_p)
    else:
        noise = pair_noise if pair else common_source_noise
        device = noise(gms[0], datas[0]["gamma"], temp_k, None, dividers[0])
        loads = noise(gms[0], datas[0]["gamma"], temp_k, rload, dividers[0])
    gain = abs(sum(gm * divider for gm, divider in zip(gms, dividers)) * zout)
    return Stage(topology=topology, corner=corner, current=current, temp_k=temp_k, widths=widths,
                 vgs=tuple(data["vgs"] for data in datas), gm_id=tuple(data["gm_id"] for data in datas),
                 gamma=tuple(data["gamma"] for data in datas), rload=rload, divider=dividers, gain=gain,
                 branches=branches, device_noise=device, loads_noise=loads,
                 next_noise=_next_stage(next_curve, datas[0]["gm_id"], temp_k, res, design) / gain ** 2)


def point(stage, rsh):
    """The stage behind a shunt resistor rsh (ohm)."""
    rsh = _number("rsh", rsh)
    temp_k = stage.temp_k

    def figure(noise):
        return decibels(shunt_match_factor(noise, rsh, temp_k=temp_k))

    # RFIN carries RSH/(RS + RSH) of the EMF, which is twice the available voltage
    emf_gain = stage.gain * 2 * rsh / (SOURCE_OHM + rsh)
    return Point(topology=stage.topology, corner=stage.corner, current=stage.current, widths=stage.widths,
                 vgs=stage.vgs, gm_id=stage.gm_id, gamma=stage.gamma, rload=stage.rload, rsh=rsh,
                 divider=stage.divider, gain_db=20 * math.log10(emf_gain), s11_db=s11_db(rsh, stage.branches),
                 nf_db=figure(stage.device_noise), nf_loads_db=figure(stage.loads_noise),
                 nf_next_db=figure(stage.loads_noise + stage.next_noise),
                 nf_chain_db=figure(stage.loads_noise * (1 + NEXT_SHARE)),
                 stage_noise=stage.loads_noise, next_noise=stage.next_noise)


def _devices(topology, design):
    if topology == "current_reuse":
        return [(design.nfet, design.length_n, 0.0), (design.pfet, design.length_p, 0.0)]
    return [(design.nfet, design.length_n, design.pair_vbs if topology == "split_pair" else 0.0)]


def evaluate(table, topology, corner, vgs, rsh, design=Design()):
    """One point at the given VGS (one value, or the nfet's and the pfet's) and RSH, or None
    when a width falls outside design.width_range."""
    process, res, temp_k, next_curve = _context(table, topology, corner, design)
    devices = _devices(topology, design)
    if len(vgs) != len(devices):
        raise NoiseError(f"{topology} takes {len(devices)} VGS values, {len(vgs)} given")
    datas = [table.at(device, length, process, design.temp, vbs, vgs=_number("vgs", value))
             for (device, length, vbs), value in zip(devices, vgs)]
    found = _stage(topology, corner, datas, res, temp_k, next_curve, design)
    return None if found is None else point(found, rsh)


def vgs_for_density(table, device, length, corner, temp, vbs, id_w):
    """The VGS at which the table's ID/W is id_w (A/um)."""
    id_w = _number("id_w", id_w)
    try:
        return table.vgs_at_density(device, length, corner, temp, vbs, id_w)
    except TableError as error:
        raise NoiseError(str(error)) from None


def sweep(table, topology, corner, design=Design()):
    """Every point of the width (VGS) and RSH sweep of one topology at one corner."""
    process, res, temp_k, next_curve = _context(table, topology, corner, design)
    step = design.vgs_step * (2 if topology == "current_reuse" else 1)
    curves = [_vgs_grid(table, device, length, process, design.temp, vbs, step)
              for device, length, vbs in _devices(topology, design)]
    combinations = [[data] for data in curves[0]]
    for curve in curves[1:]:
        combinations = [[*datas, data] for datas in combinations for data in curve]
    points = []
    for datas in combinations:
        found = _stage(topology, corner, datas, res, temp_k, next_curve, design)
        if found is not None:
            points.extend(point(found, rsh) for rsh in _rsh_grid())
    return points


def bound(table, topology, corner, design=Design(), figure="nf_loads_db"):
    return lowest(sweep(table, topology, corner, design), figure)


def current_for(table, topology, corner, design=Design(), target_db=TARGET_DB, figure="nf_loads_db",
                ceiling=20e-3, tolerance=0.01):
    """The least stage current (A) at which the lowest figure reaches target_db."""
    def reaches(current):
        return getattr(bound(table, topology, corner, replace(design, current=current), figure), figure) <= target_db

    if not reaches(ceiling):
        raise NoiseError(f"{topology} at {corner} does not reach {target_db:g} dB with {ceiling * 1e3:g} mA")
    low, high = design.current, ceiling
    if reaches(low):
        return low
    while high / low > 1 + tolerance:
        middle = math.sqrt(low * high)
        if reaches(middle):
            high = middle
        else:
            low = middle
    return high


def report(table, design=Design(), corners=tuple(HOT_CORNERS)):
    lines = []
    for topology in TOPOLOGIES:
        for corner in corners:
            points = sweep(table, topology, corner, design)
            for figure in ("nf_db", "nf_loads_db", "nf_next_db"):
                best = lowest(points, figure)
                name = f"{topology}_{corner}_{figure}"
                lines.append(f"{name} = {getattr(best, figure):.3f}")
                widths = ", ".join(f"{width:.4g}" for width in best.widths)
                lines.append(f"{name}_width_um = {widths}")
                lines.append(f"{name}_rsh_ohm = {best.rsh:.4g}")
                lines.append(f"{name}_gain_db = {best.gain_db:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alnrfcells.noise",
                                     description="noise bound of a shunt-matched input stage from the gm/ID table")
    parser.add_argument("table")
    parser.add_argument("--current-ua", type=float, default=135.0)
    parser.add_argument("--temp", type=float, default=85.0)
    parser.add_argument("--length-n", type=float, default=0.15, help="nfet length, um (default 0.15)")
    parser.add_argument("--load-drift", type=float, default=1.0,
                        help="the loads over their model value, for the silicon's drift (0.86 at 85 C)")
    parser.add_argument("--need", action="store_true", help=f"also the current that reaches {TARGET_DB:g} dB")
    args = parser.parse_args(argv)
    try:
        table = Table.load(args.table)
        design = Design(current=_number("current", args.current_ua) * 1e-6, temp=args.temp,
                        length_n=_number("length", args.length_n), load_drift=_number("load drift", args.load_drift))
        print("\n".join(report(table, design)))
        if args.need:
            for topology in TOPOLOGIES:
                for corner in HOT_CORNERS:
                    alone = current_for(table, topology, corner, design)
                    chain = current_for(table, topology, corner, design, figure="nf_chain_db")
                    best = bound(table, topology, corner, replace(design, current=chain), "nf_chain_db")
                    name = f"{topology}_{corner}"
                    print(f"{name}_need_ua = {alone * 1e6:.0f}")
                    print(f"{name}_chain_need_ua = {chain * 1e6:.0f}")
                    print(f"{name}_chain_next_ua = {best.next_current(design) * 1e6:.0f}")
    except (TableError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
