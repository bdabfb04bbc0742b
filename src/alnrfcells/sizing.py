"""Sizes of every device of rf_vga, worked out from the gm/ID table.

    python3 -m alnrfcells.sizing [--table build/gmid/table.csv] [--out xschem/rf_vga/sizes.spice]
        [--capacitance xschem/rf_vga/node_capacitance.toml] [--plan NAME]
"""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import devices, ladder, mim, mirror, pair, resistors
from .gmid import Table, TableError
from .layout import channel_tracks

TABLE = Path("build/gmid/table.csv")
SIZES = Path("xschem/rf_vga/sizes.spice")
GENERATOR = "python3 -m alnrfcells.sizing"
CAPACITANCE_GENERATOR = "python3 -m alnrfcells.nodecap"

VDD = 1.2
IBIAS = 10e-6
FREQUENCY = 315e6
OMEGA = 2 * math.pi * FREQUENCY

# nominal load drop, at the low end of 0.2 to 0.25 V to leave the sinks their headroom at ss_cold
DROP = 0.23
# assumed wiring of every stage output and of the input gates until the extracted node capacitance is read
WIRING = 20e-15
OUTPUT_LOAD = 50e-15
# the res corners' sheet resistance against nominal
RES_LOW = 0.85
RES_HIGH = 1.15

# nominal supply current, IBIAS included
CURRENT_BUDGET = 280e-6

# ladder on-resistance of the extracted ladders at code 000 times their total width, at the cold
# corners (signoff sim of the ladder bench, design review finding P2-6): ladder_m (0.5 um, 1.35 um
# wide) read 46.74 kohm at ss_cold and 1.73 times its tt 15.93 kohm at sf_cold; ladder_l (0.35 um,
# 5.4 um wide) read 2.13 times its tt 2.68 kohm at ss_cold, and was not run at sf_cold, so the
# 0.5 um ratio stands in for it there
MEASURED_LADDER = {
    "ss_cold": {0.5: {"ohm_um": 46.74e3 * 1.35, "common_mode": 0.84},
                0.35: {"ohm_um": 2.13 * 2.68e3 * 5.4, "common_mode": 0.84}},
    "sf_cold": {0.5: {"ohm_um": 1.73 * 15.93e3 * 1.35, "common_mode": 0.95},
                0.35: {"ohm_um": 1.73 * 2.68e3 * 5.4, "common_mode": 0.95}},
}
CORNERS = {"ss_cold": ("ss", -40), "sf_cold": ("sf", -40), "ff_hot": ("ff", 85), "tt": ("tt", 27)}
# the res corner that sets an output's common mode: res high at ss_cold, res low at sf_cold
COMMON_MODE_RES = {"ss_cold": RES_HIGH, "sf_cold": RES_LOW, "tt": 1.0}
LADDER_FINGER = 4.0

# the kit's res_xhigh_po_0p35 and res_high_po_2p85 at nominal sheet resistance and zero bias
XHIGH_WIDTH = 0.35
HIGH_WIDTH = 2.85
XHIGH_SHEET = 2000.0
HIGH_SHEET = 325.0
HIGH_HEAD = 345.8312

# one mirror a stage and one for the VB1 replica, each with one diode unit on VBN
MIRRORS = 6
SINK_DEVICE = "nfet_01v8"
REPLICA_DEVICE = "nfet_01v8"
PAIR_DEVICE = pair.DEVICE
MIM_UNIT = 10.0


class SizingError(ValueError):
    pass


@dataclass
class Stage:
    index: int
    sink_units: int
    fingers: int
    load_segments: int
    ladder_length: float
    cj_units: int
    pair_width: float = 0.0
    pair_length: float = 0.15
    gm_id: float = 0.0
    load_length: float = 0.0
    switch: tuple = (2.0, 0.15, 2)
    ladder_widths: tuple = ()
    ladder_fingers: tuple = (1, 1, 1)
    span_db: float = 5.0
    drop: float = DROP
    pair_lengths: tuple = ()
    wiring: float = WIRING
    coupling: float = 0.0
    estimate: dict = field(default_factory=dict)

    def node(self):
        """Wiring capacitance of one output to AC ground for a differential signal."""
        return self.wiring + 2 * self.coupling


