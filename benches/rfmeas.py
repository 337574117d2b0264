# ----------------------------------------------------------------------------
# rfmeas.py   Figures from ngspice tables of the LNA benches
# ----------------------------------------------------------------------------
"""Reads the tables that the benches write with wrdata and turns them into figures.

Every reader refuses an empty, short or unreadable table, so a bench that did
not simulate can never print a figure.
"""

import cmath
import hashlib
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(Exception):
    """A table is missing, garbled or holds no usable answer."""


# ============================================================================
# Tables
# ============================================================================

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns (real, imaginary) and is returned as
    complex; a real one takes one. names lists the vectors in file order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    header, rows = lines[0], lines[1:]
    widths = []
    for name in names:
        count = header[1:].count(name)
        if count not in (1, 2):
            raise MeasureError(f"{path} has no column {name}")
        widths.append(count)
    if len(header) != 1 + sum(widths):
        raise MeasureError(f"{path} has columns {header[1:]}, not {names}")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: rows of uneven length or values that are not finite")
    scale, columns, place = data[:, 0], {}, 1
    for name, width in zip(names, widths):
        columns[name] = data[:, place] + 1j * data[:, place + 1] if width == 2 else data[:, place]
        place += width
    return scale, columns


# ============================================================================
# Two-port figures
# ============================================================================

def db20(values):
    return 20 * np.log10(np.abs(values))


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| of a two-port, element by element."""
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    if np.any(product == 0):
        raise MeasureError("S12 S21 is zero, so K is not defined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    return k, np.abs(delta)


def in_band(frequency, values, low, high):
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(chosen):
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    if frequency[chosen].min() > low * 1.001 or frequency[chosen].max() < high * 0.999:
        raise MeasureError(f"the sweep does not reach both ends of {low:g} to {high:g} Hz")
    return values[chosen]


def ripple_db(values_db):
    """Peak-to-peak spread of a curve in dB, highest less lowest."""
    values_db = np.asarray(values_db, dtype=float)
    if values_db.size < 2 or not np.all(np.isfinite(values_db)):
        raise MeasureError("a ripple needs two or more finite points")
    return float(values_db.max() - values_db.min())


def value_at(frequency, values, where):
    """Linear interpolation of a real curve at one frequency inside the sweep."""
    if not frequency.min() <= where <= frequency.max():
        raise MeasureError(f"{where:g} Hz is outside the sweep")
    return float(np.interp(where, frequency, values))


# ============================================================================
# Noise figure
# ============================================================================

def noise_figure_db(input_noise, z0=50.0):
    """NF from the input-referred noise density of a noiseless port of z0.

    The port's own resistance is silent in ngspice's .noise, so the source
    noise is added here at the standard 290 K, whatever the circuit's
    temperature.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0) or not np.all(np.isfinite(input_noise)):
        raise MeasureError("input noise density must be finite and not negative")
    return 10 * np.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * z0))


# ============================================================================
# Loop gain (Tian probe)
# ============================================================================

def tian_loop_gain(v_return_v, v_forward_v, i_probe_i):
    """Loop gain T from the two runs of a Tian probe.

    Voltage run: the series source of 1 V sits between the return node and
    the forward node, with v(forward) - v(return) = 1; v_return_v and
    v_forward_v are the two node voltages. Current run: 1 A is injected into
    the return node with the series source at 0 V; i_probe_i is the current
    that then flows from the return node through the source to the forward
    node. Middlebrook's double injection gives T from Tv and Ti.
    """
    tv = -np.asarray(v_return_v) / np.asarray(v_forward_v)
    i_forward = np.asarray(i_probe_i)
    ti = (1 - i_forward) / i_forward
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin_deg(frequency, loop_gain):
    """Least phase margin over every unity crossing of |T|; 180 with none.

    T is taken with the sign of negative feedback, so the margin at a
    crossing is 180 minus the distance of T's phase from zero. A gain above
    one at the lowest frequency counts as a crossing there, so positive
    feedback at low frequency reads a margin near zero.
    """
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)) or magnitude.size < 2:
        raise MeasureError("the loop gain has no finite values")
    # A loop that already has a gain above one at the sweep's low end must start near zero phase there.
    margins = [180 - abs(math.degrees(cmath.phase(loop_gain[0])))] if magnitude[0] > 1 else []
    for index in range(magnitude.size - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low - 1) * (high - 1) <= 0 and low != high:
            share = (1 - low) / (high - low)
            value = loop_gain[index] + share * (loop_gain[index + 1] - loop_gain[index])
            margins.append(180 - abs(math.degrees(cmath.phase(value))))
    return min(margins) if margins else 180.0


# ============================================================================
# Transient figures
# ============================================================================

