"""Four-stage probe of rf_vga: the sized chain without stage 4, its current given to the other stages.

    python3 benches/probes/four_stages.py [--out build/sizing/four_stages]

The sizer runs with five mirrors and the plan below, the decks of benches/sizing are copied with
stage 4 taken out (stage 5 driven by stage 3), and the chain runs at ff_hot, tt and ss_cold.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

from alnrfcells import sizecheck, sizing
from alnrfcells.gmid import Table

ROOT = Path(__file__).resolve().parents[2]


def decks(folder):
    folder = Path(folder)
    shutil.copytree(sizecheck.DECKS, folder, dirs_exist_ok=True)
    stages = folder / "stages.spice"
    text = stages.read_text()
    start, end = text.index("x4 out3p out3n out4p out4n"), text.index("x5 out4p out4n")
    text = text[:start] + text[end:]
    text = text.replace("x5 out4p out4n out5p out5n", "x5 out3p out3n out5p out5n")
    # stage 4's outputs stay as nets of the subcircuit, so the chain deck's probes of them still resolve
    text = text.replace(".ends amplifier", "rtie4p out4p out3p 1\nrtie4n out4n out3n 1\n.ends amplifier")
    stages.write_text(text)
    chain = folder / "chain.sp"
    text = chain.read_text()
    text = re.sub(r"(let stage4_\w+ = ).*", r"\g<1>1", text)
    text = text.replace("/(v(out4p) - v(out4n)))[3]", "/(v(out3p) - v(out3n)))[3]")
    chain.write_text(text)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing/four_stages")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    sizing.MIRRORS = 5
    plan = [sizing.Stage(1, sink_units=28, fingers=16, load_segments=14, ladder_length=0.35, cj_units=24),
            sizing.Stage(2, sink_units=14, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6),
            sizing.Stage(3, sink_units=10, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6),
            sizing.Stage(5, sink_units=12, fingers=4, load_segments=4, ladder_length=0.5, cj_units=6)]
    sizing.PLAN = plan
    stages = sizing.size(Table.load(ROOT / "build" / "gmid" / "table.csv"))
    sizes = out / "sizes.spice"
    sizes.write_text(sizing.render(stages, "build/gmid/table.csv"))
    print(f"total = {sizing.total_current(stages) * 1e6:.1f} uA")

    folder = decks(out / "decks")
    sizecheck.DECKS, sizecheck.CHAIN = folder, folder / "chain.sp"
    table = sizecheck.corners()
    for name in ("ff_hot", "tt", "ss_cold"):
        figures = sizecheck.chain(name, table[name], out / name, sizes=sizes)
        print(f"{name}: gain_max_db = {figures['gain_g3_db']:.2f}, span_db = {figures['span_db']:.2f}, "
              f"idd_ua = {figures['idd_ua']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
