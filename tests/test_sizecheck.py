import math
import re
import shutil
from pathlib import Path

import pytest

from alnrfcells import sizecheck, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "xschem" / "rf_vga" / "sizes.spice"
CORNERS = sizecheck.corners()


@pytest.fixture(scope="session")
def results(tmp_path_factory):
    """The whole check: nine corners, the drift at eight, the ENCLK edge at nine (about 60 core-seconds)."""
    return sizecheck.study(tmp_path_factory.mktemp("sizing"))


@pytest.fixture(scope="session")
def sizes():
    return sizing.read_sizes(SIZES)


@pytest.fixture(scope="session")
def rows(results, sizes):
    return {(row["budget"], row["figure"]): row for row in sizecheck.budgets(results, sizes)}


def budget(rows, figure):
    found = [row for (_, name), row in rows.items() if name.startswith(figure)]
    assert len(found) == 1, f"no single budget row for {figure}"
    return found[0]


# budgets, each at its worst corner
def test_gain_at_ff_hot(rows):
    row = budget(rows, "gain_max_db at ff_hot")
    assert row["value"] >= sizecheck.GAIN_MIN_DB


def test_span_at_the_cold_corners(rows):
    row = budget(rows, "span_db at ss_cold and sf_cold")
    assert row["value"] >= sizecheck.SPAN_MIN_DB


def test_every_step_positive_at_every_corner(results):
    for name, figures in results["plain"].items():
        for step in ("g0_g1", "g1_g2", "g2_g3"):
            assert figures[f"step_{step}_db"] > 0, f"{name} {step}"


def test_every_sink_saturated_at_ss_cold(results):
    for name, margin in sizecheck.saturation_margins(results["plain"]["ss_cold"]).items():
        assert margin > 0, name


def test_sink_currents_within_two_percent_at_ss_cold(results, sizes):
    for name, error in sizecheck.current_errors(results["plain"]["ss_cold"], sizes).items():
        assert abs(error) <= sizecheck.CURRENT_ERROR_MAX, name


def test_switch_drop_leaves_the_sink_its_margin(results):
    # a tail switch works in its linear region; its drop at ss_cold must stay a small part of the headroom
    for name, drop in sizecheck.switch_drops(results["plain"]["ss_cold"]).items():
        assert 0 < drop < 0.02, name


def test_every_sink_saturated_at_ss_cold_with_the_cold_drift(results):
    for name, margin in sizecheck.saturation_margins(results["drift"]["ss_cold"]).items():
        assert margin > 0, name


def test_supply_current_at_tt(rows):
    assert budget(rows, "idd_ua at tt")["value"] <= sizecheck.CURRENT_MAX_UA


def test_gain_with_the_hot_drift(rows):
    row = budget(rows, "gain_max_db with the hot drift")
    assert row["value"] >= sizecheck.GAIN_DRIFT_MIN_DB
    assert CORNERS[row["corner"]]["temp"] == 85


def test_span_with_the_cold_drift(rows):
    assert budget(rows, "span_db with the cold drift at ss_cold")["value"] >= sizecheck.SPAN_MIN_DB


@pytest.mark.xfail(strict=True, reason="with stage 1's reference gate behind its own RB and capacitor, the tails "
                   "read 30.68 ns to 3 % at sf_hot against the 30 ns budget on plan resize32_18 (30.3 ns "
                   "before the resize), while the enable row settles faster")
def test_tail_recovery_after_the_edge(rows):
    assert budget(rows, "recovery_ns")["value"] < sizecheck.RECOVERY_MAX_NS


def test_s11_at_every_corner(results, rows):
    assert budget(rows, "s11_db")["value"] <= sizecheck.S11_MAX_DB
    assert {"low", "high"} <= {CORNERS[name]["res"] for name in results["plain"]}


def test_no_dc_imbalance_without_mismatch(results):
    for name, figures in results["plain"].items():
        assert figures["balance_mv"] < 0.1, name


