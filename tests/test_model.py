from pathlib import Path

import numpy as np
import pytest

from lawn import data, model, spectrum
from lawn.data import MeasurementError

UNIT = model.UNIT_AMPS
CASES = Path(__file__).parent / "cases"


def ideal_parameters(**changes):
    parameters = {"vdd": 1.8, "r_load": 100.0, "c_load": 1e-12, "tau": 1e-12, "e_glitch": 0.0, "t_glitch": 50e-12,
                  "tau_binary": 1e-12, "e_glitch_binary": 0.0, "t_glitch_binary": 50e-12, "t_direction": 0.0, "t_crowd": 0.0, "delay_count": 1, "delay_drop_0": 0.0, "delay_time_0": 0.0}
    parameters.update({f"i_cell_{cell}": (2 ** cell if cell < 4 else 16) * 2e-3 / 255 for cell in range(19)})
    parameters.update({f"t_cell_{cell}": 0.0 for cell in range(19)})
    parameters.update(changes)
    return parameters


def edge(rising, delay, tau, glitch, t_glitch, base=-50e-6, half=UNIT, step=2e-12):
    time = np.arange(0, 4e-9, step)
    clock_edge = 1e-9
    sign = 1 if rising else -1
    current = model.edge_shape(time, base, sign * half, clock_edge + delay, tau, sign * glitch * half, t_glitch)
    return time, current, clock_edge


# glitch shape
def test_glitch_shape_area_is_the_integral_of_its_magnitude():
    x = np.linspace(-2e-9, 2e-9, 400001)
    numeric = np.trapezoid(np.abs(model.glitch_shape(x, 80e-12)), x)
    assert model.glitch_shape_area(80e-12) == pytest.approx(numeric, rel=1e-4)


# edge fit
@pytest.mark.parametrize("rising", [True, False])
def test_edge_fit_recovers_a_known_edge(rising):
    time, current, clock_edge = edge(rising, 412e-12, 30e-12, 0.3, 120e-12)
    found = model.fit_edge(time, current, clock_edge, rising)
    assert found["delay"] == pytest.approx(412e-12, abs=0.05e-12)
    assert found["tau"] == pytest.approx(30e-12, rel=0.01)
    assert found["glitch"] == pytest.approx(0.3, rel=0.01)
    assert found["t_glitch"] == pytest.approx(120e-12, rel=0.01)
    assert found["half_step"] == pytest.approx((1 if rising else -1) * UNIT, rel=1e-3)


def test_edge_fit_converges_on_the_binary_cells_slow_tail():
    time, current = data.load(CASES / "model_binary_edge_ff_hot.txt").T
    found = model.fit_edge(time, current, 0.0, False)
    assert 450e-12 < found["delay"] < 550e-12
    assert found["half_step"] == pytest.approx(-UNIT / 2, rel=0.25)


def test_edge_fit_of_the_wrong_direction_fails():
    time, current, clock_edge = edge(True, 412e-12, 30e-12, 0.3, 120e-12)
    with pytest.raises(MeasurementError):
        model.fit_edge(time, current, clock_edge, False)


def test_edge_fit_of_a_flat_record_fails():
    time = np.arange(0, 4e-9, 2e-12)
    with pytest.raises(MeasurementError):
        model.fit_edge(time, np.full_like(time, 1e-4), 1e-9, True)


# switching parameters
def fits(on, off, binary_on, binary_off, glitch=0.2):
    def one(delay, scale=1.0):
        return {"delay": delay, "tau": 20e-12 * scale, "glitch": glitch * scale, "t_glitch": 100e-12 * scale,
                "half_step": UNIT, "rms": 0.0}
    levels = []
    for shift in (0.0, 1e-12, 3e-12):
        levels.append({("unary", 1): one(on + shift), ("unary", -1): one(off + shift),
                       ("binary", 1): one(binary_on + shift, 0.5), ("binary", -1): one(binary_off + shift, 0.5)})
    return levels


