"""Run envelope.sp at a corner and print settle_ns by the enable row's definition.

    python3 envelope.py CORNER [--seed N] [--drift D] [--emf V] [--sizes FILE]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "src"))
from alnrfcells import sizecheck

HERE = Path(__file__).resolve().parent
CARRIER = 1 / 315e6
EDGE = 5e-9


def settle(times, values, stop=360e-9):
    grid = np.arange(0, stop, 5e-12)
    wave = np.interp(grid, times, values)
    starts = np.arange(0, stop - CARRIER, CARRIER)
    envelope = np.array([np.ptp(wave[(grid >= start) & (grid < start + CARRIER)]) for start in starts])
    mids = starts + CARRIER / 2
    final = envelope[mids >= stop - 50e-9].mean()
    db = 20 * np.log10(np.maximum(envelope, 1e-12) / final)
    outside = mids[np.abs(db) > 1.0]
    settled = (outside[-1] + CARRIER / 2 - EDGE) if len(outside) else 0.0
    return settled, final, envelope, mids


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--drift", type=float, default=1.0)
    parser.add_argument("--emf", default="2m")
    parser.add_argument("--sizes", default=str(sizecheck.SIZES))
    args = parser.parse_args()
    corner = sizecheck.corners()[args.corner]
    tag = args.corner + (f"_s{args.seed}" if args.seed else "") + (f"_d{args.drift}" if args.drift != 1 else "") \
        + f"_e{args.emf}"
    folder = HERE / "runs" / f"envelope_{tag}"
    try:
        sizecheck.run(HERE / "envelope.sp", corner, folder, [], sizes=args.sizes, drift=args.drift,
                      params={"ladder_scale": 1, "emf": args.emf}, seed=args.seed)
    except sizecheck.CheckError as error:
        print(f"{tag}: {error}")
        return 1
    data = np.loadtxt(folder / "envelope.txt")
    times, out, gate_vb1, vbn, vb1, out1 = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    settled, final, envelope, mids = settle(times, out)
    s1, f1, _, _ = settle(times, out1)
    print(f"{tag}: settle_ns = {1e9 * settled:.1f}  final_envelope_mv = {1e3 * final:.2f}  "
          f"stage1_settle_ns = {1e9 * s1:.1f}  gate_minus_vb1_mv at 10/50/100/200/350 ns = "
          + " ".join(f"{1e3 * np.interp(t, times, gate_vb1):.2f}" for t in (10e-9, 50e-9, 100e-9, 200e-9, 350e-9))
          + f"  vb1 min/max = {vb1.min():.4f}/{vb1.max():.4f}")
    for t in (10, 20, 30, 50, 75, 100, 150, 200, 250, 300):
        index = np.argmin(np.abs(mids - t * 1e-9))
        print(f"  t = {t} ns: envelope {1e3 * envelope[index]:.2f} mV, {20 * np.log10(envelope[index] / final):+.2f} dB")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
