# ----------------------------------------------------------------------------
# test_model.py   Known answers for the model fits and parameter files
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import rfbench  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = {"gain_15_db": 13.5, "gain_slope": 0.8, "gain_bend": -0.6, "nf_15_db": 3.2, "noise_slope": -0.5,
        "noise_bend": 0.3, "cubic_0": -2.0, "cubic_8": -8.0, "cubic_15": -1.0}
BAD_FILES = ["missing", "repeated", "garbled", "unknown", "extra", "nan"]


def law(code, top, slope, bend, scale):
    x = math.log10((9 + code) / 24)
    return top + scale * (slope * x + bend * x * x)


def intercept_dbm(cubic):
    """IIP3 of vout = a1 vin + a3 vin^3 with a3/a1 = cubic, incident into 50 ohm."""
    return 10 * math.log10((4 / 3) / abs(cubic) / 100 / 1e-3)


def share(code, low, high):
    """Place of code between the fit codes low and high, in x."""
    return math.log10((9 + code) / (9 + low)) / math.log10((9 + high) / (9 + low))


# ============================================================================
# Gain and noise laws
# ============================================================================

def test_fit_laws_known_slopes_bends_and_signs():
    gains = {code: law(code, 13.0, 0.8, -0.6, 20) for code in (0, 8, 15)}
    noise = {code: law(code, 3.0, -0.5, 0.3, 10) for code in (0, 8, 15)}
    laws = characterise.fit_laws(gains, noise)
    assert laws["gain_15_db"] == 13.0 and laws["nf_15_db"] == 3.0
    assert laws["gain_slope"] == pytest.approx(0.8, rel=1e-9)
    assert laws["gain_bend"] == pytest.approx(-0.6, rel=1e-9)
    assert laws["noise_slope"] == pytest.approx(-0.5, rel=1e-9)
    assert laws["noise_bend"] == pytest.approx(0.3, rel=1e-9)


def test_fit_laws_needs_its_three_codes():
    with pytest.raises(MeasureError):
        characterise.fit_laws({0: 10.0, 15: 13.0}, {0: 4.0, 15: 3.0})
    with pytest.raises(MeasureError):
        characterise.fit_laws({0: 10.0, 7: 12.0, 15: 13.0}, {0: 4.0, 8: 3.5, 15: 3.0})


# ============================================================================
# Cubic term, intercept and compression
# ============================================================================

def cubic_outputs(amplitudes, a1, a3, a5=0.0):
    """Fundamental of a1 A + a3 A^3 + a5 A^5 driven at amplitude A."""
    amplitudes = np.asarray(amplitudes, float)
    return a1 * amplitudes + 0.75 * a3 * amplitudes ** 3 + 0.625 * a5 * amplitudes ** 5


def test_incident_power_known_answers():
    assert characterise.incident_dbm(0.01) == pytest.approx(-30.0, abs=1e-9)
    assert characterise.incident_volts(-18.0) == pytest.approx(0.0398107, rel=1e-6)


def test_fit_cubic_recovers_a_compressing_amplifier():
    amplitudes = np.array([0.01, 0.02, 0.03, 0.04])
    assert characterise.fit_cubic(amplitudes, cubic_outputs(amplitudes, 4.0, -30.0)) == pytest.approx((4.0, -30.0), rel=1e-6)
    assert characterise.fit_cubic(amplitudes, cubic_outputs(amplitudes, 4.0, 30.0))[1] == pytest.approx(30.0, rel=1e-6)


def test_fit_cubic_solves_two_points_exactly():
    amplitudes = np.array([0.008, 0.03])
    assert characterise.fit_cubic(amplitudes, cubic_outputs(amplitudes, 4.0, -300.0)) == pytest.approx((4.0, -300.0), rel=1e-9)


def test_fit_cubic_refuses_a_short_or_broken_sweep():
    with pytest.raises(MeasureError):
        characterise.fit_cubic([0.01], [0.04])
    with pytest.raises(MeasureError):
        characterise.fit_cubic([0.01, 0.02, 0.0], [0.04, 0.08, 0.0])
    with pytest.raises(MeasureError):
        characterise.fit_cubic([0.01, 0.02, 0.03], [0.04, float("nan"), 0.12])
    with pytest.raises(MeasureError):
        characterise.fit_cubic([0.01, 0.02, 0.02], [0.04, 0.08, 0.08])