def test_drift_guard_reads_each_corner(results):
    expected = {"tt": 1.0, "ff_hot": 0.85, "ss_cold": 1.15}
    for name, ratio in expected.items():
        assert results["plain"][name]["reference_ratio"] == pytest.approx(ratio, abs=0.005)
    assert results["drift"]["ff_hot"]["reference_ratio"] == pytest.approx(0.731, abs=0.005)
    assert results["drift"]["ss_cold"]["reference_ratio"] == pytest.approx(1.3455, abs=0.005)


def test_budget_row_just_past_its_limit(results, sizes):
    changed = {kind: {name: dict(figures) for name, figures in found.items()} for kind, found in results.items()}
    changed["plain"]["ff_hot"]["gain_g3_db"] = sizecheck.GAIN_MIN_DB - 0.01
    changed["plain"]["tt"]["idd_ua"] = sizecheck.CURRENT_MAX_UA + 0.01
    # the clean design reads 30.3 ns at sf_hot (a listed miss), so the other corners are held under the budget
    for figures in changed["enable"].values():
        figures["recovery_ns"] = min(figures["recovery_ns"], sizecheck.RECOVERY_MAX_NS - 1)
    changed["enable"]["fs_hot"]["recovery_ns"] = sizecheck.RECOVERY_MAX_NS + 0.01
    rows = {row["figure"]: row for row in sizecheck.budgets(changed, sizes)}
    assert not rows["gain_max_db at ff_hot"]["met"]
    assert not rows["idd_ua at tt (uA)"]["met"]
    recovery = rows["recovery_ns, tails within 3 % after the ENCLK edge"]
    assert not recovery["met"] and recovery["corner"] == "fs_hot"


def synthetic(hot=None, cold_span=30.0):
    """Results of a check with only the figures that the gain, span and current rows read."""
    plain = {name: {"gain_g3_db": 40.0, "span_db": 30.0, "step_min_db": 5.0, "s11_db": -15.0, "idd_ua": 270.0}
             for name in ("tt", "ff_hot")}
    hot = hot or {"ff_hot": 33.0, "ss_hot": 32.0, "sf_hot": 38.0, "fs_hot": 37.0}
    drift = {name: {"gain_g3_db": value, "span_db": 40.0} for name, value in hot.items()}
    drift["ss_cold"] = {"gain_g3_db": 50.0, "span_db": cold_span}
    return {"plain": plain, "drift": drift, "enable": {}, "noise": {}}


def synthetic_rows(results):
    return {row["figure"]: row for row in sizecheck.budgets(results, {})}


def test_mismatch_allowance_and_the_specification():
    # the allowance is what 40 samples took at ss_hot with the hot drift on commit 5df66b7
    assert sizecheck.MISMATCH_GAIN_DB == pytest.approx(2.04)
    assert sizecheck.GAIN_DRIFT_MIN_DB == pytest.approx(30.04)
    import tomllib
    limits = tomllib.loads(sizecheck.LIMITS.read_text())
    spec = [item for item in limits["spec"] if item["name"] == "gain_max_mc"]
    assert len(spec) == 1 and spec[0]["min"] == sizecheck.GAIN_SPEC_DB


def test_drift_rows_just_past_their_limits():
    figure = "gain_max_db with the hot drift, least of the hot corners"
    limit = sizecheck.GAIN_DRIFT_MIN_DB
    for value, met in ((limit - 0.01, False), (limit + 0.01, True)):
        row = synthetic_rows(synthetic(hot={"ff_hot": 40.0, "ss_hot": value, "sf_hot": 40.0}))[figure]
        assert row["met"] is met and row["corner"] == "ss_hot" and row["limit"] == pytest.approx(30.04)
    for value, met in ((sizecheck.SPAN_MIN_DB - 0.01, False), (sizecheck.SPAN_MIN_DB + 0.01, True)):
        row = synthetic_rows(synthetic(cold_span=value))["span_db with the cold drift at ss_cold"]
        assert row["met"] is met and row["corner"] == "ss_cold"


