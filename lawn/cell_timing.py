"""Cell-timing bench: each cell's own switching delay, its memory of earlier samples and the crowd at its edge."""

import os
import subprocess
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lawn import levels, stimulus
from lawn.data import MeasurementError, columns
from lawn.switching import AFTER, BEFORE, falling_edges
from lawn.waveform import crossing, mean_between

CELLS = 19
BINARY = 4
UNITS = [1, 2, 4, 8] + [16] * 15
UNARY = range(BINARY, CELLS)
FULL_SCALE_MA = 2.0
LSB_AMPS = FULL_SCALE_MA * 1e-3 / 255

# the unary cell of the model's switch record, which the others are timed against, and the binary cell of 8 units
REFERENCE_CELL, BINARY_CELL = 11, 3

# Each deck starts with two quiet samples, then has one move a sample: the cells that toggle at that sample's
# falling clock edge. One cell toggles at HISTORY_TOGGLES, so that it turns on and off after holds of 1, 1, 2,
# 2, 8, 8 and 1 samples; the other moves fill FREE_PAIRS, on at the first and off at the second.
WARM_UP = 2
HISTORY_TOGGLES = (0, 1, 2, 4, 6, 14, 22, 23)
FREE_PAIRS = ((3, 5), (7, 8), (9, 10), (11, 12), (13, 15), (16, 17), (18, 19), (20, 21), (24, 25), (26, 27))
HOLDS = (1, 2, 8)

# crowd groups: unary cells 4 to 10 and 12 (cell 11 keeps its own history meanwhile), all 15, and the binary cells
UNARY_EIGHT = (4, 5, 6, 7, 8, 9, 10, 12)
UNARY_ALL = tuple(UNARY)
BINARY_ALL = (0, 1, 2, 3)

# Against a 20 ps step limit, 50 ps moved the unary cells' delays by under 0.03 ps and the binary offsets by up
# to 5.8 ps (cell 0 at ss_cold, 1.6 ps at ff_hot), in half the CPU. At 100 ps the unary spread read 3.6 ps at
# ff_hot against 0.80 ps.
STEP_LIMIT = 50e-12


class Edge(NamedTuple):
    cells: tuple
    sign: int
    hold: int | None
    area: float
    middle: float


def moves(history_cell, pairs):
    table = [()] * (FREE_PAIRS[-1][1] + 1)
    for index in HISTORY_TOGGLES:
        table[index] = (history_cell,)
    for (on, off), cells in zip(FREE_PAIRS, pairs):
        table[on] = table[off] = cells
    return table


DECKS = {
    "cell_timing_a": moves(BINARY_CELL, [(4,), (5,), (6,), (7,), (8,), (9,), (10,), (12,), (13,), BINARY_ALL]),
    "cell_timing_b": moves(REFERENCE_CELL, [(0,), (1,), (2,), UNARY_EIGHT, (14,), (15,), (16,), (17,), (18,), UNARY_ALL]),
}


def schedule(table):
    """The state of every cell in each sample, all off at first, and one entry an edge that toggles cells:
    (sample, cells, sign, hold). sign is +1 for cells turning on; hold counts the samples since the cells last
    toggled, None if they never did."""
    state = np.zeros(CELLS, bool)
    last = np.full(CELLS, -1)
    states = [state.copy() for _ in range(WARM_UP)]
    edges = []
    for sample, cells in enumerate(table, start=WARM_UP):
        if cells:
            cells = list(cells)
            if len(set(state[cells])) != 1:
                raise ValueError(f"the cells {cells} toggle from different states")
            holds = [int(sample - last[cell]) if last[cell] >= 0 else None for cell in cells]
            hold = holds[0] if len(set(holds)) == 1 else None
            edges.append((sample, tuple(cells), -1 if state[cells[0]] else 1, hold))
            state[cells] = ~state[cells]
            last[cells] = sample
        states.append(state.copy())
    return np.array(states), edges