# the current plan (sink units a half) and the parts that the table does not decide; stage 1's load
# takes four segments a half, because sixteen made a 45 um row whose output tracks carried 56 fF to
# ground in the first drawing of stage1, against 38.5 fF with four (design review, row L3)
PLAN = [
    Stage(1, sink_units=32, fingers=16, load_segments=4, ladder_length=0.35, cj_units=24),
    Stage(2, sink_units=18, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6),
    Stage(3, sink_units=8, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6),
    Stage(4, sink_units=8, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6),
    Stage(5, sink_units=10, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6),
]


def resize_plan(units, first_length):
    """A plan of the resize study for more node capacitance than the current plan holds.

    Every load drops 0.25 V, the top of the 0.2 to 0.25 V range, for gain in the stages whose gain is
    set by the load, the later pairs take 0.25 um, whose output conductance the hand model reads low
    at 0.15 um, and the later ladders take 0.35 um for less capacitance at the same on-resistance.
    """
    stages = []
    for k, sink_units in enumerate(units, 1):
        first = k == 1
        stages.append(Stage(k, sink_units=sink_units, fingers=16 if first else 4, load_segments=4,
                            ladder_length=0.35, cj_units=24 if first else 6, drop=0.25,
                            pair_lengths=(first_length,) if first else (0.25,)))
    return stages


PLANS = {
    "current": PLAN,
    "resize30": resize_plan((32, 12, 10, 10, 12), 0.25),
    "resize40": resize_plan((24, 14, 12, 12, 14), 0.25),
    # the current split with the resize's rules: stage 2 keeps its 18 units, so that it adds less
    # than a fifth of stage 1's output noise at tt (design review, row X2)
    "resize32_18": resize_plan((32, 18, 8, 8, 10), 0.25),
}
# the largest node capacitance a side, to ground and twice the coupling, at which the resize study
# found each plan to hold the sizing check's budgets
PLAN_CAPACITANCE = ((24e-15, "current"), (34e-15, "resize30"), (44e-15, "resize40"))


def plan_for(capacitance):
    """The plan of the resize study for the stage with the most node capacitance."""
    ground, coupling = greatest(capacitance.values(), key=lambda pair: pair[0] + 2 * pair[1])
    node = ground + 2 * coupling
    for limit, name in PLAN_CAPACITANCE:
        if node <= limit * (1 + 1e-9):
            return name
    raise SizingError(f"{node * 1e15:.1f} fF a node lies past {PLAN_CAPACITANCE[-1][0] * 1e15:g} fF, the most that a "
                      "plan of the resize study holds")


SINK = {"w": 2.0, "l": 0.5}
# always-on replica switch of each mirror's diode; long, so the diode's drain sits near the
# sinks' drains at ss_cold (design review, finding P2-1), set by the sizing check at that corner
MIRROR_SWITCH = {"w": 1.0, "l": 8.0, "nf": 1, "device": REPLICA_DEVICE}
# the VB1 replica is one split pair: device 1 on VB1 at stage 1's current density, device 2 its
# always-on switch; the pair's ABBA row takes fingers in fours
REPLICA_UNITS = 4
REPLICA_FINGERS = 4
SWITCH_FINGER = 2.0
SHUNT = {"segments": 4, "target": 70.0}
BIAS_RESISTOR = {"segments": 2, "l": 2.0}
COUPLING_UNITS = 24
DECOUPLING_UNITS = 24


def unit_current():
    return IBIAS / MIRRORS


def sink_current(stage):
    return stage.sink_units * unit_current()


def total_current(stages):
    return IBIAS + REPLICA_UNITS * unit_current() + sum(2 * sink_current(stage) for stage in stages)


# resistors from the kit's model equations at nominal sheet resistance
def xhigh_segment(l):
    weff = XHIGH_WIDTH - 0.056
    narrow = weff - 0.0672 * max(0.69 - XHIGH_WIDTH, 0)
    return XHIGH_SHEET * (l - 0.0592) / narrow + 2 * 188.2 / (narrow + 1.41)


def xhigh_length(resistance):
    weff = XHIGH_WIDTH - 0.056
    narrow = weff - 0.0672 * max(0.69 - XHIGH_WIDTH, 0)
    return (resistance - 2 * 188.2 / (narrow + 1.41)) * narrow / XHIGH_SHEET + 0.0592