def test_hot_drift_row_takes_the_least_corner_in_both_orders():
    figure = "gain_max_db with the hot drift, least of the hot corners"
    for order in ({"ff_hot": 31.0, "ss_hot": 32.0}, {"ss_hot": 32.0, "ff_hot": 31.0}):
        row = synthetic_rows(synthetic(hot=order))[figure]
        assert (row["corner"], row["value"]) == ("ff_hot", 31.0)
    for order in ({"fs_hot": 30.5, "sf_hot": 30.6}, {"sf_hot": 30.6, "fs_hot": 30.5}):
        row = synthetic_rows(synthetic(hot=order))[figure]
        assert (row["corner"], row["value"]) == ("fs_hot", 30.5)
    # the cold drift run is no hot corner, however low its gain
    results = synthetic(hot={"ff_hot": 31.0})
    results["drift"]["ss_cold"]["gain_g3_db"] = 10.0
    assert synthetic_rows(results)[figure]["corner"] == "ff_hot"


def test_drift_run_at_an_unknown_corner_fails():
    with pytest.raises(sizecheck.CheckError, match="no corner"):
        sizecheck.budgets(synthetic(hot={"ff_hot": 31.0, "hot_ff": 31.0}), {})


# hand comparisons
def test_load_resistance_against_the_kit_equations(results, sizes):
    figures = results["plain"]["tt"]
    current = figures["stage2_sinkp_ua"] * 1e-6
    resistance = (1.2 - figures["stage2_common_v"]) / current
    by_hand = sizing.xhigh_segment(sizes["stage2_load_length"]) / sizes["stage2_load_segments"]
    # the body's voltage coefficient lifts it a little at the load's 0.23 V
    assert resistance == pytest.approx(by_hand, rel=0.03)


def test_supply_current_against_the_unit_count(results, sizes):
    units = sizes["replica_sink_units"] + sum(2 * sizes[f"stage{k}_sink_units"] for k in range(1, 6))
    by_hand = 1e6 * (sizes["bias_current"] + units * sizes["bias_current"] / 6)
    assert results["plain"]["ss_cold"]["idd_ua"] == pytest.approx(by_hand, rel=0.02)


def test_ladder_against_the_extracted_figure(results):
    # the schematic ladder_m against the extracted one of P2-6, within the layout's few percent
    assert results["plain"]["ss_cold"]["ladder_scale"] == pytest.approx(1, abs=0.03)
    assert results["plain"]["sf_cold"]["ladder_scale"] == pytest.approx(1, abs=0.03)
    assert results["plain"]["tt"]["ladder_scale"] == 1


def variant(tmp_path, replacements, frequencies=None):
    """A copy of the decks with lines replaced, run at tt."""
    decks = tmp_path / "decks"
    shutil.copytree(sizecheck.DECKS, decks)
    stages = decks / "stages.spice"
    text = stages.read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    stages.write_text(text)
    chain = decks / "chain.sp"
    if frequencies:
        chain.write_text(chain.read_text().replace("ac lin 7 300meg 330meg", frequencies))
    return decks


def test_s11_of_an_ideal_75_ohm_shunt(tmp_path, monkeypatch):
    # the amplifier is driven through an ideal buffer, so nothing but the 75 ohm loads RFIN
    decks = variant(tmp_path, [
        ("xshunt rfin vss vss sky130_fd_pr__res_high_po w={shunt_width} l={shunt_length} mult={shunt_segments} "
         "m={shunt_segments}", "rshunt rfin vss 75"),
        ("xcoupling rfin gate sky130_fd_pr__cap_mim_m3_1 w={mim_width} l={mim_length} mult={coupling_units} "
         "m={coupling_units}", "ecoupling drive vss rfin vss 1\nccoupling drive gate 5p")])
    monkeypatch.setattr(sizecheck, "DECKS", decks)
    monkeypatch.setattr(sizecheck, "CHAIN", decks / "chain.sp")
    figures = sizecheck.chain("tt", CORNERS["tt"], tmp_path / "run")
    assert figures["s11_db"] == pytest.approx(20 * math.log10(25 / 125), abs=0.01)


