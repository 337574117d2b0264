#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_icarus.py   Icarus runs of the trim_sar reset test and bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TIMEOUT_S = 300

# ============================================================================
# Benches
# ============================================================================

# source, figure, whether it runs around the model, counts that must be zero
BENCHES = {
    "reset": ("sar_reset_tb.sv", "unknown_outputs", False, ("wrong_reset_values",)),
    "bench": ("sar_bench_tb.sv", "failures", True, ()),
}
RTL = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "model" / "lna_model.sv"
PARAMETERS = ROOT / "model" / "parameters"


class RunError(Exception):
    pass


# ============================================================================
# Figure
# ============================================================================

def extract_count(text, name):
    """The one 'name = N' line of a bench's output, N a count."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise RunError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise RunError(f"unreadable figure: {name} = {found[0]}")
    return int(found[0])


def check_zero(text, names):
    """Raise unless every count in names is printed once and is zero."""
    for name in names:
        count = extract_count(text, name)
        if count != 0:
            raise RunError(f"{name} = {count}")


# ============================================================================
# Run
# ============================================================================

def run(bench, parameters=PARAMETERS, model=MODEL, rtl=RTL):
    """Figure of one bench, whose model reads its corners from the folder parameters."""
    source, name, with_model, zero_counts = BENCHES[bench]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} not found")

    build = ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=build, prefix=f"sar_{bench}_") as folder:
        image = Path(folder) / f"sar_{bench}.vvp"
        compile_command = ["iverilog", "-g2012", "-o", str(image), str(rtl)]
        if with_model:
            compile_command[2:2] = [f'-Psar_bench_tb.PARAMETER_FOLDER="{Path(parameters).resolve()}"']
            compile_command.append(str(model))
        compile_command.append(str(ROOT / "benches" / "logic" / source))
        try:
            compiled = subprocess.run(compile_command, capture_output=True, text=True,
                                      timeout=TIMEOUT_S)
            if compiled.returncode != 0:
                raise RunError(f"compile failed:\n{compiled.stdout}{compiled.stderr}")
            simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True,
                                       text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise RunError(f"timeout after {TIMEOUT_S} s: {error.cmd[0]}") from error

    output = simulated.stdout + simulated.stderr
    if simulated.returncode != 0:
        raise RunError(f"simulation failed (exit {simulated.returncode}):\n{output}")
    count = extract_count(output, name)
    check_zero(output, zero_counts)
    return name, count, output


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: sar_icarus.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        name, count, output = run(argv[1])
    except RunError as error:
        print(f"sar_{argv[1]}: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith("sar_"):
            print(line, file=sys.stderr)
    print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
