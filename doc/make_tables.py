# ----------------------------------------------------------------------------
# make_tables.py   Datasheet tables from a sign-off run's values
# ----------------------------------------------------------------------------
"""Writes the tables of the datasheet's characteristics, between its two
marker comments, from the spec/values.csv and the lna bench logs that
`signoff run signoff/uwb_lna.toml` leaves, the crossings table of the
design notes from the logs of `make crossings`, and the wire table from the
output of `make wire-caps`.

    python3 doc/make_tables.py RUN CROSSINGS LABEL CROSSINGS_LABEL WIRES

LABEL names the sign-off run in the text (for example "the sign-off run of
commit 1234abc"), CROSSINGS is the folder of `make crossings` and
CROSSINGS_LABEL names its run. A row that the run did not give at one of its
corners fails, as does a missing log or wire table.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TESTER_CORNERS = ("tt", "ss_hot")
CROSSINGS_CONFIGURATION = ROOT / "signoff" / "crossings.toml"

# figure, heading, digits

HEADROOM = (
    ("code",              "Code",          0),
    ("s21_min_db",        "S21 min (dB)",  2),
    ("s21_ripple_db",     "Ripple (dB)",   2),
    ("nf_max_db",         "NF max (dB)",   2),
    ("s11_max_db",        "S11 max (dB)",  2),
    ("vds_margin_m1_mv",  "M1 (mV)",       0),
    ("vds_margin_m2_mv",  "M2 (mV)",       0),
    ("vds_margin_m3_mv",  "M3 (mV)",       0),
    ("vds_margin_msk_mv", "Msk (mV)",      0),
    ("gm1_rpar",          "gm1 R(Rpar)",   2),
)

CROSSED = (
    ("code",              "Code",            0),
    ("s21_min_db",        "S21 min (dB)",    2),
    ("s21_4g_db",         "S21 4 GHz (dB)",  2),
    ("s21_ripple_db",     "Ripple (dB)",     2),
    ("nf_max_db",         "NF max (dB)",     2),
    ("s11_max_db",        "S11 max (dB)",    2),
    ("gm1_rpar",          "gm1 R(Rpar)",     2),
)

CROSSED_STANDBY = (
    ("standby_ua",         "Standby (uA)",          3),
    ("standby_change_ua",  "Change (uA)",           3),
)

CROSSED_WAKE = (
    ("code",               "Code",                  0),
    ("wake_ns",            "Wake-up (ns)",          0),
)

POWERUP = (
    ("wait_ns",            "Wait (ns)",             0),
    ("code_settled",       "Settled code",          0),
    ("code_powerup",       "Code after power-up",   0),
)

MODEL = (
    ("code",                "Code",                   0),
    ("s21_transistor_db",   "S21 MOS (dB)",           2),
    ("model_s21_db",        "S21 model (dB)",         2),
    ("s21_error_db",        "Largest error (dB)",     3),
    ("s21_error_code",      "At code",                0),
    ("iip3_dbm",            "IIP3 (dBm)",             1),
    ("iip3_error_code4_db", "IIP3 error, code 4 (dB)", 2),
    ("p1db_dbm",            "P1dB (dBm)",             1),
    ("iip3_minus_p1db_db",  "IIP3 - P1dB (dB)",       1),
)

TESTER = (
    ("code",           "Code",              0),
    ("cmp_at_code",    "cmp at code",       0),
    ("cmp_at_next",    "cmp at code + 1",   0),
    ("supply_ma",      "vdd current (mA)",  2),
    ("s21_4g_db",      "S21 4 GHz (dB)",    2),
    ("standby_ua",     "Standby (uA)",      3),
    ("check_failures", "Failed steps",      0),
)

STANDBY = (
    ("active_ma",          "Active (mA)",           2),
    ("standby_first_ua",   "Standby at 2 us (uA)",  3),
    ("standby_second_ua",  "Standby at 3 us (uA)",  3),
    ("standby_change_ua",  "Change (uA)",           3),
)

WAKE = (
    ("code",               "Code",                  0),
    ("gain_before_db",     "Gain before (dB)",      2),
    ("wake_pulse_ns",      "wake pulse (ns)",       0),
    ("wake_ns",            "Wake-up (ns)",          0),
    ("wake_end_error_db",  "Error at 700 ns (dB)",  3),
)

# ============================================================================
# Rows
# ============================================================================
# name, words, limit, digits, corners

ROWS = (
    ("s21_band",        "S21, 3.1 to 4.85 GHz (dB)",              ">= 11",          2, CORNERS),
    ("nf_band",         "NF, 3.1 to 4.85 GHz (dB)",               "<= 4.5",         2, CORNERS),
    ("s11_band",        "S11, 3.1 to 4.85 GHz (dB)",              "<= -8",          2, CORNERS),
    ("rollett_k",       "Rollett K, 1 to 12 GHz",                 "> 1",            1, CORNERS),
    ("rollett_delta",   "abs(delta), 1 to 12 GHz",                "< 1",            2, CORNERS),
    ("feedback_loop",   "Feedback loop margin (deg)",             ">= 45",          0, CORNERS),
    ("s21_settled",     "S21 at 4 GHz settled, 20 samples (dB)",  "11 to 15",       2, CORNERS),
    ("function",        "Burst gain, function bench (dB)",        ">= 11",          2, CORNERS),
    ("function_tt",     "Burst gain at tt alone (dB)",            ">= 11",          2, ("tt",)),
    ("power",           "Supply power (mW)",                      "<= 14",          2, ("tt",)),
    ("model_agreement", "Model S21 error at 4 GHz (dB)",          "<= 0.5",         3, CORNERS),
    ("s21_typical",     "S21 at 4 GHz, no mismatch (dB)",         "12.8 to 13.2",   2, ("tt",)),
    ("iip3_model_code4", "Model IIP3 error at code 4 (dB)",       "-1 to 1",        2, CORNERS),
    ("nf_ss_hot_band_edge", "NF at ss_hot, project row (dB)",     "<= 4.5",         2, ("ss_hot",)),
    ("s21_band_mismatch", "S21 floor, 20 samples (dB)",       ">= 11",          2, CORNERS),
    ("s21_ripple",      "In-band S21 ripple (dB)",                "<= 1",           2, CORNERS),
    ("gm1_rpar_spread", "gm1 R(Rpar), sigma over mean, 20 samples", "<= 0.025",     3, ("tt", "ff_cold")),
    ("tester_check",    "Failed steps of the tester's check",     "0",              0, ("tt", "ss_hot")),
    ("standby_current", "Standby current (uA)",                   "<= 1",           3, ("tt",)),
    ("standby_flat",    "Standby current, 2 us less 3 us (uA)",   "-0.1 to 0.1",    3, CORNERS),
    ("wake_time",       "Wake-up to 0.5 dB (ns)",                 "<= 500",         0, CORNERS),
    ("powerup_code",    "Code after power-up less settled code",  "0",              0, CORNERS),
)

STRETCH = (
    ("nf_band_stretch", "NF, 3.1 to 4.85 GHz, stretch (dB)",      "<= 3.5",         2, CORNERS),
    ("iip3_model",      "IIP3 at 4 GHz on the model (dBm)",       ">= -10",         1, CORNERS),
)


# ============================================================================
# Values
# ============================================================================

def read_values(path):
    """{row: {corner: [values]}} and {row: netlist words}, samples pooled by corner."""
    values, netlists = {}, {}
    with open(path, newline="") as table:
        lines = list(csv.DictReader(table))
    if not lines or not {"row", "where", "value", "netlist"} <= set(lines[0]):
        raise SystemExit(f"{path}: not a values table")
    for line in lines:
        # "tt", "tt_sample_3" or "tt, sigma/mean of 20 samples"
        corner = line["where"].split(",")[0].split(" ")[0].split("_sample_")[0]
        try:
            number = float(line["value"])
        except ValueError:
            raise SystemExit(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
        values.setdefault(line["row"], {}).setdefault(corner, []).append(number)
        netlists.setdefault(line["row"], set()).add(line["netlist"])
    return values, netlists


def cell(numbers, digits):
    low, high = min(numbers), max(numbers)
    if len(numbers) == 1 or round(low, digits) == round(high, digits):
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def table(rows, values, netlists):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {corner}" for corner in CORNERS], "     - View"]
    for name, words, limit, digits, corners in rows:
        if name not in values:
            raise SystemExit(f"the run gave no values of {name}")
        cells = []
        for corner in CORNERS:
            if corner in corners:
                if corner not in values[name]:
                    raise SystemExit(f"the run gave no value of {name} at {corner}")
                cells.append(cell(values[name][corner], digits))
            else:
                cells.append("")
        lines += [f"   * - {words}", f"     - {limit}", *[f"     - {text}" for text in cells],
                  f"     - {', '.join(sorted(netlists[name]))}"]
    return lines


def log_table(logs, columns):
    """One line a bench log, columns as (figure, heading, digits), each figure printed once."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Run", *[f"     - {heading}" for _, heading, _ in columns]]
    for name, log in logs:
        if not Path(log).is_file():
            raise SystemExit(f"no bench log at {log}")
        values = rfmeas.printed_values(Path(log).read_text(errors="replace"), [figure for figure, _, _ in columns])
        lines += [f"   * - {name}", *[f"     - {values[figure]:.{digits}f}" for figure, _, digits in columns]]
    return lines