def test_stage_gain_against_gm_r(tmp_path, monkeypatch):
    # at 3 MHz with C_J a thousand times larger the split tail is closed and the nodes' capacitance is
    # negligible, so a later stage's gain is gm (R || 1/gds) with the ladder open
    decks = variant(tmp_path, [("mult={tail_units} m={tail_units}", "mult={1000*tail_units} m={1000*tail_units}")],
                    "ac lin 7 3meg 3.3meg")
    monkeypatch.setattr(sizecheck, "DECKS", decks)
    monkeypatch.setattr(sizecheck, "CHAIN", decks / "chain.sp")
    figures = sizecheck.chain("tt", CORNERS["tt"], tmp_path / "run")
    current = figures["stage3_sinkp_ua"] * 1e-6
    load = (1.2 - figures["stage3_common_v"]) / current
    gm, gds = figures["stage3_gm_us"] * 1e-6, figures["stage3_gds_us"] * 1e-6
    by_hand = 20 * math.log10(gm / (1 / load + gds))
    assert figures["stage3_g3_db"] == pytest.approx(by_hand, abs=0.3)


def test_balance_of_a_lighter_load(tmp_path, monkeypatch):
    # one more segment on every stage's OUTP load lowers it to 4/5, so OUTP sits a fifth of OUTN's drop higher;
    # the split tail keeps each stage's currents, so every stage shows the same imbalance
    decks = variant(tmp_path, [("xloadp vdd outp vss sky130_fd_pr__res_xhigh_po w={load_width} l={load_length} "
                                "mult={load_segments} m={load_segments}",
                                "xloadp vdd outp vss sky130_fd_pr__res_xhigh_po w={load_width} l={load_length} "
                                "mult={load_segments+1} m={load_segments+1}")])
    monkeypatch.setattr(sizecheck, "DECKS", decks)
    monkeypatch.setattr(sizecheck, "CHAIN", decks / "chain.sp")
    figures = sizecheck.chain("tt", CORNERS["tt"], tmp_path / "run")
    for k in (2, 3, 4):
        drop = 1.2 - figures[f"stage{k}_common_v"] + figures[f"stage{k}_balance_mv"] / 2e3
        assert figures[f"stage{k}_balance_mv"] == pytest.approx(1e3 * drop / 5, rel=0.05)


# failures of the run itself
def test_missing_size_fails(tmp_path):
    sizes = tmp_path / "sizes.spice"
    sizes.write_text("".join(line + "\n" for line in SIZES.read_text().splitlines()
                             if not line.startswith(".param stage3_pair_width=")))
    with pytest.raises(sizecheck.CheckError):
        sizecheck.chain("tt", CORNERS["tt"], tmp_path / "run", sizes=sizes, scale=1.0)


def test_constant_sheet_override_is_stopped(tmp_path):
    # a constant .param after the models is ignored by ngspice, so the guard must stop the run
    with pytest.raises(sizecheck.CheckError, match="override did not take"):
        figures = sizecheck.run(sizecheck.CHAIN, CORNERS["ff_hot"], tmp_path / "run", sizecheck.chain_names(),
                                params={"ladder_scale": 1, "sw_sky130_fd_pr__res_xhigh_po_rs": 1462})
        sizecheck.guard(figures["reference_ohm"], CORNERS["ff_hot"], 0.86)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(sizecheck.CheckError, match="no deck"):
        sizecheck.run(tmp_path / "none.sp", CORNERS["tt"], tmp_path / "run", ["idd_ua"])


