import numpy as np
import pytest

from lawn import model, spectrum, stimulus, tone
from lawn import tone as tone_module
from lawn.data import MeasurementError

LSB, LOAD, TAU = 2e-3 / 255, 100.0, 100e-12


def settle(codes, gain=1.0, step=5e-12):
    """Output of an ideal DAC whose samples switch at the bench's edges, each edge an RC of 100 ps."""
    starts = np.array([stimulus.output_start(index) for index in range(len(codes))])
    time = np.arange(0, stimulus.output_start(len(codes)) + step, step)
    current = np.full_like(time, -255 * LSB * gain)
    level = -255 * LSB * gain
    for start, code in zip(starts, codes):
        after = (2 * code - 255) * LSB * gain
        inside = time >= start
        current[inside] = after + (level - after) * np.exp(-(time[inside] - start) / TAU)
        level = after
    return time, current


def write(path, time, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_ideal_dac_reads_the_quantization_floor(tmp_path):
    codes = tone.played_codes()
    time, current = settle(codes)
    write(tmp_path / "tone.txt", time, current * LOAD, current, np.full_like(time, 5e-3))
    figures = tone.measure(tmp_path / "tone.txt", codes)
    assert figures["level_error_lsb"] < 0.01
    assert figures["fs_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(5.0, rel=1e-6)
    # the RC edges droop the spurs a little against the ideal hold
    assert figures["sfdr_dbc"] == pytest.approx(spectrum.floor_dbc(spectrum.tone_codes(), 3), abs=0.3)


def test_one_wrong_sample_reads_its_error(tmp_path):
    codes = tone.played_codes()
    time, current = settle(codes)
    sample = tone.WARM_UP + 20
    start = stimulus.output_start(sample)
    current[(time > start + 1e-9) & (time < start + stimulus.PERIOD)] += 2 * LSB * 2.0
    write(tmp_path / "tone.txt", time, current * LOAD, current, np.zeros_like(time))
    assert tone.measure(tmp_path / "tone.txt", codes)["level_error_lsb"] == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("gain", [0.0, -1.0, 0.5])
def test_dead_inverted_or_half_gain_dac_fails(tmp_path, gain):
    codes = tone.played_codes()
    time, current = settle(codes, gain)
    write(tmp_path / "tone.txt", time, current * LOAD, current, np.zeros_like(time))
    with pytest.raises(MeasurementError):
        tone.measure(tmp_path / "tone.txt", codes)


def test_missing_or_garbled_record_fails(tmp_path):
    codes = tone.played_codes()
    with pytest.raises(MeasurementError):
        tone.measure(tmp_path / "tone.txt", codes)
    (tmp_path / "tone.txt").write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(MeasurementError):
        tone.measure(tmp_path / "tone.txt", codes)



# model figures beside the transient
def compare(path, codes, time, difference, sfdr, tone=(tone.WARM_UP, tone.SAMPLES, tone.CARRIER)):
    return tone_module.compare(path, codes, time, difference, TAU, sfdr, *tone)


def test_model_equal_to_the_transistors_reads_no_error(tmp_path):
    codes = tone.played_codes()
    time, current = settle(codes)
    write(tmp_path / "tone.txt", time, current * LOAD, current, np.zeros_like(time))
    sfdr = tone.measure(tmp_path / "tone.txt", codes)["sfdr_dbc"]
    # the model switches 50 ps before the bench's edge middles; the residual fit takes that delay out
    shift = stimulus.output_start(0) - model.model_start(0)
    figures = compare(tmp_path / "tone.txt", codes, time - shift, current * LOAD, sfdr)
    assert figures["model_error_db"] < 0.05
    assert figures["residual_error_db"] < 0.5
    assert figures["residual_dbc"] > 90


def test_a_spur_in_the_model_alone_reads_in_the_residual_error(tmp_path):
    codes = tone.played_codes()
    time, current = settle(codes)
    write(tmp_path / "tone.txt", time, current * LOAD, current, np.zeros_like(time))
    sfdr = tone.measure(tmp_path / "tone.txt", codes)["sfdr_dbc"]
    shift = stimulus.output_start(0) - model.model_start(0)
    spur = 1e-3 * 127.5 * 2 * LSB * LOAD * np.cos(2 * np.pi * 20 * time / (64 * stimulus.PERIOD))
    transistor_spur = 10 ** (-80 / 20) * 127.5 * 2 * LSB * LOAD * np.cos(2 * np.pi * 20 * time / (64 * stimulus.PERIOD))
    write(tmp_path / "tone.txt", time, current * LOAD + transistor_spur, current, np.zeros_like(time))
    figures = compare(tmp_path / "tone.txt", codes, time - shift, current * LOAD + spur, sfdr)
    assert figures["model_residual_dbc"] == pytest.approx(60, abs=0.5)
    assert figures["residual_dbc"] == pytest.approx(80, abs=0.5)
    assert figures["residual_error_db"] == pytest.approx(20, abs=1)


# bin 15 of 32
BIN15 = (8, 32, 15)


def test_bin15_plays_the_tail_of_its_tone_then_the_whole_record():
    codes = tone.played_codes(*BIN15)
    record = spectrum.tone_codes(32, 15)
    assert len(codes) == 40
    assert list(codes[:8]) == list(record[-8:])
    assert list(codes[8:]) == list(record)
    # 127.5 + 127.5 sin(2 pi 15 / 32) rounds to 152, and the last sample of the tone leads the warm-up
    assert codes[9] == 152 and codes[0] == record[24]
    assert ("bin15_", "tone_bin15", *BIN15) in tone.TONES


def test_bin15_ideal_dac_reads_its_quantization_floor(tmp_path):
    codes = tone.played_codes(*BIN15)
    time, current = settle(codes)
    write(tmp_path / "tone_bin15.txt", time, current * LOAD, current, np.full_like(time, 5e-3))
    figures = tone.measure(tmp_path / "tone_bin15.txt", codes, *BIN15)
    assert figures["level_error_lsb"] < 0.01
    assert figures["fs_ma"] == pytest.approx(2.0, rel=1e-3)
    assert figures["sfdr_floor_dbc"] == pytest.approx(spectrum.floor_dbc(spectrum.tone_codes(32, 15), 15))
    assert figures["sfdr_dbc"] == pytest.approx(figures["sfdr_floor_dbc"], abs=0.5)


# the held carrier at bin 15 of 32 comes out sin(pi 15/32) / (pi 15/32) of its code amplitude, 3.37 dB down
HOLD_DROOP_DB = 20 * np.log10(np.sinc(15 / 32))


def third_harmonic(time, dbc):
    """A spur at bin 13 (the third harmonic of bin 15, folded) dbc under a full-scale tone's code amplitude."""
    start = stimulus.output_start(BIN15[0])
    return 10 ** (-dbc / 20) * 127.5 * 2 * LSB * LOAD * np.cos(2 * np.pi * 13 * (time - start) / (32 * stimulus.PERIOD))


@pytest.mark.parametrize("transistor_dbc, model_dbc", [(62, 78), (78, 62)])
def test_bin15_residuals_read_a_known_third_harmonic_in_both_orders(tmp_path, transistor_dbc, model_dbc):
    codes = tone.played_codes(*BIN15)
    time, current = settle(codes)
    shift = stimulus.output_start(0) - model.model_start(0)
    write(tmp_path / "tone_bin15.txt", time, current * LOAD + third_harmonic(time, transistor_dbc), current, np.zeros_like(time))
    sfdr = tone.measure(tmp_path / "tone_bin15.txt", codes, *BIN15)["sfdr_dbc"]
    figures = compare(tmp_path / "tone_bin15.txt", codes, time - shift, current * LOAD + third_harmonic(time - shift, model_dbc),
                      sfdr, BIN15)
    assert figures["residual_dbc"] == pytest.approx(transistor_dbc + HOLD_DROOP_DB, abs=0.5)
    assert figures["model_residual_dbc"] == pytest.approx(model_dbc + HOLD_DROOP_DB, abs=0.5)
    assert figures["residual_error_db"] == pytest.approx(16, abs=1)


def bench_folder(tmp_path):
    """Both tones' records of an ideal DAC and the model's waveforms equal to them, as the bench leaves them."""
    played = {"time_constant": TAU}
    shift = stimulus.output_start(0) - model.model_start(0)
    for _, name, warm_up, samples, carrier in tone.TONES:
        codes = tone.played_codes(warm_up, samples, carrier)
        time, current = settle(codes)
        write(tmp_path / f"{name}.txt", time, current * LOAD, current, np.full_like(time, 5e-3))
        played[name] = (time - shift, current * LOAD)
    return played


def test_bench_prints_every_figure_of_both_tones(tmp_path):
    found = dict(tone.figures(tmp_path, bench_folder(tmp_path)))
    for name in ("bin15_residual_dbc", "bin15_model_residual_dbc", "bin15_residual_error_db", "residual_error_db",
                 "sfdr_dbc", "level_error_lsb", "model_error_db"):
        assert name in found
    assert found["bin15_residual_dbc"] > 90
    assert found["bin15_residual_error_db"] < 0.5


@pytest.mark.parametrize("text", [None, "", "0 1 0 2 0 3\n1e-9 nan 1e-9 3 1e-9 4\n", "0 1 0 2\n1e-9 1 1e-9 3\n"])
def test_missing_or_garbled_bin15_record_fails_the_bench(tmp_path, text):
    played = bench_folder(tmp_path)
    path = tmp_path / "tone_bin15.txt"
    path.unlink()
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        list(tone.figures(tmp_path, played))


def test_bin15_record_cut_short_fails_the_bench(tmp_path):
    played = bench_folder(tmp_path)
    table = np.loadtxt(tmp_path / "tone_bin15.txt")
    np.savetxt(tmp_path / "tone_bin15.txt", table[table[:, 0] < stimulus.output_start(30)])
    with pytest.raises(MeasurementError):
        list(tone.figures(tmp_path, played))


def test_model_without_its_bin15_waveform_fails_the_bench(tmp_path):
    played = bench_folder(tmp_path)
    del played["tone_bin15"]
    with pytest.raises(MeasurementError):
        list(tone.figures(tmp_path, played))


def test_bin15_transient_runs_at_a_20_ps_step_limit_and_bin3_at_none():
    codes = tone.played_codes()
    plain = tone.deck("header.spice", "cells.spice", codes)
    limited = tone.deck("header.spice", "cells.spice", codes, name="tone_bin15", step_limit=tone.STEP_LIMITS["tone_bin15"])
    assert [line for line in plain.splitlines() if line.startswith("tran ")] == ["tran 100p 7.350500e-07"]
    assert [line for line in limited.splitlines() if line.startswith("tran ")] == ["tran 100p 7.350500e-07 0 2.000e-11"]
