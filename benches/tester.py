# ----------------------------------------------------------------------------
# tester.py   Tester's trim check on transistors
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfbench import (build_logic, control, deck_head, environment, held_code, macro_cards,  # noqa: E402
                     port_cards, run_ngspice, search_cards)
from rfmeas import MeasureError  # noqa: E402

TOP_CODE = 15
S21_WINDOW_DB = (11.0, 15.0)
TESTER_NS = 1300
CMP_READ_NS = 2          # before strobe falls, while the latch holds
SUPPLY_SETTLE_NS = 300   # after search falls
SUPPLY_WINDOW_NS = 100
STANDBY_LIMIT_UA = 1.0
STANDBY_TEST_C   = 27     # the standby limit is the datasheet's, at room temperature
TESTER_COLUMNS = ["v(strobe)", "v(search)", "v(logic_cmp)", "v(code0)", "v(code1)", "v(code2)", "v(code3)",
                  "i(Vdd)"]


# ============================================================================
# Check rule
# ============================================================================
# The search keeps a bit while cmp reads 0, so a part at code c in 1 to 14 must
# read 0 at c and 1 at c + 1. At code 0 the trip may lie below the range (too
# much gm at the smallest current), so cmp at code 0 is only reported, and the
# part passes on its S21. cmp at code 1 must still read 1, as the search saw.
# At code 15 the trip lies beyond the top of the DAC and the part fails.
# With active low the part must draw no more than the standby limit at room
# temperature. At other temperatures the reading is logged, not judged,
# because the limit is the leakage at 27 C.

STEPS = ("code", "cmp_at_code", "cmp_at_next", "s21_4g_db", "standby_ua")


def check_steps(code, cmp_at_code, cmp_at_next, s21_db, standby_ua, standby_limit_ua):
    """Pass (True) or fail of each step of the check, None where a step is not judged."""
    if code not in range(TOP_CODE + 1):
        raise MeasureError(f"code {code!r} is not a trim code")
    if cmp_at_code not in (0, 1):
        raise MeasureError(f"cmp at the settled code read {cmp_at_code!r}")
    if (cmp_at_next is None) != (code == TOP_CODE) or cmp_at_next not in (None, 0, 1):
        raise MeasureError(f"cmp at the next code read {cmp_at_next!r} at code {code}")
    if not isinstance(standby_ua, float) or not standby_ua >= 0:
        raise MeasureError(f"the standby current read {standby_ua!r} uA")
    return {
        "code": code < TOP_CODE,
        "cmp_at_code": None if code == 0 else cmp_at_code == 0,
        "cmp_at_next": None if code == TOP_CODE else cmp_at_next == 1,
        "s21_4g_db": S21_WINDOW_DB[0] <= s21_db <= S21_WINDOW_DB[1],
        "standby_ua": None if standby_limit_ua is None else standby_ua <= standby_limit_ua,
    }


