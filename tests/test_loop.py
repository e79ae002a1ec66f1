import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lawn import loop
from lawn.data import MeasurementError

FREQUENCY = np.logspace(-1, 9, 401)
DECK = Path(__file__).resolve().parent.parent / "bench" / "stability.sp"


def network(frequency, gain=3000.0, poles=(1e3, 20e6), drive_conductance=1e-6, load_conductance=4e-6, load_farads=0.2e-12):
    """A transconductor -g(s) v(feedback) driving sense, with its own output conductance, loaded at feedback by G + sC.

    Its return ratio is g / (Y + Yo). Because the load is not an open circuit, the voltage ratio alone is wrong.
    """
    s = 2j * np.pi * frequency
    transconductance = gain * (load_conductance + drive_conductance) / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
    load = load_conductance + s * load_farads
    true = transconductance / (load + drive_conductance)

    # 1 V in series from sense to feedback
    feedback_v = drive_conductance / (drive_conductance + transconductance + load)
    sense_v = feedback_v - 1
    voltage_run = (sense_v, feedback_v)

    # 1 A into sense, vinject shorted
    node = 1 / (transconductance + drive_conductance + load)
    current_run = (node, -load * node)
    return true, voltage_run, current_run


def write(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns))


def expected_margin(true_loop, frequency):
    magnitude = lambda f: abs(true_loop(f)) - 1
    unity = brentq(magnitude, frequency[0], frequency[-1])
    return unity, 180 + np.degrees(np.angle(true_loop(unity)))


def test_two_runs_give_the_true_return_ratio(tmp_path, monkeypatch, capsys):
    true, voltage_run, current_run = network(FREQUENCY)
    write(tmp_path / "loop_voltage.txt", FREQUENCY, voltage_run)
    write(tmp_path / "loop_current.txt", FREQUENCY, current_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    unity, margin = expected_margin(lambda f: network(np.array([f]))[0][0], FREQUENCY)
    assert float(printed["loop_gain_db"]) == pytest.approx(20 * np.log10(3000), abs=0.01)
    assert float(printed["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.01)
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, abs=0.3)
    assert np.allclose(loop.return_ratio(*voltage_run, current_run[1]), true)


def test_voltage_ratio_alone_would_differ():
    true, voltage_run, current_run = network(FREQUENCY)
    voltage_only = -voltage_run[0] / voltage_run[1]
    unity = np.argmin(abs(abs(true) - 1))
    assert abs(voltage_only[unity]) > 2 * abs(true[unity])


def test_positive_feedback_fails():
    true, voltage_run, current_run = network(FREQUENCY, gain=-3000.0)
    with pytest.raises(MeasurementError, match="not negative"):
        loop.margins(FREQUENCY, loop.return_ratio(*voltage_run, current_run[1]))


def test_loop_that_never_crosses_fails():
    true, _, _ = network(FREQUENCY, poles=(1e9, 1e10))
    with pytest.raises(MeasurementError, match="does not fall below 1"):
        loop.margins(FREQUENCY, true)
    with pytest.raises(MeasurementError, match="not above 1"):
        loop.margins(FREQUENCY, true / 1e6)


@pytest.mark.parametrize("phases, worst", [((-100, -150), 30), ((-150, -100), 30)])
def test_worst_of_two_crossings_is_kept(phases, worst):
    frequency = np.logspace(0, 8, 801)
    magnitude = np.where(frequency < 1e3, 100.0, np.where(frequency < 1e5, 0.5, np.where(frequency < 1e6, 2.0, 0.01)))
    phase = np.where(frequency < 1e4, phases[0], phases[1])
    phase = np.where(frequency < 10, 0, phase)
    margin = loop.margins(frequency, magnitude * np.exp(1j * np.radians(phase)))[2]
    assert margin == pytest.approx(worst, abs=0.01)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert stop.value.code != 0

    true, voltage_run, current_run = network(FREQUENCY)
    write(tmp_path / "loop_voltage.txt", FREQUENCY, voltage_run)
    (tmp_path / "loop_current.txt").write_text("1 2 3\nnan x 4\n")
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert stop.value.code != 0

    with pytest.raises(MeasurementError, match="2 complex vectors"):
        write(tmp_path / "short.txt", FREQUENCY, voltage_run[:1])
        loop.complex_columns(tmp_path / "short.txt", 2)


def two_pole_margin(gain, poles):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), in closed form."""
    first, second = (2 * np.pi * pole for pole in poles)
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity / (2 * np.pi), 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


@pytest.mark.parametrize("poles", [(1e3, 20e6), (1e3, 2e6), (10.0, 1e9)])
def test_two_pole_loop_reads_its_analytic_margin(tmp_path, monkeypatch, capsys, poles):
    _, voltage_run, current_run = network(FREQUENCY, poles=poles, load_farads=0)
    write(tmp_path / "loop_voltage.txt", FREQUENCY, voltage_run)
    write(tmp_path / "loop_current.txt", FREQUENCY, current_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    unity, margin = two_pole_margin(3000.0, poles)
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, abs=1.0)
    assert float(printed["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.02)


# The deck's own injection and analysis lines around a two-pole loop of controlled sources: the
# amplifier input is feedback and its output drives sense, as the op-amp and mirror do in the bench.
# The resistor on feedback halves the second stage's load once the loop is closed, so the voltage run
# alone reads twice the gain and half the second pole, and a wrong current sign shows.
TOY_LOOP = """* two-pole loop, {sign} feedback
gfirst first 0 feedback 0 1m
rfirst first 0 100k
cfirst first 0 {first_farads}
gsecond {second_nodes} first 0 30m
rsecond sense 0 10k
csecond sense 0 {second_farads}
rload feedback 0 10k
"""


def deck_lines(path):
    """The injection sources and the AC control lines of the stability deck."""
    sources, control = [], []
    for line in path.read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in ("vinject", "iinject"):
            sources.append(line)
        elif word in ("ac", "alter", "wrdata"):
            control.append(line)
    return sources, control


@pytest.mark.parametrize("sign", ["negative", "positive"])
def test_deck_injection_reads_a_known_loop_in_ngspice(tmp_path, monkeypatch, capsys, sign):
    sources, control = deck_lines(DECK)
    assert len(sources) == 2 and sum(line.startswith("ac ") for line in control) == 2

    # closed, 1m * 100k * 30m * (10k || 10k) = 15000, with poles at 1 kHz and 20 MHz
    gain, poles = 15000.0, (1e3, 20e6)
    values = {"first_farads": 1 / (2 * np.pi * poles[0] * 100e3), "second_farads": 1 / (2 * np.pi * poles[1] * 5e3),
              "sign": sign, "second_nodes": "0 sense" if sign == "negative" else "sense 0"}
    deck = TOY_LOOP.format(**values) + "\n".join(sources) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if sign == "positive":
        with pytest.raises(SystemExit) as stop:
            loop.main()
        assert stop.value.code != 0
        assert "not negative" in capsys.readouterr().err
        return
    loop.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    unity, margin = two_pole_margin(gain, poles)
    assert float(printed["loop_gain_db"]) == pytest.approx(20 * np.log10(gain), abs=0.05)
    assert float(printed["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=0.02)
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, abs=1.0)
