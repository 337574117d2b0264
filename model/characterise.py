# ----------------------------------------------------------------------------
# characterise.py   Fits and parameter files of the LNA model
# ----------------------------------------------------------------------------
"""Gain, noise and cubic laws, compression, the parameter files that
model/lna_model.sv reads, and the generator of model/parameters.

    python3 model/characterise.py RUN [RUN ...]

writes model/parameters/CORNER.txt for every corner from the model bench's
figures in the sign-off run folders given. Each corner must be in exactly one
of them.
"""

import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

PARAMETERS = ("gain_15_db", "gain_slope", "gain_bend", "nf_15_db", "noise_slope", "noise_bend",
              "cubic_0", "cubic_8", "cubic_15")
FIT_CODES = (0, 8, 15)
MODEL_FIGURES = ("model_s21_db", "model_nf_db", "model_path_gain_db", "model_path_cubic", "iip3_dbm")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
Z0 = 50.0
PARAMETER_FOLDER = ROOT / "model" / "parameters"
GENERATOR = "model/characterise.py"


# ============================================================================
# Gain and noise laws
# ============================================================================

def trim_x(code):
    """The law's variable, log10 of the trim current over its value at code 15."""
    return math.log10((9 + code) / 24)


def fit_laws(gains_db, noise_db):
    """Quadratic laws of gain and NF in x from codes 0, 8 and 15.

    gains_db and noise_db map those three codes to S21 and NF at 4 GHz.
    """
    if sorted(gains_db) != list(FIT_CODES) or sorted(noise_db) != list(FIT_CODES):
        raise MeasureError(f"the laws need codes {FIT_CODES}")
    x = np.array([trim_x(code) for code in FIT_CODES[:2]])
    matrix = np.column_stack([x, x ** 2])

    def solve(values, scale):
        ends = np.array([values[code] - values[15] for code in FIT_CODES[:2]]) / scale
        return np.linalg.solve(matrix, ends)

    gain_slope, gain_bend = solve(gains_db, 20)
    noise_slope, noise_bend = solve(noise_db, 10)
    return {"gain_15_db": float(gains_db[15]), "gain_slope": float(gain_slope), "gain_bend": float(gain_bend),
            "nf_15_db": float(noise_db[15]), "noise_slope": float(noise_slope), "noise_bend": float(noise_bend)}


# ============================================================================
# Cubic term and compression
# ============================================================================
# The cubic law is a3/a1 at each fit code, which lna_model.sv interpolates in
# x between neighbouring fit codes.

def cubic_law(cubics):
    """Parameters cubic_0, cubic_8 and cubic_15 from a3/a1 at those codes."""
    if sorted(cubics) != list(FIT_CODES):
        raise MeasureError(f"the cubic law needs codes {FIT_CODES}")
    if not all(math.isfinite(cubics[code]) and cubics[code] != 0 for code in FIT_CODES):
        raise MeasureError("the cubic law needs a finite, non-zero a3/a1 at every fit code")
    return {f"cubic_{code}": float(cubics[code]) for code in FIT_CODES}


def intercept_dbm(cubic):
    """IIP3 of vout = a1 vin + a3 vin^3 with a3/a1 = cubic, incident into Z0."""
    if not math.isfinite(cubic) or cubic == 0:
        raise MeasureError(f"a3/a1 of {cubic} has no intercept")
    return 10 * math.log10((4 / 3) / abs(cubic) / (2 * Z0) / 1e-3)


def incident_dbm(amplitude):
    """Power of an incident wave of this peak amplitude into Z0."""
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (2 * Z0) / 1e-3)


def incident_volts(power_dbm):
    return np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(power_dbm, float) / 10))