def settled_code(levels, vdd):
    """The trim code from the bit voltages, code0 first.

    A bit between 20% and 80% of vdd is unresolved, and fails.
    """
    code = 0
    for bit, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"code bit {bit} sits at {level:.3f} V, neither 0 nor 1")
        code |= (level >= 0.5 * vdd) << bit
    return code


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of one tone over a window, from a non-uniform transient.

    The window is cut to a whole number of periods and resampled evenly
    before the single-bin Fourier sum.
    """
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 2:
        raise MeasureError("the window holds fewer than two periods of the tone")
    if time[0] > start or time[-1] < start + periods / frequency * (1 - 1e-9):
        raise MeasureError("the transient does not cover the window")
    points = 64 * periods
    grid = start + np.arange(points) / (points * frequency) * periods
    sampled = np.interp(grid, time, values)
    phase = np.exp(-2j * math.pi * frequency * grid)
    return 2 * abs(np.sum(sampled * phase)) / points


def average(time, values, start, stop):
    """Time average over a window, by the trapezoid rule."""
    if time[0] > start or time[-1] < stop or stop <= start:
        raise MeasureError("the transient does not cover the window")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    sampled = np.interp(grid, time, values)
    return float(np.sum((sampled[1:] + sampled[:-1]) * np.diff(grid)) / 2 / (stop - start))


def crossing_time(time, values, level, rising=True, after=None):
    """First time after 'after' at which values cross level in the given direction."""
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = edges[0]
    return float(np.interp(level, sorted([values[index], values[index + 1]]),
                           [time[index], time[index + 1]] if rising else [time[index + 1], time[index]]))


def burst_amplitudes(time, values, frequency, starts, read_ns):
    """Tone amplitude in one window of each burst, read_ns = (from, to) after its start."""
    return np.array([tone_amplitude(time, values, frequency, start + read_ns[0] * 1e-9, start + read_ns[1] * 1e-9)
                     for start in starts])


def settling_time(times, amplitudes, start, reference, tolerance_db):
    """Time from start until the readings stay within tolerance_db of reference.

    times are the readings' own times, in order. The answer is the time of
    the last reading outside the tolerance, or zero when none is. A record
    whose last reading is still outside has not settled.
    """
    times, amplitudes = np.asarray(times, dtype=float), np.asarray(amplitudes, dtype=float)
    if reference <= 0 or times.size < 2 or np.any(np.diff(times) <= 0) or times[0] < start:
        raise MeasureError("settling needs a positive reference and at least two readings in order after the start")
    errors = db20(amplitudes / reference)
    outside = np.flatnonzero(~(np.abs(errors) <= tolerance_db))
    if outside.size and outside[-1] == times.size - 1:
        raise MeasureError(f"the tone is still {errors[-1]:+.3g} dB off its settled value at the end of the record")
    return float(times[outside[-1]] - start) if outside.size else 0.0, errors


# ============================================================================
# Printed values
# ============================================================================

def printed_values(text, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in text.splitlines()
                 if line.split("=", 1)[0].strip() == name and "=" in line]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} lines of {name} printed, not one")
        try:
            values[name] = float(found[0].split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    return values


# ============================================================================
# Devices in a netlist
# ============================================================================

def subckt_instances(text, subckt):
    """Instance cards of one subcircuit as token lists, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            cards.append(stripped)
    inside, found, instances = False, False, []
    for card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, found = True, True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x"):
            instances.append([word for word in words if "=" not in word])
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {subckt}")
    return instances


def devices_by_terminals(text, subckt, model, drain, gate, source):
    """Names of every instance of model in subckt on these drain, gate and source nets.

    A drawn device comes back from extraction under new names, finger by
    finger, and with drain and source in either order, so benches find it by
    its nets, which extraction keeps.
    """
    wanted = [net.lower() for net in (drain, gate, source)]
    names = [words[0] for words in subckt_instances(text, subckt)
             if words[-1].lower() == model.lower() and [word.lower() for word in words[1:4]] in (wanted, wanted[::-1])]
    if not names:
        raise MeasureError(f"no {model} in {subckt} with drain {drain}, gate {gate} and source {source}")
    return names


def devices_by_drain_gate(text, subckt, model, drain, gate):
    """(name, source net) of every instance of model in subckt on this drain and gate.

    For units that each keep a source net of their own, which extraction
    renames.
    """
    drain, gate = drain.lower(), gate.lower()
    found = []
    for words in subckt_instances(text, subckt):
        if words[-1].lower() != model.lower() or len(words) < 5:
            continue
        nets = [word.lower() for word in words[1:4]]
        if nets[1] != gate or drain not in (nets[0], nets[2]) or nets[0] == nets[2]:
            continue
        found.append((words[0], words[3] if nets[0] == drain else words[1]))
    if not found:
        raise MeasureError(f"no {model} in {subckt} with drain {drain} and gate {gate}")
    return found