# post-processing
def test_figures_reader():
    text = "idd_ua = 2.7e2\ngain_g3_db = 3.1e1\nother = 1\n"
    assert sizecheck.read_figures(text, ["idd_ua", "gain_g3_db"]) == {"idd_ua": 270.0, "gain_g3_db": 31.0}
    with pytest.raises(sizecheck.CheckError, match="printed no"):
        sizecheck.read_figures(text, ["idd_ua", "span_db"])
    with pytest.raises(sizecheck.CheckError, match="not a number"):
        sizecheck.read_figures("idd_ua = 2.7e2x\n", ["idd_ua"])
    with pytest.raises(sizecheck.CheckError, match="not finite"):
        sizecheck.read_figures("idd_ua = nan\n", ["idd_ua"])
    with pytest.raises(sizecheck.CheckError, match="twice"):
        sizecheck.read_figures("idd_ua = 1\nidd_ua = 2\n", ["idd_ua"])


def test_least_and_greatest_in_both_orders():
    assert sizecheck.least({"a": 2.0, "b": -1.0}) == ("b", -1.0)
    assert sizecheck.least({"b": -1.0, "a": 2.0}) == ("b", -1.0)
    assert sizecheck.greatest({"a": 2.0, "b": -1.0}) == ("a", 2.0)
    assert sizecheck.greatest({"b": -1.0, "a": 2.0}) == ("a", 2.0)
    with pytest.raises(sizecheck.CheckError):
        sizecheck.least({})


def test_span_and_steps_by_hand():
    figures = {"gain_g0_db": 1.0, "gain_g1_db": 9.0, "gain_g2_db": 8.5, "gain_g3_db": 30.0}
    span, steps = sizecheck.span_and_steps(figures)
    assert span == 29.0
    assert steps == {"g0_g1": 8.0, "g1_g2": -0.5, "g2_g3": 21.5}
    assert sizecheck.least(steps) == ("g1_g2", -0.5)


def test_recovery_of_an_exponential():
    tau, edge = 8e-9, 5e-9
    times = [k * 50e-12 for k in range(2101)]
    values = [1 + (2 * math.exp(-(time - edge) / tau) if time >= edge else 0) for time in times]
    expected = tau * math.log(2 / 0.03)
    assert sizecheck.recovery_time(times, values, 1.0) == pytest.approx(expected, abs=100e-12)


def test_recovery_counts_the_last_excursion():
    times = [k * 1e-9 for k in range(60)]
    # over the band at 10 ns, inside, then under it at 30 ns, inside after
    values = [1.0] * 60
    values[10] = 1.05
    values[30] = 0.95
    assert sizecheck.recovery_time(times, values, 1.0) == pytest.approx(26e-9)
    values[10], values[30] = 0.95, 1.05
    assert sizecheck.recovery_time(times, values, 1.0) == pytest.approx(26e-9)


def test_recovery_not_settled_fails():
    times = [k * 1e-9 for k in range(10)]
    with pytest.raises(sizecheck.CheckError, match="still outside"):
        sizecheck.recovery_time(times, [1.0] * 9 + [1.5], 1.0)


def test_output_outside_the_supply_fails(tmp_path, monkeypatch, results):
    # the ac deck of the schematic once settled with OUT4N at 85.9 V at ss_hot
    figures = {name: results["plain"]["tt"][name] for name in sizecheck.chain_names()}
    figures["stage4_common_v"] = (2.85 + 85.9) / 2
    monkeypatch.setattr(sizecheck, "run", lambda *args, **kwargs: dict(figures))
    with pytest.raises(sizecheck.CheckError, match="stage4_common_v.*spurious"):
        sizecheck.chain("tt", CORNERS["tt"], tmp_path / "run", scale=1.0)
    figures["stage4_common_v"] = results["plain"]["tt"]["stage4_common_v"]
    assert sizecheck.chain("tt", CORNERS["tt"], tmp_path / "run", scale=1.0)["gain_g3_db"] == figures["gain_g3_db"]