def fit_cubic(amplitudes, outputs):
    """a1 and a3 of vout = a1 vin + a3 vin^3 from fundamental amplitudes.

    The fundamental of a cubic is a1 A + (3/4) a3 A^3, so outputs / A is a
    straight line in A^2.
    """
    amplitudes, outputs = np.asarray(amplitudes, float), np.asarray(outputs, float)
    if amplitudes.size < 2 or amplitudes.size != outputs.size or np.any(amplitudes <= 0):
        raise MeasureError("the power sweep needs two or more positive amplitudes, one output each")
    if np.unique(amplitudes).size != amplitudes.size:
        raise MeasureError("the power sweep repeats an amplitude")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("the power sweep has outputs that are not finite")
    slope, a1 = np.polyfit(amplitudes ** 2, outputs / amplitudes, 1)
    return float(a1), float(4 * slope / 3)


def cubic_drift_pct(amplitudes, outputs):
    """Change of a3/a1 in % when the sweep's top point is dropped.

    A sweep inside the cubic law gives the same a3/a1 either way.
    """
    amplitudes, outputs = np.asarray(amplitudes, float), np.asarray(outputs, float)
    if amplitudes.size < 3:
        raise MeasureError("dropping the top point needs three or more points")
    order = np.argsort(amplitudes)
    a1, a3 = fit_cubic(amplitudes, outputs)
    lower_a1, lower_a3 = fit_cubic(amplitudes[order[:-1]], outputs[order[:-1]])
    if a3 == 0:
        raise MeasureError("the sweep shows no cubic term")
    return 100 * ((lower_a3 / lower_a1) / (a3 / a1) - 1)


def p1db_dbm(powers_dbm, gains_db, small_signal_db):
    """Incident power where the gain first falls 1 dB below small_signal_db.

    The crossing is interpolated linearly in dBm between the two sweep points
    around it. The lowest point must still be within 1 dB.
    """
    powers, gains = np.asarray(powers_dbm, float), np.asarray(gains_db, float)
    if powers.size < 2 or powers.size != gains.size or not np.all(np.isfinite(gains)):
        raise MeasureError("the compression sweep needs two or more points, one finite gain each")
    order = np.argsort(powers)
    powers, gains = powers[order], gains[order] - (small_signal_db - 1)
    if np.any(np.diff(powers) == 0):
        raise MeasureError("the compression sweep repeats a power")
    if gains[0] <= 0:
        raise MeasureError(f"the gain is already 1 dB down at {powers[0]:.3g} dBm")
    below = np.flatnonzero(gains <= 0)
    if below.size == 0:
        raise MeasureError(f"the gain never falls 1 dB up to {powers[-1]:.3g} dBm")
    high = below[0]
    share = gains[high - 1] / (gains[high - 1] - gains[high])
    return float(powers[high - 1] + share * (powers[high] - powers[high - 1]))


# ============================================================================
# Parameter files
# ============================================================================

def write_parameters(path, parameters, comments=()):
    """'name value' lines under '#' comment lines, in the order of PARAMETERS."""
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    if not all(math.isfinite(parameters[name]) for name in PARAMETERS):
        raise MeasureError("a parameter is not finite")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name:<12} {parameters[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameters of a file, refusing what lna_model.sv refuses."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    parameters = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path} line {number} is not 'name value': {line!r}")
        name, word = words
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path} line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number}: {name} is not finite")
        if name not in PARAMETERS:
            raise MeasureError(f"{path} line {number} has unknown name {name}")
        if name in parameters:
            raise MeasureError(f"{path} line {number} repeats {name}")
        parameters[name] = value
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return parameters


# ============================================================================
# Model in Icarus
# ============================================================================

