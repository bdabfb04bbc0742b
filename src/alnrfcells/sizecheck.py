"""Schematic-level check of the sized amplifier: runs the decks of benches/sizing at the corners."""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from .sizing import WIRING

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

CHAIN = DECKS / "chain.sp"
ENABLE = DECKS / "enable.sp"
LADDER = DECKS / "ladder.sp"
NOISE = DECKS / "noise.sp"
BOLTZMANN = 1.380649e-23
CODES = ("g0", "g1", "g2", "g3")
STAGES = (1, 2, 3, 4, 5)
SIDES = ("p", "n")
HOT, COLD = 85, -40

# extracted ladder_m at code 000 (design review, finding P2-6), common mode and resistance
MEASURED_LADDER = {"ss_cold": (0.84, 46.74e3), "sf_cold": (0.95, 1.73 * 15.93e3)}

# budgets
GAIN_MIN_DB = 31.0
SPAN_MIN_DB = 23.0
# the specification's least gain over mismatch samples, and what 40 samples took from the least gain with
# the hot drift: 32.30 dB at ss_hot in the drift run against 30.26 dB for the least sample (Sizing of
# rf_vga, section Mismatch, make sizing-check and make sizing-mismatch on commit 5df66b7)
GAIN_SPEC_DB = 28.0
MISMATCH_GAIN_DB = 32.30 - 30.26
GAIN_DRIFT_MIN_DB = GAIN_SPEC_DB + MISMATCH_GAIN_DB
STEP_MIN_DB = 0.0
CURRENT_MAX_UA = 280.0
CURRENT_ERROR_MAX = 0.02
S11_MAX_DB = -11.0
RECOVERY_MAX_NS = 30.0
RECOVERY_BAND = 0.03
NOISE_CORNERS = ("tt", "ff_hot")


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


def header(corner, drift=1.0, mismatch=False):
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
        f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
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