def test_tails_on_before_the_edge_fail():
    # a run at sf_cold of the resize study started with 6.1 mA in the tails and ENCLK low
    sizecheck.check_start([0.0, 1e-6, 300e-6], 258e-6)
    sizecheck.check_start([2.5e-6, 300e-6], 258e-6)
    with pytest.raises(sizecheck.CheckError, match="spurious"):
        sizecheck.check_start([2.6e-6, 300e-6], 258e-6)
    with pytest.raises(sizecheck.CheckError, match="spurious"):
        sizecheck.check_start([6.1e-3, 11e-3], 258e-6)


def test_waveform_reader_refuses_garbled_and_spurious(tmp_path):
    path = tmp_path / "enable.txt"
    path.write_text("0 1e-4 0 0.6 0 0.9\n1e-9 1e-4 1e-9 0.6\n")
    with pytest.raises(sizecheck.CheckError, match="columns"):
        sizecheck.read_waveform(path)
    path.write_text("0 1e-4 0 0.6 0 132.9\n1e-9 1e-4 1e-9 0.6 1e-9 132.9\n")
    with pytest.raises(sizecheck.CheckError, match="outside the supply"):
        sizecheck.read_waveform(path)
    with pytest.raises(sizecheck.CheckError, match="no waveform"):
        sizecheck.read_waveform(tmp_path / "none.txt")


def test_guard_by_hand():
    for name, drift in (("tt", 1.0), ("ff_hot", 1.0), ("ss_cold", 1.0), ("ff_hot", 0.86), ("ss_cold", 1.17)):
        corner = CORNERS[name]
        reference = sizecheck.reference_nominal() * sizecheck.RES_FACTOR[corner["res"]] * drift
        assert sizecheck.guard(reference, corner, drift) == pytest.approx(
            {"tt": 1.0, "ff_hot": 0.85, "ss_cold": 1.15}[name] * drift)
        with pytest.raises(sizecheck.CheckError):
            sizecheck.guard(reference * 1.011, corner, drift)


def test_header_needs_the_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(sizecheck.CheckError, match="nokit"):
        sizecheck.header(CORNERS["tt"])


# noise of the sized chain, with the loads noiseless as the kit models them
def test_stage2_noise_share_at_tt(results):
    assert results["noise"]["tt"]["stage2_share"] < 0.2


@pytest.mark.xfail(strict=True, reason="stage 2 adds 0.278 of stage 1's output noise at ff_hot on plan "
                                       "resize32_18, over a fifth; stage 1's gain falls to 8.65 dB there")
def test_stage2_noise_share_at_ff_hot(results):
    assert results["noise"]["ff_hot"]["stage2_share"] < 0.2


def with_wiring(tmp_path, farads, stages=(1, 2, 3, 4, 5), name="wiring"):
    text = sizecheck.SIZES.read_text()
    for k in stages:
        pattern = rf"^\.param stage{k}_{name}=\S+$"
        if not re.search(pattern, text, flags=re.M):
            raise ValueError(f"the sizes file gives no stage{k}_{name}")
        text = re.sub(pattern, f".param stage{k}_{name}={farads:g}", text, flags=re.M)
    tmp_path.mkdir(parents=True, exist_ok=True)
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(text)
    return sizes


# the output poles sit near 315 MHz, so the gain falls by about 3.2 dB for each 10 fF on every node;
# design review S1 read 28.70 dB at 40 fF on the sizes made for 20 fF, and the resize from the
# extracted stage cells holds the budget there
def test_gain_at_ff_hot_with_40_ff_a_node(tmp_path):
    sizes = with_wiring(tmp_path / "ground", 40e-15)
    sizes = with_wiring_file(sizes, 0.0, name="coupling")
    figures = sizecheck.chain("ff_hot", CORNERS["ff_hot"], tmp_path / "run", sizes=sizes)
    assert figures["gain_g3_db"] >= 31


def with_wiring_file(path, farads, stages=(1, 2, 3, 4, 5), name="wiring"):
    text = path.read_text()
    for k in stages:
        text = re.sub(rf"^\.param stage{k}_{name}=\S+$", f".param stage{k}_{name}={farads:g}", text, flags=re.M)
    path.write_text(text)
    return path


