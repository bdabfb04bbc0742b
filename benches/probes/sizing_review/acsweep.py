"""Stage gains of the sized chain against frequency: python3 acsweep.py CORNER [DRIFT]"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent
name = sys.argv[1]
drift = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
names = [f"{part}_at{tag}_db" for part in ("stage1", "stage2", "stage3", "stage4", "stage5", "total")
         for tag in ("30m", "100m", "315m")]
figures = sizecheck.run(HERE / "acsweep.sp", sizecheck.corners()[name], HERE / "runs" / f"acsweep_{name}_{drift:g}",
                        names, drift=drift, params={"ladder_scale": 1})
print(name, drift, " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
