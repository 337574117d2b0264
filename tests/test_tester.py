# ----------------------------------------------------------------------------
# test_tester.py   Known answers for the tester's trim check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
import tester  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def check_table():
    return rfmeas.read_table(CASES / "tester_check.txt", tester.TESTER_COLUMNS)


# ============================================================================
# Check rule
# ============================================================================

@pytest.mark.parametrize("code, cmp_at_code, cmp_at_next, s21, failures", [
    (6, 0, 1, 13.0, 0),
    (6, 1, 1, 13.0, 1),
    (6, 0, 0, 13.0, 1),
    (6, 1, 0, 13.0, 2),
    (1, 0, 1, 11.0, 0),
    (14, 0, 1, 15.0, 0),
    (6, 0, 1, 10.9, 1),
    (6, 0, 1, 15.1, 1),
    (6, 1, 0, 16.0, 3),
])
def test_codes_inside_range(code, cmp_at_code, cmp_at_next, s21, failures):
    assert tester.count_failures(tester.check_steps(code, cmp_at_code, cmp_at_next, s21, 0.05, 1.0)) == failures


@pytest.mark.parametrize("cmp_at_code", [0, 1])
def test_code_zero_passes_on_s21_with_either_cmp(cmp_at_code):
    steps = tester.check_steps(0, cmp_at_code, 1, 11.5, 0.05, 1.0)
    assert steps["cmp_at_code"] is None
    assert tester.count_failures(steps) == 0


def test_code_zero_fails_outside_window_or_against_the_search():
    assert tester.count_failures(tester.check_steps(0, 1, 1, 10.8, 0.05, 1.0)) == 1
    assert tester.count_failures(tester.check_steps(0, 1, 0, 11.5, 0.05, 1.0)) == 1


def test_code_fifteen_fails():
    steps = tester.check_steps(15, 0, None, 12.0, 0.05, 1.0)
    assert steps["code"] is False and steps["cmp_at_next"] is None
    assert tester.count_failures(steps) == 1
    assert tester.count_failures(tester.check_steps(15, 1, None, 10.0, 0.05, 1.0)) == 3


@pytest.mark.parametrize("code, cmp_at_code, cmp_at_next", [
    (16, 0, 1),
    (-1, 0, 1),
    (6, 2, 1),
    (6, 0, None),
    (15, 0, 1),
    (6, None, 1),
])
def test_garbled_readings_fail(code, cmp_at_code, cmp_at_next):
    with pytest.raises(MeasureError):
        tester.check_steps(code, cmp_at_code, cmp_at_next, 13.0, 0.05, 1.0)


def test_standby_step_bound_and_garbled_reading():
    assert tester.check_steps(6, 0, 1, 13.0, 0.99, 1.0)["standby_ua"] is True
    assert tester.count_failures(tester.check_steps(6, 0, 1, 13.0, 1.01, 1.0)) == 1
    assert tester.count_failures(tester.check_steps(6, 0, 1, 13.0, 2.0, 1.0)) == 1
    assert tester.check_steps(6, 0, 1, 13.0, 2.0, None)["standby_ua"] is None
    for garbled in (float("nan"), -0.5, None):
        with pytest.raises(MeasureError):
            tester.check_steps(6, 0, 1, 13.0, garbled, 1.0)


def test_header_temperature_read_once():
    assert tester.header_temperature("* tt\n.lib x\n.temp 27\n.param vdd=1.2\n") == 27.0
    assert tester.header_temperature(".TEMP -40\n") == -40.0
    for bad in ("* no temperature\n", ".temp 27\n.temp 105\n", ".temp hot\n"):
        with pytest.raises(MeasureError):
            tester.header_temperature(bad)


# ============================================================================
# Readings
# ============================================================================

def test_logic_level():
    assert tester.logic_level(1.1, VDD, "pin") == 1
    assert tester.logic_level(0.05, VDD, "pin") == 0
    for volts in (0.25, 0.6, 0.95):
        with pytest.raises(MeasureError):
            tester.logic_level(volts, VDD, "pin")


def test_falling_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert tester.falling_edges(time, values, 0.3) == pytest.approx([2.75])
    assert tester.falling_edges(time, values[::-1], 0.3) == pytest.approx([3.75])
    assert tester.falling_edges(time[:2], values[:2], 0.3) == []


def test_strobe_readings_known_answer():
    time, columns = check_table()
    assert tester.strobe_readings(time, columns, VDD) == [{"code": 6, "cmp": 0}, {"code": 7, "cmp": 1}]


def test_supply_after_search_known_answer():
    time, columns = check_table()
    assert tester.supply_after_search(time, columns, VDD) == pytest.approx(9.5)


def test_unresolved_cmp_fails():
    time, columns = check_table()
    columns["v(logic_cmp)"] = np.where(columns["v(logic_cmp)"] > 0.6, 0.6, columns["v(logic_cmp)"])
    with pytest.raises(MeasureError):
        tester.strobe_readings(time, columns, VDD)


def test_strobe_with_search_low_fails():
    time, columns = check_table()
    columns["v(search)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        tester.strobe_readings(time, columns, VDD)


def test_supply_needs_one_fall_of_search():
    time, columns = check_table()
    columns["v(search)"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        tester.supply_after_search(time, columns, VDD)


def test_supply_needs_settled_window():
    time, columns = check_table()
    keep = time < 1.0e-6
    with pytest.raises(MeasureError):
        tester.supply_after_search(time[keep], {name: values[keep] for name, values in columns.items()}, VDD)


def test_code_curve_known_answer():
    curve = tester.code_curve((CASES / "tester_curve.log").read_text())
    assert len(curve) == 16
    assert (curve[0], curve[1], curve[6], curve[10], curve[15]) == (6.0, 6.5, 9.35, 11.3, 13.9)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("supply_ma_code_7 = 9.8000000000e+00\n", ""),
    lambda text: text + "supply_ma_code_3 = 7.5\n",
    lambda text: text.replace("supply_ma_code_12 = 1.2300000000e+01", "supply_ma_code_12 = nan"),
    lambda text: text.replace("supply_ma_code_5 = 8.5000000000e+00", "supply_ma_code_5 ="),
    lambda text: text + "Note: Transient op started\nNote: Transient op finished successfully\n",
])
def test_garbled_curve_fails(edit):
    with pytest.raises(MeasureError):
        tester.code_curve(edit((CASES / "tester_curve.log").read_text()))