def high_segment(l):
    weff = HIGH_WIDTH - 0.001
    return HIGH_HEAD / (weff + 0.1558) + HIGH_SHEET * (l + 0.247) / weff


def high_length(resistance):
    weff = HIGH_WIDTH - 0.001
    return (resistance - HIGH_HEAD / (weff + 0.1558)) * weff / HIGH_SHEET - 0.247


def grid(value, step=0.01):
    return round(round(value / step) * step, 3)


def least(values, key=lambda item: item):
    """The item with the least key; ties go to the first.  Every worst case of the study goes through here."""
    values = list(values)
    if not values:
        raise SizingError("no values to choose from")
    found = values[0]
    for item in values[1:]:
        if key(item) < key(found):
            found = item
    return found


def greatest(values, key=lambda item: item):
    return least(values, key=lambda item: -key(item))


# gain of one stage at 315 MHz, hand model from the table
# wiring=None takes the stage's own node capacitance; the schematic testbenches, which have no wiring, pass 0
def stage_gain(table, stage, next_width, next_gain, width, length, gm_id, corner="ff", temp=85, load=None,
               wiring=None):
    point = table.at(PAIR_DEVICE, length, corner, temp, 0.2, gm_id=gm_id)
    current = sink_current(stage)
    gm = gm_id * current
    gds = gm / point["gm_gds"]
    resistance = RES_LOW * stage.drop / current
    capacitance = (stage.node() if wiring is None else wiring) + width * (point["cdb_w"] + point["cgd_w"])
    if next_width:
        capacitance += next_width * (point["cgg_w"] + point["cgd_w"] * next_gain)
    if load:
        capacitance += load
    admittance = 1 / resistance + gds + 1j * OMEGA * capacitance
    return abs(gm / admittance)


def size_pairs(table, stages):
    """Length and gm/ID of the pairs of stages 2 to 5 that give the most gain at ff_hot by the hand model.

    The pair's finger width has a floor of its own (four met2 tracks over the channel), so a
    gm/ID whose width falls under it is taken at that floor.
    """
    floor = pair_width_floor()
    later = [stage for stage in stages if stage.index > 1]
    named = [set(stage.pair_lengths) for stage in later if stage.pair_lengths]
    candidates = []
    for length in table.lengths(PAIR_DEVICE):
        if length > 0.5 or any(length not in lengths for lengths in named):
            continue
        # a missing corner or bias fails here; only a gm/ID off the curve is passed over below
        table.at(PAIR_DEVICE, length, "ff", 85, 0.2, vgs=0.6)
        for tenth in range(100, 260, 5):
            gm_id = tenth / 10
            try:
                widths = []
                for stage in later:
                    point = table.at(PAIR_DEVICE, length, "ff", 85, 0.2, gm_id=gm_id)
                    finger = max(floor, grid(sink_current(stage) / point["id_w"] / stage.fingers))
                    widths.append(finger * stage.fingers)
                gains = []
                for position, stage in enumerate(later):
                    following = widths[position + 1] if position + 1 < len(later) else 0
                    load = OUTPUT_LOAD if position + 1 == len(later) else 0
                    gains.append(stage_gain(table, stage, following, 3.0, widths[position], length, gm_id,
                                            load=load))
            except TableError:
                continue
            candidates.append((math.prod(gains), length, gm_id, widths, gains))
    if not candidates:
        raise SizingError("no length and gm/ID of the table sizes the later pairs")
    _, length, gm_id, widths, gains = greatest(candidates, key=lambda item: item[0])
    for stage, width, gain in zip(later, widths, gains):
        stage.pair_length = length
        stage.gm_id = gm_id
        stage.pair_width = grid(width / stage.fingers)
        stage.estimate["gain_db"] = 20 * math.log10(gain)
    return length, gm_id


def size_first_pair(table, stage, gm_id=22.4):
    """Stage 1 runs near weak inversion for its noise, at the shortest length for its capacitance.

    The noise deck of the sizing check read the least noise figure near gm/ID 22.4 /V at tt; the
    curve is flat above it, so 24 /V would already ask for a device ten times as wide.
    """
    length = min(stage.pair_lengths or table.lengths(PAIR_DEVICE))
    point = table.at(PAIR_DEVICE, length, "tt", 27, 0.2, gm_id=gm_id)
    stage.pair_length = length
    stage.gm_id = gm_id
    stage.pair_width = max(pair_width_floor(), grid(sink_current(stage) / point["id_w"] / stage.fingers))


