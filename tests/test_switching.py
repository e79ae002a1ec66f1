import numpy as np
import pytest

from lawn import switching
from lawn.data import MeasurementError

CELL, BASE, WIDTH = 16 * 7.65e-6, 970e-6, 200e-12
EDGES = (5.05e-9, 15.05e-9, 25.05e-9, 35.05e-9)
STOP = 40e-9


def clock(time, vdd=1.8):
    """The bench's clock: high from n 10 + 0.1 ns to n 10 + 5 ns, 100 ps edges."""
    corners, levels = [0], [0]
    for start in range(4):
        corners += [start * 10e-9 + 0.1e-9, start * 10e-9 + 5.0e-9, start * 10e-9 + 5.1e-9, start * 10e-9 + 10e-9]
        levels += [vdd, vdd, 0, 0]
    return np.interp(time, corners, levels)


def ramp(time, middle):
    """Raised cosine from 0 to 1, WIDTH long, through one half at middle."""
    phase = np.clip((time - middle) / WIDTH + 0.5, 0, 1)
    return (1 - np.cos(np.pi * phase)) / 2


def record(on, off, cell=CELL, seed=1, on_again=None, off_again=None):
    """Time, clock and the currents sunk from outp and outn, the cell on outp from EDGES[0] + on to EDGES[1] + off,
    and again from EDGES[2] + on_again to EDGES[3] + off_again (the first pair's delays unless given)."""
    on_again = on if on_again is None else on_again
    off_again = off if off_again is None else off_again
    steps = np.random.default_rng(seed).uniform(3e-12, 7e-12, 12000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time < STOP]
    time = np.append(time, STOP)
    share = (ramp(time, EDGES[0] + on) - ramp(time, EDGES[1] + off)
             + ramp(time, EDGES[2] + on_again) - ramp(time, EDGES[3] + off_again))
    return time, clock(time), BASE + cell * share, BASE + cell * (1 - share)


def test_known_delays_read_within_a_tenth_of_a_picosecond():
    time, level, outp, outn = record(412.3e-12, 287.6e-12)
    delays = switching.record_delays(time, level, outp)
    assert delays["on"] == pytest.approx(412.3e-12, abs=0.1e-12)
    assert delays["off"] == pytest.approx(287.6e-12, abs=0.1e-12)
    delays = switching.record_delays(time, level, outn, sign=-1)
    assert delays["on"] == pytest.approx(412.3e-12, abs=0.1e-12)


def test_swapped_edge_direction_fails():
    time, level, outp, outn = record(400e-12, 300e-12)
    with pytest.raises(MeasurementError):
        switching.record_delays(time, level, outn)
    with pytest.raises(MeasurementError):
        switching.record_delays(time, level, outp, sign=-1)


def test_half_a_cell_and_a_dead_cell_fail():
    for cell in (CELL / 2, 0.0):
        time, level, outp, _ = record(400e-12, 300e-12, cell=cell)
        with pytest.raises(MeasurementError):
            switching.record_delays(time, level, outp)


def test_current_that_never_crosses_its_middle_fails():
    time = np.linspace(0, 2e-9, 401)
    with pytest.raises(MeasurementError):
        switching.crossing(time, 0.4 * ramp(time, 1e-9), 0, 2e-9, 0.5, rising=True)
    with pytest.raises(MeasurementError):
        switching.crossing(time, ramp(time, 1e-9), 0, 2e-9, 0.5, rising=False)


def test_spread_is_largest_less_smallest_in_either_order():
    assert switching.spread([3e-12, 9e-12, 5e-12]) == pytest.approx(6e-12)
    assert switching.spread([9e-12, 3e-12, 5e-12]) == pytest.approx(6e-12)
    with pytest.raises(MeasurementError):
        switching.spread([3e-12])


@pytest.mark.parametrize("wide", ["on", "off"])
def test_worst_spread_takes_the_wider_edge_in_either_order(wide):
    steps = {"on": 2e-12, "off": 5e-12} if wide == "off" else {"on": 5e-12, "off": 2e-12}
    records = [record(400e-12 + index * steps["on"], 300e-12 - index * steps["off"], seed=index) for index in range(6)]
    worst, delays = switching.worst_spread(records)
    assert worst == pytest.approx(25e-12, abs=0.2e-12)
    assert len(delays["on"]) == 6


def source(time, depths, level=0.56, width=60e-12, at=250e-12):
    """The cell's common source node, dipping by depths[name] at that clock edge plus at, as a Gaussian."""
    value = np.full_like(time, level)
    for name, edge in zip(switching.EDGES, EDGES):
        value -= depths[name] * np.exp(-0.5 * ((time - edge - at) / width) ** 2)
    return value


DIPS = {"on": 0.05, "off": 0.12, "on_again": 0.04, "off_again": 0.11}