def test_intercept_known_answer_either_sign():
    # (4/3) / 2 / 100 ohm / 1 mW is 6.667, 8.239 dBm
    assert characterise.intercept_dbm(-2.0) == pytest.approx(8.2391, abs=1e-4)
    assert characterise.intercept_dbm(2.0) == characterise.intercept_dbm(-2.0)
    assert characterise.intercept_dbm(-4.0) == pytest.approx(8.2391 - 3.0103, abs=1e-4)
    for cubic in (0.0, float("nan"), float("-inf")):
        with pytest.raises(MeasureError):
            characterise.intercept_dbm(cubic)


def test_cubic_law_names_each_fit_code():
    assert characterise.cubic_law({15: -40.0, 0: -140.0, 8: -175.0}) == \
        {"cubic_0": -140.0, "cubic_8": -175.0, "cubic_15": -40.0}


def test_cubic_law_refuses_other_codes_or_a_missing_term():
    with pytest.raises(MeasureError):
        characterise.cubic_law({0: -140.0, 15: -40.0})
    with pytest.raises(MeasureError):
        characterise.cubic_law({0: -140.0, 4: -150.0, 8: -175.0, 15: -40.0})
    with pytest.raises(MeasureError):
        characterise.cubic_law({0: -140.0, 8: 0.0, 15: -40.0})
    with pytest.raises(MeasureError):
        characterise.cubic_law({0: -140.0, 8: float("nan"), 15: -40.0})


def test_cubic_drift_is_zero_for_a_cubic_and_shows_a_fifth_order_term():
    amplitudes = characterise.incident_volts(np.array([-42, -39, -36, -33, -30]))
    assert characterise.cubic_drift_pct(amplitudes, cubic_outputs(amplitudes, 4.5, -400.0)) == pytest.approx(0, abs=1e-6)
    # a5 = 1e6 /V^4 moves a3/a1 by 13.4% in this sweep
    drift = characterise.cubic_drift_pct(amplitudes, cubic_outputs(amplitudes, 4.5, -400.0, 1e6))
    assert drift == pytest.approx(13.37, abs=0.05)
    # the same points in another order give the same answer
    order = [3, 0, 4, 1, 2]
    assert characterise.cubic_drift_pct(amplitudes[order], cubic_outputs(amplitudes, 4.5, -400.0, 1e6)[order]) \
        == pytest.approx(drift, rel=1e-9)
    with pytest.raises(MeasureError):
        characterise.cubic_drift_pct(amplitudes[:2], cubic_outputs(amplitudes[:2], 4.5, -400.0))


def test_cubic_drift_of_three_points():
    amplitudes = characterise.incident_volts(np.array([-42, -36, -30]))
    assert characterise.cubic_drift_pct(amplitudes, cubic_outputs(amplitudes, 4.5, -400.0)) == pytest.approx(0, abs=1e-6)
    # a5 = 1e6 /V^4 adds 26 /V^2 to a3 from the two low points and 93 /V^2 with the top one
    drift = characterise.cubic_drift_pct(amplitudes, cubic_outputs(amplitudes, 4.5, -400.0, 1e6))
    assert drift == pytest.approx(100 * (373.8 / 306.9 - 1), abs=0.1)


def test_p1db_of_a_pure_cubic_sits_9_6_db_under_its_intercept():
    cubic = -86.0
    powers = np.linspace(-24, -12, 25)
    amplitudes = np.array([characterise.incident_volts(power) for power in powers])
    gains = 20 * np.log10(cubic_outputs(amplitudes, 4.5, 4.5 * cubic) / amplitudes)
    p1db = characterise.p1db_dbm(powers, gains, 20 * math.log10(4.5))
    # 10 log10(1 / (1 - 10^-0.05)) is 9.636 dB
    assert intercept_dbm(cubic) - p1db == pytest.approx(9.636, abs=0.02)


def test_p1db_interpolates_and_takes_the_first_crossing_in_either_order():
    powers = [-20, -15, -10, -5]
    gains = [13.0, 12.5, 11.5, 10.0]
    assert characterise.p1db_dbm(powers, gains, 13.0) == pytest.approx(-12.5, abs=1e-9)
    assert characterise.p1db_dbm(powers[::-1], gains[::-1], 13.0) == pytest.approx(-12.5, abs=1e-9)
    # expansion, a dip to 1.2 dB down, recovery and a deeper fall: the dip counts
    wavy = [13.2, 11.8, 12.5, 10.0]
    assert characterise.p1db_dbm(powers, wavy, 13.0) == pytest.approx(-20 + 5 * 1.2 / 1.4, abs=1e-9)
    assert characterise.p1db_dbm(powers[::-1], wavy[::-1], 13.0) == characterise.p1db_dbm(powers, wavy, 13.0)


