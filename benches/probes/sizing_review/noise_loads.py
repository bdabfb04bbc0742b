"""NF of the sized chain with the kit's loads (noiseless in ngspice) and with ideal loads of the same value.

    python3 noise_loads.py CORNER
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent
name = sys.argv[1]
corner = sizecheck.corners()[name]
rfactor = sizecheck.RES_FACTOR[corner["res"]]
original = sizecheck.DECKS
results = {}
for kind, stages in (("kit", original / "stages.spice"), ("ideal", HERE / "stages_ideal_loads.spice")):
    link = HERE / "runs" / f"decks_{kind}"
    link.mkdir(parents=True, exist_ok=True)
    (link / "stages.spice").write_text(stages.read_text())
    sizecheck.DECKS = link
    figures = sizecheck.run(HERE / "noise_loads.sp", corner, HERE / "runs" / f"noise_{kind}_{name}",
                            ["inoise_v", "gain_db"], params={"ladder_scale": 1, "rfactor": rfactor})
    results[kind] = (sizecheck.noise_figure(figures["inoise_v"]), figures["gain_db"])
print(name, " ".join(f"{kind}: nf_db={nf:.2f} gain_db={gain:.2f}" for kind, (nf, gain) in results.items()))