def write_records(folder, plain_step=3e-12):
    for index in range(len(switching.DROPS)):
        time, level, outp, outn = record(400e-12 + index * 0.5e-12, 300e-12, seed=index)
        _, _, plain_p, plain_n = record(300e-12 + index * plain_step, 250e-12, seed=index)
        vectors = [level, outp, outn, plain_p, plain_n, source(time, DIPS)]
        np.savetxt(folder / f"switching{index}.txt", np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_bench_files_give_the_figures(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switching.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_difference_ps"]) == pytest.approx(2.5, abs=0.1)
    assert float(printed["delay_difference_plain_ps"]) == pytest.approx(15, abs=0.1)
    assert float(printed["delay_on_ps"]) == pytest.approx(401.25, abs=0.1)
    assert float(printed["delay_off_ps"]) == pytest.approx(300, abs=0.1)
    assert float(printed["delay_history_ps"]) == pytest.approx(0, abs=0.1)
    assert float(printed["differential_delay_on_ps"]) == pytest.approx(401.25, abs=0.1)
    assert float(printed["differential_delay_off_ps"]) == pytest.approx(300, abs=0.1)
    assert float(printed["direction_difference_ps"]) == pytest.approx(102.5, abs=0.1)
    assert float(printed["source_dip_on_mv"]) == pytest.approx(50, abs=0.5)
    assert float(printed["source_dip_off_mv"]) == pytest.approx(120, abs=0.5)


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path)
    (tmp_path / "switching3.txt").unlink()
    assert switching.main() == 1
    write_records(tmp_path)
    (tmp_path / "switching5.txt").write_text("Error: no such vector clk\n")
    assert switching.main() == 1
    write_records(tmp_path)
    lines = (tmp_path / "switching2.txt").read_text().splitlines()
    (tmp_path / "switching2.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines))
    assert switching.main() == 1
    write_records(tmp_path)
    path = tmp_path / "switching4.txt"
    np.savetxt(path, np.loadtxt(path)[:, :-1])
    assert switching.main() == 1


def test_history_reads_the_turn_on_change_after_a_short_off():
    time, level, outp, outn = record(412.3e-12, 287.6e-12, on_again=400.0e-12)
    delays = switching.record_delays(time, level, outp)
    assert delays["on_again"] == pytest.approx(400.0e-12, abs=0.1e-12)
    assert delays["off_again"] == pytest.approx(287.6e-12, abs=0.1e-12)
    paired = {"on": [delays["on"], 300e-12], "on_again": [delays["on_again"], 301e-12]}
    assert switching.history(paired) == pytest.approx(12.3e-12, abs=0.1e-12)
    swapped = {"on": [300e-12, delays["on_again"]], "on_again": [301e-12, delays["on"]]}
    assert switching.history(swapped) == pytest.approx(12.3e-12, abs=0.1e-12)
    with pytest.raises(MeasurementError):
        switching.history({"on": [1e-10, 2e-10], "on_again": [1e-10]})


@pytest.mark.parametrize("on, off", [(412.3e-12, 398.1e-12), (398.1e-12, 412.3e-12)])
def test_differential_delays_and_their_direction_difference(on, off):
    time, level, outp, outn = record(on, off)
    delays = switching.differential_delays(time, level, outp, outn)
    assert delays["on"] == pytest.approx(on, abs=0.1e-12)
    assert delays["off"] == pytest.approx(off, abs=0.1e-12)
    paired = {name: [delays[name]] for name in switching.EDGES}
    assert switching.direction_difference(paired) == pytest.approx(14.2e-12, abs=0.2e-12)


def test_differential_delay_with_swapped_outputs_or_one_side_dead_fails():
    time, level, outp, outn = record(400e-12, 300e-12)
    with pytest.raises(MeasurementError):
        switching.differential_delays(time, level, outn, outp)
    with pytest.raises(MeasurementError):
        switching.differential_delays(time, level, outp, np.full_like(outp, BASE))


@pytest.mark.parametrize("order", [1, -1])
def test_direction_difference_takes_the_worst_level_and_pair_in_either_order(order):
    on = [400e-12, 401e-12, 402e-12][::order]
    off = [399e-12, 393e-12, 401e-12][::order]
    again = [400e-12, 400e-12, 400e-12]
    delays = {"on": on, "off": off, "on_again": again, "off_again": [403e-12, 400e-12, 400e-12][::order]}
    assert switching.direction_difference(delays) == pytest.approx(8e-12)
    delays["off_again"] = [389e-12, 400e-12, 400e-12][::order]
    assert switching.direction_difference(delays) == pytest.approx(11e-12)
    with pytest.raises(MeasurementError):
        switching.direction_difference({"on": on, "off": off[:2], "on_again": again, "off_again": again})


def test_source_dips_read_each_edge():
    time, level, _, _ = record(400e-12, 300e-12)
    dips = switching.source_dips(time, level, source(time, DIPS))
    for name in switching.EDGES:
        assert dips[name] == pytest.approx(DIPS[name], abs=0.5e-3)
    with pytest.raises(MeasurementError):
        switching.source_dips(time, level, np.full_like(time, 0.56))


@pytest.mark.parametrize("deeper", ["on", "off"])
def test_worst_source_dip_of_each_direction_in_either_order(deeper):
    records = []
    for index in range(3):
        time, level, outp, outn = record(400e-12, 300e-12, seed=index)
        depths = {"on": 0.03, "off": 0.03, "on_again": 0.03, "off_again": 0.03}
        if index == 1:
            depths[deeper] = 0.09
        if index == 2:
            depths[deeper + "_again"] = 0.07
        records.append((time, level, outp, outn, source(time, depths)))
    _, between, dip_on, dip_off = switching.directions(records)
    assert between == pytest.approx(100e-12, abs=0.2e-12)
    assert (dip_on, dip_off) == (pytest.approx(0.09, abs=0.5e-3), pytest.approx(0.03, abs=0.5e-3))[::1 if deeper == "on" else -1]