def test_p1db_refuses_a_sweep_that_misses_the_crossing():
    with pytest.raises(MeasureError):
        characterise.p1db_dbm([-20, -15, -10], [13.0, 12.9, 12.5], 13.0)
    with pytest.raises(MeasureError):
        characterise.p1db_dbm([-20, -15, -10], [11.9, 11.5, 11.0], 13.0)
    with pytest.raises(MeasureError):
        characterise.p1db_dbm([-20, -15], [13.0], 13.0)
    with pytest.raises(MeasureError):
        characterise.p1db_dbm([-20, -20, -10], [13.0, 12.9, 11.0], 13.0)
    with pytest.raises(MeasureError):
        characterise.p1db_dbm([-20, -15, -10], [13.0, float("nan"), 11.0], 13.0)


# ============================================================================
# Parameter files
# ============================================================================

def test_parameter_file_reads_back_what_was_written(tmp_path):
    path = tmp_path / "corner.txt"
    characterise.write_parameters(path, {**GOOD, "gain_slope": 0.123456789}, ["Generated for a test."])
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated for a test."
    assert [line.split()[0] for line in lines[1:]] == list(characterise.PARAMETERS)
    assert characterise.read_parameters(path) == {**GOOD, "gain_slope": 0.123456789}
    assert characterise.read_parameters(CASES / "model_parameters_good.txt") == GOOD


def test_parameter_writer_refuses_a_short_or_broken_set(tmp_path):
    with pytest.raises(MeasureError):
        characterise.write_parameters(tmp_path / "a.txt", {name: GOOD[name] for name in list(GOOD)[:-1]})
    with pytest.raises(MeasureError):
        characterise.write_parameters(tmp_path / "b.txt", {**GOOD, "quintic": 1.0})
    with pytest.raises(MeasureError):
        characterise.write_parameters(tmp_path / "c.txt", {**GOOD, "cubic_8": float("inf")})


@pytest.mark.parametrize("case", BAD_FILES)
def test_parameter_reader_refuses_a_bad_file(case):
    with pytest.raises(MeasureError):
        characterise.read_parameters(CASES / f"model_parameters_{case}.txt")


def test_parameter_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        characterise.read_parameters(tmp_path / "absent.txt")


# ============================================================================
# Model in Icarus
# ============================================================================

def test_model_gives_its_laws_away_from_the_fit_codes(tmp_path):
    figures = characterise.run_model_codes(tmp_path, CASES / "model_parameters_good.txt", [6, 15])
    assert figures[6]["model_s21_db"] == pytest.approx(law(6, 13.5, 0.8, -0.6, 20), abs=1e-4)
    assert figures[6]["model_path_gain_db"] == pytest.approx(figures[6]["model_s21_db"], abs=1e-4)
    assert figures[6]["model_nf_db"] == pytest.approx(law(6, 3.2, -0.5, 0.3, 10), abs=1e-4)
    assert figures[15]["model_s21_db"] == pytest.approx(13.5, abs=1e-6)


def test_model_intercept_is_a_straight_line_in_x_between_fit_codes(tmp_path):
    # a3/a1 of -2, -8 and -1 /V^2 at codes 0, 8 and 15 are 8.24, 2.22 and 11.25 dBm
    figures = characterise.run_model_codes(tmp_path, CASES / "model_parameters_good.txt", [0, 4, 6, 8, 12, 15])
    fitted = {code: figures[code]["iip3_dbm"] for code in (0, 8, 15)}
    assert fitted == pytest.approx({0: 8.2391, 8: 2.2185, 15: 11.2494}, abs=1e-4)
    for code, low, high in ((4, 0, 8), (6, 0, 8), (12, 8, 15)):
        expected = fitted[low] + share(code, low, high) * (fitted[high] - fitted[low])
        assert figures[code]["iip3_dbm"] == pytest.approx(expected, abs=1e-4)
    # 3.40 dBm at code 6, where a3/a1 is -6.09 /V^2
    assert figures[6]["iip3_dbm"] == pytest.approx(3.403, abs=0.005)
    for code in (0, 4, 12, 15):
        assert figures[code]["iip3_dbm"] == pytest.approx(intercept_dbm(figures[code]["model_path_cubic"]), abs=1e-3)
        assert figures[code]["model_path_cubic"] < 0