def run(deck, corner, folder, names, sizes=SIZES, drift=1.0, params=None, seed=None):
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
    # ngspice draws the kit's mismatch from the .options seed; set rndseed in .spiceinit leaves it unseeded
    seeding = [f".options seed={seed}"] if seed is not None else []
    lines = [title, *seeding, *header(corner, drift, mismatch=seed is not None), f".include {Path(sizes).resolve()}",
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
    # a singular matrix that gmin stepping clears is only a warning, so it is not read as a failure
    for pattern in (r"(?im)^error", r"(?i)measure.*failed", r"(?i)no such vector", r"(?i)aborted",
                    r"(?i)timestep too small", r"(?i)no convergence"):
        hit = re.search(pattern, log)
        if hit:
            line = log[hit.start():].splitlines()[0]
            raise CheckError(f"{deck.name} in {folder}: {line}")
    return read_figures(done.stdout, names)



def chain_names():
    names = ["idd_ua", "vbn_v", "vb1_v", "reference_ohm",
             "replica_sink_ua", "replica_sink_margin_v", "replica_switch_drop_v", "replica_switch_margin_v"]
    for k in STAGES:
        for side in SIDES:
            names += [f"stage{k}_sink{side}_ua", f"stage{k}_sink{side}_margin_v", f"stage{k}_switch{side}_drop_v",
                      f"stage{k}_switch{side}_margin_v"]
        names += [f"stage{k}_{name}" for name in ("diode_ua", "diode_vds_v", "source_v", "common_v", "balance_mv",
                                                  "gm_us", "gds_us", "pair_ua")]
    for code in CODES:
        names += [f"gain_{code}_db", f"s11_{code}_db"] + [f"stage{k}_{code}_db" for k in STAGES]
    return names


def least(values):
    """(key, value) of the least value of a dict; ties go to the first key."""
    if not values:
        raise CheckError("no values to compare")
    found = None
    for key, value in values.items():
        if found is None or value < found[1]:
            found = (key, value)
    return found


def greatest(values):
    key, value = least({key: -value for key, value in values.items()})
    return key, -value


def span_and_steps(figures):
    gains = [figures[f"gain_{code}_db"] for code in CODES]
    steps = {f"{low}_{high}": figures[f"gain_{high}_db"] - figures[f"gain_{low}_db"]
             for low, high in zip(CODES, CODES[1:])}
    return gains[-1] - gains[0], steps


def current_errors(figures, sizes):
    """Relative error of every sink against its design value, unit current times units."""
    unit = sizes["unit_current"]
    errors = {}
    for k in STAGES:
        design = sizes[f"stage{k}_sink_units"] * unit
        for side in SIDES:
            errors[f"stage{k}_sink{side}"] = figures[f"stage{k}_sink{side}_ua"] * 1e-6 / design - 1
    errors["replica_sink"] = figures["replica_sink_ua"] * 1e-6 / (sizes["replica_sink_units"] * unit) - 1
    return errors



def saturation_margins(figures):
    margins = {f"stage{k}_sink{side}": figures[f"stage{k}_sink{side}_margin_v"] for k in STAGES for side in SIDES}
    margins["replica_sink"] = figures["replica_sink_margin_v"]
    return margins


def switch_drops(figures):
    drops = {f"stage{k}_switch{side}": figures[f"stage{k}_switch{side}_drop_v"] for k in STAGES for side in SIDES}
    drops["replica_switch"] = figures["replica_switch_drop_v"]
    return drops


def reference_nominal(length=100.0, width=0.35):
    """The reference segment at nominal sheet resistance by the kit's own equations."""
    weff = width - 0.056
    narrow = weff - 0.0672 * max(0.69 - width, 0)
    return 2000.0 * (length - 0.0592) / narrow + 2 * 188.2 / (narrow + 1.41)


def guard(reference_ohm, corner, drift, tolerance=0.01):
    """Stop a run whose long reference segment is not nominal times the res corner times the drift, within 1 %.

    A mismatch sample moves the segment itself by about 1 %, so those runs take a wider tolerance.
    """
    expected = reference_nominal() * RES_FACTOR[corner["res"]] * drift
    ratio = reference_ohm / reference_nominal()
    if abs(reference_ohm / expected - 1) > tolerance:
        raise CheckError(f"the reference segment reads {ratio:.3f} of nominal where {expected / reference_nominal():.3f} "
                         "was asked, so the sheet resistance override did not take")
    return ratio


def recovery_time(times, values, final, band=RECOVERY_BAND, edge=5e-9):
    """Time from the edge until the value stays within band of final; the last sample must be inside."""
    if len(times) != len(values) or len(times) < 2:
        raise CheckError("the recovery needs a waveform of at least two samples")
    if final <= 0:
        raise CheckError(f"final value {final:g} is not positive")
    outside = [time for time, value in zip(times, values) if abs(value / final - 1) > band]
    if outside and outside[-1] >= times[-1]:
        raise CheckError(f"the waveform is still outside {band:.0%} of its final value at its last sample")
    if not outside:
        return 0.0
    later = [time for time in times if time > outside[-1]]
    return max(0.0, later[0] - edge)


def read_waveform(path, vdd=1.2):
    """Columns of an ngspice wrdata file of three vectors: time, tail current, VBN and VB1.

    A bias node outside the supply means the run found a spurious operating point, which fails.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform {path}")
    times, tails, bias = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise CheckError(f"{path}, line {number}: {len(fields)} columns, 6 expected")
        try:
            time, tail, _, vbn, _, vb1 = (float(field) for field in fields)
        except ValueError:
            raise CheckError(f"{path}, line {number}: cannot read {line!r}") from None
        for name, value in (("VBN", vbn), ("VB1", vb1)):
            if not -0.1 <= value <= vdd + 0.1:
                raise CheckError(f"{path}, line {number}: {name} is {value:g} V, outside the supply")
        times.append(time)
        tails.append(tail)
        bias.append(vbn)
    if len(times) < 2:
        raise CheckError(f"{path} holds no waveform")
    return times, tails, bias


def ladder_scale(corner_name, corner, folder, sizes):
    """Conductance factor that brings the schematic ladder to the extracted figure at a cold corner."""
    if corner_name not in MEASURED_LADDER:
        return 1.0
    common_mode, measured = MEASURED_LADDER[corner_name]
    figures = run(LADDER, corner, folder, ["ladder_ohm"], sizes=sizes, params={"common_mode": common_mode})
    return figures["ladder_ohm"] / measured


def chain(corner_name, corner, folder, sizes=SIZES, drift=1.0, scale=None, seed=None):
    scale = ladder_scale(corner_name, corner, Path(folder) / "ladder", sizes) if scale is None else scale
    figures = run(CHAIN, corner, folder, chain_names(), sizes=sizes, drift=drift,
                  params={"ladder_scale": f"{scale:.5f}"}, seed=seed)
    for name in ("vbn_v", "vb1_v", *(f"stage{k}_common_v" for k in STAGES)):
        if not 0 < figures[name] < corner["vdd"]:
            raise CheckError(f"{name} = {figures[name]:g} lies outside the supply, a spurious operating point")
    figures["reference_ratio"] = guard(figures["reference_ohm"], corner, drift, 0.01 if seed is None else 0.05)
    figures["ladder_scale"] = scale
    figures["span_db"], steps = span_and_steps(figures)
    figures.update({f"step_{name}_db": value for name, value in steps.items()})
    figures["step_min_db"] = least(steps)[1]
    figures["s11_db"] = greatest({code: figures[f"s11_{code}_db"] for code in CODES})[1]
    figures["balance_mv"] = greatest({k: abs(figures[f"stage{k}_balance_mv"]) for k in STAGES})[1]
    return figures


def check_start(tails, final, share=0.01):
    """The tails must be off before the edge; a run that starts with them on found a spurious operating point."""
    if not tails or abs(tails[0]) > share * final:
        start = tails[0] if tails else float("nan")
        raise CheckError(f"the tails carry {start * 1e6:.1f} uA with ENCLK low, against {final * 1e6:.1f} uA on, "
                         "a spurious operating point")


def enable(corner, folder, sizes=SIZES):
    figures = run(ENABLE, corner, folder, ["tail_on_ua", "vbn_on_v", "tail_end_ua"], sizes=sizes,
                  params={"ladder_scale": 1})
    times, tails, _ = read_waveform(Path(folder) / "enable.txt", corner["vdd"])
    final = figures["tail_on_ua"] * 1e-6
    try:
        check_start(tails, final)
        figures["recovery_ns"] = 1e9 * recovery_time(times, tails, final)
        figures["recovery_1pct_ns"] = 1e9 * recovery_time(times, tails, final, band=0.01)
    except CheckError as error:
        raise CheckError(f"{Path(folder).name}: {error}") from None
    figures["tail_peak_ua"] = 1e6 * max(tails)
    return figures


def noise_figure(inoise, source=50.0):
    """NF in dB from the input-referred noise density (V/sqrt(Hz)) against the source EMF at 290 K."""
    if not inoise > 0:
        raise CheckError(f"input noise {inoise:g} is not positive")
    return 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * 290 * source))


def noise_shares(path):
    """Output noise power of each stage's devices over that of stage 1, from ngspice's noise1 listing.

    Only each device's total is read, not its parts (.id, .1overf, ...), so nothing is counted twice.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no noise listing {path}")
    power = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"onoise\.m\.xamp\.(x\w+)\.\w+\.msky130_fd_pr__\w+\s*=\s*(\S+)", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"{path}: cannot read {line!r}") from None
        power[match.group(1)] = power.get(match.group(1), 0.0) + value ** 2
    if not power.get("x1"):
        raise CheckError(f"{path} lists no noise of stage 1")
    return {stage: value / power["x1"] for stage, value in power.items()}


