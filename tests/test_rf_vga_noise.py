import math
from pathlib import Path

import pytest
from decks import segment_ohms
from standins import simulate

import noise
import runlog
from alnrfcells import sizing

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
SOURCE = math.sqrt(4 * BOLTZMANN * 290 * 50)

# transconductors of tests/cases/rf_vga/loads.spice, stage 1 first
TRANSCONDUCTANCE = [3.1e-3, 174e-6, 58e-6, 58e-6, 72.5e-6]


def write_log(folder, lines):
    (folder / "run.log").write_text("".join(f"{line}\n" for line in lines))
    return folder


def figure_db(noise_squared, source_squared=SOURCE**2):
    return 10 * math.log10(1 + noise_squared / source_squared)


# post script

def test_noise_of_the_source_itself_is_3_01_db():
    assert noise.noise_figure_db(SOURCE) == pytest.approx(3.0103, abs=1e-4)


def test_figure_uses_the_reference_temperature():
    assert noise.noise_figure_db(SOURCE * math.sqrt(9)) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("inoise", [0.0, -1e-9])
def test_no_noise_fails(inoise):
    with pytest.raises(runlog.RunError, match="input-referred noise is"):
        noise.noise_figure_db(inoise)


def test_loads_just_below_the_plain_figure_fail():
    with pytest.raises(runlog.RunError, match="below the noise without"):
        noise.figures(1e-8, 1e-8 * (1 - 1e-9))


def test_loads_equal_to_the_plain_figure_pass():
    figures = noise.figures(1e-8, 1e-8)
    assert figures["nf_db"] == figures["nf_loads_db"]


def test_figures_from_a_log(tmp_path):
    figures = noise.compute(write_log(tmp_path, [f"inoise_v = {SOURCE:.9e}", f"inoise_loads_v = {2 * SOURCE:.9E}"]))
    assert figures["nf_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["nf_loads_db"] == pytest.approx(10 * math.log10(5), abs=1e-4)


@pytest.mark.parametrize("lines, message", [
    (["inoise_v = 1e-9"], "inoise_loads_v is printed 0 times"),
    (["inoise_v = 1e-9", "inoise_loads_v = 1e-9", "inoise_v = 2e-9"], "inoise_v is printed 2 times"),
    (["inoise_v = 1e-9", "inoise_loads_v = 1,2e-9"], "not a number"),
])
def test_short_or_garbled_log_fails(tmp_path, lines, message):
    with pytest.raises(runlog.RunError, match=message):
        noise.compute(write_log(tmp_path, lines))


def test_missing_log_fails(tmp_path):
    with pytest.raises(runlog.RunError, match="cannot read"):
        noise.compute(tmp_path)


# hand comparison: a noiseless amplifier behind a 50 ohm shunt, F = 1 + T/290 K

@pytest.mark.parametrize("corner, kelvin", [("tt_reference", 290.0), ("ss_hot", 358.15)])
def test_noiseless_amplifier_behind_a_matched_shunt(tmp_path, kit, corner, kelvin):
    run = simulate(tmp_path, "shunt", ["noise"], [corner])["noise", corner]
    assert not run.failed, run.summary
    assert run.values["nf_db"] == pytest.approx(10 * math.log10(1 + kelvin / 290), abs=2e-3)
    # the outputs are ideal sources, which the loads' noise cannot reach
    assert run.values["nf_loads_db"] == pytest.approx(run.values["nf_db"], abs=1e-6)


# hand sum for tests/cases/rf_vga/loads.spice at tt: each load's 4kT/R, referred to the source's EMF
# through 2 gm of its stage and the voltage gain ahead of that stage

def test_loads_added_against_a_hand_sum(tmp_path, kit):
    sizes = sizing.read_sizes(ROOT / "xschem" / "rf_vga" / "sizes.spice")
    loads = [segment_ohms("res_xhigh_po", sizes["load_width"], sizes[f"stage{stage}_load_length"])
             / sizes[f"stage{stage}_load_segments"] for stage in range(1, 6)]
    kt = BOLTZMANN * (27 + 273.15)
    gain, added = 0.5, 0.0
    for ohms, gm in zip(loads, TRANSCONDUCTANCE):
        added += 2 * (4 * kt / ohms) / (2 * gm * gain) ** 2
        gain *= 2 * gm * ohms

    run = simulate(tmp_path, "loads", ["noise"], ["tt"])["noise", "tt"]
    assert not run.failed, run.summary
    for stage, ohms in enumerate(loads, 1):
        for side in "pn":
            assert run.values[f"rload_{stage}{side}_ohm"] == pytest.approx(ohms, rel=2e-3)
    assert run.values["nf_loads_db"] == pytest.approx(figure_db(added), abs=0.01)
    # .noise alone sees only the loads' heads
    assert run.values["nf_db"] < 0.1
