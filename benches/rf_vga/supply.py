"""balance_mv of the supply bench: the largest magnitude of the five stages' output differences."""

import runlog

STAGES = ["diff_out1_mv", "diff_out2_mv", "diff_out3_mv", "diff_out4_mv", "diff_out_mv"]


def balance(differences):
    if len(differences) != len(STAGES):
        raise runlog.RunError(f"{len(differences)} differences, and there are {len(STAGES)} stages")
    return max(abs(value) for value in differences)


def compute(folder):
    printed = runlog.figures(runlog.read(folder / "run.log"), STAGES)
    return {"balance_mv": balance([printed[name] for name in STAGES])}


if __name__ == "__main__":
    runlog.main(compute)