def series_chain(text, subckt, model, start, end):
    """Names of the pieces of one resistor of model that runs from net start to net end.

    Extraction returns a long resistor as stripes in series, joined by inner
    nets that nothing else touches, so the chain is followed from start
    through such nets until it reaches end.
    """
    instances = subckt_instances(text, subckt)
    ports = set()
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == subckt.lower():
            ports = {word for word in words[2:] if "=" not in word}
    terminals = {}
    for words in instances:
        for net in words[1:-1]:
            terminals[net.lower()] = terminals.get(net.lower(), 0) + 1
    pieces = {words[0]: [word.lower() for word in words[1:3]] for words in instances
              if words[-1].lower() == model.lower() and len(words) >= 4}
    start, end = start.lower(), end.lower()
    for first in [name for name, ends in pieces.items() if start in ends]:
        chain, net, piece = [], start, first
        while True:
            chain.append(piece)
            low, high = pieces[piece]
            net = high if low == net else low
            if net == end:
                return chain
            following = [name for name, ends in pieces.items() if net in ends and name != piece]
            if net in ports or terminals.get(net) != 2 or len(following) != 1:
                break
            piece = following[0]
    raise MeasureError(f"no chain of {model} in {subckt} from {start} to {end}")


# ============================================================================
# Trim DAC law
# ============================================================================

DAC_CODES = (0, 6, 15)


def dac_errors(currents, nominal):
    """Error in % of each code's current against (9 + code)/15 of nominal.

    currents maps a code to its measured current, in the unit of nominal.
    """
    if nominal <= 0:
        raise MeasureError("the nominal current must be positive")
    errors = {}
    for code, current in currents.items():
        if not 0 <= code <= 15:
            raise MeasureError(f"code {code} is outside 0 to 15")
        errors[code] = 100 * (current / ((9 + code) / 15 * nominal) - 1)
    return errors


def dac(folder):
    """dac_error_pct, the largest |error| over codes 0, 6 and 15, from the deck's log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    names = [f"vg_current_code{code}_ua" for code in DAC_CODES] + ["vg_nominal_ua"]
    values = printed_values(log.read_text(errors="replace"), names)
    currents = {code: values[f"vg_current_code{code}_ua"] for code in DAC_CODES}
    errors = dac_errors(currents, values["vg_nominal_ua"])
    for code, error in errors.items():
        print(f"dac_error_code{code}_pct = {error:.6g}")
    print(f"dac_error_pct = {max(abs(error) for error in errors.values()):.6g}")


# ============================================================================
# Replica and comparator blocks
# ============================================================================
# The drawn pair is held to I(MRb) - I(MRa) that benches/replica_gm.sp gives
# on the gm_replica schematic at each corner, since the deck's bias is fixed
# and only the block changes. Those references are generated into
# REPLICA_REFERENCE, with a fingerprint of every file that they came from.

ROOT              = Path(__file__).resolve().parent.parent
REPLICA_REFERENCE = "benches/replica_reference.txt"
REPLICA_SOURCES   = ("cells/gm_replica.spice", "benches/replica_gm.sp")
REPLICA_TARGET    = "make replica-reference"
REPLICA_HEADER    = f"# Generated by {REPLICA_TARGET} (python3 benches/replica_reference.py). Do not edit."


def fingerprint(path):
    """sha256 of a file's bytes, in hex."""
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def replica_reference_text(differences, root=None):
    """The reference file for differences in uA by corner, fingerprinted against the sources under root."""
    root = ROOT if root is None else root
    lines = [
        REPLICA_HEADER,
        "# I(MRb) - I(MRa) in uA of benches/replica_gm.sp on the gm_replica schematic",
        "# (signoff sim signoff/gm_replica.toml replica --schematic) at each corner.",
        "",
    ]
    lines += [f"sha256  {source:<24}  {fingerprint(Path(root, source))}" for source in REPLICA_SOURCES]
    lines.append("")
    for corner, difference in differences.items():
        if not math.isfinite(difference) or difference <= 0:
            raise MeasureError(f"{corner}: {difference} uA is no replica difference")
        lines.append(f"corner  {corner:<10}  {difference:.6f}")
    return "\n".join(lines) + "\n"