def header_temperature(text):
    """The .temp of a corner's header, in C; exactly one must be there."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f"the header gives {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"the header's .temp reads {found[0]!r}") from None


def count_failures(steps):
    return sum(1 for passed in steps.values() if passed is False)


# ============================================================================
# Readings
# ============================================================================

def logic_level(volts, vdd, what):
    """0 or 1 from a pin voltage. Between 20% and 80% of vdd fails."""
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise MeasureError(f"{what} sits at {volts:.3f} V, neither 0 nor 1")
    return int(volts >= 0.5 * vdd)


def falling_edges(time, values, level):
    """Times where values cross level downwards, interpolated."""
    above = values > level
    edges = []
    for index in (above[:-1] & ~above[1:]).nonzero()[0]:
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def strobe_readings(time, columns, vdd):
    """Code and cmp just before each strobe falls, with search high."""
    readings = []
    for edge in falling_edges(time, columns["v(strobe)"], 0.5 * vdd):
        when = edge - CMP_READ_NS * 1e-9
        if when < time[0]:
            raise MeasureError("a strobe falls before the table starts")

        def level(name):
            return logic_level(float(np.interp(when, time, columns[name])), vdd, f"{name} at {when * 1e9:.1f} ns")

        if not level("v(strobe)") or not level("v(search)"):
            raise MeasureError(f"strobe or search low {CMP_READ_NS} ns before strobe falls at {edge * 1e9:.1f} ns")
        code = sum(level(f"v(code{bit})") << bit for bit in range(4))
        readings.append({"code": code, "cmp": level("v(logic_cmp)")})
    return readings


def supply_after_search(time, columns, vdd):
    """Supply current in mA once search has fallen and the bias has settled."""
    edges = falling_edges(time, columns["v(search)"], 0.5 * vdd)
    if len(edges) != 1:
        raise MeasureError(f"search fell {len(edges)} times in the check, not once")
    start = edges[0] + SUPPLY_SETTLE_NS * 1e-9
    if time[-1] < start + SUPPLY_WINDOW_NS * 1e-9:
        raise MeasureError("the check ends before the supply current has settled")
    return -1000 * rfmeas.average(time, columns["i(Vdd)"], start, time[-1])


def code_curve(log):
    """supply_ma_code_N for N = 0 to 15 as printed by ngspice, each once.

    An op that fell back to a transient can leave the latch anywhere, so its
    note fails the curve.
    """
    if "transient op started" in log.lower():
        raise MeasureError("an operating point fell back to a transient")
    names = [f"supply_ma_code_{code}" for code in range(TOP_CODE + 1)]
    values = rfmeas.printed_values(log, names)
    return [values[name] for name in names]


# ============================================================================
# Bench
# ============================================================================

def curve_cards(vdd):
    """Supply current at every code from op, search low.

    The code sources are altered in place, which keeps the circuit and saves
    a reset for each code.
    """
    cards = []
    for code in range(TOP_CODE + 1):
        cards += [f"alter vlogic_code{bit} = {vdd * (code >> bit & 1):g}" for bit in range(4)]
        cards += ["op", f"let supply_ma_code_{code} = -1000 * i(Vdd)", f"print supply_ma_code_{code}"]
    return cards


def tester(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    lines = deck_head("tester bench: search, then the tester's trim check on the pins",
                      env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += port_cards() + macro_cards()
    cards = search_cards() + [
        "let below_top = heldcode lt 15",
        "let following = heldcode + below_top",
        "set next_code = $&following",
        "set next_strobe = $&below_top",
        "alterparam hold = 2",
        "alterparam code_next = $next_code",
        "alterparam strobe_next = $next_strobe",
        "reset",
        "save " + " ".join(TESTER_COLUMNS),
        f"tran 1n {TESTER_NS}n 0 1n",
        "wrdata tester.txt " + " ".join(TESTER_COLUMNS),
        "alterparam hold = 1",
        "reset",
        "sp lin 3 3.99g 4.01g",
        "wrdata tester_sp4g.txt S_2_1",
        "alter vlogic_active = 0",
        "op",
        "let standby_ua = -1e6 * i(Vdd)",
        "print standby_ua",
        f"alter vlogic_active = {vdd:g}",
    ]
    lines += control(cards + curve_cards(vdd))
    build_logic(folder)
    log = run_ngspice(folder, "tester", lines)

    # readings
    code, _, _ = held_code(folder, log, vdd)
    time, columns = rfmeas.read_table(Path(folder, "tester.txt"), TESTER_COLUMNS)
    readings = strobe_readings(time, columns, vdd)
    wanted = [code] if code == TOP_CODE else [code, code + 1]
    if [reading["code"] for reading in readings] != wanted:
        raise MeasureError(f"strobes at codes {[reading['code'] for reading in readings]}, not {wanted}")
    supply = supply_after_search(time, columns, vdd)
    frequency, s = rfmeas.read_table(Path(folder, "tester_sp4g.txt"), ["S_2_1"])
    s21 = rfmeas.value_at(frequency, rfmeas.db20(s["S_2_1"]), 4e9)
    curve = code_curve(log)
    standby_ua = rfmeas.printed_values(log, ["standby_ua"])["standby_ua"]

    # check
    cmp_at_code = readings[0]["cmp"]
    cmp_at_next = readings[1]["cmp"] if len(readings) > 1 else None
    temperature = header_temperature(Path(env["SIGNOFF_HEADER"]).read_text(errors="replace"))
    limit = STANDBY_LIMIT_UA if temperature == STANDBY_TEST_C else None
    steps = check_steps(code, cmp_at_code, cmp_at_next, s21, standby_ua, limit)
    print(f"code = {code}")
    print(f"cmp_at_code = {cmp_at_code}")
    if cmp_at_next is not None:
        print(f"cmp_at_next = {cmp_at_next}")
    print(f"supply_ma = {supply:.6g}")
    print(f"s21_4g_db = {s21:.6g}")
    print(f"standby_ua = {standby_ua:.6g}")
    for index, value in enumerate(curve):
        print(f"supply_ma_code_{index} = {value:.6g}")
    for step in STEPS:
        if steps[step] is False:
            print(f"tester: step {step} fails", file=sys.stderr)
    print(f"check_failures = {count_failures(steps)}")


def main(argv):
    return rfmeas.run_actions(argv, {"tester": tester}, lambda bench: bench(environment()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
