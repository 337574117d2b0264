# ----------------------------------------------------------------------------
# rfbench.py   Trim-search benches of the whole LNA macro
# ----------------------------------------------------------------------------
"""The command benches lna, settle, function, model, standby, wake and powerup.

Each writes one ngspice deck into $SIGNOFF_DIR around $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, runs the trim search on the clock with the logic in the
loop, and prints its figures as 'name = number'. A bench that holds the
settled code does it in the same ngspice run (alterparam and reset), so the
mismatch draw of the sample is kept.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND = (3.1e9, 4.85e9)
CLOCK_NS = 100
RESET_RELEASE_NS = 250
SEARCH_END_NS = 1350
BURST_START_NS = 1900
BURST_NS = 6
TONE_HZ = 4e9
TONE_VOLTS = 0.02          # open-circuit, -30 dBm available from 50 ohm


# ============================================================================
# Deck pieces
# ============================================================================

def deck_head(title, header, netlist):
    # iref_scale comes before the header, so that a corner's own value wins.
    # lna_macro comes from the netlist when the macro is drawn, and from its
    # schematic around the blocks when only they are.
    macro = [] if defines(Path(netlist).read_text(errors="replace"), "lna_macro") else [f".include {ROOT}/cells/lna_macro.spice"]
    return [
        f"* {title}",
        ".param iref_scale=1",
        f".include {header}",
        f".include {netlist}",
        *macro,
        f".include {ROOT}/cells/coil_q10.spice",
        f".include {ROOT}/cells/uwb_lna.spice",
        f".include {ROOT}/benches/logic/trim_logic.spice",
        ".option method=gear reltol=1e-4",
    ]


def port_cards():
    """50 ohm ports; their own resistance is silent in .noise."""
    return [
        "Vport1 rf_in  0 dc 0 ac 1 portnum 1 z0 50",
        "Vport2 rf_out 0 dc 0 portnum 2 z0 50",
    ]


def macro_cards(supply="dc {vdd}", enable="dc {vdd}", reference="dc {50u * iref_scale}", release_ns=RESET_RELEASE_NS):
    return [
        f"Vdd    vdd    0 {supply}",
        f"Ven    en     0 {enable}",
        f"Iref   0 iref {reference}",
        "Rshunt iref 0 10meg",
        "Vclk   clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)",
        "Rclk   clk_source clk 100",
        f"Vrst   rst_source 0 pwl(0 0 {release_ns}n 0 {release_ns + 1}n {{vdd}})",
        "Rrst   rst_source rst_n 100",
        "Xdut   rf_in rf_out iref code0 code1 code2 code3 strobe search cmp active wake vdd 0 uwb_lna",
    ]


def rf_sweep_cards(points, low=BAND[0], high=BAND[1]):
    """Two-port S-parameters and noise at the held code, written as tables."""
    return [
        f"sp lin {points} {low:g} {high:g}",
        "wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2",
        f"noise v(rf_out) Vport1 lin {points} {low:g} {high:g}",
        "setplot previous",
        "wrdata noise.txt inoise_spectrum",
    ]


def search_cards():
    """The search transient, then the settled code held in the same run."""
    return [
        f"tran 1n {SEARCH_END_NS}n 0 2n",
        "wrdata search.txt v(code0) v(code1) v(code2) v(code3) v(done) v(search) v(vdd)",
        "let last = length(time) - 1",
        "let half = 0.5 * v(vdd)[last]",
        "let held = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half)"
        " + 4 * (v(code2)[last] gt half) + 8 * (v(code3)[last] gt half)",
        "let heldcode = held",
        "set settled = $&heldcode",
        "echo held_code_spice = $settled",
        "alterparam hold = 1",
        "alterparam code_hold = $settled",
        "reset",
    ]


def control(cards):
    return [".control", "set wr_singlescale", "set wr_vecnames", *cards, ".endc", ".end"]


# ============================================================================
# Running
# ============================================================================

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def build_logic(folder):
    """trim_sar compiled for d_cosim into the run folder, where the include looks for it."""
    done = subprocess.run(["sh", str(ROOT / "benches" / "logic" / "build_cosim.sh"), str(folder)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"trim_sar did not compile: {done.stderr.strip()}")


def run_ngspice(folder, name, lines, minutes=10):
    deck = Path(folder, f"{name}.sp")
    deck.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {minutes} minutes on {deck}") from None
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def held_code(folder, log, vdd):
    """The code the search settled on, read back twice and compared."""
    time, columns = rfmeas.read_table(Path(folder, "search.txt"),
                                      ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(done)", "v(search)", "v(vdd)"])
    if columns["v(done)"][-1] < 0.8 * vdd:
        raise MeasureError("the search never asserted done")
    code = rfmeas.settled_code([columns[f"v(code{bit})"][-1] for bit in range(4)], vdd)
    spice = [line.split("=")[1] for line in log.splitlines() if line.startswith("held_code_spice")]
    if len(spice) != 1 or int(round(float(spice[0]))) != code:
        raise MeasureError(f"ngspice held code {spice} but the bits read {code}")
    return code, time, columns


def rf_figures(folder, report=print):
    """s21_min_db, s21_ripple_db, s11_max_db, nf_max_db and S21 at 4 GHz from the two tables."""
    frequency, s = rfmeas.read_table(Path(folder, "sp.txt"), ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    noise_frequency, noise = rfmeas.read_table(Path(folder, "noise.txt"), ["inoise_spectrum"])
    s21 = rfmeas.in_band(frequency, rfmeas.db20(s["S_2_1"]), *BAND)
    s11 = rfmeas.in_band(frequency, rfmeas.db20(s["S_1_1"]), *BAND)
    nf = rfmeas.in_band(noise_frequency, rfmeas.noise_figure_db(noise["inoise_spectrum"]), *BAND)
    figures = {
        "s21_min_db": float(s21.min()),
        "s21_ripple_db": rfmeas.ripple_db(s21),
        "s11_max_db": float(s11.max()),
        "nf_max_db": float(nf.max()),
        "s21_4g_db": rfmeas.value_at(frequency, rfmeas.db20(s["S_2_1"]), 4e9),
    }
    for name, value in figures.items():
        report(f"{name} = {value:.6g}")
    return figures


# ============================================================================
# Benches
# ============================================================================

def lna(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    lines = deck_head("lna bench: search, hold, sp and noise", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += port_cards() + macro_cards()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    lines += control(search_cards() + ["op", *margin_cards(netlist), *rf_sweep_cards(71)])
    build_logic(folder)
    log = run_ngspice(folder, "lna", lines)
    code, _, _ = held_code(folder, log, vdd)
    print(f"code = {code}")
    print_core_margins(log)
    rf_figures(folder)


def settle(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    lines = deck_head("settle bench: search, then S21 at 4 GHz", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += port_cards() + macro_cards()
    probes = ["v(strobe)", f"v({MACRO}.vg)", *replica_saves()]
    cards = search_cards()
    cards.insert(1, "wrdata replica.txt " + " ".join(probes))
    cards.insert(0, "save " + " ".join(["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(done)", "v(search)", "v(vdd)", *probes]))
    cards += ["op", f"print v({MACRO}.vg)", "sp lin 3 3.99g 4.01g", "wrdata sp4g.txt S_2_1"]
    lines += control(cards)
    build_logic(folder)
    log = run_ngspice(folder, "settle", lines)
    code, _, _ = held_code(folder, log, vdd)
    time, columns = rfmeas.read_table(Path(folder, "replica.txt"), probes)
    frequency, s = rfmeas.read_table(Path(folder, "sp4g.txt"), ["S_2_1"])
    print(f"code = {code}")
    replica_margins(time, columns, columns["v(strobe)"])
    same_draw(log, columns[f"v({MACRO}.vg)"][-1])
    print(f"s21_4g_db = {rfmeas.value_at(frequency, rfmeas.db20(s['S_2_1']), 4e9):.6g}")


def same_draw(log, search_end):
    """vg at the end of the search and at the held code's op must agree.

    The two see the same code with search low, so any difference beyond the
    solver's tolerance means the reset drew new mismatch.
    """
    held = [line.split("=")[1] for line in log.splitlines() if line.startswith(f"v({MACRO}.vg)")]
    if len(held) != 1:
        raise MeasureError("the op at the held code printed no vg")
    difference = 1000 * (float(held[0]) - search_end)
    print(f"vg_hold_minus_search_mv = {difference:.4g}")
    if abs(difference) > 0.5:
        raise MeasureError(f"vg moved {difference:.3g} mV between the search and the held code")


def function(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    start, stop = BURST_START_NS * 1e-9, (BURST_START_NS + BURST_NS) * 1e-9
    lines = deck_head("function bench: power-up, search, 4 GHz burst", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += [
        f"Vsig   signal 0 dc 0 sin(0 {TONE_VOLTS} {TONE_HZ:g} {start:g})",
        "Rsig   signal rf_in 50",
        "Rload  rf_out 0 50",
    ]
    lines += macro_cards(supply="pwl(0 0 200n {vdd})")
    lines += control([
        f"tran 1n {stop * 1e9:g}n 0 1n",
        "wrdata function.txt v(rf_out) i(Vdd) v(vdd) v(done) v(code0) v(code1) v(code2) v(code3)",
    ])
    build_logic(folder)
    run_ngspice(folder, "function", lines, minutes=15)
    time, columns = rfmeas.read_table(Path(folder, "function.txt"),
                                      ["v(rf_out)", "i(Vdd)", "v(vdd)", "v(done)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"])
    before = time < start
    if columns["v(done)"][before][-1] < 0.8 * vdd:
        raise MeasureError("the search had not asserted done when the burst began")
    code = rfmeas.settled_code([columns[f"v(code{bit})"][before][-1] for bit in range(4)], vdd)
    supply = -columns["i(Vdd)"] * columns["v(vdd)"]
    power = rfmeas.average(time, supply, start - 150e-9, start - 10e-9)
    amplitude = rfmeas.tone_amplitude(time, columns["v(rf_out)"], TONE_HZ, start + 2e-9, stop)
    print(f"code = {code}")
    print(f"output_amplitude_mv = {amplitude * 1e3:.6g}")
    print(f"gain_db = {20 * math.log10(2 * amplitude / TONE_VOLTS):.6g}")
    print(f"power_mw = {power * 1e3:.6g}")


# ============================================================================
# Power-up bench
# ============================================================================
# The first step of the tester's trim check: vdd and iref rise together from
# zero and rst_n is released POWERUP_WAIT_NS after both have arrived. The
# code it reaches is held against the code of the same corner with the bias
# at its operating point from the start, as in every other bench. Icarus
# runs once an ngspice process, so the two searches are two runs. Where they
# reach the same code, vg at their ends shows whether both bias points and
# mismatch draws agree.

POWERUP_RAMP_NS  = 20
POWERUP_WAIT_NS  = 3000
SEARCH_NS        = SEARCH_END_NS - RESET_RELEASE_NS     # release to done, a clock to spare


def search_columns():
    return ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(done)", f"v({MACRO}.vg)"]


def searched_code(path, vdd):
    """The code and vg at the end of a search transient's table, where done must be high."""
    _, columns = rfmeas.read_table(path, search_columns())
    if columns["v(done)"][-1] < 0.8 * vdd:
        raise MeasureError(f"the search in {Path(path).name} never asserted done")
    code = rfmeas.settled_code([columns[f"v(code{bit})"][-1] for bit in range(4)], vdd)
    return code, float(columns[f"v({MACRO}.vg)"][-1])


