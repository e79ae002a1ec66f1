"""Tone bench: the whole DAC plays bin 3 of 64 and bin 15 of 32 at 100 MS/s, with the model beside it."""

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

# Both tones, each as (figure prefix, file name, warm-up, samples, carrier). Bin 15 of 32 (46.875 MHz) is
# where the cells' own timing shows; at bin 3 of 64 quantization hides it.
TONES = (("", "tone", WARM_UP, SAMPLES, CARRIER), ("bin15_", "tone_bin15", 8, 32, 15))

# At a 100 ps step limit the decoder's gates, which switch while the cells do, moved the time steps around each
# edge with the code, and the bin-15 residual read 4.5 dB low; at 20 ps it agrees with a deck without the decoder.
STEP_LIMITS = {"tone_bin15": 20e-12}


def played_codes(warm_up=WARM_UP, samples=SAMPLES, carrier=CARRIER):
    """The warm-up samples, the tail of the tone, then one whole record."""
    tone = spectrum.tone_codes(samples, carrier)
    return np.concatenate([tone[len(tone) - warm_up:], tone])


def deck(header, netlist, codes, trim=16, samples=SAMPLES, carrier=CARRIER, name="tone", step_limit=None):
    stop = stimulus.output_start(len(codes))
    limit = f" 0 {step_limit:.3e}" if step_limit else ""
    lines = [f"* LAWN tone, bin {carrier} of {samples}", f".include {header}", f".include {netlist}",
             f".include {ROOT}/cir/lawn_dac.spice", f".include {ROOT}/bench/fixture_load.spice"]
    lines += stimulus.dac_lines(list(codes), trim)
    lines += [".control", "set num_threads=1", "save v(outp) v(outn) v(vdda) v(vddd) i(vmeasp) i(vmeasn) i(vdda) i(vddd)",
              f"tran 100p {stop:.6e}{limit}",
              "let difference = v(outn) - v(outp)", "let current = i(vmeasp) - i(vmeasn)",
              "let power = -i(vdda) * v(vdda) - i(vddd) * v(vddd)",
              f"wrdata {name}.txt difference current power",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path, codes, warm_up=WARM_UP, samples=SAMPLES, carrier=CARRIER):
    time, difference, current, power = columns(path, 3)
    starts = [stimulus.output_start(index) for index in range(len(codes))]
    tone = slice(warm_up, warm_up + samples)
    means = levels.settled_means(time, current, starts[tone], stimulus.PERIOD)
    error, full_scale = levels.level_error(means, codes[tone])
    record = spectrum.boxcar(time, difference, starts[warm_up], stimulus.PERIOD, samples)
    sfdr = spectrum.sfdr_dbc(record, samples, carrier)
    window = (time >= starts[warm_up]) & (time <= starts[warm_up] + samples * stimulus.PERIOD)
    mean_power = np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])
    return {"level_error_lsb": error, "fs_ma": full_scale, "sfdr_dbc": sfdr,
            "sfdr_floor_dbc": spectrum.floor_dbc(codes[tone], carrier), "power_mw": mean_power * 1e3}


def simulate(folder, name, text, result):
    """Write and run one deck in folder, its log beside it; ngspice's exit status into result[name]."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    result[name] = done.returncode


def play_model(folder, result):
    """The model's block simulations at this corner, once, then the model playing each tone; into result."""
    try:
        # one deck at a time, as both transients already run beside this thread
        parameters, _, _ = model.extract(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], side_by_side=False)
        model.write_parameters(folder / "model_parameters.txt", parameters)
        for _, name, warm_up, samples, carrier in TONES:
            codes = played_codes(warm_up, samples, carrier)
            time, difference, _ = model.run_model(folder, codes, folder / "model_parameters.txt", f"{name}_model")
            result[name] = (time, difference)
        result["time_constant"] = parameters["r_load"] * parameters["c_load"]
    except MeasurementError as error:
        result["error"] = error


def compare(path, codes, model_time, model_difference, time_constant, transistor_sfdr,
            warm_up=WARM_UP, samples=SAMPLES, carrier=CARRIER):
    """Model SFDR, its difference from the transistors' and the difference of the two residuals, in dB."""
    time, difference = columns(path, 3)[:2]
    model_sfdr, _ = model.model_sfdr(model_time, model_difference, codes, warm_up, samples, carrier)
    starts = [stimulus.output_start(index) for index in range(len(codes))]
    model_starts = [model.model_start(index) for index in range(len(codes))]
    transistor = model.residual_dbc(time, difference, codes, starts, time_constant, warm_up, samples, carrier)
    modelled = model.residual_dbc(model_time, model_difference, codes, model_starts, time_constant, warm_up, samples, carrier)
    return {"model_sfdr_dbc": model_sfdr, "model_error_db": abs(model_sfdr - transistor_sfdr),
            "residual_dbc": transistor, "model_residual_dbc": modelled, "residual_error_db": abs(modelled - transistor)}


def figures(folder, played):
    """Every figure of both tones as (name, value), from their records in folder and the model's waveforms in played.

    The transistor figures come first, so that a failed model part still leaves them printed.
    """
    folder = Path(folder)
    transistor_sfdr = {}
    for prefix, name, warm_up, samples, carrier in TONES:
        measured = measure(folder / f"{name}.txt", played_codes(warm_up, samples, carrier), warm_up, samples, carrier)
        transistor_sfdr[name] = measured["sfdr_dbc"]
        for key, value in measured.items():
            yield prefix + key, value

    if "error" in played:
        raise MeasurementError(f"model: {played['error']}")
    for prefix, name, warm_up, samples, carrier in TONES:
        if name not in played or "time_constant" not in played:
            raise MeasurementError(f"model: the model's part stopped without a waveform of {name}")
        compared = compare(folder / f"{name}.txt", played_codes(warm_up, samples, carrier), *played[name],
                           played["time_constant"], transistor_sfdr[name], warm_up, samples, carrier)
        for key, value in compared.items():
            yield prefix + key, value


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # the model's block simulations and the bin-15 transient run beside the bin-3 transient
    played, status = {}, {}
    beside = [threading.Thread(target=play_model, args=(folder, played))]
    for _, name, warm_up, samples, carrier in TONES[1:]:
        text = deck(header, netlist, played_codes(warm_up, samples, carrier), samples=samples, carrier=carrier, name=name,
                    step_limit=STEP_LIMITS.get(name))
        beside.append(threading.Thread(target=simulate, args=(folder, name, text, status)))
    for thread in beside:
        thread.start()
    _, name, warm_up, samples, carrier = TONES[0]
    simulate(folder, name, deck(header, netlist, played_codes(warm_up, samples, carrier), name=name), status)
    for thread in beside:
        thread.join()

    failed = [name for _, name, *_ in TONES if status.get(name) != 0]
    if failed:
        for name in failed:
            print(f"tone: ngspice exited with {status.get(name)} on {name}.sp; see {name}.log", file=sys.stderr)
        return 1
    try:
        for name, value in figures(folder, played):
            figure(name, value)
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
