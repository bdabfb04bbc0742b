"""One attempt of the resize study: the sizer's plan at a uniform node capacitance, through the sizing check.

    python3 resize.py --ground FF --coupling FF [--plan NAME] [--units 1,2,3,4,5] [--drop V]
        [--pair-length UM] [--first-length UM] [--ladder-length UM] [--span-db DB] [--four] [--out DIR]

Without --four the whole check runs (every corner, the drift runs, the ENCLK edge and the noise deck)
and its report is written to DIR/report.txt. With --four, stage 4 is taken out as in
benches/probes/four_stages.py and only the chain runs at the corners of the study's rows.
"""
import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches" / "probes"))
from alnrfcells import sizecheck, sizing
from alnrfcells.gmid import Table

# the four-stage chain has no stage 4 whose sinks the headroom rows could read, so ss_cold runs with its drift only
FOUR_RUNS = (("plain", "ff_hot", 1.0), ("plain", "tt", 1.0), ("plain", "fs_hot", 1.0),
             ("drift", "ff_hot", 0.86), ("drift", "ss_hot", 0.86), ("drift", "sf_hot", 0.86),
             ("drift", "fs_hot", 0.86), ("drift", "ss_cold", 1.17))


def plan_of(args):
    plan = [dataclasses.replace(stage, estimate={}) for stage in sizing.PLANS[args.plan]]
    if args.four:
        plan = [stage for stage in plan if stage.index != 4]
    if args.units:
        units = [int(value) for value in args.units.split(",")]
        if len(units) != len(plan):
            raise SystemExit(f"--units gives {len(units)} stages, the plan has {len(plan)}")
        for stage, count in zip(plan, units):
            stage.sink_units = count
    for stage in plan:
        first = stage.index == 1
        if args.drop:
            stage.drop = args.drop
        if args.pair_length and not first:
            stage.pair_lengths = (args.pair_length,)
        if args.first_length and first:
            stage.pair_lengths = (args.first_length,)
        if args.ladder_length and not first:
            stage.ladder_length = args.ladder_length
        if args.span_db:
            stage.span_db = args.span_db
    return plan


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ground", type=float, required=True)
    parser.add_argument("--coupling", type=float, required=True)
    parser.add_argument("--plan", default="current", choices=list(sizing.PLANS))
    parser.add_argument("--units")
    parser.add_argument("--drop", type=float)
    parser.add_argument("--pair-length", type=float)
    parser.add_argument("--first-length", type=float)
    parser.add_argument("--ladder-length", type=float)
    parser.add_argument("--span-db", type=float)
    parser.add_argument("--four", action="store_true")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # four stages share IBIAS between five diodes
    if args.four:
        sizing.MIRRORS = 5
    plan = plan_of(args)
    capacitance = {stage.index: (args.ground * 1e-15, args.coupling * 1e-15) for stage in plan}
    stages = sizing.size(Table.load(ROOT / "build" / "gmid" / "table.csv"), plan, capacitance)
    changed = any(getattr(args, key) for key in ("units", "drop", "pair_length", "first_length", "ladder_length",
                                                  "span_db", "four"))
    text = sizing.render(stages, "build/gmid/table.csv",
                         f"a uniform {args.ground:g} fF to ground and {args.coupling:g} fF across a stage",
                         f"{args.plan} as changed by resize.py" if changed else args.plan)
    sizes = out / "sizes.spice"
    sizes.write_text(text)
    units = ",".join(str(stage.sink_units) for stage in stages)
    print(f"plan {args.plan}, units {units}, total {sizing.total_current(stages) * 1e6:.1f} uA, "
          + "; ".join(f"stage {stage.index} {stage.fingers} x {stage.pair_width:g}/{stage.pair_length:g} um "
                      f"gm/ID {stage.gm_id:g}" for stage in stages))

    if args.four:
        import four_stages
        decks = four_stages.decks(out / "decks")
        sizecheck.DECKS, sizecheck.CHAIN = decks, decks / "chain.sp"
        table = sizecheck.corners()
        jobs = [((kind, name), sizecheck.chain, (name, table[name], out / f"{kind}_{name}", sizes, drift))
                for kind, name, drift in FOUR_RUNS]
        found = {"plain": {}, "drift": {}, "enable": {}, "noise": {}}
        for (kind, name), figures in sizecheck.parallel(jobs).items():
            found[kind][name] = figures
        rows = sizecheck.budgets(found, sizing.read_sizes(sizes))
        noise = "not run"
    else:
        try:
            found = sizecheck.study(out / "check", sizes)
        except sizecheck.CheckError as error:
            print(f"C {args.ground:g} fF, {args.coupling:g} fF across: the check failed, {error}")
            return 1
        values = sizing.read_sizes(sizes)
        (out / "report.txt").write_text(sizecheck.report(found, values, f"sizes {sizes}, {sizecheck.revision()}"))
        rows = sizecheck.budgets(found, values)
        noise = f"{found['noise']['tt']['nf_db']:.2f} dB, stage 2 over stage 1 {found['noise']['tt']['stage2_share']:.3f}"

    shown = {"gain_max_db at ff_hot": "gain ff_hot", "gain_max_db with the hot drift": "gain with hot drift",
             "span_db with the cold drift": "span with cold drift", "idd_ua at tt": "idd tt",
             "recovery_ns": "recovery", "s11_db": "s11"}
    parts = []
    for prefix, label in shown.items():
        found_rows = [row for row in rows if row["figure"].startswith(prefix)]
        if not found_rows:
            parts.append(f"{label} not run")
            continue
        row = found_rows[0]
        parts.append(f"{label} {row['value']:.2f} ({row['corner']}, {'met' if row['met'] else 'MISSED'})")
    missed = [row["figure"] for row in rows if not row["met"]]
    print(f"C {args.ground:g} fF, {args.coupling:g} fF across: " + ", ".join(parts) + f", nf tt {noise}")
    print("missed: " + ("; ".join(missed) if missed else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
