"""S11 of the sized chain with a longer RSH segment, standing in for wiring resistance in series with RSH.

    python3 shunt.py CORNER SHUNT_LENGTH
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent
name, length = sys.argv[1], float(sys.argv[2])
sizes = HERE / "runs" / f"sizes_shunt{length:g}.spice"
sizes.parent.mkdir(parents=True, exist_ok=True)
sizes.write_text(sizecheck.SIZES.read_text().replace(".param shunt_length=3.65", f".param shunt_length={length:g}"))
corner = sizecheck.corners()[name]
figures = sizecheck.chain(name, corner, HERE / "runs" / f"shunt_{name}_{length:g}", sizes=sizes)
print(f"{name} shunt_length {length:g}: s11 {figures['s11_db']:.2f} gain_g3 {figures['gain_g3_db']:.2f}")
