import numpy as np
import pytest

from lawn import linearity
from lawn.data import MeasurementError

LSB = 2e-3 / 255
CODES = np.arange(256)


def write(folder, outp, outn, free_outp=None, free_outn=None):
    np.savetxt(folder / "linearity.txt", np.column_stack([CODES, outp, outn]))
    free_outp = outp[[0, -1]] if free_outp is None else free_outp
    free_outn = outn[[0, -1]] if free_outn is None else free_outn
    np.savetxt(folder / "free.txt", np.column_stack([[0, 255], free_outp, free_outn]))
    (folder / "run.log").write_text("Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_ideal_ramp_reads_zero_and_its_full_scale(folder, capsys):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    assert linearity.main() == 0
    values = figures(capsys)
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["fs_ma"] == pytest.approx(2.0, rel=1e-4)
    assert values["pin_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_full_scale_follows_the_gain(folder, capsys):
    write(folder, CODES * LSB * 0.9, (255 - CODES) * LSB * 0.9)
    assert linearity.main() == 0
    assert figures(capsys)["fs_ma"] == pytest.approx(1.8, rel=1e-4)


def test_half_gain_fails(folder):
    write(folder, CODES * LSB * 0.5, (255 - CODES) * LSB * 0.5)
    assert linearity.main() == 1


@pytest.mark.parametrize("first, second", [(-0.4, 0.2), (0.2, -0.4)])
def test_worst_step_is_found_in_either_order(folder, capsys, first, second):
    # outp alone carries each step, and one code moves the difference by 2 LSB, so a step of
    # x LSB on outp reads as a DNL of x / 2 before the small change of the mean step
    outp = CODES * LSB + first * LSB * (CODES >= 64) + second * LSB * (CODES >= 192)
    write(folder, outp, (255 - CODES) * LSB)
    assert linearity.main() == 0
    values = figures(capsys)
    step = 2 + (first + second) / 255
    assert values["dnl_lsb"] == pytest.approx(abs((2 - 0.4) / step - 1), abs=1e-4)


def test_known_midscale_step_gives_dnl_and_inl(folder, capsys):
    outp = CODES * LSB + 0.8 * LSB * (CODES >= 128)
    write(folder, outp, (255 - CODES) * LSB)
    assert linearity.main() == 0
    values = figures(capsys)
    step = 2 + 0.8 / 255
    assert values["dnl_lsb"] == pytest.approx(2.8 / step - 1, abs=1e-4)
    # endpoint line: the worst INL sits at code 127, just before the step
    assert values["inl_lsb"] == pytest.approx(127 * 0.8 / 255 / step, abs=1e-4)


def test_swapped_outputs_fail(folder):
    write(folder, (255 - CODES) * LSB, CODES * LSB)
    assert linearity.main() == 1


def test_pinned_sweep_that_departs_from_the_free_circuit_fails(folder, capsys):
    outp, outn = CODES * LSB, (255 - CODES) * LSB
    write(folder, outp, outn, free_outp=outp[[0, -1]] + np.array([0, 0.05 * LSB]))
    assert linearity.main() == 1
    write(folder, outp, outn, free_outp=outp[[0, -1]] + np.array([0.05 * LSB, 0]))
    assert linearity.main() == 1
    write(folder, outp, outn, free_outp=outp[[0, -1]] + np.array([0.005 * LSB, 0]))
    assert linearity.main() == 0
    assert figures(capsys)["pin_error_lsb"] == pytest.approx(0.0025, rel=1e-2)


@pytest.mark.parametrize("name", ["linearity.txt", "free.txt", "run.log"])
def test_missing_file_fails(folder, name):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    (folder / name).unlink()
    assert linearity.main() == 1


@pytest.mark.parametrize("text", ["", "code ip in\n0 1e-3 nan-ish\n", "0 1e-3\n1 2e-3\n", "0 1e-3 2e-3\n1 nan 2e-3\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "linearity.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        linearity.read_sweep(path)


def test_operating_point_from_a_transient_fails(folder):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    with open(folder / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert linearity.main() == 1


def test_short_sweep_fails(folder):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    np.savetxt(folder / "linearity.txt", np.column_stack([CODES, CODES * LSB, (255 - CODES) * LSB])[:200])
    assert linearity.main() == 1


def test_read_sweep_returns_its_columns(tmp_path):
    path = tmp_path / "linearity.txt"
    np.savetxt(path, np.column_stack([CODES, CODES * LSB, (255 - CODES) * LSB]))
    codes, outp, outn = linearity.read_sweep(path)
    assert np.array_equal(codes, CODES)
    assert outp[3] == pytest.approx(3 * LSB)
    assert outn[3] == pytest.approx(252 * LSB)