def pair_width_floor():
    """The narrowest finger, on the 10 nm grid, that carries the split pair's four met2 tracks."""
    for hundredth in range(42, 1000):
        try:
            channel_tracks(hundredth / 100, ["D1", "S1", "S2", "D2"])
        except ValueError:
            continue
        return hundredth / 100
    raise SizingError("no finger width carries the split pair's tracks")


def size_loads(stage):
    resistance = stage.drop / sink_current(stage)
    stage.load_length = grid(xhigh_length(resistance * stage.load_segments))


def size_switch(table, stage):
    """Tail switch: on-resistance taken as 1/gm of the same device in saturation at its VGS, at ss_cold.

    The drop must stay under 10 mV at ss_cold, where the source sits near 0.15 V.
    """
    vgs = VDD - 0.15
    point = table.at("nfet_01v8_lvt", 0.15, "ss", -40, 0.2, vgs=vgs)
    conductance_w = point["gm_id"] * point["id_w"]
    width = sink_current(stage) / 0.01 / conductance_w

    # the two switches of a stage are one split pair, whose ABBA row takes fingers in fours
    fingers = 4 * max(1, math.ceil(width / SWITCH_FINGER / 4))
    stage.switch = (SWITCH_FINGER, 0.15, fingers)


def at_density(table, device, l, corner, temp, vbs, id_w):
    """The table's point of one device at a current a micrometre."""
    return table.at(device, l, corner, temp, vbs, vgs=table.vgs_at_density(device, l, corner, temp, vbs, id_w))


def ladder_resistance_w(table, length, corner, drop=DROP):
    """On-resistance of one micrometre of ladder segment (ohm um) at ss_cold or sf_cold.

    The extracted ladders' own figures at those corners (P2-6) are moved to this design's common
    mode by the ratio of the table's gm in saturation at the two gate drives, since a segment's
    conductance near VDS = 0 follows the same gate drive.
    """
    measured = MEASURED_LADDER[corner][length]
    process, temp = CORNERS[corner]
    common = VDD - COMMON_MODE_RES[corner] * drop
    at_measured = table.at(ladder.DEVICE, length, process, temp, 0.0, vgs=measured["common_mode"])
    at_design = table.at(ladder.DEVICE, length, process, temp, 0.0, vgs=common)
    scale = (at_measured["gm_id"] * at_measured["id_w"]) / (at_design["gm_id"] * at_design["id_w"])
    return measured["ohm_um"] * scale


def output_admittance(table, stage, next_stage, corner, wiring=None):
    """Admittance of one output of a stage at 315 MHz with its ladder open, from the table."""
    process, temp = CORNERS[corner]
    res = RES_HIGH if corner == "ss_cold" else RES_LOW
    current = sink_current(stage)
    width = stage.pair_width * stage.fingers
    point = at_density(table, PAIR_DEVICE, stage.pair_length, process, temp, 0.2, current / width)
    gds = point["gm_id"] * current / point["gm_gds"]
    capacitance = (stage.node() if wiring is None else wiring) + width * (point["cdb_w"] + point["cgd_w"])
    if next_stage:
        capacitance += next_stage.pair_width * next_stage.fingers * (point["cgg_w"] + 3 * point["cgd_w"])
    else:
        capacitance += OUTPUT_LOAD
    return 1 / (res * stage.drop / current) + gds + 1j * OMEGA * capacitance, point["gm_id"] * current


