import math

import pytest
from standins import simulate

import runlog
import s11

BAND = [300e6 + 5e6 * step for step in range(7)]


def table(points):
    lines = [" frequency         zin_re            zin_im           "]
    lines += [f" {frequency:.10e}  {zin.real:.10e} {zin.imag:.10e} " for frequency, zin in points]
    return "\n".join(lines) + "\n"


def write_tables(folder, codes):
    for name, points in zip(s11.CODES, codes):
        (folder / name).write_text(table(points))
    return folder


def flat(ohms, frequencies=BAND):
    return [(frequency, complex(ohms)) for frequency in frequencies]


def reflection_db(zin):
    return 20 * math.log10(abs((zin - 50) / (zin + 50)))


# post script

def test_seven_points_across_the_band_are_read():
    points = s11.table(table(flat(60)), "zin_g0.txt")
    assert [frequency for frequency, _ in points] == pytest.approx(BAND)


def test_six_points_fail():
    frequencies = [300e6 + 6e6 * step for step in range(6)]
    with pytest.raises(runlog.RunError, match="6 points"):
        s11.table(table(flat(60, frequencies)), "zin_g0.txt")


@pytest.mark.parametrize("frequencies", [
    [300.1e6] + BAND[1:],
    BAND[:-1] + [329.9e6],
    [299.9e6] + BAND[1:],
    BAND[:-1] + [330.1e6],
])
def test_band_just_short_or_past_either_end_fails(frequencies):
    with pytest.raises(runlog.RunError, match="not from 3e\\+08 to 3.3e\\+08 Hz"):
        s11.table(table(flat(60, frequencies)), "zin_g0.txt")


def test_frequencies_out_of_order_fail():
    frequencies = BAND[:2] + [BAND[3], BAND[2]] + BAND[4:]
    with pytest.raises(runlog.RunError, match="out of order"):
        s11.table(table(flat(60, frequencies)), "zin_g0.txt")


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the columns"),
    (table(flat(60)).split("\n", 1)[1], "does not begin with the columns"),
    (table(flat(60)).replace("6.0000000000e+01", "6.0000000000e+01 1.0", 1), "has the line"),
    (table(flat(60)).replace("6.0000000000e+01", "6.00000e+O1", 1), "not a number"),
    (table(flat(60)).replace("6.0000000000e+01", "nan", 1), "is nan"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(runlog.RunError, match=message):
        s11.table(text, "zin_g0.txt")


@pytest.mark.parametrize("worst_code", [0, 3])
def test_worst_code_is_found_in_either_order(worst_code):
    codes = [flat(55)] * 4
    codes[worst_code] = flat(75)
    assert s11.worst(codes)[0] == pytest.approx(reflection_db(75))


@pytest.mark.parametrize("index", [0, 6])
def test_worst_frequency_is_found_at_either_end(index):
    points = flat(55)
    points[index] = (BAND[index], complex(40, 20))
    value, frequency = s11.worst([points, flat(55), flat(55), flat(55)])
    assert value == pytest.approx(reflection_db(complex(40, 20)))
    assert frequency == BAND[index]


def test_reactance_counts():
    assert s11.reflection_db(complex(50, 50)) == pytest.approx(20 * math.log10(abs(50j / (100 + 50j))))


@pytest.mark.parametrize("zin, message", [(complex(-50), "no magnitude"), (complex(50), "exactly 50 ohm")])
def test_reflection_without_a_figure_fails(zin, message):
    with pytest.raises(runlog.RunError, match=message):
        s11.reflection_db(zin)


def test_three_codes_fail():
    with pytest.raises(runlog.RunError, match="3 tables"):
        s11.worst([flat(60)] * 3)


def test_missing_table_fails(tmp_path):
    write_tables(tmp_path, [flat(60)] * 3)
    with pytest.raises(runlog.RunError, match="cannot read .*zin_g3.txt"):
        s11.compute(tmp_path)


def test_figures_from_tables(tmp_path):
    write_tables(tmp_path, [flat(60), flat(60), flat(40), flat(60)])
    figures = s11.compute(tmp_path)
    assert figures["s11_worst_db"] == pytest.approx(reflection_db(40))
    assert figures["s11_worst_mhz"] == pytest.approx(330)


# hand comparison: 75 ohm at RFIN reflects 25/125, -13.98 dB

def test_reflection_of_75_ohm(tmp_path, kit):
    run = simulate(tmp_path, "s11", ["s11"], ["tt"])["s11", "tt"]
    assert not run.failed, run.summary
    assert run.values["s11_worst_db"] == pytest.approx(20 * math.log10(25 / 125), abs=1e-3)


# only the code 001 sees 75 ohm, the others 60 ohm (-20.8 dB)
def test_every_code_is_swept(tmp_path, kit):
    run = simulate(tmp_path, "s11_code", ["s11"], ["tt"])["s11", "tt"]
    assert not run.failed, run.summary
    assert run.values["s11_worst_db"] == pytest.approx(20 * math.log10(25 / 125), abs=1e-3)
