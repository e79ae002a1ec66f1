import numpy as np
import pytest

from lawn import model, spectrum, stimulus, tone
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
def played(time, difference):
    return {"time": time, "difference": difference, "time_constant": TAU}


def test_model_equal_to_the_transistors_reads_no_error(tmp_path):
    codes = tone.played_codes()
    time, current = settle(codes)
    write(tmp_path / "tone.txt", time, current * LOAD, current, np.zeros_like(time))
    sfdr = tone.measure(tmp_path / "tone.txt", codes)["sfdr_dbc"]
    # the model switches 50 ps before the bench's edge middles; the residual fit takes that delay out
    shift = stimulus.output_start(0) - model.model_start(0)
    figures = tone.compare(tmp_path / "tone.txt", codes, played(time - shift, current * LOAD), sfdr)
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
    figures = tone.compare(tmp_path / "tone.txt", codes, played(time - shift, current * LOAD + spur), sfdr)
    assert figures["model_residual_dbc"] == pytest.approx(60, abs=0.5)
    assert figures["residual_dbc"] == pytest.approx(80, abs=0.5)
    assert figures["residual_error_db"] == pytest.approx(20, abs=1)