def read_replica_reference(path, root=None):
    """Differences in uA by corner from the reference file, once its fingerprints match the sources."""
    path, root = Path(path), ROOT if root is None else root
    remedy = f"run {REPLICA_TARGET}"
    if not path.is_file():
        raise MeasureError(f"{path} is missing; {remedy}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0] != REPLICA_HEADER:
        raise MeasureError(f"{path} does not start with its generated header; {remedy}")
    prints, differences = {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 3 or words[0] not in ("sha256", "corner"):
            raise MeasureError(f"{path} line {number} is garbled: {line!r}; {remedy}")
        table = prints if words[0] == "sha256" else differences
        if words[1] in table:
            raise MeasureError(f"{path} line {number} repeats {words[1]}; {remedy}")
        if words[0] == "sha256":
            table[words[1]] = words[2]
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{path} line {number} is garbled: {line!r}; {remedy}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path} line {number}: {words[2]} uA is no replica difference; {remedy}")
        table[words[1]] = value
    for source in REPLICA_SOURCES:
        if source not in prints:
            raise MeasureError(f"{path} has no fingerprint of {source}; {remedy}")
        if prints[source] != fingerprint(Path(root, source)):
            raise MeasureError(f"{path} is stale: {source} has changed since it was generated; {remedy}")
    if not differences:
        raise MeasureError(f"{path} holds no corner; {remedy}")
    return differences


def replica_error(difference, corner, references):
    """Error in % of a replica current difference against the schematic's at corner."""
    if corner not in references:
        raise MeasureError(f"no schematic difference for corner {corner!r}; run {REPLICA_TARGET}")
    return 100 * (difference / references[corner] - 1)


def replica_difference(log):
    """I(MRb) - I(MRa) in uA from the deck's log, checked against the deck's own difference."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    values = printed_values(log.read_text(errors="replace"), ["replica_a_ua", "replica_b_ua", "replica_diff_ua"])
    difference = values["replica_b_ua"] - values["replica_a_ua"]
    if not math.isclose(difference, values["replica_diff_ua"], rel_tol=1e-6, abs_tol=1e-6):
        raise MeasureError("replica_diff_ua is not replica_b_ua - replica_a_ua")
    return difference


def replica(folder, root=None):
    """replica_diff_error_pct from the deck's log, at the corner that signoff names."""
    root = ROOT if root is None else root
    difference = replica_difference(Path(folder, "run.log"))
    references = read_replica_reference(Path(root, REPLICA_REFERENCE), root)
    print(f"replica_diff_error_pct = {replica_error(difference, os.environ.get('SIGNOFF_CORNER', ''), references):.6g}")


def trip_decisions(above, below, vdd):
    """Right decisions of two: cmp high above the threshold and low below it.

    A level between 20% and 80% of vdd is no decision and counts as wrong.
    """
    if vdd <= 0:
        raise MeasureError("the supply must be positive")
    return int(above > 0.8 * vdd) + int(below < 0.2 * vdd)


def trip(folder):
    """trip_correct, the count of right decisions, from the deck's log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    values = printed_values(log.read_text(errors="replace"), ["cmp_above_v", "cmp_below_v", "trip_vdd_v"])
    print(f"trip_correct = {trip_decisions(values['cmp_above_v'], values['cmp_below_v'], values['trip_vdd_v'])}")


# ============================================================================
# Deck benches
# ============================================================================

def stability(folder):
    """k_min and delta_max over both trim codes' tables."""
    worst_k, worst_delta = math.inf, 0.0
    for code in (0, 15):
        frequency, s = read_table(Path(folder, f"stability_code{code}.txt"), ["S_1_1", "S_2_1", "S_1_2", "S_2_2"])
        k, delta = rollett(s["S_1_1"], s["S_1_2"], s["S_2_1"], s["S_2_2"])
        k, delta = in_band(frequency, k, 1e9, 12e9), in_band(frequency, delta, 1e9, 12e9)
        worst_k, worst_delta = min(worst_k, float(k.min())), max(worst_delta, float(delta.max()))
        print(f"k_min_code{code} = {float(k.min()):.6g}")
    print(f"k_min = {worst_k:.6g}")
    print(f"delta_max = {worst_delta:.6g}")


def loop(folder):
    """phase_margin_deg over both trim codes' probe tables."""
    worst = math.inf
    for code in (0, 15):
        frequency, voltage = read_table(Path(folder, f"loop_v_code{code}.txt"), ["v_return", "v_forward"])
        other, current = read_table(Path(folder, f"loop_i_code{code}.txt"), ["i_probe"])
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise MeasureError("the two probe runs do not share their frequencies")
        gain = tian_loop_gain(voltage["v_return"], voltage["v_forward"], current["i_probe"])
        margin = phase_margin_deg(frequency, gain)
        print(f"loop_gain_max_code{code} = {float(np.abs(gain).max()):.6g}")
        print(f"phase_margin_deg_code{code} = {margin:.6g}")
        worst = min(worst, margin)
    print(f"phase_margin_deg = {worst:.6g}")


def run_actions(argv, actions, call):
    """The command line of a bench script: one action by name, non-zero on any failure."""
    if len(argv) != 2 or argv[1] not in actions:
        print(f"usage: {Path(argv[0]).name} {'|'.join(actions)}", file=sys.stderr)
        return 2
    try:
        call(actions[argv[1]])
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    actions = {"stability": stability, "loop": loop, "dac": dac, "replica": replica, "trip": trip}
    return run_actions(argv, actions, lambda action: action(folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
