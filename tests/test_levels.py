import numpy as np
import pytest

from lawn import levels
from lawn.data import MeasurementError

LSB = 2e-3 / 255


def differential(codes, lsb=LSB):
    return (2 * np.asarray(codes, float) - 255) * lsb


def test_level_error_reads_one_known_error():
    codes = np.arange(0, 256, 5)
    current = differential(codes)
    current[7] += 2 * LSB * 0.6
    error, full_scale = levels.level_error(current, codes)
    # the fit absorbs a little of the bump, so the reading lies a touch under 0.6
    assert 0.55 < error < 0.6
    assert full_scale == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("gain", [0.0, -1.0, 0.5])
def test_dead_inverted_and_half_gain_dacs_fail(gain):
    codes = np.arange(256)
    with pytest.raises(MeasurementError):
        levels.level_error(differential(codes) * gain, codes)
    with pytest.raises(MeasurementError):
        levels.inl_dnl(codes, gain * codes * LSB, gain * (255 - codes) * LSB)


def test_inl_and_dnl_of_a_known_bow_and_step():
    codes = np.arange(256)
    outp = codes * LSB + 0.3 * LSB * np.sin(np.pi * codes / 255)
    outn = (255 - codes) * LSB
    inl, dnl, full_scale = levels.inl_dnl(codes, outp, outn)
    # the bow is 0.3 LSB on outp alone, and the differential step is 2 LSB
    assert inl == pytest.approx(0.15, abs=1e-3)
    assert full_scale == pytest.approx(2.0, rel=1e-6)
    outp = codes * LSB + np.where(codes >= 128, 0.8 * LSB, 0.0)
    inl, dnl, full_scale = levels.inl_dnl(codes, outp, outn)
    assert dnl == pytest.approx(0.4 - 0.4 / 255, abs=1e-3)


def test_worst_dnl_is_found_whichever_sign_comes_first():
    codes = np.arange(256)
    outn = (255 - codes) * LSB
    first = codes * LSB + np.where(codes >= 64, 0.6 * LSB, 0) - np.where(codes >= 192, 0.2 * LSB, 0)
    second = codes * LSB - np.where(codes >= 64, 0.2 * LSB, 0) + np.where(codes >= 192, 0.6 * LSB, 0)
    assert levels.inl_dnl(codes, first, outn)[1] == pytest.approx(levels.inl_dnl(codes, second, outn)[1], abs=1e-9)
    assert levels.inl_dnl(codes, first, outn)[1] > 0.28


def test_settled_means_take_the_last_30_percent():
    # each sample rings 0.5 high for its first half, then holds its level
    time = np.array([0, 5e-9, 5.001e-9, 10e-9, 10.001e-9, 15e-9, 15.001e-9, 20e-9])
    value = np.array([1.5, 1.5, 1.0, 1.0, 2.5, 2.5, 2.0, 2.0])
    assert np.allclose(levels.settled_means(time, value, [0.0, 10e-9], 10e-9), [1.0, 2.0], atol=1e-9)


def test_sweep_out_of_order_or_short_fails():
    codes = np.arange(256)
    outp, outn = codes * LSB, (255 - codes) * LSB
    with pytest.raises(MeasurementError):
        levels.inl_dnl(codes[::-1], outp, outn)
    with pytest.raises(MeasurementError):
        levels.inl_dnl(codes[:200], outp[:200], outn[:200])
    outp = outp.copy()
    outp[9] = np.nan
    with pytest.raises(MeasurementError):
        levels.inl_dnl(codes, outp, outn)



def test_linearity_post_fails_on_a_garbled_file(tmp_path, monkeypatch):
    from lawn import linearity
    (tmp_path / "linearity.txt").write_text("0 1e-6 2e-3\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() != 0
    (tmp_path / "linearity.txt").unlink()
    assert linearity.main() != 0