def size_ladder(table, stage, next_stage):
    """Segments for equal steps in dB at ss_cold, code 000 taking the stage's span_db.

    A ladder of conductance G across the outputs adds 2 G to each output's admittance.
    """
    length = stage.ladder_length
    per_w = ladder_resistance_w(table, length, "ss_cold", stage.drop)
    admittance, _ = output_admittance(table, stage, next_stage, "ss_cold")
    conductances = []
    for step in (1, 2, 3):
        target = abs(admittance) * 10 ** (stage.span_db * step / 3 / 20)
        # |Y + 2G| = target, G real
        conductances.append((math.sqrt(target ** 2 - admittance.imag ** 2) - admittance.real) / 2)
    segments = [conductances[0], conductances[1] - conductances[0], conductances[2] - conductances[1]]
    widths = [segment * per_w for segment in segments]
    least_width = float(devices.kit_defaults(ladder.DEVICE)["wmin"])
    fingers, finger_widths = [], []
    for width in widths:
        count = 1
        while width / count > LADDER_FINGER:
            count += 2
        fingers.append(count)
        finger_widths.append(max(least_width, grid(width / count)))
    for k in (1, 2):
        while finger_widths[k] * fingers[k] <= finger_widths[k - 1] * fingers[k - 1] + 1e-9:
            finger_widths[k] = grid(finger_widths[k] + 0.01)
    stage.ladder_widths = tuple(finger_widths)
    stage.ladder_fingers = tuple(fingers)
    stage.estimate["ladder_ss_kohm"] = [per_w / w / n / 1e3 for w, n in zip(finger_widths, fingers)]
    stage.estimate["span_ss_db"] = span_estimate(table, stage, next_stage, "ss_cold")
    stage.estimate["span_sf_db"] = span_estimate(table, stage, next_stage, "sf_cold")


def span_estimate(table, stage, next_stage, corner):
    """Hand estimate of one stage's share of the span at a cold corner."""
    admittance, _ = output_admittance(table, stage, next_stage, corner)
    per_w = ladder_resistance_w(table, stage.ladder_length, corner, stage.drop)
    conductance = sum(w * n for w, n in zip(stage.ladder_widths, stage.ladder_fingers)) / per_w
    return 20 * math.log10(abs(admittance + 2 * conductance) / abs(admittance))


def size(table, plan=None, capacitance=None):
    """Sizes of a plan's stages; capacitance, as read_capacitance gives it, replaces the assumed wiring."""
    stages = [dataclasses.replace(stage, estimate={}) for stage in (PLAN if plan is None else plan)]
    if capacitance is not None:
        indices = sorted(stage.index for stage in stages)
        if sorted(capacitance) != indices:
            raise SizingError(f"the node capacitance gives stages {sorted(capacitance)}, the plan has {indices}")
        for stage in stages:
            stage.wiring, stage.coupling = capacitance[stage.index]
    size_first_pair(table, stages[0])
    size_pairs(table, stages)
    for position, stage in enumerate(stages):
        size_loads(stage)
        size_switch(table, stage)
        size_ladder(table, stage, stages[position + 1] if position + 1 < len(stages) else None)
    if total_current(stages) > CURRENT_BUDGET:
        raise SizingError(f"the plan draws {total_current(stages) * 1e6:.1f} uA, over {CURRENT_BUDGET * 1e6:g} uA")
    return stages


