import re
from pathlib import Path

import numpy as np
import pytest

from lawn import linearity
from lawn.data import MeasurementError

LSB = 2e-3 / 255
CODES = np.arange(256)
ROOT = Path(__file__).resolve().parent.parent


def record(outp, outn, tail_lsb=0.0, tail_code=128, tau=30e-9):
    """A staircase at a few points a step, each level held flat; tail_lsb adds a decaying error on one code."""
    starts = linearity.code_starts()
    time, values_p, values_n = [], [], []
    for code, (start, stop) in enumerate(zip(starts[:-1], starts[1:])):
        points = start + (stop - start) * np.linspace(0.002, 1.0, 40)
        tail = tail_lsb * LSB * np.exp(-(points - start) / tau) if code == tail_code else 0 * points
        time += list(points)
        values_p += list(outp[code] + tail)
        values_n += list(np.full_like(points, outn[code]))
    return np.array(time), np.array(values_p), np.array(values_n)


def write(folder, outp, outn, **tail):
    time, values_p, values_n = record(outp, outn, **tail)
    np.savetxt(folder / "linearity.txt", np.column_stack([time, values_p, time, values_n]))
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


def test_ideal_staircase_reads_zero_and_its_full_scale(folder, capsys):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    assert linearity.main() == 0
    values = figures(capsys)
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["fs_ma"] == pytest.approx(2.0, rel=1e-4)
    assert values["settle_lsb"] == pytest.approx(0, abs=1e-6)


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
    step = 2 + (first + second) / 255
    assert figures(capsys)["dnl_lsb"] == pytest.approx(abs((2 - 0.4) / step - 1), abs=1e-4)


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


def test_code_still_settling_fails(folder, capsys):
    # 8 LSB decaying with 30 ns on a 200 ns hold leaves about 0.1 LSB between the two windows
    write(folder, CODES * LSB, (255 - CODES) * LSB, tail_lsb=8.0)
    assert linearity.main() == 1
    # the same tail on an ordinary 20 ns step of one code, a hundredth of it, passes
    write(folder, CODES * LSB, (255 - CODES) * LSB, tail_lsb=0.02, tail_code=129)
    assert linearity.main() == 0
    assert 0 < figures(capsys)["settle_lsb"] < linearity.SETTLE_TOLERANCE_LSB


def test_settle_figure_matches_a_known_tail():
    # tail on outp at code 128 (held 200 ns): the mean of A exp(-t / tau) over each window, in steps of 2 LSB
    tau, amplitude = 30e-9, 4.0
    time, outp, outn = record(CODES * LSB, (255 - CODES) * LSB, tail_lsb=amplitude, tau=tau)
    _, _, drift = linearity.settled_levels(time, outp, outn)
    hold = linearity.step_length(128)

    def mean(start, stop):
        return amplitude * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)

    expected = (mean(0.4 * hold, 0.7 * hold) - mean(0.7 * hold, hold)) / 2
    assert drift == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("name", ["linearity.txt", "run.log"])
def test_missing_file_fails(folder, name):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    (folder / name).unlink()
    assert linearity.main() == 1


@pytest.mark.parametrize("text", ["", "time ip time in\n0 1e-3 0 nan-ish\n", "0 1e-3\n1 2e-3\n", "0 1e-3 0 2e-3\n1 nan 1 2e-3\n"])
def test_garbled_record_fails(folder, text):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    (folder / "linearity.txt").write_text(text)
    assert linearity.main() == 1


def test_record_that_stops_early_fails(folder):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    table = np.loadtxt(folder / "linearity.txt")
    np.savetxt(folder / "linearity.txt", table[: len(table) * 3 // 4])
    assert linearity.main() == 1


def test_operating_point_from_a_transient_fails(folder):
    write(folder, CODES * LSB, (255 - CODES) * LSB)
    with open(folder / "run.log", "a") as log:
        log.write("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert linearity.main() == 1


def test_selects_follow_the_code():
    # code 0x5a: binary bits 1 and 3, and five thermometer lines (nibble 5)
    states = [linearity.select_levels(cell)[0x5A] for cell in range(19)]
    assert states[:4] == [0, 1, 0, 1]
    assert states[4:] == [1] * 5 + [0] * 10
    assert linearity.step_length(0) == linearity.STEP
    assert linearity.step_length(32) > linearity.step_length(40) > linearity.step_length(41)


def test_committed_staircase_and_deck_match_the_generator():
    assert linearity.STIMULUS.read_text() == linearity.stimulus_text()
    deck = (ROOT / "bench" / "linearity.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)u ", deck, re.MULTILINE)
    assert stop and float(stop.group(1)) * 1e-6 == pytest.approx(linearity.code_starts()[-1], rel=1e-9)