def headroom(logs):
    return log_table(logs, HEADROOM)


def crossing_names(configuration=CROSSINGS_CONFIGURATION):
    """Corners of the crossings configuration, less the sign-off corners that it repeats."""
    try:
        corners = tomllib.loads(Path(configuration).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{configuration}: no corners ({error})") from None
    names = [corner["name"] for corner in corners if corner["name"] not in CORNERS]
    if not names:
        raise SystemExit(f"{configuration} has no crossing")
    return names


def crossing_logs(folder, names, bench="lna"):
    return [(name, Path(folder) / name / "spec" / bench / name / "command.log") for name in names]


def main(argv):
    if len(argv) != 6:
        print("usage: make_tables.py RUN CROSSINGS LABEL CROSSINGS_LABEL WIRES", file=sys.stderr)
        return 2
    run, crossings, label, crossings_label = Path(argv[1]), Path(argv[2]), argv[3], argv[4]
    wires = wire_table(Path(argv[5]))
    values, netlists = read_values(run / "spec" / "values.csv")

    def logs(bench, corners):
        return [(corner, run / "spec" / bench / corner / "command.log") for corner in corners]

    crossed = crossing_logs(crossings, crossing_names())
    blocks = {
        "rows": [
            f"The binding rows below come from {label}. Where a row has mismatch",
            "samples, the range over the samples is given.",
            "",
            *table(ROWS, values, netlists),
            "",
            "The stretch rows below come from the same run and gate nothing.",
            "",
            *table(STRETCH, values, netlists),
        ],
        "headroom": [
            "The lna bench of the same run prints, at the settled code of each corner",
            "with no mismatch, the band figures, the margin of Vds over Vdsat of the",
            "core devices and gm1 times R(Rpar). The crossings below the corners are",
            f"{crossings_label}.",
            "",
            *headroom(logs("lna", CORNERS) + crossed),
        ],
        "model": [
            f"The model bench of {label} gives the figures below at each corner.",
            "",
            *log_table(logs("model", CORNERS), MODEL),
        ],
        "tester": [
            f"The tester bench of {label} gives the steps below.",
            "",
            *log_table(logs("tester", TESTER_CORNERS), TESTER),
        ],
        "standby": [
            f"The standby bench of {label} gives the supply currents below, with no",
            "mismatch, and its wake bench the wake-up.",
            "",
            *log_table(logs("standby", CORNERS), STANDBY),
            "",
            *log_table(logs("wake", CORNERS), WAKE),
        ],
        "powerup": [
            f"The power-up bench of {label} gives the codes below, with no mismatch.",
            "",
            *log_table(logs("powerup", CORNERS), POWERUP),
        ],
        "wires": wires,
    }
    notes = {
        "crossings": [
            f"The lna bench gives the figures below at each crossing, in {crossings_label}.",
            "",
            *log_table(crossed, CROSSED),
            "",
            "The standby and wake benches of the same runs give the figures below.",
            "",
            *log_table(crossing_logs(crossings, crossing_names(), "standby"), CROSSED_STANDBY),
            "",
            *log_table(crossing_logs(crossings, crossing_names(), "wake"), CROSSED_WAKE),
            "",
            "The power-up bench of the same runs gives the codes below.",
            "",
            *log_table(crossing_logs(crossings, crossing_names(), "powerup"), POWERUP),
        ],
    }
    for path, document_blocks in ((ROOT / "doc" / "datasheet.rst", blocks), (ROOT / "doc" / "design_notes.rst", notes)):
        document = path.read_text()
        for name, block in document_blocks.items():
            document = replace_between(document, name, block)
        path.write_text(document)
    return 0


def wire_table(path):
    """The table that layout/wire_caps.py wrote, which names its own commit."""
    if not path.is_file():
        raise SystemExit(f"no wire table at {path}")
    lines = path.read_text().rstrip("\n").splitlines()
    if not any(line.startswith(".. list-table::") or line.startswith("====") for line in lines):
        raise SystemExit(f"{path} holds no table")
    return lines


def markers(name):
    return (f".. Table {name}, generated by doc/make_tables.py from a sign-off run: edit the generator.",
            f".. End of table {name}.")


def replace_between(document, name, block):
    """The document with its text between the two markers of name replaced by block."""
    begin, end = markers(name)
    start, stop = document.find(begin), document.find(end)
    if start < 0 or stop < start or document.count(begin) != 1 or document.count(end) != 1:
        raise SystemExit(f"the datasheet needs exactly one pair of markers of table {name}, in order")
    return document[:start] + "\n".join([begin, "", *block, "", end]) + document[stop + len(end):]


if __name__ == "__main__":
    sys.exit(main(sys.argv))