def powerup(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    ramp = f"pwl(0 0 {POWERUP_RAMP_NS}n {{vdd}})"
    reference_ramp = f"pwl(0 0 {POWERUP_RAMP_NS}n {{50u * iref_scale}})"
    release = POWERUP_RAMP_NS + POWERUP_WAIT_NS
    runs = {
        "settled": macro_cards(),
        "powerup": macro_cards(supply=ramp, reference=reference_ramp, release_ns=release),
    }
    stops = {"settled": RESET_RELEASE_NS + SEARCH_NS, "powerup": release + SEARCH_NS}
    columns = " ".join(search_columns())
    build_logic(folder)
    codes, vg = {}, {}
    for name, cards in runs.items():
        lines = deck_head(f"power-up bench: {name} bias, then the search", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        lines += port_cards() + cards
        lines += control([f"save {columns}", f"tran 1n {stops[name]}n 0 2n", f"wrdata {name}.txt {columns}"])
        run_ngspice(folder, name, lines)
        codes[name], vg[name] = searched_code(Path(folder, f"{name}.txt"), vdd)
    print(f"wait_ns = {POWERUP_WAIT_NS}")
    print(f"code_settled = {codes['settled']}")
    print(f"code_powerup = {codes['powerup']}")
    print(f"code_shift = {codes['powerup'] - codes['settled']}")
    if codes["powerup"] == codes["settled"]:
        difference = 1000 * (vg["powerup"] - vg["settled"])
        print(f"vg_difference_mv = {difference:.4g}")


# ============================================================================
# Standby benches
# ============================================================================
# The part powers up and searches with en high, as in the function bench,
# and en falls once the code is held. trim_sar lowers active a synchroniser
# later. The standby current is read twice, 2 us and 3 us after active falls,
# each as a 100 ns average, so that a node still decaying through a diode
# shows as a change between the two. The wake bench raises en again after 2
# us of standby, with 4 GHz bursts from before active rises, and reads each
# burst against the bursts before standby.

STANDBY_EN_FALL_NS   = 1500
STANDBY_READS_NS     = (2000, 3000)
STANDBY_WINDOW_NS    = 100
STANDBY_STOP_NS      = 5000

# The wake bench's tone comes in 2.5 ns bursts every 20 ns, each read over
# its last 1 ns (4 periods), so that the transient resolves 4 GHz for an
# eighth of the time. Bursts after standby begin 150 ns after en rises,
# since active follows en two to three clocks later. The reference is the
# mean of the bursts before standby, read alike, so that the bursts' own
# start-up cancels. The bench runs at reltol 1e-3 in less than half the time
# of 1e-4. That reads the burst gain about 0.15 dB low at tt, before standby
# and after it alike, and the last burst of the record lands within 0.05 dB
# of the reference at every corner run.

WAKE_REFERENCE_NS    = (1750, 1850)
WAKE_EN_FALL_NS      = 1900
WAKE_EN_RISE_NS      = 4000
WAKE_RECORD_NS       = 700               # after active rises
WAKE_STOP_NS         = 5100
WAKE_TOLERANCE_DB    = 0.5
WAKE_RELTOL          = 1e-3
BURST_PERIOD_NS      = 20
BURST_NS             = 2.5
BURST_READ_NS        = (1.5, 2.5)


def burst_starts(first_ns, last_ns):
    """Start times in s of the bursts that fit between first_ns and last_ns."""
    count = int((last_ns - BURST_NS - first_ns) // BURST_PERIOD_NS) + 1
    return [(first_ns + index * BURST_PERIOD_NS) * 1e-9 for index in range(max(count, 0))]


def gate_pwl(starts):
    """PWL of a 0/1 gate that is high for BURST_NS from each start, with 0.1 ns edges."""
    points = ["0 0"]
    for start in starts:
        begin = start * 1e9
        points += [f"{begin:.4f}n 0", f"{begin + 0.1:.4f}n 1", f"{begin + BURST_NS:.4f}n 1", f"{begin + BURST_NS + 0.1:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def standby_readings(time, current, active, vdd):
    """Supply current in uA at both reads after active falls, and active's falling time."""
    entry = rfmeas.crossing_time(time, active, 0.5 * vdd, rising=False)
    readings = []
    for after in STANDBY_READS_NS:
        middle = entry + after * 1e-9
        half = STANDBY_WINDOW_NS * 0.5e-9
        readings.append(1e6 * rfmeas.average(time, current, middle - half, middle + half))
    return readings, entry


def code_at(time, columns, when, vdd):
    return rfmeas.settled_code([float(np.interp(when, time, columns[f"v(code{bit})"])) for bit in range(4)], vdd)


def standby(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    lines = deck_head("standby bench: search, then en low and the supply current", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += port_cards()
    lines += macro_cards(enable=f"pwl(0 {{vdd}} {STANDBY_EN_FALL_NS}n {{vdd}} {STANDBY_EN_FALL_NS + 1}n 0)")
    columns = ["i(Vdd)", "v(active)", "v(wake)", "v(done)", "v(search)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
    lines += control([f"tran 1n {STANDBY_STOP_NS}n 0 1n", "wrdata standby.txt " + " ".join(columns)])
    build_logic(folder)
    run_ngspice(folder, "standby", lines)
    time, table = rfmeas.read_table(Path(folder, "standby.txt"), columns)
    current = -table["i(Vdd)"]
    (first, second), entry = standby_readings(time, current, table["v(active)"], vdd)
    if table["v(done)"][-1] < 0.8 * vdd or table["v(search)"][-1] > 0.2 * vdd:
        raise MeasureError("the search had not ended when the standby was read")
    if entry < STANDBY_EN_FALL_NS * 1e-9:
        raise MeasureError("active fell before en did")
    before = code_at(time, table, entry - 10e-9, vdd)
    after = code_at(time, table, time[-1], vdd)
    if before != after:
        raise MeasureError(f"the code moved from {before} to {after} in standby")
    active = 1e3 * rfmeas.average(time, current, STANDBY_EN_FALL_NS * 1e-9 - 150e-9, STANDBY_EN_FALL_NS * 1e-9 - 50e-9)
    print(f"code = {before}")
    print(f"active_ma = {active:.6g}")
    print(f"entry_ns = {entry * 1e9:.6g}")
    print(f"standby_ua = {max(first, second):.6g}")
    print(f"standby_first_ua = {first:.6g}")
    print(f"standby_second_ua = {second:.6g}")
    print(f"standby_change_ua = {first - second:.6g}")


def wake(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    lines = deck_head("wake bench: search, standby, then the 4 GHz gain from active rising", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    before_starts = burst_starts(*WAKE_REFERENCE_NS)
    after_starts = burst_starts(WAKE_EN_RISE_NS + 150, WAKE_STOP_NS)
    lines += [
        f"Vgate  tone_gate 0 {gate_pwl(before_starts + after_starts)}",
        f"Bsig   signal 0 v = v(tone_gate) * {TONE_VOLTS} * sin(2 * pi * {TONE_HZ:g} * time)",
        "Rsig   signal rf_in 50",
        "Rload  rf_out 0 50",
        f".option reltol={WAKE_RELTOL:g}",
    ]
    lines += macro_cards(enable=f"pwl(0 {{vdd}} {WAKE_EN_FALL_NS}n {{vdd}} {WAKE_EN_FALL_NS + 1}n 0 "
                                f"{WAKE_EN_RISE_NS}n 0 {WAKE_EN_RISE_NS + 1}n {{vdd}})")
    columns = ["v(rf_out)", "v(active)", "v(wake)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
    lines += control([f"tran 1n {WAKE_STOP_NS}n 0 1n", "wrdata wake.txt " + " ".join(columns)])
    build_logic(folder)
    run_ngspice(folder, "wake", lines, minutes=15)
    time, table = rfmeas.read_table(Path(folder, "wake.txt"), columns)
    wave = table["v(rf_out)"]
    reference = float(np.mean(rfmeas.burst_amplitudes(time, wave, TONE_HZ, before_starts, BURST_READ_NS)))
    rise = rfmeas.crossing_time(time, table["v(active)"], 0.5 * vdd, rising=True, after=WAKE_EN_RISE_NS * 1e-9)
    stop = rise + WAKE_RECORD_NS * 1e-9
    if time[-1] < stop:
        raise MeasureError(f"active rose at {rise * 1e9:.4g} ns, too late for a {WAKE_RECORD_NS} ns record")
    starts = [start for start in after_starts if start + BURST_READ_NS[0] * 1e-9 >= rise]
    amplitudes = rfmeas.burst_amplitudes(time, wave, TONE_HZ, starts, BURST_READ_NS)
    reads = np.array(starts) + BURST_READ_NS[1] * 1e-9
    wake_ns, errors = rfmeas.settling_time(reads, amplitudes, rise, reference, WAKE_TOLERANCE_DB)
    pulse = rfmeas.crossing_time(time, table["v(wake)"], 0.5 * vdd, rising=False, after=rise) - \
        rfmeas.crossing_time(time, table["v(wake)"], 0.5 * vdd, rising=True, after=rise - 50e-9)
    before = code_at(time, table, WAKE_EN_FALL_NS * 1e-9, vdd)
    after = code_at(time, table, time[-1], vdd)
    if before != after:
        raise MeasureError(f"the code moved from {before} to {after} through standby")
    print(f"code = {before}")
    print(f"gain_before_db = {20 * math.log10(2 * reference / TONE_VOLTS):.6g}")
    print(f"active_rise_ns = {rise * 1e9:.6g}")
    print(f"wake_pulse_ns = {pulse * 1e9:.6g}")
    print(f"wake_ns = {wake_ns * 1e9:.6g}")
    print(f"wake_end_error_db = {errors[-1]:.4g}")


# ============================================================================
# Model bench
# ============================================================================
# After one search, S21 at 4 GHz at every code, NF at the fit codes 0, 8 and
# 15, and a low power sweep at each fit code and at code 4, which the laws
# leave out. A high sweep at the settled code gives the 1 dB compression
# point. The SystemVerilog model then gives S21 at every code and IIP3 at
# code 4 and at the settled code, against the transistors.

# Every transient runs on the same fixed 2 ps grid, so the integration's own
# gain error is common to the points of a sweep and drops out of a3/a1. The
# cubic sweep is read from 2 ns on, because the bias shift that the tone
# rectifies settles slowly and would otherwise add to a3.

CUBIC_DBM             = (-42, -36, -30)
COMPRESSION_DBM       = (-24, -20, -16, -12, -8)
CUBIC_WINDOW_NS       = (2.0, 3.0)
COMPRESSION_WINDOW_NS = (1.5, 3.0)
STEP_PS               = 2
CUBIC_DRIFT_LIMIT_PCT = 10
CHECK_CODE            = 4
CODES                 = range(16)


def sweep_cards(prefix, powers_dbm, window_ns):
    cards = []
    for index, power in enumerate(powers_dbm):
        cards += [f"alterparam tone = {characterise.incident_volts(power):.9g}", "reset",
                  f"tran {STEP_PS}p {window_ns[1]}n 0 {STEP_PS}p",
                  f"wrdata {prefix}_{index}.txt v(rf_out)"]
    return cards


def sweep_gains(folder, prefix, powers_dbm, window_ns):
    """Fundamental amplitude at rf_out over the incident amplitude, point by point."""
    amplitudes, outputs = [], []
    for index, power in enumerate(powers_dbm):
        time, wave = rfmeas.read_table(Path(folder, f"{prefix}_{index}.txt"), ["v(rf_out)"])
        amplitudes.append(characterise.incident_volts(power))
        outputs.append(rfmeas.tone_amplitude(time, wave["v(rf_out)"], TONE_HZ, window_ns[0] * 1e-9, window_ns[1] * 1e-9))
    return np.array(amplitudes), np.array(outputs)


def model_cards():
    """S21 at every code, NF at the fit codes, then the power sweeps, all after the search."""
    cards = ["alterparam tone = 0"]
    for code in CODES:
        cards += [f"alterparam code_hold = {code}", "reset", "sp lin 3 3.99g 4.01g", f"wrdata model_sp_{code}.txt S_2_1"]
        if code in characterise.FIT_CODES:
            cards += ["noise v(rf_out) Vport1 lin 3 3.99g 4.01g", "setplot previous",
                      f"wrdata model_noise_{code}.txt inoise_spectrum"]
    for code in sorted({*characterise.FIT_CODES, CHECK_CODE}):
        cards += [f"alterparam code_hold = {code}"]
        cards += sweep_cards(f"model_cubic_{code}", CUBIC_DBM, CUBIC_WINDOW_NS)
    cards += ["alterparam code_hold = $settled"]
    cards += sweep_cards("model_compression", COMPRESSION_DBM, COMPRESSION_WINDOW_NS)
    return cards


def swept_cubic(folder, code):
    """a3/a1 of the low sweep at one code, and its change without the top point."""
    amplitudes, outputs = sweep_gains(folder, f"model_cubic_{code}", CUBIC_DBM, CUBIC_WINDOW_NS)
    a1, a3 = characterise.fit_cubic(amplitudes, outputs)
    drift = characterise.cubic_drift_pct(amplitudes, outputs)
    if abs(drift) > CUBIC_DRIFT_LIMIT_PCT:
        raise MeasureError(f"a3/a1 at code {code} moves {drift:.3g}% without the sweep's top point, "
                           "so the cubic law does not hold there")
    return a3 / a1, drift


def largest_error(model_db, transistor_db):
    """Largest abs(model - transistor) over the codes of both, and its code."""
    if sorted(model_db) != sorted(transistor_db) or not model_db:
        raise MeasureError("the model and the transistors are compared at different codes")
    code = max(sorted(model_db), key=lambda each: abs(model_db[each] - transistor_db[each]))
    return abs(model_db[code] - transistor_db[code]), code


def model(env):
    folder, vdd = env["SIGNOFF_DIR"], float(env["SIGNOFF_VDD"])
    lines = deck_head("model bench: S21 at every code, laws at codes 0, 8 and 15, power sweeps",
                      env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    lines += [".param tone=0",
              f"Vport1 rf_in  0 dc 0 ac 1 sin(0 {{2 * tone}} {TONE_HZ:g} 0) portnum 1 z0 50",
              "Vport2 rf_out 0 dc 0 portnum 2 z0 50"]
    lines += macro_cards()
    lines += control(search_cards() + model_cards())
    build_logic(folder)
    log = run_ngspice(folder, "model", lines, minutes=15)
    code, _, _ = held_code(folder, log, vdd)

    def s21_db(name):
        frequency, s = rfmeas.read_table(Path(folder, name), ["S_2_1"])
        return rfmeas.value_at(frequency, rfmeas.db20(s["S_2_1"]), 4e9)

    def nf_db(name):
        frequency, noise = rfmeas.read_table(Path(folder, name), ["inoise_spectrum"])
        return rfmeas.value_at(frequency, rfmeas.noise_figure_db(noise["inoise_spectrum"]), 4e9)

    # Laws
    fits = characterise.FIT_CODES
    transistor_db = {each: s21_db(f"model_sp_{each}.txt") for each in CODES}
    parameters = characterise.fit_laws({each: transistor_db[each] for each in fits},
                                       {each: nf_db(f"model_noise_{each}.txt") for each in fits})
    cubics, drifts = {}, {}
    for each in sorted({*fits, CHECK_CODE}):
        cubics[each], drifts[each] = swept_cubic(folder, each)
    parameters.update(characterise.cubic_law({each: cubics[each] for each in fits}))
    transistor_iip3 = {each: characterise.intercept_dbm(cubics[each]) for each in cubics}

    # Compression, against the small-signal S21 at the settled code. The 2 ps
    # grid reads about 0.005 dB under sp, which moves P1dB by about 0.02 dB.
    amplitudes, outputs = sweep_gains(folder, "model_compression", COMPRESSION_DBM, COMPRESSION_WINDOW_NS)
    p1db = characterise.p1db_dbm(COMPRESSION_DBM, rfmeas.db20(outputs / amplitudes), transistor_db[code])

    # Model from its own parameter file
    table = Path(folder, "model_parameters.txt")
    characterise.write_parameters(table, parameters, [f"Fitted by the model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}."])
    figures = characterise.run_model_codes(folder, table, CODES)
    error, worst = largest_error({each: figures[each]["model_s21_db"] for each in CODES}, transistor_db)

    print(f"code = {code}")
    for name in characterise.PARAMETERS:
        print(f"{name} = {parameters[name]:.9g}")
    for each in sorted(cubics):
        print(f"cubic_drift_pct_{each} = {drifts[each]:.4g}")
        print(f"iip3_transistor_dbm_{each} = {transistor_iip3[each]:.6g}")
        print(f"iip3_model_dbm_{each} = {figures[each]['iip3_dbm']:.6g}")
    print(f"s21_transistor_db = {transistor_db[code]:.6g}")
    for name, value in figures[code].items():
        print(f"{name} = {value:.6g}")
    print(f"p1db_dbm = {p1db:.6g}")
    print(f"iip3_minus_p1db_db = {figures[code]['iip3_dbm'] - p1db:.6g}")
    print(f"iip3_error_code{CHECK_CODE}_db = {figures[CHECK_CODE]['iip3_dbm'] - transistor_iip3[CHECK_CODE]:.6g}")
    print(f"s21_error_code = {worst}")
    print(f"s21_error_db = {error:.6g}")


# ============================================================================
# Blocks in the netlist that runs
# ============================================================================
# With the blocks drawn one by one, each is its own subcircuit under
# lna_macro's schematic, and a net inside the core is xmacro.xcore.casc. The
# macro's own extraction is one flat subcircuit, in which the same net is
# xcore_casc and a block's port takes the name of the macro net on it.

MACRO = "xdut.xopen.xmacro"


def defines(netlist, subckt):
    return any(line.split()[:2] == [".subckt", subckt] for line in netlist.lower().splitlines())


def macro_is_flat(netlist):
    """True for the macro's own extraction, False for blocks under lna_macro's schematic."""
    if defines(netlist, "lna_macro"):
        models = {words[-1].lower() for words in rfmeas.subckt_instances(netlist, "lna_macro")}
        return "lna_core" not in models
    if defines(netlist, "lna_core"):
        return False
    raise MeasureError("the netlist holds neither lna_macro nor lna_core")


def block_ports(instance):
    """(block subcircuit, {block port: macro net}) of one instance in cells/lna_macro.spice."""
    cards = [words for words in rfmeas.subckt_instances((ROOT / "cells" / "lna_macro.spice").read_text(), "lna_macro")
             if words[0].lower() == instance.lower()]
    if len(cards) != 1:
        raise MeasureError(f"lna_macro has no single instance {instance}")
    block, nets = cards[0][-1].lower(), [net.lower() for net in cards[0][1:-1]]
    text = " ".join(line.strip().lstrip("+") for line in (ROOT / "cells" / f"{block}.spice").read_text().splitlines()
                    if not line.startswith("*"))
    head = text.lower().split(f".subckt {block} ", 1)
    if len(head) != 2:
        raise MeasureError(f"cells/{block}.spice has no subcircuit {block}")
    ports = [word for word in head[1].split(".")[0].split() if "=" not in word]
    ports = ports[:len(nets)]
    if len(ports) != len(nets):
        raise MeasureError(f"{instance} has {len(nets)} nets and {block} {len(ports)} ports")
    return block, dict(zip(ports, nets))


class Block:
    """One block instance of the macro as the netlist that runs holds it."""

    def __init__(self, netlist, instance):
        self.instance = instance.lower()
        self.flat = macro_is_flat(netlist)
        block, self.ports = block_ports(instance)
        self.subckt = "lna_macro" if self.flat else block
        self.prefix = MACRO if self.flat else f"{MACRO}.{self.instance}"

    def local(self, net):
        """The net's name inside self.subckt."""
        net = net.lower()
        if not self.flat:
            return net
        return self.ports.get(net, f"{self.instance}_{net}")

    def node(self, local):
        """ngspice path of a net named as inside self.subckt."""
        local = local.lower()
        if not self.flat and local in self.ports:
            return f"{MACRO}.{self.ports[local]}"
        return f"{self.prefix}.{local}"

    def device(self, name, model):
        return f"@n.{self.prefix}.{name.lower()}.n{model}"


# ============================================================================
# Headroom probes
# ============================================================================
# Margins are Vds less Vdsat: the core's at the held code, the replica's at
# the last strobe of the search. Devices are found in the netlist that runs
# by their drain, gate and source nets, because a drawn block comes back from
# extraction finger by finger under new names. gm1 is summed over every
# finger of M1, and R(Rpar) over every stripe of its rsil, each from the
# device's own small-signal figure. ls, lse_a and vdd are macro pins, named
# here by the nets outside the macro.

OUTSIDE = {"ls": "xdut.xopen.ls", "lse_a": "xdut.xopen.lse_a", "vdd": "vdd"}
CORE_DEVICES = {
    # name    drain    gate    source
    "m1":  ("casc",  "lg_b", "ls"),
    "m2":  ("lse_a", "vcas", "casc"),
    "m3":  ("vdd",   "g3",   "src"),
    "msk": ("src",   "vsk",  "ssk"),
}
RPAR = ("lse_a", "vdd")

# The cascodes carry the replica currents up to the comparator's diodes, and
# side b's, at about 2.7 mA near the trip, has the least room at 1.08 V.
REPLICA_SIDES = {
    # name          drain      gate
    "replica_a":  ("drain_a", "irefn"),
    "replica_b":  ("drain_b", "irefp"),
}
REPLICA_CASCODES = {
    # name          drain  source     schematic
    "cascode_a":  ("ia",   "drain_a", "xmca"),
    "cascode_b":  ("ib",   "drain_b", "xmcb"),
}
SCHEMATIC_UNITS = {"replica_a": ("xmra1", "source_a1"), "replica_b": ("xmrb1", "source_b1")}


def core_figure_names():
    return [f"vds_margin_{name}_mv" for name in CORE_DEVICES] + ["gm1_rpar"]


def core_node(core, net):
    return OUTSIDE.get(net) or core.node(core.local(net))


def core_device(netlist, core, name):
    """Probe path prefixes of every finger of a core device in the netlist that runs."""
    fingers = rfmeas.devices_by_terminals(netlist, core.subckt, "sg13_lv_nmos",
                                          *[core.local(net) for net in CORE_DEVICES[name]])
    return [core.device(finger, "sg13_lv_nmos") for finger in fingers]


def margin_cards(netlist):
    """Printed after the op at the held code as 'vds_margin_NAME_mv = x' and 'gm1_rpar = x'."""
    core = Block(netlist, "xcore")
    cards = []
    for name, (drain, _, source) in CORE_DEVICES.items():
        saturation = core_device(netlist, core, name)[0] + "[vdss]"
        cards.append(f"let vds_margin_{name}_mv = 1000 * (v({core_node(core, drain)}) - v({core_node(core, source)})"
                     f" - {saturation})")
        cards.append(f"print vds_margin_{name}_mv")
    cards.append("let gm1 = 0")
    cards += [f"let gm1 = gm1 + {finger}[gm]" for finger in core_device(netlist, core, "m1")]
    cards.append("let rpar = 0")
    cards += [f"let rpar = rpar + @n.{core.prefix}.{piece.lower()}.nr1[r_ac]"
              for piece in rfmeas.series_chain(netlist, core.subckt, "rsil", *[core.local(net) for net in RPAR])]
    cards += ["let gm1_rpar = gm1 * rpar", "print gm1_rpar"]
    return cards


def print_core_margins(log):
    """The figures that margin_cards printed; each must be there exactly once."""
    for name, value in rfmeas.printed_values(log, core_figure_names()).items():
        print(f"{name} = {value:.6g}")


def replica_devices(netlist=None):
    """{name: (drain node, source node, Vdsat probe)} of one replica unit a side and the cascodes.

    A drawn gm_replica comes back from extraction under new device names,
    and the units' own source nets under new net names, so a unit is found
    by its drain and gate and its source net read from its card. With no
    netlist, the schematic's names under lna_macro stand.
    """
    if netlist is None:
        replica = f"{MACRO}.xrep"
        devices = {name: (f"{replica}.{drain}", f"{replica}.{SCHEMATIC_UNITS[name][1]}",
                          f"@n.{replica}.{SCHEMATIC_UNITS[name][0]}.nsg13_lv_nmos[vdss]")
                   for name, (drain, _) in REPLICA_SIDES.items()}
        devices.update({name: (f"{MACRO}.{drain}", f"{replica}.{source}", f"@n.{replica}.{device}.nsg13_lv_nmos[vdss]")
                        for name, (drain, source, device) in REPLICA_CASCODES.items()})
        return devices
    replica = Block(netlist, "xrep")
    devices = {}
    for name, (drain, gate) in REPLICA_SIDES.items():
        finger, source = rfmeas.devices_by_drain_gate(netlist, replica.subckt, "sg13_lv_nmos",
                                                      replica.local(drain), replica.local(gate))[0]
        devices[name] = (replica.node(replica.local(drain)), replica.node(source),
                         replica.device(finger, "sg13_lv_nmos") + "[vdss]")
    for name, (drain, source, _) in REPLICA_CASCODES.items():
        finger = rfmeas.devices_by_terminals(netlist, replica.subckt, "sg13_lv_nmos", replica.local(drain),
                                             replica.local("cas_gate"), replica.local(source))[0]
        devices[name] = (replica.node(replica.local(drain)), replica.node(replica.local(source)),
                         replica.device(finger, "sg13_lv_nmos") + "[vdss]")
    return devices


def running_netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    return Path(path).read_text(errors="replace") if path else None


def replica_saves():
    devices = replica_devices(running_netlist())
    nets = [f"v({net})" for drain, source, _ in devices.values() for net in (drain, source)]
    return list(dict.fromkeys(nets)) + [saturation for _, _, saturation in devices.values()]


def replica_margins(time, columns, strobe):
    """Margins of the replica pair and its cascodes half a nanosecond before the last strobe falls."""
    high = strobe > 0.5 * strobe.max()
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if strobe.max() <= 0 or falls.size == 0:
        raise MeasureError("the search never strobed the comparator")
    when = time[falls[-1]] - 0.5e-9
    for name, (drain, source, saturation) in replica_devices(running_netlist()).items():
        margin = np.interp(when, time, columns[f"v({drain})"] - columns[f"v({source})"] - columns[saturation])
        print(f"vds_margin_{name}_mv = {1000 * margin:.6g}")


def main(argv):
    benches = {"lna": lna, "settle": settle, "function": function, "model": model, "standby": standby, "wake": wake,
               "powerup": powerup}
    return rfmeas.run_actions(argv, benches, lambda bench: bench(environment()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
