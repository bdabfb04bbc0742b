"""Gain, span and S11 of the sized chain against the wiring capacitance a node, drift and mismatch.

    python3 wiring.py CORNER DRIFT WIRING_FF [SEED]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent

name, drift, wiring = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
seed = int(sys.argv[4]) if len(sys.argv) > 4 else None
sizes = HERE / "runs" / f"sizes_w{wiring:g}.spice"
sizes.parent.mkdir(parents=True, exist_ok=True)
text = sizecheck.SIZES.read_text()
for k in range(1, 6):
    text = text.replace(f".param stage{k}_wiring=2e-14", f".param stage{k}_wiring={wiring:g}e-15")
sizes.write_text(text)
corner = sizecheck.corners()[name]
folder = HERE / "runs" / f"wiring_{name}_d{drift:g}_w{wiring:g}_s{seed}"
figures = sizecheck.chain(name, corner, folder, sizes=sizes, drift=drift, scale=None,
                          seed=seed)
print(f"{name} drift {drift:g} wiring {wiring:g} fF seed {seed}: gain_g3 {figures['gain_g3_db']:.2f} "
      f"g0 {figures['gain_g0_db']:.2f} span {figures['span_db']:.2f} step_min {figures['step_min_db']:.2f} "
      f"s11 {figures['s11_db']:.2f} idd {figures['idd_ua']:.1f} balance {figures['balance_mv']:.1f}")