def noise(corner, folder, sizes=SIZES):
    figures = run(NOISE, corner, folder, ["inoise_v"], sizes=sizes, params={"ladder_scale": 1})
    shares = noise_shares(Path(folder) / "contributions.txt")
    return {"nf_db": noise_figure(figures["inoise_v"]), "stage2_share": shares.get("x2", 0.0),
            "stage3_share": shares.get("x3", 0.0)}


def parallel(jobs, workers=2):
    """Run (key, function, args) jobs, at most two ngspice runs at once; the first failure is raised."""
    from concurrent.futures import ThreadPoolExecutor
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(function, *args) for key, function, args in jobs}
        for key, future in futures.items():
            results[key] = future.result()
    return results


def study(folder, sizes=SIZES, names=None):
    """Every corner plain, the hot and cold corners with the load drift, and the enable edge at every corner."""
    folder = Path(folder)
    table = corners()
    names = names or list(table)
    jobs = []
    for name in names:
        corner = table[name]
        jobs.append((("plain", name), chain, (name, corner, folder / f"chain_{name}", sizes)))
        drift = DRIFT.get(int(corner["temp"]))
        if drift:
            jobs.append((("drift", name), chain, (name, corner, folder / f"drift_{name}", sizes, drift)))
        jobs.append((("enable", name), enable, (corner, folder / f"enable_{name}", sizes)))
        if name in NOISE_CORNERS:
            jobs.append((("noise", name), noise, (corner, folder / f"noise_{name}", sizes)))
    found = {"plain": {}, "drift": {}, "enable": {}, "noise": {}}
    for (kind, name), figures in parallel(jobs).items():
        found[kind][name] = figures
    return found