def test_switching_parameters_keep_their_signs_in_both_orders():
    first = model.switch_parameters(fits(600e-12, 590e-12, 580e-12, 570e-12))
    second = model.switch_parameters(fits(590e-12, 600e-12, 620e-12, 630e-12))
    assert first["t_direction"] == pytest.approx(10e-12)
    assert "t_binary" not in first
    assert second["t_direction"] == pytest.approx(-10e-12)
    assert [first[f"delay_time_{index}"] for index in range(3)] == pytest.approx([595e-12, 596e-12, 598e-12])
    assert first["e_glitch"] == pytest.approx(0.2 * 100 * model.glitch_shape_area(100e-12) * UNIT)
    assert first["tau_binary"] == pytest.approx(10e-12)
    assert first["e_glitch_binary"] == pytest.approx(0.1 * 100 * model.glitch_shape_area(50e-12) * UNIT)


# cell currents
def sweep(cells):
    points, total = [], 0.0
    base = 6e-6
    for code in model.CELL_CODES + [255]:
        on = [cell for cell in range(4) if code >> cell & 1] + [4 + index for index in range(code // 16)]
        outp = base + sum(cells[cell] for cell in on)
        outn = base + sum(cells) - sum(cells[cell] for cell in on)
        points.append((code, outp, outn))
    return points


def test_cell_currents_are_read_from_the_codes_that_turn_them_on():
    cells = [(2 ** cell if cell < 4 else 16) * 7.6e-6 * (1 + 0.001 * cell) for cell in range(19)]
    assert model.cell_currents(sweep(cells)) == pytest.approx(cells, rel=1e-9)


def test_cell_currents_with_a_missing_code_or_a_dead_array_fail():
    cells = [(2 ** cell if cell < 4 else 16) * 7.6e-6 for cell in range(19)]
    with pytest.raises(MeasurementError):
        model.cell_currents(sweep(cells)[:-1])
    with pytest.raises(MeasurementError):
        model.cell_currents(sweep([current / 10 for current in cells]))


def test_echoed_lines_must_be_numbers():
    assert model.echoed("x\ncell_code 1 2e-6 3\n", "cell_code", 3) == [(1.0, 2e-6, 3.0)]
    with pytest.raises(MeasurementError):
        model.echoed("cell_code 1 two 3\n", "cell_code", 3)
    with pytest.raises(MeasurementError):
        model.echoed("nothing here\n", "cell_code", 3)


# ideal output and residual
def fine_ideal(codes, starts, time_constant, step=1e-12):
    time = np.arange(0, starts[-1] + 2 * (starts[1] - starts[0]), step)
    value = np.full_like(time, float(codes[0]))
    for start, before, after in zip(starts[1:], codes[:-1], codes[1:]):
        inside = time >= start
        value[inside] += (after - before) * (1 - np.exp(-(time[inside] - start) / time_constant))
    return time, value


def test_ideal_boxcar_matches_a_fine_rc_waveform():
    codes = [3, 200, 17, 255, 0]
    starts = 10e-9 * np.arange(5) + 5e-9
    time, value = fine_ideal(codes, starts, 100e-12)
    edges = starts[0] + 10e-9 / 16 * np.arange(4 * 16 + 1)
    expected = spectrum.boxcar(time, value, starts[0], 10e-9, 4)
    assert model.ideal_boxcar(codes, starts, 100e-12, edges) == pytest.approx(expected, abs=1e-3)


def test_residual_reads_a_known_spur_and_ignores_gain_offset_and_delay():
    samples, carrier, warm_up = 64, 3, 8
    tone = spectrum.tone_codes(samples, carrier)
    codes = np.concatenate([tone[-warm_up:], tone])
    starts = 10e-9 * np.arange(len(codes)) + 5e-9
    time, value = fine_ideal(codes, starts + 330e-12, 100e-12)
    output = 0.7e-3 * value - 0.1
    clean = model.residual_dbc(time, output, codes, starts, 100e-12, warm_up, samples, carrier)
    assert clean > 100
    spur = 0.7e-3 * 127.5 * 10 ** (-60 / 20) * np.cos(2 * np.pi * 11 * (time - starts[warm_up]) / (samples * 10e-9))
    spurred = model.residual_dbc(time, output + spur, codes, starts, 100e-12, warm_up, samples, carrier)
    assert spurred == pytest.approx(60, abs=0.5)
    assert model.residual_dbc(time, output + 2 * spur, codes, starts, 100e-12, warm_up, samples, carrier) == pytest.approx(54, abs=0.5)


def test_residual_of_an_inverted_output_fails():
    samples, carrier, warm_up = 64, 3, 8
    tone = spectrum.tone_codes(samples, carrier)
    codes = np.concatenate([tone[-warm_up:], tone])
    starts = 10e-9 * np.arange(len(codes)) + 5e-9
    time, value = fine_ideal(codes, starts + 330e-12, 100e-12)
    with pytest.raises(MeasurementError):
        model.residual_dbc(time, -value, codes, starts, 100e-12, warm_up, samples, carrier)


# the model in Icarus
def tone_codes():
    tone = spectrum.tone_codes(64, 3)
    return np.concatenate([tone[-8:], tone])


def test_ideal_model_plays_the_quantization_floor(tmp_path):
    model.write_parameters(tmp_path / "ideal.txt", ideal_parameters())
    codes = tone_codes()
    time, difference, _ = model.run_model(tmp_path, codes, tmp_path / "ideal.txt", "ideal")
    sfdr, floor = model.model_sfdr(time, difference, codes, 8, 64, 3)
    assert sfdr == pytest.approx(floor, abs=0.3)
    # settled level of the last code: (2 code - 255) I_LSB on 100 ohm
    assert difference[-1] == pytest.approx((2 * codes[-1] - 255) * 2e-3 / 255 * 100, rel=1e-4)


def glitch_area(tmp_path, codes, **changes):
    """Area of the model's differential output with the given glitch, less the same run without it."""
    runs = []
    for name, glitch in (("plain", {}), ("glitch", changes)):
        parameters = ideal_parameters(c_load=1e-15, t_glitch=400e-12, t_glitch_binary=400e-12, delay_time_0=1e-9, **glitch)
        model.write_parameters(tmp_path / f"{name}.txt", parameters)
        time, difference, _ = model.run_model(tmp_path, codes, tmp_path / f"{name}.txt", name)
        runs.append((time, difference))
    grid = np.arange(10e-9, 40e-9, 1e-12)
    return np.trapezoid(np.abs(np.interp(grid, *runs[1]) - np.interp(grid, *runs[0])), grid)


@pytest.mark.parametrize("energy", [2e-12, -2e-12])
def test_model_glitch_area_is_e_glitch(tmp_path, energy):
    assert glitch_area(tmp_path, [0, 0, 16, 16, 16], e_glitch=energy) == pytest.approx(2e-12, rel=0.03)


def test_binary_cells_take_their_own_glitch_scaled_by_their_current(tmp_path):
    assert glitch_area(tmp_path, [0, 0, 8, 8, 8], e_glitch_binary=2e-12) == pytest.approx(1e-12, rel=0.03)
    assert glitch_area(tmp_path, [0, 0, 8, 8, 8], e_glitch=2e-12) == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("text", ["", "vdd 1.8\n", "vdd one\n", None])
def test_model_stops_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "parameters.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        model.run_model(tmp_path, tone_codes(), path, "bad")


def test_model_stops_on_a_parameter_set_twice(tmp_path):
    model.write_parameters(tmp_path / "twice.txt", ideal_parameters())
    text = (tmp_path / "twice.txt").read_text()
    (tmp_path / "twice.txt").write_text(text + "tau 2e-12\n")
    with pytest.raises(MeasurementError):
        model.run_model(tmp_path, tone_codes(), tmp_path / "twice.txt", "twice")


# each cell's own delay and the crowd term
def step_times(tmp_path, codes, name, **changes):
    """Middle crossing of each step of the model's output after the falling edge that plays it, one a code change."""
    parameters = ideal_parameters(c_load=1e-15, tau=50e-12, tau_binary=50e-12, delay_time_0=1e-9, **changes)
    model.write_parameters(tmp_path / f"{name}.txt", parameters)
    time, difference, _ = model.run_model(tmp_path, codes, tmp_path / f"{name}.txt", name)
    times = []
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        before, after = ((2 * code - 255) * 2e-3 / 255 * 100 for code in (codes[index - 1], codes[index]))
        start = model.model_start(index)
        inside = (time >= start) & (time <= start + 5e-9)
        t, v = time[inside], (difference[inside] - (before + after) / 2) * np.sign(after - before)
        past = np.argmax(v > 0)
        assert past > 0 and v[-1] > 0
        times.append(t[past - 1] - v[past - 1] * (t[past] - t[past - 1]) / (v[past] - v[past - 1]) - start)
    return np.array(times)


def test_a_late_unary_cell_moves_its_own_step_and_no_other(tmp_path):
    # cells 4, 5 and 6 turn on one at a time, then binary cell 0; then 6, 0 and 5 turn off one at a time
    codes = [0, 0, 16, 16, 32, 32, 48, 48, 49, 49, 33, 33, 32, 32, 16, 16]
    plain = step_times(tmp_path, codes, "plain")
    late = step_times(tmp_path, codes, "late", t_cell_5=100e-12)
    assert plain == pytest.approx(1e-9, abs=1e-12)
    assert late - plain == pytest.approx([0, 100e-12, 0, 0, 0, 0, 100e-12], abs=0.5e-12)


def test_late_and_early_cells_in_both_orders(tmp_path):
    codes = [0, 0, 16, 16, 32, 32, 0, 0]
    plain = step_times(tmp_path, codes, "plain")
    first = step_times(tmp_path, codes, "first", t_cell_4=30e-12, t_cell_5=-20e-12)
    second = step_times(tmp_path, codes, "second", t_cell_4=-20e-12, t_cell_5=30e-12)
    assert (first - plain)[:2] == pytest.approx([30e-12, -20e-12], abs=0.5e-12)
    assert (second - plain)[:2] == pytest.approx([-20e-12, 30e-12], abs=0.5e-12)


def test_crowd_moves_a_step_of_eight_unary_cells_by_seven_times_t_crowd(tmp_path):
    # 8 unary cells on and off, one unary cell on and off, binary cell 3 (half a unary cell) on and off
    codes = [0, 0, 128, 128, 0, 0, 16, 16, 0, 0, 8, 8, 0, 0]
    plain = step_times(tmp_path, codes, "plain")
    crowded = step_times(tmp_path, codes, "crowded", t_crowd=10e-12)
    assert crowded - plain == pytest.approx([70e-12, 70e-12, 0, 0, -5e-12, -5e-12], abs=0.5e-12)


def test_model_stops_on_a_file_without_a_cell_delay(tmp_path):
    model.write_parameters(tmp_path / "missing.txt", ideal_parameters())
    text = (tmp_path / "missing.txt").read_text()
    (tmp_path / "missing.txt").write_text("".join(line for line in text.splitlines(True) if not line.startswith("t_cell_5 ")))
    assert "t_cell_5" in text
    with pytest.raises(MeasurementError):
        model.run_model(tmp_path, tone_codes(), tmp_path / "missing.txt", "missing")
    assert "lacks t_cell_5" in (tmp_path / "missing.log").read_text()


def test_model_stops_on_the_single_binary_offset_it_no_longer_takes(tmp_path):
    model.write_parameters(tmp_path / "old.txt", ideal_parameters(t_binary=0.0))
    with pytest.raises(MeasurementError):
        model.run_model(tmp_path, tone_codes(), tmp_path / "old.txt", "old")


def test_timing_parameters_name_every_cell_and_the_crowd():
    delays = [1e-12 * cell for cell in range(19)]
    parameters = model.timing_parameters(delays, 2e-12)
    assert [parameters[f"t_cell_{cell}"] for cell in range(19)] == delays
    assert parameters["t_crowd"] == 2e-12 and len(parameters) == 20


@pytest.mark.parametrize("delays, crowd", [([0.0] * 18, 0.0), ([0.0] * 20, 0.0), ([0.0] * 18 + [np.nan], 0.0), ([0.0] * 19, np.inf)])
def test_timing_parameters_with_a_wrong_count_or_a_non_number_fail(delays, crowd):
    with pytest.raises(MeasurementError):
        model.timing_parameters(delays, crowd)
