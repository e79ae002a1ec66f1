"""Logic bench: the decoder RTL and the real-number model in Icarus, with the bench's own counts as figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from lawn.data import MeasurementError, figure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb/lawn_decoder_tb.sv", ROOT / "rtl/lawn_decoder.sv"]
MODEL = ROOT / "model/lawn_model.sv"

# counts that the bench prints; the last two must be positive or the bench checked nothing
COUNTS = ["failures", "unknown_bits", "checked_windows", "reset_windows"]
LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")


def counts(log):
    """The bench's counts by name; each must appear exactly once as a whole number."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in COUNTS:
            continue
        name, text = match.groups()
        if name in found:
            raise MeasurementError(f"the bench printed {name} twice")
        if not re.fullmatch(r"\d+", text):
            raise MeasurementError(f"unreadable count: {line.strip()}")
        found[name] = int(text)
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise MeasurementError(f"the bench printed no {', '.join(missing)}")
    for name in ("checked_windows", "reset_windows"):
        if found[name] == 0:
            raise MeasurementError(f"{name} is 0, so the bench checked nothing there")
    return found


def run(folder, model):
    """Compile and run the bench in folder; return the simulation's log."""
    if not model.is_file():
        raise MeasurementError(f"{model} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "lawn_decoder_tb.vvp", *map(str, SOURCES), str(model)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog exited with {compiled.returncode}; see compile.log")
    simulated = subprocess.run(["vvp", "-n", "lawn_decoder_tb.vvp"], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "logic.log").write_text(log)
    if simulated.returncode != 0:
        raise MeasurementError(f"vvp exited with {simulated.returncode}; see logic.log")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help="the model's source")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        found = counts(run(args.out, args.model.resolve()))
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in COUNTS:
        figure(name, found[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