def test_model_cubic_crosses_zero_on_a_straight_line(tmp_path):
    table = tmp_path / "sign.txt"
    characterise.write_parameters(table, {**GOOD, "cubic_8": 6.0})
    figures = characterise.run_model_codes(tmp_path, table, [1, 4, 12])
    for code in (1, 4):
        assert figures[code]["model_path_cubic"] == pytest.approx(-2 + share(code, 0, 8) * 8, rel=1e-4)
    assert figures[4]["model_path_cubic"] > 0 > figures[1]["model_path_cubic"]
    assert figures[12]["model_path_cubic"] == pytest.approx(6 + share(12, 8, 15) * (-1 - 6), rel=1e-4)


@pytest.mark.parametrize("case", BAD_FILES)
def test_model_stops_on_a_bad_parameter_file(tmp_path, case):
    with pytest.raises(MeasureError):
        characterise.run_model(tmp_path, CASES / f"model_parameters_{case}.txt", 6)


def test_model_stops_on_a_missing_parameter_file(tmp_path):
    with pytest.raises(MeasureError):
        characterise.run_model(tmp_path, tmp_path / "absent.txt", 6)


# ============================================================================
# Model bench
# ============================================================================

def test_largest_error_takes_the_worst_code_either_sign():
    transistor = {0: 13.0, 1: 13.5, 2: 14.0}
    assert rfbench.largest_error({0: 13.1, 1: 13.2, 2: 14.05}, transistor) == pytest.approx((0.3, 1))
    assert rfbench.largest_error({0: 12.6, 1: 13.6, 2: 14.05}, transistor) == pytest.approx((0.4, 0))
    assert rfbench.largest_error({0: 13.0, 1: 13.5, 2: 14.5}, transistor) == pytest.approx((0.5, 2))


def test_largest_error_needs_the_same_codes():
    with pytest.raises(MeasureError):
        rfbench.largest_error({0: 13.0, 1: 13.5}, {0: 13.0, 1: 13.5, 2: 14.0})
    with pytest.raises(MeasureError):
        rfbench.largest_error({}, {})


def write_sweep(folder, code, a1, a3, a5=0.0):
    """The cubic sweep's tables at one code, a tone at 4 GHz with a fundamental of known amplitude."""
    time = np.arange(0, 3.0001e-9, 2e-12)
    for index, power in enumerate(rfbench.CUBIC_DBM):
        amplitude = characterise.incident_volts(power)
        fundamental = cubic_outputs([amplitude], a1, a3, a5)[0]
        wave = 0.3 + fundamental * np.sin(2 * math.pi * 4e9 * time + 0.7)
        lines = [" time v(rf_out)"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time, wave)]
        Path(folder, f"model_cubic_{code}_{index}.txt").write_text("\n".join(lines) + "\n")


def test_swept_cubic_recovers_a3_over_a1(tmp_path):
    write_sweep(tmp_path, 4, 4.5, -4.5 * 140)
    cubic, drift = rfbench.swept_cubic(tmp_path, 4)
    assert cubic == pytest.approx(-140, rel=1e-3)
    assert drift == pytest.approx(0, abs=0.5)


def test_swept_cubic_refuses_a_sweep_beyond_the_cubic_law(tmp_path):
    write_sweep(tmp_path, 8, 4.5, -400.0, 1e6)
    with pytest.raises(MeasureError, match="code 8"):
        rfbench.swept_cubic(tmp_path, 8)
    with pytest.raises(MeasureError):
        rfbench.swept_cubic(tmp_path, 15)


def test_model_cards_sweep_the_fit_codes_and_code_4():
    cards = rfbench.model_cards()
    assert sum(card.startswith("sp ") for card in cards) == 16
    assert sum(card.startswith("noise ") for card in cards) == 3
    swept = sorted({card.split("_")[2] for card in cards if card.startswith("wrdata model_cubic_")})
    assert swept == ["0", "15", "4", "8"]
    assert sum(card.startswith("tran ") for card in cards) == 4 * len(rfbench.CUBIC_DBM) + len(rfbench.COMPRESSION_DBM)
    assert cards.index("alterparam code_hold = $settled") < cards.index("wrdata model_compression_0.txt v(rf_out)")


