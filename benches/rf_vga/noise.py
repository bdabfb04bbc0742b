"""Noise figures of the noise bench from the input-referred noise of its two .noise runs."""

import math

import runlog

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 50.0


def noise_figure_db(inoise):
    """NF of an input-referred noise density (V/sqrt(Hz) at the source EMF), the source at 290 K."""
    if inoise <= 0:
        raise runlog.RunError(f"the input-referred noise is {inoise:g} V/sqrt(Hz)")
    return 10 * math.log10(1 + inoise**2 / (4 * BOLTZMANN * REFERENCE_K * SOURCE_OHM))


def figures(inoise, inoise_loads):
    # the loads' run only adds sources, so anything less means the two runs are not of one circuit
    if inoise_loads < inoise:
        raise runlog.RunError(f"the noise with the loads added ({inoise_loads:g}) is below "
                              f"the noise without ({inoise:g})")
    return {"nf_db": noise_figure_db(inoise), "nf_loads_db": noise_figure_db(inoise_loads)}


def compute(folder):
    printed = runlog.figures(runlog.read(folder / "run.log"), ["inoise_v", "inoise_loads_v"])
    return figures(printed["inoise_v"], printed["inoise_loads_v"])


if __name__ == "__main__":
    runlog.main(compute)
