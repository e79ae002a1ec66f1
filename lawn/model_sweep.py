"""Model SFDR at several tone frequencies, with the parameters that a signoff run's model bench fitted at one corner."""

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

from lawn import data, spectrum, stimulus
from lawn.data import MeasurementError
from lawn.runs import ROOT, project_path, tree

SAMPLES, WARM_UP = 4096, 8

# odd bins, so every code of a record is a different phase of the tone; 1843 is the 45.0 MHz row
BINS = (41, 205, 411, 821, 1229, 1637, 1843, 2039)


def frequency_mhz(carrier):
    return carrier / SAMPLES / stimulus.PERIOD / 1e6


def played(carrier):
    """The warm-up, the tail of the tone, then one whole record of 4096 samples."""
    codes = spectrum.tone_codes(SAMPLES, carrier)
    return np.concatenate([codes[-WARM_UP:], codes])


def write(rows, path, notes):
    data.write_table(path, "Model SFDR against tone frequency, written by lawn/model_sweep.py (make model_sweep)",
                     "bin frequency_mhz sfdr_dbc floor_dbc",
                     [(str(carrier), f"{frequency_mhz(carrier):.5g}", f"{sfdr:.4f}", f"{floor:.4f}") for carrier, sfdr, floor in rows], notes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model run folder of signoff, holding model_parameters.txt")
    parser.add_argument("--label", required=True, help="the signoff run that the folder belongs to: commit, clean clone or not, date")
    parser.add_argument("--out", type=Path, default=Path("build/model_sweep"), help="folder of the model runs")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "model_sfdr.txt")
    arguments = parser.parse_args()

    run, made_in = arguments.run.resolve(), tree()
    parameters = run / "model_parameters.txt"
    if not arguments.label.strip() or not parameters.is_file():
        print(f"model_sweep: needs a label and {parameters}", file=sys.stderr)
        return 1
    try:
        folder = project_path(run)
    except MeasurementError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    # the model and its Python entry point, from the model bench
    from lawn import model

    arguments.out.mkdir(parents=True, exist_ok=True)
    rows = []
    try:
        for carrier in BINS:
            codes = played(carrier)
            time, difference, _ = model.run_model(arguments.out, codes, parameters, f"bin_{carrier}")
            sfdr, floor = model.model_sfdr(time, difference, codes, WARM_UP, SAMPLES, carrier)
            rows.append((carrier, sfdr, floor))
            print(f"bin {carrier} ({frequency_mhz(carrier):.2f} MHz): {sfdr:.2f} dBc, quantization floor {floor:.2f} dBc")
    except MeasurementError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    notes = [("command", shlex.join(["python3", "-m", "lawn.model_sweep", folder, "--label", arguments.label])),
             ("run folder", folder), ("sweep made in", made_in), ("run", arguments.label), ("corner", run.name)]
    write(rows, arguments.table, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
