"""Curves of the datasheet, read from a signoff run's folders and drawn as small PNGs."""

from pathlib import Path

import numpy as np

from lawn import levels, spectrum, stimulus, switching
from lawn.data import MeasurementError, columns

SIZE = (5.6, 3.0)
DPI = 80


# linearity

def linearity_levels(path):
    """Codes 0 to 255 and the currents sunk from outp and outn, read from a linearity run's staircase
    by the bench's own reader."""
    from lawn import linearity

    time, outp, outn = columns(path, 2)
    settled_p, settled_n, _ = linearity.settled_levels(time, outp, outn)
    return np.arange(levels.CODES + 1), settled_p, settled_n


def linearity_samples(folder):
    """{sample: (inl, dnl)} from every tt_sample_N folder of a linearity bench; none found fails."""
    found = {}
    for run in Path(folder).glob("*_sample_*"):
        found[int(run.name.rsplit("_", 1)[1])] = levels.inl_dnl_curves(*linearity_levels(run / "linearity.txt"))[:2]
    if not found:
        raise MeasurementError(f"{folder} holds no sample folder")
    return dict(sorted(found.items()))


# switching

def switching_delays(folder):
    """Output drops under vdda, and the delays on outp in ps by edge, of the cascoded cell and the plain pair."""
    cascoded, plain = [], []
    for index in range(len(switching.DROPS)):
        time, clock, sunk_p, sunk_n, plain_p, plain_n, _ = columns(Path(folder) / f"switching{index}.txt", 6)
        cascoded.append((time, clock, sunk_p, sunk_n))
        plain.append((time, clock, plain_p, plain_n))
    _, delays = switching.worst_spread(cascoded)
    _, delays_plain = switching.worst_spread(plain)
    scale = lambda table: {edge: np.asarray(values) * 1e12 for edge, values in table.items()}
    return np.asarray(switching.DROPS), scale(delays), scale(delays_plain)


# spectra

def spectrum_dbc(record, samples, carrier):
    """Every bin from 1 to samples/2 of a boxcar record, in dB against the carrier."""
    spectrum.sfdr_dbc(record, samples, carrier)
    power = np.abs(np.fft.rfft(np.asarray(record, float))[1:samples // 2 + 1]) ** 2
    return 10 * np.log10(np.maximum(power, 1e-300) / power[carrier - 1])


def tone_spectrum(path):
    """The transistor spectrum of a tone run's tone.txt, as the tone bench measures it."""
    from lawn import tone

    time, difference, _, _ = columns(path, 3)
    start = stimulus.output_start(tone.WARM_UP)
    record = spectrum.boxcar(time, difference, start, stimulus.PERIOD, tone.SAMPLES)
    return spectrum_dbc(record, tone.SAMPLES, tone.CARRIER)


# the model's waveform, written beside tone.txt by the tone bench
MODEL_WAVEFORMS = ("tone_model_wave.txt",)


def model_spectrum(folder):
    """The model's spectrum at bin 3 of 64 from a tone run folder, or None and the reason it is missing."""
    for name in MODEL_WAVEFORMS:
        path = Path(folder) / name
        if path.is_file():
            return read_model_spectrum(path), ""
    return None, f"the tone run folder {Path(folder).parent.name}/{Path(folder).name} holds no {' or '.join(MODEL_WAVEFORMS)}."


def read_model_spectrum(path):
    """The model's spectrum over the 64 samples after the warm-up, as the tone bench reads the model."""
    from lawn import model, tone

    time, difference = model.read_wave(path)
    record = spectrum.boxcar(time, difference, model.model_start(tone.WARM_UP), stimulus.PERIOD, tone.SAMPLES)
    return spectrum_dbc(record, tone.SAMPLES, tone.CARRIER)


# drawing

def _axes(title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return figure, axes


def _save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_linearity(samples, worst_inl, worst_dnl, path, note):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 3.8), dpi=DPI, sharex=True)
    codes = np.arange(levels.CODES + 1)
    for axes, index, label, sample, offset in ((upper, 0, "INL (LSB)", worst_inl, 0), (lower, 1, "DNL (LSB)", worst_dnl, 1)):
        curves = np.array([curve[index] for curve in samples.values()])
        x = codes[offset:] if offset else codes
        axes.fill_between(x, curves.min(axis=0), curves.max(axis=0), color="0.8", linewidth=0,
                          label=f"envelope of {len(samples)} samples")
        axes.plot(x, samples[sample][index], linewidth=0.7, color="C0", label=f"sample {sample}, worst")
        axes.set_ylabel(label, fontsize=8)
        axes.tick_params(labelsize=8)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(fontsize=7, loc="upper right")
    lower.set_xlabel("code", fontsize=8)
    upper.set_title(note, fontsize=9)
    _save(figure, path)


def plot_switching(drops, delays, delays_plain, path, note):
    figure, axes = _axes(note)
    for edge, color in (("on", "C0"), ("off", "C1")):
        for table, style, kind in ((delays, "-", "cascoded"), (delays_plain, "--", "plain pair")):
            axes.plot(drops * 1e3, table[edge] - np.mean(table[edge]), style, color=color, marker="o", markersize=3,
                      linewidth=1, label=f"{kind}, turning {edge}")
    axes.set_xlabel("outp below vdda (mV)", fontsize=8)
    axes.set_ylabel("delay less its mean (ps)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    _save(figure, path)


def plot_spectra(transistor, model, path, note, missing=""):
    figure, axes = _axes(note)
    bins = np.arange(1, len(transistor) + 1)
    axes.bar(bins - 0.2, transistor + 100, width=0.4, bottom=-100, color="C0", label="transistors")
    if model is not None:
        axes.bar(bins + 0.2, model + 100, width=0.4, bottom=-100, color="C1", label="model")
    else:
        axes.text(0.98, 0.5, missing, transform=axes.transAxes, ha="right", fontsize=8, color="C3")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("bin of 64 (100 MS/s)", fontsize=8)
    axes.set_ylabel("dBc", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    _save(figure, path)


def plot_trim(rows, path, note):
    figure, axes = _axes(note)
    codes = [code for code, *_ in rows]
    axes.plot(codes, [full_scale for _, full_scale, _ in rows], marker="o", markersize=3, linewidth=1, color="C0")
    axes.axhspan(1.95, 2.05, color="C2", alpha=0.2, label="1.95 to 2.05 mA after trim")
    axes.set_xlabel("trim code", fontsize=8)
    axes.set_ylabel("full scale (mA)", fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    _save(figure, path)


def plot_model_sfdr(rows, path, note):
    figure, axes = _axes(note)
    megahertz = [row[1] for row in rows]
    axes.plot(megahertz, [row[2] for row in rows], marker="o", markersize=3, linewidth=1, color="C1", label="model")
    axes.plot(megahertz, [row[3] for row in rows], linestyle="--", linewidth=0.8, color="0.4", label="quantization floor")
    axes.plot([45.0], [42.0], marker="v", color="C3", linestyle="none", label="row: 42 dBc at 45.0 MHz")
    axes.set_xlabel("tone frequency (MHz)", fontsize=8)
    axes.set_ylabel("SFDR (dBc)", fontsize=8)
    axes.legend(fontsize=7)
    _save(figure, path)
