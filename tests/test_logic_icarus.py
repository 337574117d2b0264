# ----------------------------------------------------------------------------
# test_logic_icarus.py   Figures of the trim_sar Icarus benches
# ----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import sar_icarus  # noqa: E402
from sar_icarus import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
PARAMETERS = CASES / "parameters"


# ============================================================================
# Figure extraction
# ============================================================================

def test_count_known_answer():
    text = (CASES / "icarus_failures.txt").read_text()
    assert sar_icarus.extract_count(text, "failures") == 2


def test_count_picks_its_own_name():
    text = "unknown_outputs = 12\nfailures = 3\n"
    assert sar_icarus.extract_count(text, "unknown_outputs") == 12
    assert sar_icarus.extract_count(text, "failures") == 3


@pytest.mark.parametrize("text", [
    "",
    "sar_bench: timeout\n",
    "failures = \n",
    "failures = two\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_or_garbled_fails(text):
    with pytest.raises(RunError):
        sar_icarus.extract_count(text, "failures")


def test_zero_counts_pass():
    sar_icarus.check_zero("wrong_reset_values = 0\nunknown_outputs = 3\n", ("wrong_reset_values",))


@pytest.mark.parametrize("text", [
    "wrong_reset_values = 1\n",
    "wrong_reset_values = 12\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
    "wrong_reset_values = none\n",
    "wrong_reset_values = 0\nwrong_reset_values = 0\n",
])
def test_zero_counts_nonzero_missing_or_garbled_fail(text):
    with pytest.raises(RunError):
        sar_icarus.check_zero(text, ("wrong_reset_values",))


# ============================================================================
# Benches
# ============================================================================

@pytest.mark.parametrize("bench, name", [("reset", "unknown_outputs"), ("bench", "failures")])
def test_bench_runs_clean(bench, name):
    found, count, _ = sar_icarus.run(bench)
    assert (found, count) == (name, 0)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(sar_icarus.shutil, "which", lambda tool: None)
    with pytest.raises(RunError):
        sar_icarus.run("reset")


# ============================================================================
# Bench around the model
# ============================================================================
# The case files hold a 0.5 dB/dB law, so the codes at the 13 dB target follow
# by hand: 14.6 + 10 log10(16/24) = 12.84 dB at code 7, 13.10 dB at code 8.

def settled_codes(output):
    return {corner: int(code) for corner, code in
            re.findall(r"^sar_bench: (\w+) settles at code (\d+)", output, re.MULTILINE)}


def test_bench_known_codes():
    found, count, output = sar_icarus.run("bench", parameters=PARAMETERS)
    assert (found, count) == ("failures", 0)
    assert settled_codes(output) == {"tt": 7, "ss_cold": 10, "ss_hot": 15, "ff_cold": 0}


def test_bench_missing_parameter_file_fails(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot"):
        shutil.copy(PARAMETERS / f"{corner}.txt", tmp_path)
    with pytest.raises(RunError):
        sar_icarus.run("bench", parameters=tmp_path)


def test_bench_falling_gain_counts_failures(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        text = (PARAMETERS / f"{corner}.txt").read_text()
        (tmp_path / f"{corner}.txt").write_text(text.replace("gain_slope   0.5", "gain_slope   -0.5"))
    _, count, _ = sar_icarus.run("bench", parameters=tmp_path)
    assert count > 0


def test_missing_model_fails(tmp_path):
    with pytest.raises(RunError):
        sar_icarus.run("bench", parameters=PARAMETERS, model=tmp_path / "lna_model.sv")


def test_bench_counts_a_model_without_finite_iip3(tmp_path):
    model = (ROOT / "model" / "lna_model.sv").read_text()
    broken = model.replace("iip3_dbm = (c == 0.0) ? 1.0e9 :", "iip3_dbm = (c == 0.0) ? 0.0 / 0.0 : 0.0 / 0.0 +")
    assert broken != model
    (tmp_path / "lna_model.sv").write_text(broken)
    _, count, output = sar_icarus.run("bench", parameters=PARAMETERS, model=tmp_path / "lna_model.sv")
    assert count > 0 and "IIP3" in output


# ============================================================================
# Standby request
# ============================================================================
# Each case runs at the four corners of the parameter folder and reports its
# own failures, so a planted slip shows up in the cases that it breaks.

STANDBY_CASES = ("en low at release", "standby at the MSB strobe",
                 "en pulses during the search", "en toggling after done")


def case_failures(output):
    return {(case, corner): int(count) for case, corner, count in
            re.findall(r"^sar_bench: (.+) at (\w+), (\d+) failures$", output, re.MULTILINE)}


def planted_rtl(tmp_path, old, new):
    """A copy of trim_sar with one deliberate test bug."""
    text = (ROOT / "rtl" / "trim_sar.sv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "trim_sar.sv"
    path.write_text(text.replace(old, new))
    return path


def test_standby_cases_run_at_every_corner():
    _, count, output = sar_icarus.run("bench", parameters=PARAMETERS)
    assert count == 0
    assert case_failures(output) == {(case, corner): 0 for case in STANDBY_CASES
                                     for corner in ("tt", "ss_cold", "ss_hot", "ff_cold")}


def test_standby_not_deferred_fails(tmp_path):
    rtl = planted_rtl(tmp_path, "assign active_next = en_sync | ~done;",
                      "assign active_next = en_sync;")
    _, count, output = sar_icarus.run("bench", parameters=PARAMETERS, rtl=rtl)
    failures = case_failures(output)
    assert count > 0
    assert failures[("standby at the MSB strobe", "tt")] > 0
    assert failures[("en low at release", "ff_cold")] > 0


def test_wake_of_two_clocks_fails(tmp_path):
    rtl = planted_rtl(tmp_path, "wake_left <= 2'd2;", "wake_left <= 2'd1;")
    _, count, output = sar_icarus.run("bench", parameters=PARAMETERS, rtl=rtl)
    assert count > 0
    assert case_failures(output)[("en toggling after done", "ss_hot")] > 0


def test_one_flop_synchroniser_fails(tmp_path):
    rtl = planted_rtl(tmp_path, "en_sync <= en_meta;", "en_sync <= en;")
    _, count, output = sar_icarus.run("bench", parameters=PARAMETERS, rtl=rtl)
    assert count > 0 and "changes of active" in output


def test_reset_with_active_low_fails(tmp_path):
    rtl = planted_rtl(tmp_path, "active    <= 1'b1;", "active    <= 1'b0;")
    with pytest.raises(RunError, match="wrong_reset_values"):
        sar_icarus.run("reset", rtl=rtl)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(RunError):
        sar_icarus.run("reset", rtl=tmp_path / "trim_sar.sv")