# mismatch studies: tt as the specification's samples are taken, ff_hot and ss_hot with the hot load
# drift, where the gain is least (design review, cases I7-1 and S2), and ss_cold with the cold drift,
# where the span and the steps are least (case S2)
MISMATCH_STUDIES = (("tt", 1.0), ("ff_hot", DRIFT[HOT]), ("ss_hot", DRIFT[HOT]), ("ss_cold", DRIFT[COLD]))


def mismatch(folder, sizes=SIZES, samples=40, corner_name="tt", drift=1.0):
    """The chain at one corner over mismatch samples with seeds 1 to samples."""
    corner = corners()[corner_name]
    scale = 1.0
    jobs = [(seed, chain, (corner_name, corner, Path(folder) / f"{corner_name}_{seed}", sizes, drift, scale, seed))
            for seed in range(1, samples + 1)]
    return parallel(jobs)


def mismatch_report(samples, heading):
    idd = {seed: figures["idd_ua"] for seed, figures in samples.items()}
    balance = {seed: figures["balance_mv"] for seed, figures in samples.items()}
    gain = {seed: figures["gain_g3_db"] for seed, figures in samples.items()}
    span = {seed: figures["span_db"] for seed, figures in samples.items()}
    step = {seed: figures["step_min_db"] for seed, figures in samples.items()}
    mean = sum(idd.values()) / len(idd)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in idd.values()) / (len(idd) - 1))
    lines = [heading,
             f"idd_ua mean = {mean:.2f}", f"idd_ua sigma = {sigma:.2f}",
             "idd_ua largest = {1:.2f} (seed {0})".format(*greatest(idd)),
             "balance_mv largest = {1:.2f} (seed {0})".format(*greatest(balance)),
             "gain_max_db least = {1:.2f} (seed {0})".format(*least(gain)),
             "span_db least = {1:.2f} (seed {0})".format(*least(span)),
             "step_min_db least = {1:.2f} (seed {0})".format(*least(step))]
    return "\n".join(lines) + "\n"


