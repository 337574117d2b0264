# ----------------------------------------------------------------------------
# replica_reference.py   Schematic references of the replica row
# ----------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import ROOT, MeasureError  # noqa: E402

CONFIG = "signoff/gm_replica.toml"
BENCH  = "replica"
OUT    = "build/replica_reference"


def corners(config):
    try:
        names = [corner["name"] for corner in tomllib.loads(Path(ROOT, config).read_text())["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: no corners ({error})") from None
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"{config}: corners {names} are empty or repeated")
    return names


def simulate(corner):
    """I(MRb) - I(MRa) of the schematic at one corner.

    signoff's own post step compares this run with the reference file that is
    being rewritten, so it may fail here. The run counts when the deck's log
    holds its three currents, exactly once each and consistent.
    """
    folder = Path(ROOT, OUT, corner)
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(ROOT, OUT).mkdir(parents=True, exist_ok=True)
    Path(ROOT, OUT, f"{corner}.log").write_text(done.stdout + done.stderr)
    logs = sorted(folder.glob(f"spec/{BENCH}/{corner}/run.log"))
    if len(logs) != 1:
        raise MeasureError(f"signoff sim at {corner} left no run log (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    return rfmeas.replica_difference(logs[0])


def main():
    try:
        before = {source: rfmeas.fingerprint(Path(ROOT, source)) for source in rfmeas.REPLICA_SOURCES}
        differences = {corner: simulate(corner) for corner in corners(CONFIG)}
        text = rfmeas.replica_reference_text(differences)
        after = {source: rfmeas.fingerprint(Path(ROOT, source)) for source in rfmeas.REPLICA_SOURCES}
        if after != before:
            raise MeasureError("a source changed while the references were simulated")
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(ROOT, rfmeas.REPLICA_REFERENCE).write_text(text)
    for corner, difference in differences.items():
        print(f"{corner:<10} {difference:.3f} uA")
    print(f"wrote {rfmeas.REPLICA_REFERENCE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
