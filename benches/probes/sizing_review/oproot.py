"""Operating point of the chain without the nodeset at every corner, ENCLK high and low.

    python3 oproot.py
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent


def one(name, level):
    corner = sizecheck.corners()[name]
    folder = HERE / "runs" / f"oproot_{name}_{level}"
    enclk = corner["vdd"] if level == "high" else 0
    try:
        figures = sizecheck.run(HERE / "oproot.sp", corner, folder, ["idd_ua"],
                                params={"ladder_scale": 1, "enclk_level": enclk})
    except sizecheck.CheckError as error:
        return f"{name} {level}: {error}"
    nodes = {}
    for line in (folder / "nodes.txt").read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            try:
                nodes[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    bad = {key: value for key, value in nodes.items() if not -0.05 <= value <= 1.25 and not key.startswith("@")
           and "#branch" not in key and key != "idd_ua"}
    return f"{name} {level}: idd_ua = {figures['idd_ua']:.2f}, vb1 = {nodes.get('vb1', float('nan')):.4g}, " \
           f"vbn = {nodes.get('vbn', float('nan')):.4g}, nodes outside the supply: " \
           + (", ".join(f"{key}={value:.4g}" for key, value in sorted(bad.items())[:8]) or "none")


jobs = [(name, level) for name in sizecheck.corners() for level in ("high", "low")]
with ThreadPoolExecutor(3) as pool:
    for line in pool.map(lambda job: one(*job), jobs):
        print(line)
