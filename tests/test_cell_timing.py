import numpy as np
import pytest

from lawn import cell_timing, model
from lawn.data import MeasurementError

LSB = cell_timing.LSB_AMPS
BASE = 40e-6
DELAY = 780e-12


def clock(time, vdd=1.8):
    """The deck's clock: high from n 10 + 0.1 ns to n 10 + 5 ns, 100 ps edges."""
    period = 10e-9
    phase = np.mod(time, period)
    rising = np.clip(phase / 0.1e-9, 0, 1)
    falling = np.clip((phase - 5.0e-9) / 0.1e-9, 0, 1)
    return vdd * (rising - falling)


def grid(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(3e-12, 7e-12, int(stop / 4e-12))
    time = np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tanh_step(time, middle, tau=60e-12):
    return (1 + np.tanh((time - middle) / tau)) / 2


def synthetic(table, offsets, crowd=0.0, direction=0.0, held=None, factor=1.0, seed=1):
    """Time, clock and the currents sunk from outp and outn for one deck's table. Cell c switches DELAY +
    offsets[c] + direction / 2 (on) or - direction / 2 (off) after the clock edge, plus crowd per further
    unary-cell equivalent at that edge, plus held(cell, sign, hold) if given; factor scales every cell's current."""
    states, edges = cell_timing.schedule(table)
    time = grid(len(states) * 10e-9, seed)
    share = np.zeros((cell_timing.CELLS, len(time)))
    for sample, cells, sign, hold in edges:
        count = sum(cell_timing.UNITS[cell] for cell in cells) / 16
        for cell in cells:
            delay = DELAY + offsets[cell] + sign * direction / 2 + crowd * (count - 1)
            if held:
                delay += held(cell, sign, hold)
            share[cell] += sign * tanh_step(time, sample * 10e-9 + 5.05e-9 + delay)
    currents = factor * LSB * np.array(cell_timing.UNITS, float)[:, None]
    sunk_p = BASE + np.sum(currents * share, axis=0)
    sunk_n = BASE + np.sum(currents * (1 - share), axis=0)
    return time, clock(time), sunk_p, sunk_n


def write_records(folder, **changes):
    for name, table in cell_timing.DECKS.items():
        time, level, sunk_p, sunk_n = synthetic(table, **changes)
        np.savetxt(folder / f"{name}.txt", np.column_stack([time, level, time, sunk_p, time, sunk_n]))


OFFSETS = np.array([150e-12, 60e-12, 12e-12, -9e-12] + [0.1e-12 * (cell % 5) for cell in range(15)])


# one edge
@pytest.mark.parametrize("sign", [1, -1])
def test_a_tanh_step_reads_its_delay_by_area_and_at_half(sign):
    time = grid(12e-9)
    current = BASE + sign * 32 * LSB * tanh_step(time, 5.05e-9 + 812.3e-12, 150e-12)
    area, middle = cell_timing.edge_delay(time, current, 5.05e-9, sign * 32 * LSB)
    assert area == pytest.approx(812.3e-12, abs=0.1e-12)
    assert middle == pytest.approx(812.3e-12, abs=0.1e-12)


def test_a_step_with_a_slow_tail_lies_later_by_area_than_at_half():
    # a first-order approach from t0: the area centre lies at t0 + tau, the 50% point at t0 + tau ln 2
    time = grid(12e-9)
    t0, tau = 5.05e-9 + 300e-12, 200e-12
    current = BASE + 2 * LSB * (1 - np.exp(-np.clip(time - t0, 0, None) / tau))
    area, middle = cell_timing.edge_delay(time, current, 5.05e-9, 2 * LSB)
    assert area == pytest.approx(500e-12, abs=0.1e-12)
    assert middle == pytest.approx(300e-12 + tau * np.log(2), abs=0.1e-12)


@pytest.mark.parametrize("factor, sign", [(2.0, 1), (0.5, 1), (0.0, 1), (1.0, -1)])
def test_twice_half_a_dead_or_a_swapped_step_fails(factor, sign):
    time = grid(12e-9)
    current = BASE + factor * 32 * LSB * tanh_step(time, 5.05e-9 + 800e-12)
    with pytest.raises(MeasurementError):
        cell_timing.edge_delay(time, current, 5.05e-9, sign * 32 * LSB)


# schedule
def all_edges():
    return [edge for table in cell_timing.DECKS.values() for edge in cell_timing.schedule(table)[1]]


def test_schedule_has_every_cell_alone_both_histories_and_the_groups():
    edges = all_edges()
    alone = {(cells[0], sign) for _, cells, sign, _ in edges if len(cells) == 1}
    assert alone == {(cell, sign) for cell in range(19) for sign in (1, -1)}
    for cell in (11, 3):
        held = {(sign, hold) for _, cells, sign, hold in edges if cells == (cell,)}
        assert {(sign, hold) for sign in (1, -1) for hold in (1, 2, 8)} <= held
    groups = {(len(cells), sign) for _, cells, sign, _ in edges if len(cells) > 1}
    assert groups == {(size, sign) for size in (8, 15, 4) for sign in (1, -1)}
    assert set(next(cells for _, cells, _, _ in edges if len(cells) == 4)) == {0, 1, 2, 3}
    samples = sum(len(cell_timing.schedule(table)[0]) for table in cell_timing.DECKS.values())
    assert 60 <= samples <= 70


def test_the_reference_cell_is_the_switch_records_unary_cell():
    assert cell_timing.REFERENCE_CELL == model.UNARY_CELL


def test_deck_drives_every_cell_through_the_clock_buffer_at_the_step_limit():
    table = cell_timing.DECKS["cell_timing_b"]
    text = cell_timing.deck("header.spice", "cells.spice", "cell_timing_b", table)
    assert "xclock clk clkl clkd vddd 0 lawn_clock" in text and "set num_threads=1" in text
    assert all(f"xdriver{cell} d{cell} clkl gp{cell} gn{cell} vbh vdda 0 lawn_driver" in text for cell in range(19))
    assert "tran 2p 3e-07 0 5e-11" in text
    # d of cell 11 moves 1 ns after a rising clock edge, while the latch holds
    states, _ = cell_timing.schedule(table)
    lines = cell_timing.data_source(11, states)
    points = " ".join(line.removeprefix("+ ") for line in lines[1:-1]).rstrip(")").split()
    times = [float(word) for word in points[::2]][1:]
    assert times and all(np.mod(time, 10e-9) == pytest.approx(1e-9, abs=0.11e-9) for time in times)


# the whole record
def test_the_record_gives_each_cell_its_delay_and_the_crowd(tmp_path):
    write_records(tmp_path, offsets=OFFSETS, crowd=0.4e-12, direction=6e-12)
    figures, cell_delays, crowd = cell_timing.measure(tmp_path)
    unary = OFFSETS[4:]
    assert cell_delays == pytest.approx(OFFSETS - OFFSETS[11], abs=0.1e-12)
    # alone, binary cell 0 carries the crowd term of 1/16 of a unary cell less one
    assert figures["binary_offset_0_ps"] == pytest.approx((150e-12 - 0.4e-12 * 15 / 16 - unary.mean()) * 1e12, abs=0.1)
    assert crowd == pytest.approx(0.4e-12, abs=0.02e-12)
    assert figures["unary_spread_ps"] == pytest.approx(0.4, abs=0.1)
    assert figures["binary_offset_3_ps"] == pytest.approx((-9e-12 - 0.4e-12 / 2 - unary.mean()) * 1e12, abs=0.1)
    assert figures["history_ps"] == pytest.approx(0, abs=0.1)
    assert figures["binary_offset_50_0_ps"] == pytest.approx(figures["binary_offset_0_ps"], abs=0.1)


@pytest.mark.parametrize("late, early", [(30e-12, -50e-12), (-50e-12, 30e-12)])
def test_the_worst_binary_offset_is_the_largest_magnitude_in_either_order(tmp_path, late, early):
    offsets = np.zeros(19)
    offsets[0], offsets[2] = late, early
    write_records(tmp_path, offsets=offsets)
    figures, _, _ = cell_timing.measure(tmp_path)
    assert figures["binary_offset_ps"] == pytest.approx(50, abs=0.1)
    assert (figures["binary_offset_0_ps"], figures["binary_offset_2_ps"]) == pytest.approx((late * 1e12, early * 1e12), abs=0.1)


@pytest.mark.parametrize("first, second", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_history_is_the_worse_of_the_two_cells_in_either_order(tmp_path, first, second):
    def held(cell, sign, hold):
        return {11: first, 3: second}.get(cell, 0.0) if hold == 8 and sign < 0 else 0.0

    write_records(tmp_path, offsets=np.zeros(19), held=held)
    figures, _, _ = cell_timing.measure(tmp_path)
    assert figures["history_ps"] == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("low, high", [(4, 9), (9, 4)])
def test_unary_spread_in_either_order(low, high):
    delays = np.full(19, 700e-12)
    delays[low], delays[high] = 699e-12, 702e-12
    spread, offsets = cell_timing.spread_and_offsets(delays)
    assert spread == pytest.approx(3e-12)
    assert offsets == pytest.approx(np.full(4, 700e-12 - delays[4:].mean()))


def test_a_record_at_twice_the_current_fails(tmp_path):
    write_records(tmp_path, offsets=np.zeros(19), factor=2.0)
    with pytest.raises(MeasurementError):
        cell_timing.measure(tmp_path)


def test_each_edge_is_checked_against_the_cells_own_currents(tmp_path):
    write_records(tmp_path, offsets=np.zeros(19), factor=2.0)
    figures, _, _ = cell_timing.measure(tmp_path, 2 * LSB * np.array(cell_timing.UNITS, float))
    assert figures["unary_spread_ps"] == pytest.approx(0, abs=0.1)
    write_records(tmp_path, offsets=np.zeros(19))
    with pytest.raises(MeasurementError):
        cell_timing.measure(tmp_path, 2 * LSB * np.array(cell_timing.UNITS, float))
    with pytest.raises(MeasurementError):
        cell_timing.measure(tmp_path, np.ones(18))


def test_a_missing_garbled_or_short_record_fails(tmp_path):
    write_records(tmp_path, offsets=np.zeros(19))
    path = tmp_path / "cell_timing_b.txt"
    table = np.loadtxt(path)
    np.savetxt(path, table[: len(table) // 2])
    with pytest.raises(MeasurementError):
        cell_timing.measure(tmp_path)
    path.write_text("0 1.8 0 x 0 1e-4\n")
    with pytest.raises(MeasurementError):
        cell_timing.measure(tmp_path)
    path.unlink()
    with pytest.raises(MeasurementError):
        cell_timing.measure(tmp_path)


def test_too_few_groups_give_no_crowd_slope():
    edges = [cell_timing.Edge((4, 5), 1, None, 780e-12, 780e-12)]
    with pytest.raises(MeasurementError):
        cell_timing.crowd_slope(edges, {(4, 1): 780e-12, (5, 1): 780e-12})