def test_coupling_counts_twice(tmp_path):
    # 8 fF between stage 3's outputs loads each output as 16 fF to ground does, for a differential signal
    across = with_wiring_file(with_wiring(tmp_path / "across", 20e-15, (3,)), 8e-15, (3,), "coupling")
    grounded = with_wiring_file(with_wiring(tmp_path / "grounded", 36e-15, (3,)), 0.0, (3,), "coupling")
    bare = with_wiring_file(with_wiring(tmp_path / "bare", 20e-15, (3,)), 0.0, (3,), "coupling")
    gains = [sizecheck.chain("tt", CORNERS["tt"], tmp_path / name / "run", sizes=sizes)["stage3_g3_db"]
             for name, sizes in (("across", across), ("grounded", grounded), ("bare", bare))]
    assert gains[0] == pytest.approx(gains[1], abs=0.05)
    assert gains[2] - gains[0] > 0.5


def test_noise_figure_by_hand():
    # a noise density equal to the 50 ohm source's own doubles the noise power
    assert sizecheck.noise_figure(math.sqrt(4 * 1.380649e-23 * 290 * 50)) == pytest.approx(10 * math.log10(2))
    with pytest.raises(sizecheck.CheckError):
        sizecheck.noise_figure(0.0)


def test_noise_shares_read_device_totals_only(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text("frequency = 3.15e8\n"
                    "onoise.m.xamp.x1.xpairp.msky130_fd_pr__nfet_01v8_lvt = 4e-07\n"
                    "onoise.m.xamp.x1.xpairp.msky130_fd_pr__nfet_01v8_lvt.id = 3.9e-07\n"
                    "onoise.m.xamp.x1.xpairn.msky130_fd_pr__nfet_01v8_lvt = 3e-07\n"
                    "onoise.m.xamp.x2.xpairp.msky130_fd_pr__nfet_01v8_lvt = 2e-07\n")
    assert sizecheck.noise_shares(path) == pytest.approx({"x1": 1.0, "x2": 0.04 / 0.25})
    path.write_text("onoise.m.xamp.x2.xpairp.msky130_fd_pr__nfet_01v8_lvt = 2e-07\n")
    with pytest.raises(sizecheck.CheckError, match="stage 1"):
        sizecheck.noise_shares(path)
    path.write_text("onoise.m.xamp.x1.xpairp.msky130_fd_pr__nfet_01v8_lvt = 2e-07x\n")
    with pytest.raises(sizecheck.CheckError):
        sizecheck.noise_shares(path)


def test_mismatch_sample_follows_its_seed(tmp_path):
    runs = [sizecheck.chain("tt", CORNERS["tt"], tmp_path / f"run_{k}", scale=1.0, seed=seed)
            for k, seed in enumerate((5, 5, 6))]
    assert runs[0]["idd_ua"] == runs[1]["idd_ua"]
    assert runs[0]["stage2_balance_mv"] == runs[1]["stage2_balance_mv"]
    assert runs[0]["stage2_balance_mv"] != runs[2]["stage2_balance_mv"]
    assert runs[0]["stage2_balance_mv"] != 0


def test_report_gives_each_nodes_wiring_beside_the_assumed(results):
    sizes = read_sizes_for_report()
    lines = sizecheck.report(results, sizes, "test").splitlines()
    start = lines.index("stage | wiring to ground (fF) | coupling across (fF) | assumed before the layout (fF)")
    rows = [line.split(" | ") for line in lines[start + 1:start + 6]]
    assert [row[0] for row in rows] == ["1", "2", "3", "4", "5"]
    for k, row in enumerate(rows, 1):
        assert float(row[1]) == pytest.approx(sizes[f"stage{k}_wiring"] * 1e15, abs=0.005)
        assert float(row[2]) == pytest.approx(sizes[f"stage{k}_coupling"] * 1e15, abs=0.005)
        assert row[3] == "20"


def read_sizes_for_report():
    from alnrfcells.sizing import read_sizes
    return read_sizes(sizecheck.SIZES)