# ============================================================================
# Parameter file generator
# ============================================================================

def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "model_run", run)
    return run


def test_generator_writes_every_corner_with_its_origin(tmp_path):
    out = tmp_path / "parameters"
    characterise.generate([CASES / "model_run"], out)
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{corner}.txt" for corner in characterise.CORNERS)
    parameters = characterise.read_parameters(out / "ss_cold.txt")
    assert parameters["gain_15_db"] == 16.2 and parameters["cubic_8"] == -82.5
    assert parameters["cubic_0"] == -88.5 and parameters["cubic_15"] == -52.5
    assert characterise.read_parameters(out / "ff_cold.txt")["noise_bend"] == 0.44
    head = [line for line in (out / "ss_cold.txt").read_text().splitlines() if line.startswith("#")]
    assert "Generated by model/characterise.py" in head[0]
    assert any(line.split()[1:3] == ["corner", "ss_cold"] for line in head)
    assert any("tests/cases/model_run" in line for line in head)
    assert any(line.startswith("# commit ") for line in head)
    assert [line for line in head if line.startswith("# view")][0].split()[2] == "extracted,"
    assert [line for line in head if line.startswith("# cells")][0] == \
        "# cells    extracted lna_core bias_dac, schematic gm_replica"
    assert "mixed" in [line for line in (out / "ss_hot.txt").read_text().splitlines() if line.startswith("# view")][0]


def test_drawn_cells_reads_a_configured_netlist_as_extracted():
    drawn, schematic = characterise.drawn_cells(CASES / "model_cells_configured")
    assert drawn == ["lna_core", "bias_dac"]
    assert schematic == ["gm_replica"]


def test_drawn_cells_fails_without_its_netlist(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        characterise.drawn_cells(tmp_path)


def test_generator_takes_each_corner_from_one_of_several_runs(tmp_path):
    first, second = copy_run(tmp_path), tmp_path / "second"
    (second / "spec" / "model").mkdir(parents=True)
    shutil.copy(first / "spec" / "values.csv", second / "spec" / "values.csv")
    shutil.move(first / "spec" / "model" / "ss_hot", second / "spec" / "model" / "ss_hot")
    out = tmp_path / "parameters"
    characterise.generate([first, second], out)
    assert len(list(out.iterdir())) == 4
    with pytest.raises(MeasureError):
        characterise.generate([first, second, CASES / "model_run"], tmp_path / "twice")


def test_generator_fails_on_a_missing_corner(tmp_path):
    run = copy_run(tmp_path)
    shutil.rmtree(run / "spec" / "model" / "ff_cold")
    with pytest.raises(MeasureError):
        characterise.generate([run], tmp_path / "parameters")
    assert not (tmp_path / "parameters").exists()


@pytest.mark.parametrize("edit", [
    ("cubic_15 = -54.5\n", ""),                                     # missing
    ("cubic_15 = -54.5\n", "cubic_15 = -54.5\ncubic_15 = -54.5\n"),  # repeated
    ("cubic_15 = -54.5\n", "cubic_15 = -54.5e\n"),                  # unparsed
])
def test_generator_fails_on_a_bad_log(tmp_path, edit):
    run = copy_run(tmp_path)
    log = run / "spec" / "model" / "ff_cold" / "command.log"
    text = log.read_text()
    assert edit[0] in text
    log.write_text(text.replace(*edit))
    with pytest.raises(MeasureError):
        characterise.generate([run], tmp_path / "parameters")
    assert not (tmp_path / "parameters").exists()


def test_generator_fails_without_the_view(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if ",ss_hot," not in line))
    with pytest.raises(MeasureError):
        characterise.generate([run], tmp_path / "parameters")
    (run / "spec" / "model" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        characterise.generate([CASES / "model_run", run], tmp_path / "parameters")


def test_generator_command_line_fails_plainly(tmp_path):
    assert characterise.main(["characterise.py"]) == 2
    assert characterise.main(["characterise.py", str(tmp_path)]) == 1


def test_generator_fails_on_a_corner_that_was_not_measured(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace("model_agreement,tt,0.04,", "model_agreement,tt,,"))
    with pytest.raises(MeasureError):
        characterise.generate([run], tmp_path / "parameters")
    assert not (tmp_path / "parameters").exists()
