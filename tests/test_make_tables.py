# ----------------------------------------------------------------------------
# test_make_tables.py   Datasheet tables from a run's values
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import make_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_samples_pool_by_corner():
    values, netlists = make_tables.read_values(CASES / "values_small.csv")
    assert values["s21_band"] == {"tt": [11.65], "ss_hot": [11.25]}
    assert sorted(values["s21_settled"]["tt"]) == [12.60, 13.40]
    assert values["s21_settled"]["ss_hot"] == [11.90]
    assert netlists["s21_band"] == {"extracted"}
    assert values["gm1_rpar_spread"] == {"tt": [0.0312]}


@pytest.mark.parametrize("numbers", [[12.60, 13.40], [13.40, 12.60]])
def test_range_in_either_order(numbers):
    assert make_tables.cell(numbers, 2) == "12.60 to 13.40"


def test_single_value_and_rounding():
    assert make_tables.cell([11.254], 2) == "11.25"
    assert make_tables.cell([-8.651, -8.649], 2) == "-8.65"


def test_table_places_each_corner():
    values, netlists = make_tables.read_values(CASES / "values_small.csv")
    rows = (("s21_band", "S21 (dB)", ">= 11", 2, ("tt", "ss_hot")),)
    lines = make_tables.table(rows, values, netlists)
    body = lines[lines.index("   * - S21 (dB)"):]
    assert body[2:6] == ["     - 11.65", "     - ", "     - 11.25", "     - "]


def test_missing_corner_fails():
    values, netlists = make_tables.read_values(CASES / "values_small.csv")
    rows = (("s21_band", "S21 (dB)", ">= 11", 2, ("tt", "ff_cold")),)
    with pytest.raises(SystemExit):
        make_tables.table(rows, values, netlists)


def test_missing_row_fails():
    values, netlists = make_tables.read_values(CASES / "values_small.csv")
    with pytest.raises(SystemExit):
        make_tables.table((("nf_band", "NF", "<= 4.5", 2, ("tt",)),), values, netlists)


@pytest.mark.parametrize("name", ["values_garbled.csv", "garbled_sp.txt", "no_such_values.csv"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises((SystemExit, FileNotFoundError)):
        make_tables.read_values(CASES / name)


def test_headroom_line_known_answer():
    lines = make_tables.headroom([("ss_cold_bcs", CASES / "lna_logs" / "known.log")])
    row = lines[lines.index("   * - ss_cold_bcs") + 1:]
    assert row == ["     - 10", "     - 11.59", "     - 1.02", "     - 2.81", "     - -11.41", "     - 100", "     - 534",
                   "     - 583", "     - 60", "     - 9.04"]


@pytest.mark.parametrize("name", ["short.log", "absent.log"])
def test_headroom_short_or_missing_log_fails(name):
    with pytest.raises((SystemExit, make_tables.rfmeas.MeasureError)):
        make_tables.headroom([("tt", CASES / "lna_logs" / name)])


def test_crossings_leave_out_the_sign_off_corners():
    assert make_tables.crossing_names(CASES / "crossings_small.toml") == ["ss_108_cold_bcs", "tt_iref_low"]


@pytest.mark.parametrize("name", ["crossings_none.toml", "values_garbled.csv", "no_such_crossings.toml"])
def test_crossings_without_a_crossing_or_unreadable_fail(name):
    with pytest.raises(SystemExit):
        make_tables.crossing_names(CASES / name)


def test_crossings_table_known_answer():
    lines = make_tables.log_table([("tt_132_hot_bcs", CASES / "lna_logs" / "known.log")], make_tables.CROSSED)
    row = lines[lines.index("   * - tt_132_hot_bcs") + 1:]
    assert row == ["     - 10", "     - 11.59", "     - 12.58", "     - 1.02", "     - 2.81", "     - -11.41", "     - 9.04"]


BEGIN, END = make_tables.markers("rows")


def test_block_replaces_between_markers():
    document = f"head\n{BEGIN}\nold\n{END}\ntail\n"
    assert make_tables.replace_between(document, "rows", ["new"]) == f"head\n{BEGIN}\n\nnew\n\n{END}\ntail\n"


@pytest.mark.parametrize("document", [
    "no markers\n",
    f"{END}\n{BEGIN}\n",
    f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n",
    "{0}\n{1}\n".format(*make_tables.markers("model")),
])
def test_markers_missing_or_out_of_order_fail(document):
    with pytest.raises(SystemExit):
        make_tables.replace_between(document, "rows", ["new"])
