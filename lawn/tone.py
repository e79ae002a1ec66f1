"""Tone bench: the whole DAC plays bin 3 of 64 at 100 MS/s; SFDR, level error, full scale and power."""

import os
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from lawn import levels, model, spectrum, stimulus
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


def play_model(folder, codes, result):
    """The model's block simulations at this corner, then the model playing codes; into result."""
    try:
        parameters, _ = model.extract(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        model.write_parameters(folder / "model_parameters.txt", parameters)
        result["time"], result["difference"], _ = model.run_model(folder, codes, folder / "model_parameters.txt", "tone_model")
        result["time_constant"] = parameters["r_load"] * parameters["c_load"]
    except MeasurementError as error:
        result["error"] = error


def compare(path, codes, played, transistor_sfdr):
    """Model SFDR, its difference from the transistors' and the difference of the two residuals, in dB."""
    time, difference = columns(path, 3)[:2]
    model_sfdr, _ = model.model_sfdr(played["time"], played["difference"], codes, WARM_UP, SAMPLES, CARRIER)
    starts = [stimulus.output_start(index) for index in range(len(codes))]
    model_starts = [model.model_start(index) for index in range(len(codes))]
    transistor = model.residual_dbc(time, difference, codes, starts, played["time_constant"], WARM_UP, SAMPLES, CARRIER)
    modelled = model.residual_dbc(played["time"], played["difference"], codes, model_starts, played["time_constant"],
                                  WARM_UP, SAMPLES, CARRIER)
    return {"model_sfdr_dbc": model_sfdr, "model_error_db": abs(model_sfdr - transistor_sfdr),
            "residual_dbc": transistor, "model_residual_dbc": modelled, "residual_error_db": abs(modelled - transistor)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    codes = played_codes()

    # the model's block simulations run beside the transient
    played = {}
    beside = threading.Thread(target=play_model, args=(folder, codes, played))
    beside.start()

    (folder / "tone.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], codes))
    done = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tone.log").write_text(done.stdout + done.stderr)
    beside.join()
    if done.returncode != 0:
        print(f"tone: ngspice exited with {done.returncode}; see tone.log", file=sys.stderr)
        return 1
    try:
        figures = measure(folder / "tone.txt", codes)
        for name, value in figures.items():
            figure(name, value)
        if "error" in played:
            raise MeasurementError(f"model: {played['error']}")
        if "time" not in played:
            raise MeasurementError("model: the model's part stopped without a waveform")
        for name, value in compare(folder / "tone.txt", codes, played, figures["sfdr_dbc"]).items():
            figure(name, value)
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
