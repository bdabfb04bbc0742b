"""Gain at code 111 with a coupling capacitor between stage 5's and stage 1's source nodes.

    python3 coupled.py CORNER CPP CNP CPN CNN   (farads, e.g. 2f)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent
name, cpp, cnp, cpn, cnn = sys.argv[1:6]
folder = HERE / "runs" / f"coupled_{name}_{cpp}_{cnp}_{cpn}_{cnn}"
decks = HERE / "runs" / "decks_coupled"
decks.mkdir(parents=True, exist_ok=True)
(decks / "stages.spice").write_text((HERE / "stages_coupled.spice").read_text())
sizecheck.DECKS = decks
corner = sizecheck.corners()[name]
scale = sizecheck.ladder_scale(name, corner, folder / "ladder", sizecheck.SIZES)
figures = sizecheck.run(HERE / "coupled.sp", corner, folder,
                        ["gain_g3_db", "gain_min_db", "gain_max_db", "s11_g3_db", "s5p_over_gate", "s1p_over_gate"],
                        params={"ladder_scale": scale, "cpp": cpp, "cnp": cnp, "cpn": cpn, "cnn": cnn})
print(name, cpp, cnp, cpn, cnn, " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