def run_model_codes(folder, parameter_file, codes):
    """Figures of lna_model.sv at each code, from its parameter file, compiled once."""
    image = Path(folder, "lna_model.vvp")
    quoted = '"' + str(Path(parameter_file).resolve()) + '"'
    built = subprocess.run(["iverilog", "-g2012", f"-Plna_model_tb.PARAMETERS={quoted}", "-o", str(image),
                            str(ROOT / "model" / "lna_model.sv"), str(ROOT / "model" / "lna_model_tb.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"the model did not compile: {built.stderr.strip()}")
    figures = {}
    for code in codes:
        done = subprocess.run(["vvp", "-n", str(image), f"+code={code}"], capture_output=True, text=True, timeout=120)
        output = done.stdout + done.stderr
        if done.returncode != 0 or "FATAL" in output:
            raise MeasureError(f"the model stopped with exit code {done.returncode}: {output.strip()}")
        figures[code] = rfmeas.printed_values(done.stdout, MODEL_FIGURES)
    return figures


def run_model(folder, parameter_file, code):
    """Figures of lna_model.sv at one code."""
    return run_model_codes(folder, parameter_file, [code])[code]


# ============================================================================
# Parameter file generator
# ============================================================================
# A run folder holds spec/values.csv and, for each corner, the bench's printed
# parameters in spec/model/CORNER/command.log beside the netlist that ran.

def corner_log(run, corner):
    logs = sorted(Path(run, "spec", "model", corner).glob("**/command.log"))
    if len(logs) > 1:
        raise MeasureError(f"{run} holds {len(logs)} model logs at {corner}")
    return logs[0] if logs else None


def run_view(run, corner):
    """The netlist column of the model_agreement row at this corner."""
    table = Path(run, "spec", "values.csv")
    if not table.is_file():
        raise MeasureError(f"{table} is missing")
    with table.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if row.get("row") == "model_agreement" and row.get("where") == corner]
    if len(rows) != 1 or not rows[0].get("netlist"):
        raise MeasureError(f"{table} has {len(rows)} model_agreement rows at {corner}, not one with a netlist")
    try:
        measured = math.isfinite(float(rows[0].get("value") or "nan"))
    except ValueError:
        measured = False
    if not measured:
        raise MeasureError(f"{table} has no model_agreement value at {corner}")
    return rows[0]["netlist"]


def drawn_cells(folder):
    """Cells that the run's netlist took from extraction, and those it took as schematics.

    signoff heads every cell of cells.spice with comment lines that name the
    cell, one of which says 'extracted by Magic' or 'extracted by the
    project' (a configured netlist) for a drawn one.
    """
    netlist = Path(folder, "cells.spice")
    if not netlist.is_file():
        raise MeasureError(f"{netlist} is missing")
    drawn, schematic, heading = [], [], []
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            extracted = any("extracted by" in comment for comment in heading)
            (drawn if extracted else schematic).append(words[1])
        if line.startswith("*"):
            heading.append(line)
        elif line.strip():
            heading = []
    if not drawn and not schematic:
        raise MeasureError(f"{netlist} holds no subcircuit")
    return drawn, schematic


def project_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError("git rev-parse HEAD failed")
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def generate(runs, folder=PARAMETER_FOLDER):
    """model/parameters/CORNER.txt for every corner, or nothing at all on any fault."""
    missing = [str(run) for run in runs if not Path(run).is_dir()]
    if missing:
        raise MeasureError(f"no run folder {', '.join(missing)}")
    files = {}
    revision = commit()
    for corner in CORNERS:
        found = [(run, log) for run in runs if (log := corner_log(run, corner))]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} of the run folders hold the model bench at {corner}, not one")
        run, log = found[0]
        parameters = rfmeas.printed_values(log.read_text(errors="replace"), PARAMETERS)
        drawn, schematic = drawn_cells(log.parent)
        view = run_view(run, corner)
        comments = [
            f"Generated by {GENERATOR} from the model bench's figures. Do not edit.",
            f"corner   {corner}",
            f"run      {project_path(run)}",
            f"commit   {revision}",
            f"view     {view}, as the run's spec/values.csv gives it",
            f"cells    extracted {' '.join(drawn) or 'none'}, schematic {' '.join(schematic) or 'none'}",
        ]
        files[corner] = (parameters, comments)

    folder.mkdir(parents=True, exist_ok=True)
    for corner, (parameters, comments) in files.items():
        write_parameters(folder / f"{corner}.txt", parameters, comments)
        print(f"wrote {folder / f'{corner}.txt'}")


def main(argv):
    if len(argv) < 2:
        print(f"usage: {GENERATOR} RUN [RUN ...]", file=sys.stderr)
        return 2
    try:
        generate(argv[1:])
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
