"""Tone bench: the whole DAC plays bin 3 of 64 at 100 MS/s; SFDR, level error, full scale and power."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from lawn import levels, spectrum, stimulus
from lawn.data import MeasurementError, columns, figure

ROOT = Path(__file__).resolve().parent.parent
WARM_UP, SAMPLES, CARRIER = 8, 64, 3


def played_codes():
    """8 warm-up samples, the tail of the tone, then one whole record."""
    tone = spectrum.tone_codes(SAMPLES, CARRIER)
    return np.concatenate([tone[-WARM_UP:], tone])


def deck(header, netlist, codes, trim=16):
    stop = stimulus.output_start(len(codes))
    lines = [f"* LAWN tone, bin {CARRIER} of {SAMPLES}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/cir/lawn_dac.spice", f".include {ROOT}/bench/fixture_load.spice"]
    lines += stimulus.dac_lines(list(codes), trim)
    lines += [".control", "set num_threads=1", "save v(outp) v(outn) v(vdda) v(vddd) i(vmeasp) i(vmeasn) i(vdda) i(vddd)",
              f"tran 100p {stop:.6e}",
              "let difference = v(outn) - v(outp)", "let current = i(vmeasp) - i(vmeasn)",
              "let power = -i(vdda) * v(vdda) - i(vddd) * v(vddd)",
              "wrdata tone.txt difference current power",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path, codes):
    time, difference, current, power = columns(path, 3)
    starts = [stimulus.output_start(index) for index in range(len(codes))]
    tone = slice(WARM_UP, WARM_UP + SAMPLES)
    means = levels.settled_means(time, current, starts[tone], stimulus.PERIOD)
    error, full_scale = levels.level_error(means, codes[tone])
    record = spectrum.boxcar(time, difference, starts[WARM_UP], stimulus.PERIOD, SAMPLES)
    sfdr = spectrum.sfdr_dbc(record, SAMPLES, CARRIER)
    window = (time >= starts[WARM_UP]) & (time <= starts[WARM_UP] + SAMPLES * stimulus.PERIOD)
    mean_power = np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])
    return {"level_error_lsb": error, "fs_ma": full_scale, "sfdr_dbc": sfdr,
            "sfdr_floor_dbc": spectrum.floor_dbc(codes[tone], CARRIER), "power_mw": mean_power * 1e3}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes = played_codes()
    (folder / "tone.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], codes))
    done = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tone.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"tone: ngspice exited with {done.returncode}; see tone.log", file=sys.stderr)
        return 1
    try:
        figures = measure(folder / "tone.txt", codes)
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