def budgets(results, sizes):
    """Rows of (budget, figure, limit, worst corner, value, margin, met) at each budget's own corner."""
    plain, enabled = results["plain"], results["enable"]
    rows = []

    def row(budget, figure, limit, corner, value, upper):
        margin = limit - value if upper else value - limit
        rows.append({"budget": budget, "figure": figure, "limit": limit, "corner": corner, "value": value,
                     "margin": margin, "met": margin > 0})

    drifted = results.get("drift", {})
    if "ff_hot" in plain:
        row("gain", "gain_max_db at ff_hot", GAIN_MIN_DB, "ff_hot", plain["ff_hot"]["gain_g3_db"], False)
    table = corners() if drifted else {}
    hot = {}
    for name, figures in drifted.items():
        if name not in table:
            raise CheckError(f"a drift run at {name}, which is no corner of the specification")
        if table[name]["temp"] == HOT:
            hot[name] = figures["gain_g3_db"]
    if hot:
        row("gain", "gain_max_db with the hot drift, least of the hot corners",
            GAIN_DRIFT_MIN_DB, *least(hot), False)
    cold = {name: plain[name]["span_db"] for name in ("ss_cold", "sf_cold") if name in plain}
    if cold:
        row("span", "span_db at ss_cold and sf_cold", SPAN_MIN_DB, *least(cold), False)
    if "ss_cold" in drifted:
        row("span", "span_db with the cold drift at ss_cold", SPAN_MIN_DB, "ss_cold", drifted["ss_cold"]["span_db"],
            False)
    row("span", "step_min_db at every corner", STEP_MIN_DB, *least({name: figures["step_min_db"]
                                                                     for name, figures in plain.items()}), False)
    if "ss_cold" in plain:
        figures = plain["ss_cold"]
        row("headroom", "least sink VDS - VDSAT at ss_cold (V)", 0.0, "ss_cold",
            least(saturation_margins(figures))[1], False)
        errors = {key: abs(value) for key, value in current_errors(figures, sizes).items()}
        row("headroom", "largest sink current error at ss_cold", CURRENT_ERROR_MAX, "ss_cold",
            greatest(errors)[1], True)
    if "tt" in plain:
        row("current", "idd_ua at tt (uA)", CURRENT_MAX_UA, "tt", plain["tt"]["idd_ua"], True)
    if enabled:
        row("current", "recovery_ns, tails within 3 % after the ENCLK edge", RECOVERY_MAX_NS,
            *greatest({name: figures["recovery_ns"] for name, figures in enabled.items()}), True)
    row("s11", "s11_db from 300 to 330 MHz, every code", S11_MAX_DB,
        *greatest({name: figures["s11_db"] for name, figures in plain.items()}), True)
    return rows