def read_capacitance(path, stages=5):
    """Wiring of every stage output from the node capacitance file, as {stage: (to ground, coupling)} in farads.

    A missing file, stage or key, a stage the amplifier does not have and a value that is not a
    plain number of femtofarads all fail.
    """
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no node capacitance file {path}; make node-capacitance writes it")
    text = path.read_text()
    if not text.startswith(f"# written by {CAPACITANCE_GENERATOR} "):
        raise SizingError(f"{path}: the first line does not name {CAPACITANCE_GENERATOR}")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    names = [f"stage{k}" for k in range(1, stages + 1)]
    extra = sorted(set(data) - set(names))
    if extra:
        raise SizingError(f"{path}: {', '.join(extra)} is not a stage of the amplifier")
    found = {}
    for k, name in enumerate(names, 1):
        section = data.get(name)
        if not isinstance(section, dict):
            raise SizingError(f"{path}: no [{name}]")
        values = []
        for key in ("ground_ff", "coupling_ff"):
            value = section.get(key)
            if value is None:
                raise SizingError(f"{path}: [{name}] has no {key}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise SizingError(f"{path}: [{name}] {key} = {value!r} is not a capacitance in fF")
            values.append(value * 1e-15)
        found[k] = tuple(values)
    return found


def parameters(stages):
    """The sizes as (name, value) pairs, in the order of the file."""
    first = stages[0]
    shunt_length = grid(high_length(SHUNT["target"] * 2 * SHUNT["segments"]))
    values = [
        ("bias_current", IBIAS),
        ("unit_current", unit_current()),
        ("load_width", XHIGH_WIDTH),
        ("input_wiring", WIRING),
        ("sink_width", SINK["w"]),
        ("sink_length", SINK["l"]),
        ("mirror_switch_width", MIRROR_SWITCH["w"]),
        ("mirror_switch_length", MIRROR_SWITCH["l"]),
        ("mirror_switch_fingers", MIRROR_SWITCH["nf"]),
        ("mim_width", MIM_UNIT),
        ("mim_length", MIM_UNIT),
        ("shunt_width", HIGH_WIDTH),
        ("shunt_length", shunt_length),
        ("shunt_segments", 2 * SHUNT["segments"]),
        ("bias_width", XHIGH_WIDTH),
        ("bias_length", BIAS_RESISTOR["l"]),
        ("bias_segments", 2 * BIAS_RESISTOR["segments"]),
        ("coupling_units", COUPLING_UNITS),
        ("decoupling_units", DECOUPLING_UNITS),
        # the replica's load is four segments in parallel, each carrying a quarter of the replica's
        # units at the stage-1 drop (eight times a stage-1 segment's resistance with 32 units in four
        # segments a half); a series joint between segments gave the operating point a spurious root
        # at sf_cold and fs_cold
        ("replica_load_length", grid(xhigh_length(xhigh_segment(first.load_length) * first.sink_units
                                                  / first.load_segments / (REPLICA_UNITS / 4)))),
        ("replica_device_width", grid(first.pair_width * first.fingers * REPLICA_UNITS
                                      / first.sink_units / REPLICA_FINGERS)),
        ("replica_device_length", first.pair_length),
        ("replica_device_fingers", REPLICA_FINGERS),
        ("replica_sink_units", REPLICA_UNITS),
    ]
    for stage in stages:
        k = stage.index
        values += [
            (f"stage{k}_pair_width", stage.pair_width),
            (f"stage{k}_pair_length", stage.pair_length),
            (f"stage{k}_pair_fingers", stage.fingers),
            (f"stage{k}_load_length", stage.load_length),
            (f"stage{k}_load_segments", stage.load_segments),
            (f"stage{k}_switch_width", stage.switch[0]),
            (f"stage{k}_switch_length", stage.switch[1]),
            (f"stage{k}_switch_fingers", stage.switch[2]),
            (f"stage{k}_sink_units", stage.sink_units),
            (f"stage{k}_diode_units", 1),
            (f"stage{k}_sink_current", sink_current(stage)),
            (f"stage{k}_tail_units", stage.cj_units),
            (f"stage{k}_ladder_length", stage.ladder_length),
            (f"stage{k}_wiring", stage.wiring),
            (f"stage{k}_coupling", stage.coupling),
        ]
        for segment in range(3):
            values.append((f"stage{k}_ladder_width{segment + 1}", stage.ladder_widths[segment]))
        for segment in range(3):
            values.append((f"stage{k}_ladder_fingers{segment + 1}", stage.ladder_fingers[segment]))
    return values


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def render(stages, table_name, capacitance_name=None, plan_name="current"):
    if capacitance_name:
        source = f"{table_name} and {capacitance_name}"
    else:
        source = f"{table_name} with {WIRING * 1e15:g} fF of assumed wiring a node"
    if plan_name != "current":
        source += f", plan {plan_name}"
    lines = [f"* written by {GENERATOR} from {source}; do not edit, run make sizes"]
    lines += [f".param {name}={number(value)}" for name, value in parameters(stages)]
    return "\n".join(lines) + "\n"


def sources(text):
    """The table, the node capacitance file (None for the assumed wiring) and the plan named by a sizes file's first line."""
    first = text.splitlines()[0] if text else ""
    match = re.fullmatch(rf"\* written by {re.escape(GENERATOR)} from (\S+)(?: and (\S+)| with [0-9.]+ fF of assumed "
                         r"wiring a node)(?:, plan (\w+))?; do not edit, run make sizes", first)
    if not match:
        raise SizingError(f"the first line {first!r} does not name a table, a capacitance and a plan")
    table, capacitance, plan = match.groups()
    return table, capacitance, plan or "current"


def read_sizes(path=SIZES):
    """Every .param of a sizes file as a dict of name to number; fails on a line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizes file {path}; make sizes writes it")
    return parse_sizes(path.read_text(), path)


def parse_sizes(text, path="sizes"):
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"* written by {GENERATOR} from "):
        raise SizingError(f"{path}: the first line does not name {GENERATOR} and its table")
    found = {}
    for number_, line in enumerate(lines[1:], 2):
        match = re.fullmatch(r"\.param ([a-z][a-z0-9_]*)=([-+0-9.eE]+)", line.strip())
        if not match:
            raise SizingError(f"{path}, line {number_}: cannot read {line!r}")
        name, text = match.groups()
        if name in found:
            raise SizingError(f"{path}, line {number_}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"{path}, line {number_}: {text!r} is not a number") from None
        found[name] = int(value) if value == int(value) and re.fullmatch(r"[-+]?\d+", text) else value
    return found


def resistor_kind(prefix, width):
    return f"{prefix}_{f'{width:.2f}'.replace('.', 'p')}"


def primitives(sizes):
    """Each primitive's own parameters, as the layout generator takes them, by instance name."""
    sizes = dict(sizes)
    found = {}
    sink = {"w": sizes["sink_width"], "l": sizes["sink_length"], "device": SINK_DEVICE,
            "switch": {"w": sizes["mirror_switch_width"], "l": sizes["mirror_switch_length"],
                       "nf": sizes["mirror_switch_fingers"], "device": REPLICA_DEVICE}}
    load_kind = resistor_kind("res_xhigh_po", sizes["load_width"])
    for k in range(1, 6):
        stage = lambda name: sizes[f"stage{k}_{name}"]
        found[f"pair{k}"] = (pair.pair, {"w": stage("pair_width"), "l": stage("pair_length"),
                                         "nf": stage("pair_fingers"), "split": True})
        found[f"load{k}"] = (resistors.resistors, {"kind": load_kind, "l": stage("load_length"),
                                                   "segments": stage("load_segments"), "join": "parallel"})
        ratio = stage("sink_units") // stage("diode_units")
        found[f"mirror{k}"] = (mirror.mirror, {**sink, "diode": stage("diode_units"), "ratios": (ratio, ratio)})
        found[f"ladder{k}"] = (ladder.ladder, {"w": tuple(stage(f"ladder_width{n}") for n in (1, 2, 3)),
                                               "l": stage("ladder_length"),
                                               "nf": tuple(stage(f"ladder_fingers{n}") for n in (1, 2, 3))})
        # both tail switches in one split pair, gates on ENCLK
        found[f"switch{k}"] = (pair.pair, {"w": stage("switch_width"), "l": stage("switch_length"),
                                           "nf": stage("switch_fingers"), "split": True})
        # C_J as two equal capacitors in antiparallel, so each source carries one bottom plate
        if stage("tail_units") % 2:
            raise SizingError(f"stage{k}_tail_units = {stage('tail_units')}: C_J needs an even unit count")
        found[f"cj{k}"] = (mim.mim, {"w": sizes["mim_width"], "l": sizes["mim_length"],
                                     "counts": (stage("tail_units") // 2, stage("tail_units") // 2)})
    found["mirror_bias"] = (mirror.mirror, {**sink, "diode": 1, "ratios": (sizes["replica_sink_units"],)})
    found["shunt"] = (resistors.resistors, {"kind": resistor_kind("res_high_po", sizes["shunt_width"]),
                                            "l": sizes["shunt_length"], "segments": sizes["shunt_segments"] // 2,
                                            "join": "parallel"})
    found["bias_resistor"] = (resistors.resistors, {"kind": resistor_kind("res_xhigh_po", sizes["bias_width"]),
                                                    "l": sizes["bias_length"],
                                                    "segments": sizes["bias_segments"] // 2, "join": "series"})
    # the VB1 replica: its load is a parallel array whose two halves also run in parallel; its
    # device (on VB1) and always-on switch are one split pair
    found["replica_load"] = (resistors.resistors, {"kind": load_kind, "l": sizes["replica_load_length"],
                                                   "segments": 2, "join": "parallel"})
    found["replica"] = (pair.pair, {"w": sizes["replica_device_width"], "l": sizes["replica_device_length"],
                                    "nf": sizes["replica_device_fingers"], "split": True})
    # CC, the VB1 decoupling, and the capacitor of stage 1's reference gate, which matches CC so
    # that both gates follow VB1 through the same RB and capacitance
    found["mim_input"] = (mim.mim, {"w": sizes["mim_width"], "l": sizes["mim_length"],
                                    "counts": (sizes["coupling_units"], sizes["decoupling_units"],
                                               sizes["coupling_units"])})
    return found


def check(sizes, kit=None):
    """Run every primitive's own parameter checks that come before Magic; raises on the first refusal."""
    for name, (function, params) in primitives(sizes).items():
        try:
            if function is pair.pair:
                pair.unit_order(params["nf"])
                channel_tracks(params["w"], ["D1", "S1", "S2", "D2"])
                devices.check_mosfet(pair.DEVICE, {key: params[key] for key in ("w", "l", "nf")}, kit)
            elif function is mirror.mirror:
                counts = mirror.unit_counts(params["diode"], params["ratios"])
                mirror.unit_order(counts)
                outputs = [f"OUT{k}" for k in range(1, len(counts))]
                channel_tracks(params["w"], ["DD", "VSS"] + outputs, mirror.VIA2_TRACK)
                devices.check_mosfet(params["device"], {"w": params["w"], "l": params["l"],
                                                        "nf": 2 * sum(counts) + 2}, kit)
                switch = mirror.switch_params(params["switch"])
                channel_tracks(switch["w"], ["DD", "IN"], mirror.VIA2_TRACK)
                devices.check_mosfet(switch["device"], {key: switch[key] for key in ("w", "l", "nf")}, kit)
            elif function is resistors.resistors:
                resistors.check(params["kind"], params["l"], None, params["segments"], params["join"], kit)
            elif function is ladder.ladder:
                ladder.check(params["w"], params["l"], params["nf"], kit)
            elif function is mim.mim:
                mim.check_counts(params["counts"])
                devices.check_capacitor(mim.DEVICE, {"w": params["w"], "l": params["l"]}, kit)
                mim.plan(params["counts"])
            else:
                raise ValueError(f"no parameter check for {function!r}")
        except (ValueError, devices.DeviceError) as error:
            raise SizingError(f"{name}: {error}") from error


def write(table_path=TABLE, out=SIZES, capacitance_path=None, plan="current"):
    if plan not in PLANS:
        raise SizingError(f"no plan {plan!r}; the plans are {', '.join(PLANS)}")
    table = Table.load(table_path)
    capacitance = None if capacitance_path is None else read_capacitance(capacitance_path)
    stages = size(table, PLANS[plan], capacitance)
    text = render(stages, Path(table_path).as_posix(),
                  None if capacitance_path is None else Path(capacitance_path).as_posix(), plan)
    check(parse_sizes(text))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return stages


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="size rf_vga from the gm/ID table")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--out", default=str(SIZES))
    parser.add_argument("--capacitance", help="node capacitance file of the extracted stages, in place of "
                                              f"{WIRING * 1e15:g} fF of assumed wiring a node")
    parser.add_argument("--plan", choices=[*PLANS, "auto"], default="current",
                        help="current plan, a plan of the resize study, or auto to pick one by the node capacitance")
    args = parser.parse_args(argv)
    try:
        if args.plan == "auto":
            if not args.capacitance:
                raise SizingError("--plan auto picks the plan by the node capacitance, so it needs --capacitance")
            name = plan_for(read_capacitance(args.capacitance))
            print(f"plan {name}")
        else:
            name = args.plan
        stages = write(args.table, args.out, args.capacitance, name)
    except (SizingError, TableError, devices.DeviceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for stage in stages:
        estimate = ", ".join(f"{key} {value:.2f}" if isinstance(value, float) else f"{key} "
                             + " ".join(f"{v:.1f}" for v in value) for key, value in stage.estimate.items())
        print(f"stage {stage.index}: {2 * sink_current(stage) * 1e6:.1f} uA, pair {stage.fingers} x "
              f"{stage.pair_width:g}/{stage.pair_length:g} um at gm/ID {stage.gm_id:g}, "
              f"wiring {stage.wiring * 1e15:.1f} fF and {stage.coupling * 1e15:.1f} fF across; {estimate}")
    print(f"total = {total_current(stages) * 1e6:.1f} uA")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