def data_source(cell, states):
    """A driver's d from a 50 ohm PWL source: each sample's state, moved 1 ns after the rising clock edge before
    the falling edge that latches it, while the latch holds."""
    column = states[:, cell]
    points = [(0.0, column[0])]
    for sample in range(1, len(column)):
        if column[sample] != column[sample - 1]:
            start = sample * stimulus.PERIOD + 1e-9
            points += [(start, column[sample - 1]), (start + stimulus.EDGE, column[sample])]
    pairs = [f"{time:.6e} {'{vdd}' if level else 0}" for time, level in points]
    lines = [f"vd{cell} d{cell}_source 0 pwl("] + ["+ " + " ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
    lines[-1] += ")"
    return lines + [f"rd{cell} d{cell}_source d{cell} {stimulus.SOURCE_OHMS}"]


def deck(header, netlist, name, table):
    """lawn_clock, the 19 drivers with lawn_dac's wire loads and decoupling, the bias at trim 16 and the core,
    the outputs held 0.1 V under vdda through ammeters; the drivers' d follow table."""
    states, _ = schedule(table)
    lines = [f"* LAWN cell timing: {name}", f".include {header}", f".include {netlist}", ""]
    lines += ["vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}"] + stimulus.clock_source() + stimulus.static_sources(16)
    lines += ["xclock clk clkl clkd vddd 0 lawn_clock", "cclkl clkl 0 20f $ estimated wire load", ""]

    lines += ["* drivers, d moving 1 ns after the rising clock edge"]
    for cell in range(CELLS):
        lines += data_source(cell, states)
        lines += [f"xdriver{cell} d{cell} clkl gp{cell} gn{cell} vbh vdda 0 lawn_driver",
                  f"cgp{cell} gp{cell} 0 4f", f"cgn{cell} gn{cell} 0 4f"]
    lines += ["", "xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias"]
    gates = " ".join(f"gp{cell}" for cell in range(CELLS)) + " " + " ".join(f"gn{cell}" for cell in range(CELLS))
    lines += [f"xcore {gates} vbn vbc vbs outp outn 0 lawn_core", ""]

    lines += ["* held outputs",
              "vholdp vdda outp_hold 0.1", "vholdn vdda outn_hold 0.1", "vmeasp outp_hold outp 0", "vmeasn outn_hold outn 0", ""]
    lines += ["* supply decoupling as in lawn_dac",
              "xdecapa0 0 vdda 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58",
              "xdecapa1 0 vdda 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58",
              "xdecapd0 0 vddd 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58", ""]
    control = [".control", "set num_threads=1", "save v(clk) i(vmeasp) i(vmeasn)",
               f"tran 2p {len(states) * stimulus.PERIOD:.4g} 0 {STEP_LIMIT:.3g}",
               f"wrdata {name}.txt v(clk) i(vmeasp) i(vmeasn)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(folder, name, text):
    """Write and run one deck in folder; its log beside it. Returns the CPU seconds of that ngspice alone, so
    that decks running side by side each count their own."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # reaped here for its own usage, so Popen is given the status it can no longer wait for
    process.returncode = code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise MeasurementError(f"ngspice exited with {code} on {name}.sp; see {name}.log")
    return usage.ru_utime + usage.ru_stime


def simulate(folder, header, netlist, side_by_side=True):
    """Both decks, side by side or one after the other, one ngspice thread each. Returns the CPU seconds of both
    and the wall seconds."""
    start = clock_time.monotonic()
    with ThreadPoolExecutor(len(DECKS) if side_by_side else 1) as pool:
        runs = [pool.submit(run_deck, folder, name, deck(header, netlist, name, table)) for name, table in DECKS.items()]
        cpu = sum(run.result() for run in runs)
    return cpu, clock_time.monotonic() - start


def edge_delay(time, current, edge, step):
    """Area and 50% delays of a step of the differential current from the clock edge, in s.

    The area delay is where an ideal step of the same size would leave the same area, the integral of
    (I_after - I) from the end of the before window over the level change. step is the change expected, in A;
    the change found must have its sign and lie within the window that the levels module allows a full scale.
    """
    before = mean_between(time, current, edge + BEFORE[0], edge + BEFORE[1])
    after = mean_between(time, current, edge + AFTER[0], edge + AFTER[1])
    change = after - before
    levels.check_full_scale(FULL_SCALE_MA * change / step)
    start, stop = edge + BEFORE[1], edge + AFTER[1]
    area = (after - mean_between(time, current, start, stop)) * (stop - start)
    middle = crossing(time, current, edge, edge + AFTER[0], (before + after) / 2, change > 0)
    return start + area / change - edge, middle - edge


def record_delays(time, clock, sunk_p, sunk_n, table, currents):
    """An Edge for every edge of one deck's record that toggles cells, in the order of schedule; currents holds
    each cell's current in A, which sets the step expected of an edge."""
    time, clock, sunk_p, sunk_n = (np.asarray(array, float) for array in (time, clock, sunk_p, sunk_n))
    if not time.shape == clock.shape == sunk_p.shape == sunk_n.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the cell-timing record needs one time point per value, in order")
    states, edges = schedule(table)
    clock_edges = falling_edges(time, clock)
    if len(clock_edges) != len(states):
        raise MeasurementError(f"the cell-timing record holds {len(clock_edges)} falling clock edges, not {len(states)}")
    difference = sunk_p - sunk_n
    found = []
    for sample, cells, sign, hold in edges:
        step = sign * 2 * sum(currents[cell] for cell in cells)
        found.append(Edge(cells, sign, hold, *edge_delay(time, difference, clock_edges[sample], step)))
    return found


def alone_delays(edges, kind="area"):
    """Each cell's first turn-on and first turn-off alone, as {(cell, sign): delay}, and the mean of the two for
    each of the 19 cells. kind is "area" or "middle", the 50% delay."""
    first = {}
    for edge in edges:
        if len(edge.cells) == 1:
            first.setdefault((edge.cells[0], edge.sign), getattr(edge, kind))
    missing = sorted({cell for cell in range(CELLS) for sign in (1, -1) if (cell, sign) not in first})
    if missing:
        raise MeasurementError(f"the record has no edge of cells {missing} alone in both directions")
    return first, np.array([(first[(cell, 1)] + first[(cell, -1)]) / 2 for cell in range(CELLS)])


def history(edges, cell):
    """Largest change of one cell's area delay with its hold (1, 2 or 8 samples), in either direction, in s."""
    changes = []
    for sign in (1, -1):
        held = [edge for edge in edges if edge.cells == (cell,) and edge.sign == sign and edge.hold in HOLDS]
        if {edge.hold for edge in held} != set(HOLDS):
            raise MeasurementError(f"cell {cell} does not turn {'on' if sign > 0 else 'off'} after every hold of {HOLDS}")
        areas = [edge.area for edge in held]
        changes.append(max(areas) - min(areas))
    return max(changes)


def crowd_slope(edges, alone):
    """Shift of every switching cell per further unary-cell equivalent switching at the same edge, in s.

    The model shifts a cell by the slope times the equivalents at its edge less one, a binary cell of n units
    counting n/16, so a cell alone is shifted too. A group's excess is its area delay less its cells' own delays
    in the same direction, each weighted by its units, and its count is its equivalents less the weighted mean
    of its cells' own. The slope is fitted through zero over both directions alike, so that an offset between
    the directions cancels.
    """
    counts, excesses = [], []
    for edge in edges:
        if len(edge.cells) > 1:
            units = np.array([UNITS[cell] for cell in edge.cells], float)
            own = np.array([alone[(cell, edge.sign)] for cell in edge.cells])
            counts.append(units.sum() / 16 - np.sum(units * units / 16) / units.sum())
            excesses.append(edge.area - np.sum(units * own) / units.sum())
    counts = np.array(counts)
    if np.count_nonzero(counts >= 1) < 2:
        raise MeasurementError("the record holds too few groups of unary cells for a crowd slope")
    return np.sum(counts * np.array(excesses)) / np.sum(counts ** 2)


def spread_and_offsets(delays):
    """Largest less smallest of the unary cells' delays, and each binary cell's delay less the unary mean, in s."""
    delays = np.asarray(delays, float)
    if delays.shape != (CELLS,) or not np.all(np.isfinite(delays)):
        raise MeasurementError(f"a spread needs {CELLS} finite delays")
    unary = delays[BINARY:]
    return unary.max() - unary.min(), delays[:BINARY] - unary.mean()


def measure(folder, currents=None):
    """The figures of the decks' records in folder, the model's delay offset of each cell and the crowd slope.

    currents are the cells' own currents in A, as the model's cell staircase measures them, so that each edge is
    checked against its own cells rather than their nominal weights. Without them the nominal weights stand in.

    A cell's delay is the mean of its two directions. Its offset is that delay less the reference cell's, less
    the crowd term that the model adds to a binary cell alone, so that the model gives back the delay found.
    """
    if currents is None:
        currents = LSB_AMPS * np.array(UNITS, float)
    currents = np.asarray(currents, float)
    if currents.shape != (CELLS,) or not np.all(currents > 0):
        raise MeasurementError(f"the cell-timing record needs {CELLS} positive cell currents")
    edges = []
    for name, table in DECKS.items():
        edges += record_delays(*columns(Path(folder) / f"{name}.txt", 3), table, currents)
    alone, area = alone_delays(edges)
    _, middle = alone_delays(edges, "middle")
    spread, offsets = spread_and_offsets(area)
    spread_middle, offsets_middle = spread_and_offsets(middle)
    crowd = crowd_slope(edges, alone)
    figures = {"unary_spread_ps": spread * 1e12, "binary_offset_ps": np.max(np.abs(offsets)) * 1e12}
    figures.update({f"binary_offset_{cell}_ps": offset * 1e12 for cell, offset in enumerate(offsets)})
    figures["history_ps"] = max(history(edges, cell) for cell in (REFERENCE_CELL, BINARY_CELL)) * 1e12
    figures["crowd_ps_per_cell"] = crowd * 1e12
    figures["unary_spread_50_ps"] = spread_middle * 1e12
    figures.update({f"binary_offset_50_{cell}_ps": offset * 1e12 for cell, offset in enumerate(offsets_middle)})
    cell_delays = area - area[REFERENCE_CELL] - crowd * (np.array(UNITS) / 16 - 1)
    return figures, cell_delays, crowd