def report(results, sizes, run_name):
    lines = [f"rf_vga sizing check, {run_name}", ""]
    lines.append("budget | figure | limit | corner | value | margin | met")
    for item in budgets(results, sizes):
        lines.append(f"{item['budget']} | {item['figure']} | {item['limit']:g} | {item['corner']} | "
                     f"{item['value']:.4g} | {item['margin']:.4g} | {'yes' if item['met'] else 'NO'}")
    lines += ["", "stage | wiring to ground (fF) | coupling across (fF) | assumed before the layout (fF)"]
    for k in STAGES:
        lines.append(f"{k} | {sizes.get(f'stage{k}_wiring', WIRING) * 1e15:.2f} | "
                     f"{sizes.get(f'stage{k}_coupling', 0.0) * 1e15:.2f} | {WIRING * 1e15:g}")
    lines += ["", "corner | gain_g3 | g2 | g1 | g0 | span | step_min | s11 | idd_ua | sink margin | "
              "current error | switch drop | balance_mv"]
    for name, figures in results["plain"].items():
        errors = current_errors(figures, sizes)
        lines.append(" | ".join([name] + [f"{figures[key]:.2f}" for key in
                                          ("gain_g3_db", "gain_g2_db", "gain_g1_db", "gain_g0_db", "span_db",
                                           "step_min_db", "s11_db", "idd_ua")]
                                + [f"{least(saturation_margins(figures))[1]:.3f}",
                                   f"{100 * greatest({k: abs(v) for k, v in errors.items()})[1]:.2f} %",
                                   f"{greatest(switch_drops(figures))[1] * 1e3:.1f} mV",
                                   f"{figures['balance_mv']:.3f}"]))
    lines += ["", "corner | drift | gain_g3 | span | step_min | reference | sink margin | current error"]
    for name, figures in results["drift"].items():
        errors = current_errors(figures, sizes)
        lines.append(" | ".join([name, f"{figures['reference_ratio'] / RES_FACTOR[corners()[name]['res']]:.3f}"]
                                + [f"{figures[key]:.2f}" for key in ("gain_g3_db", "span_db", "step_min_db")]
                                + [f"{figures['reference_ratio']:.3f}",
                                   f"{least(saturation_margins(figures))[1]:.3f}",
                                   f"{100 * greatest({k: abs(v) for k, v in errors.items()})[1]:.2f} %"]))
    lines += ["", "corner | recovery_ns (3 %) | recovery_ns (1 %) | tail peak (uA) | tail (uA)"]
    for name, figures in results["enable"].items():
        lines.append(f"{name} | {figures['recovery_ns']:.1f} | {figures['recovery_1pct_ns']:.1f} | "
                     f"{figures['tail_peak_ua']:.0f} | {figures['tail_on_ua']:.1f}")
    lines += ["", "corner | nf_db (.noise, loads without noise) | stage 2 over stage 1 | stage 3 over stage 1"]
    for name, figures in results.get("noise", {}).items():
        lines.append(f"{name} | {figures['nf_db']:.2f} | {figures['stage2_share']:.3f} | {figures['stage3_share']:.3f}")
    return "\n".join(lines) + "\n"


def revision():
    """The short commit of the tree, marked when it holds changes; a tree outside git says so."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return f"commit {commit}" + (" with local changes" if changed else "")


def main(argv=None):
    import argparse
    import json
    import sys
    import time
    from .sizing import read_sizes, SizingError
    parser = argparse.ArgumentParser(prog="python3 -m alnrfcells.sizecheck",
                                     description="schematic-level check of the sized rf_vga")
    parser.add_argument("--sizes", default=str(SIZES.relative_to(ROOT)))
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--mismatch", type=int, metavar="SAMPLES", help="run this many mismatch samples at tt instead")
    parser.add_argument("--report", help="with --mismatch, the file that the short report goes to")
    args = parser.parse_args(argv)
    started = time.time()
    if args.mismatch:
        parts = [f"rf_vga sizing check, python3 -m alnrfcells.sizecheck --mismatch {args.mismatch} on {args.sizes}, "
                 f"{revision()}"]
        for name, drift in MISMATCH_STUDIES:
            try:
                samples = mismatch(Path(args.out) / "mismatch", args.sizes, args.mismatch, name, drift)
            except CheckError as error:
                print(f"sizecheck: {error}", file=sys.stderr)
                return 1
            load = "" if drift == 1.0 else f", loads scaled by {drift:g}"
            parts.append(mismatch_report(samples, f"\n{len(samples)} mismatch samples at {name}{load} "
                                                  f"(seeds 1 to {len(samples)})"))
        text = "\n".join(parts)
        if args.report:
            Path(args.report).write_text(text)
        print(text, end="")
        print(f"wall time = {time.time() - started:.1f} s")
        return 0
    try:
        sizes = read_sizes(args.sizes)
        results = study(args.out, args.sizes, args.corners)
        text = report(results, sizes, f"sizes {args.sizes}, {revision()}")
    except (CheckError, SizingError) as error:
        print(f"sizecheck: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    (out / "report.txt").write_text(text)
    (out / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
    print(text, end="")
    print(f"wall time = {time.time() - started:.1f} s")
    return 0 if all(item["met"] for item in budgets(results, sizes)) else 1


if __name__ == "__main__":
    raise SystemExit(main())
