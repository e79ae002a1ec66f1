"""Model bench: block simulations of the cells and their timing, the model's parameters fitted to them, and the model's spectrum."""

import os
import subprocess
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from lawn import cell_timing, levels, linearity, spectrum, stimulus, switching
from lawn.cell_timing import run_deck
from lawn.data import MeasurementError, columns, figure, load

ROOT = Path(__file__).resolve().parent.parent
CELLS = 19
BINARY = 4
UNIT_AMPS = 16 * 2e-3 / 255

# the cell toggled in the transient (unary cell 7, quad 11, as in the switching bench) and the binary cell of 8 units
UNARY_CELL, BINARY_CELL = 11, 3

# outp's drop under vdda at each level, outn dropping by the rest of SWING, the full scale on 100 ohm
DROPS = (0.0, 0.1, 0.2)
SWING = 0.2
PERIOD = 10e-9

# One record steps the outputs through the levels between edges. At each level the unary cell turns on at one
# falling clock edge and off at the next; at the middle level the binary cell then does the same.
EDGES = [(0, "unary", 1), (0, "unary", -1), (1, "unary", 1), (1, "unary", -1), (1, "binary", 1), (1, "binary", -1),
         (2, "unary", 1), (2, "unary", -1)]
BINARY_LEVEL = 1

# codes that turn the cells on one at a time: the binary cells alone, then the unary cells in turn
CELL_CODES = [0, 1, 2, 4, 8] + [16 * count for count in range(1, 16)]

# Those codes and 255, each held as long as the linearity bench holds a unary step, in one transient.
CELLS_STAIRCASE = CELL_CODES + [255]
CELL_HOLD = 200e-9

# the tone of the model bench
SAMPLES, CARRIER, WARM_UP = 4096, 1843, 8

# fitted edge window, from the clock edge
FIT_WINDOW = (-0.3e-9, 2.5e-9)

# The binary cell's slow tail after its edge leaves the glitch terms a shallow valley to walk along. Its falling
# edge at ff_hot needed 3411 evaluations, more than least_squares' default of 600 for six parameters.
FIT_EVALUATIONS = 10000


def bias_lines():
    """Bias generator at trim 16, reference 0.600 V through 1 kohm."""
    lines = ["vdda vdda 0 {vdd}", "vref vref_source 0 0.6", "rref vref_source vref 1k"]
    lines += [f"vtrim{bit} trim{bit} 0 {'{vdd}' if bit == 4 else 0}" for bit in range(5)]
    return lines


def cell_starts():
    """Start of each code of CELLS_STAIRCASE and the end of the last, each held CELL_HOLD."""
    return CELL_HOLD * np.arange(len(CELLS_STAIRCASE) + 1)


def cells_deck(header, netlist):
    """Bias and core with the outputs held 0.1 V under vdda, stepped through CELLS_STAIRCASE in a transient as
    the linearity bench steps its codes; and the load fixture's resistance and capacitance at this corner."""
    lines = ["* LAWN model: cell currents and load fixture", f".include {header}", f".include {netlist}",
             f".include {ROOT}/bench/fixture_load.spice", ""]
    lines += bias_lines()
    lines += ["xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias", ""]
    lines += ["* gates at the drivers' static levels, vbh high and 0 low, following the code selects"]
    for cell in range(CELLS):
        lines += linearity.select_source(cell, cell_starts(), CELLS_STAIRCASE)
        lines += [f"bgp{cell} gp{cell} 0 v = v(vbh) * v(sel{cell})", f"bgn{cell} gn{cell} 0 v = v(vbh) * (1 - v(sel{cell}))"]
    gates = " ".join(f"gp{cell}" for cell in range(CELLS)) + " " + " ".join(f"gn{cell}" for cell in range(CELLS))
    lines += [f"xcore {gates} vbn vbc vbs outp outn 0 lawn_core",
              "voutp outp 0 {vdd - 0.1}", "voutn outn 0 {vdd - 0.1}", ""]
    lines += ["* load fixture alone, 1 mA DC and 1 A AC into one output",
              "xload loadp loadn vdda 0 lawn_load", "iload loadp 0 dc 1m ac 1", "iloadn loadn 0 dc 0", ""]
    control = [".control", "set num_threads=1", "save i(voutp) i(voutn) v(loadp) v(vdda)",
               f"tran 1n {cell_starts()[-1]:.4g} 0 2n", "let ip = -i(voutp)", "let in = -i(voutn)",
               "wrdata model_cells.txt ip in",
               "let load_ohms = (v(vdda)[0] - v(loadp)[0]) / 1m", "echo load_ohms $&load_ohms",
               "ac lin 1 100meg 100meg", "let load_farads = abs(imag(1 / v(loadp))) / (2 * pi * 100meg)",
               "echo load_farads $&load_farads", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def toggles(kind):
    """PWL points of a cell's data input: it moves 1 ns after the rising clock edge before each of its EDGES."""
    points, high = ["0 0"], False
    for index, (_, each, sign) in enumerate(EDGES):
        if each == kind:
            start = index * PERIOD + 1e-9
            points += [f"{start:.4g} {'{vdd}' if high else 0}", f"{start + 0.1e-9:.4g} {'{vdd}' if sign > 0 else 0}"]
            high = sign > 0
    return " ".join(points)


def level_steps(side):
    """PWL points of one output's drop under vdda: a 1 ns ramp to each new level from 3 ns after the edge before,
    so that the cell has 6 ns to settle."""
    points, last = [], None
    for index, (level, _, _) in enumerate(EDGES):
        drop = DROPS[level] if side == "p" else SWING - DROPS[level]
        if last is None:
            points.append(f"0 {drop:g}")
        elif drop != last:
            start = index * PERIOD - 2e-9
            points += [f"{start:.4g} {last:g}", f"{start + 1e-9:.4g} {drop:g}"]
        last = drop
    return " ".join(points)


def switch_deck(header, netlist):
    """One unary and one binary cell toggling in the core, each behind its own driver, the others at code 127,
    the outputs held at the levels of DROPS in turn; one record, switch.txt."""
    lines = ["* LAWN model: one unary and one binary cell switching", f".include {header}", f".include {netlist}", ""]
    lines += bias_lines() + ["xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias", ""]
    lines += ["* clk rises at n 10 ns and falls at n 10 ns + 5 ns; d moves 1 ns after the rising edge, while the latch holds",
              "vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)", "rclk clk_source clk 50",
              f"vdu du_source 0 pwl({toggles('unary')})", "rdu du_source du 50",
              f"vdb db_source 0 pwl({toggles('binary')})", "rdb db_source db 50", ""]
    lines += ["xdriveru du clk gpu gnu vbh vdda 0 lawn_driver", "xdriverb db clk gpb gnb vbh vdda 0 lawn_driver",
              "cgpu gpu 0 4f $ estimated wire load", "cgnu gnu 0 4f $ estimated wire load",
              "cgpb gpb 0 4f $ estimated wire load", "cgnb gnb 0 4f $ estimated wire load", ""]

    # the other cells hold code 127 at the drivers' static levels; the binary cell of 8 units is off, so 119 remain
    gp = ["high"] * 11 + ["0"] * 8
    gn = ["0"] * 11 + ["high"] * 8
    gp[UNARY_CELL], gn[UNARY_CELL] = "gpu", "gnu"
    gp[BINARY_CELL], gn[BINARY_CELL] = "gpb", "gnb"
    lines += [f"xcore {' '.join(gp)}", f"+ {' '.join(gn)}", "+ vbn vbc vbs outp outn 0 lawn_core", ""]
    lines += ["* static high gates behind a driver's own supply path, as in the switching bench",
              "xrhigh vbh high 0 sky130_fd_pr__res_high_po w=0.69 l=3.9",
              "xchigh 0 high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58", ""]
    lines += ["* held outputs", f"vdropp vdda outp_hold pwl({level_steps('p')})", f"vdropn vdda outn_hold pwl({level_steps('n')})",
              "vmeasp outp_hold outp 0", "vmeasn outn_hold outn 0", ""]
    # a 20 ps step limit moved the fitted delays by 0.6 ps against 10 ps and left the 45.0 MHz SFDR as it
    # was, and halved the run again
    control = [".control", "set num_threads=1", "save v(clk) i(vmeasp) i(vmeasn)",
               f"tran 2p {len(EDGES) * PERIOD:.3g} 0 20p", "wrdata switch.txt v(clk) i(vmeasp) i(vmeasn)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def echoed(log, key, fields):
    """The numbers after key on each line of log that starts with it, a tuple of fields a line."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError:
            raise MeasurementError(f"unreadable line: {line.strip()}") from None
        if len(values) != fields or not all(np.isfinite(values)):
            raise MeasurementError(f"unreadable line: {line.strip()}")
        found.append(values)
    if not found:
        raise MeasurementError(f"the log holds no {key} line")
    return found


def cell_currents(points):
    """The 19 cell currents in A from (code, sunk outp, sunk outn) at the codes of CELL_CODES and 255.

    A cell's current is half the step of I(outp) - I(outn) when it alone turns on. The sum of the cells must
    give the full-scale step from code 0 to 255, and that full scale must be a working one.
    """
    table = {}
    for code, outp, outn in points:
        if code in table:
            raise MeasurementError(f"code {code:g} appears twice")
        table[code] = outp - outn
    missing = [code for code in CELLS_STAIRCASE if code not in table]
    if missing:
        raise MeasurementError(f"no currents at codes {missing}")
    currents = [(table[2 ** cell] - table[0]) / 2 for cell in range(BINARY)]
    currents += [(table[16 * count] - table[16 * (count - 1)]) / 2 for count in range(1, 16)]
    currents = np.array(currents)
    full = (table[255] - table[0]) / 2
    levels.check_full_scale(full * 1e3)
    if not np.all(currents > 0) or abs(currents.sum() - full) > 1e-3 * full:
        raise MeasurementError(f"the cells sum to {currents.sum():.5g} A against a full scale of {full:.5g} A")
    return currents


def glitch_shape(x, t_glitch):
    """The model's glitch, sin(2 pi x / t_gl) exp(-2 pi |x| / t_gl), as in lawn_model."""
    phase = 2 * np.pi * np.asarray(x, float) / t_glitch
    return np.sin(phase) * np.exp(-np.abs(phase))


def glitch_shape_area(t_glitch):
    """Area of |glitch_shape|: t_gl coth(pi/2) / (2 pi)."""
    return t_glitch / np.tanh(np.pi / 2) / (2 * np.pi)


def edge_shape(time, offset, height, middle, tau, glitch, t_glitch):
    return offset + height * np.tanh((time - middle) / tau) + glitch * glitch_shape(time - middle, t_glitch)


def fit_edge(time, current, edge, rising):
    """Least-squares fit of one switching edge of a differential current to the model's shape.

    Returns the delay of the middle from the clock edge, tau, the glitch amplitude over the half step (signed
    along the step, so a positive glitch first overshoots), t_glitch, and the half step in A.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= edge + FIT_WINDOW[0]) & (time <= edge + FIT_WINDOW[1])
    if np.count_nonzero(inside) < 20:
        raise MeasurementError(f"too few points around the edge at {edge:.4g} s")
    t, y = time[inside], current[inside]
    before = np.mean(y[t <= edge])
    after = np.mean(y[t >= edge + 0.75 * FIT_WINDOW[1]])
    height = (after - before) / 2
    if (height > 0) != rising or abs(height) < 0.25 * UNIT_AMPS / 16:
        raise MeasurementError(f"the edge at {edge:.4g} s steps by {2 * height:.3g} A, not the way expected")
    middle = switching.crossing(time, current, edge, edge + FIT_WINDOW[1], (before + after) / 2, rising)
    low = switching.crossing(time, current, edge, edge + FIT_WINDOW[1], before + 0.2 * (after - before), rising)
    high = switching.crossing(time, current, edge, edge + FIT_WINDOW[1], before + 0.8 * (after - before), rising)
    tau = max(abs(high - low) / (2 * np.arctanh(0.6)), 2e-12)

    # times in ps and currents in units of the half step keep the problem well scaled
    def residual(p):
        return edge_shape(t * 1e12, p[0], p[1], p[2], p[3], p[4], p[5]) - y / abs(height)

    start = [(before + after) / 2 / abs(height), np.sign(height), (middle - edge) * 1e12 + edge * 1e12, tau * 1e12, 0.0, 4 * tau * 1e12]
    lower = [-np.inf, -np.inf, (edge + FIT_WINDOW[0]) * 1e12, 0.5, -np.inf, 2.0]
    upper = [np.inf, np.inf, (edge + FIT_WINDOW[1]) * 1e12, 2000.0, np.inf, 2000.0]
    start = np.clip(start, np.add(lower, 1e-6), np.subtract(upper, 1e-6))
    found = least_squares(residual, start, bounds=(lower, upper), x_scale=[1, 1, 10, 10, 0.1, 10],
                          max_nfev=FIT_EVALUATIONS)
    if not found.success:
        raise MeasurementError(f"the fit of the edge at {edge:.4g} s did not converge: {found.message}")
    offset, step, centre, width, glitch, t_glitch = found.x
    if (step > 0) != rising:
        raise MeasurementError(f"the fitted edge at {edge:.4g} s steps the wrong way")
    return {"delay": centre * 1e-12 - edge, "tau": width * 1e-12, "glitch": glitch / abs(step) * np.sign(step),
            "t_glitch": t_glitch * 1e-12, "half_step": step * abs(height), "rms": np.sqrt(np.mean(found.fun ** 2)) / abs(step)}


def switch_fits(time, clock, sunk_p, sunk_n):
    """Fits of every edge of the record, a dictionary by (cell kind, direction) for each level of DROPS.

    The record's falling clock edges are those of EDGES, in order.
    """
    time, clock, sunk_p, sunk_n = (np.asarray(array, float) for array in (time, clock, sunk_p, sunk_n))
    if not time.shape == clock.shape == sunk_p.shape == sunk_n.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the switching record needs one time point per value, in order")
    edges = switching.falling_edges(time, clock)
    if len(edges) != len(EDGES):
        raise MeasurementError(f"the switching record holds {len(edges)} falling clock edges, not {len(EDGES)}")
    fits = [{} for _ in DROPS]
    for (level, kind, sign), edge in zip(EDGES, edges):
        fits[level][(kind, sign)] = fit_edge(time, sunk_p - sunk_n, edge, sign > 0)
    return fits


def switch_parameters(fits, unit_amps=UNIT_AMPS, load_ohms=100.0):
    """The model's switching parameters from the edge fits, one dictionary of fits a level of DROPS.

    t_delay at a level is the mean of the unary cell's on and off delays; t_direction the mean of on less off;
    tau and t_glitch the means of the unary edges; e_glitch the unary glitch, signed along the step, as an area
    on one load in V s. The binary cell's edges give tau_binary, t_glitch_binary and e_glitch_binary the same
    way, its glitch scaled to a unary cell's current.
    """
    unary = [fit[("unary", sign)] for fit in fits for sign in (1, -1)]
    binary = [fits[BINARY_LEVEL][("binary", sign)] for sign in (1, -1)]
    parameters = {}
    for suffix, edges in (("", unary), ("_binary", binary)):
        parameters["tau" + suffix] = np.mean([edge["tau"] for edge in edges])
        parameters["t_glitch" + suffix] = t_glitch = np.mean([edge["t_glitch"] for edge in edges])
        glitch = np.mean([edge["glitch"] for edge in edges])
        parameters["e_glitch" + suffix] = glitch * load_ohms * glitch_shape_area(t_glitch) * unit_amps
    parameters["t_direction"] = np.mean([fit[("unary", 1)]["delay"] - fit[("unary", -1)]["delay"] for fit in fits])
    unary_delays = [(fit[("unary", 1)]["delay"] + fit[("unary", -1)]["delay"]) / 2 for fit in fits]
    parameters["delay_count"] = len(fits)
    for index, (drop, delay) in enumerate(zip(DROPS, unary_delays)):
        parameters[f"delay_drop_{index}"] = drop
        parameters[f"delay_time_{index}"] = delay
    return parameters


def timing_parameters(cell_delays, crowd_slope):
    """The model's timing parameters from each cell's own delay offset (cells 0 to 18, in s) and the shift of every
    switching cell per further unary-cell equivalent switching at the same edge (s)."""
    cell_delays = np.asarray(cell_delays, float)
    if cell_delays.shape != (CELLS,) or not np.all(np.isfinite(cell_delays)) or not np.isfinite(crowd_slope):
        raise MeasurementError(f"the cell timing needs {CELLS} finite delays and a finite crowd slope")
    parameters = {f"t_cell_{cell}": delay for cell, delay in enumerate(cell_delays)}
    parameters["t_crowd"] = float(crowd_slope)
    return parameters


def write_parameters(path, parameters):
    """name value a line, as lawn_model reads them."""
    lines = []
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise MeasurementError(f"parameter {name} is not a number")
        lines.append(f"{name} {int(value)}" if name == "delay_count" else f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_wave(path):
    """Time in s and vout_n - vout_p in V, as the model's testbench writes them."""
    table = load(path)
    if table.shape[1] != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} does not hold time and voltage in finite pairs")
    return table[:, 0] * 1e-12, table[:, 1]


def run_model(folder, codes, parameters_path, name):
    """The model in Icarus playing codes, one code a sample. Returns time, vout_n - vout_p and the CPU seconds."""
    folder = Path(folder)
    np.savetxt(folder / f"{name}_codes.txt", np.asarray(codes, int), fmt="%d")
    sources = [ROOT / "model" / "lawn_model.sv", ROOT / "model" / "lawn_model_tb.sv", ROOT / "rtl" / "lawn_decoder.sv"]
    start = os.times()
    built = subprocess.run(["iverilog", "-g2012", "-o", f"{name}.vvp", *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasurementError(f"iverilog failed: {built.stderr.strip()}")
    arguments = [f"+codes={name}_codes.txt", f"+out={name}_wave.txt", f"+params={Path(parameters_path).resolve()}"]
    done = subprocess.run(["vvp", "-n", f"{name}.vvp", *arguments], cwd=folder, capture_output=True, text=True)
    end = os.times()
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr:
        raise MeasurementError(f"the model run failed; see {name}.log")
    time, difference = read_wave(folder / f"{name}_wave.txt")
    return time, difference, end.children_user + end.children_system - start.children_user - start.children_system


def model_start(index, period=stimulus.PERIOD):
    """The model's falling clock edge that plays code index: its clk falls at n T + T/2, with no edge time."""
    return period / 2 + (index + 1) * period


def model_sfdr(time, difference, codes, warm_up, samples, carrier):
    """SFDR of the model's output over the record after warm_up, and the quantization floor of its codes."""
    record = spectrum.boxcar(time, difference, model_start(warm_up), stimulus.PERIOD, samples)
    return spectrum.sfdr_dbc(record, samples, carrier), spectrum.floor_dbc(np.asarray(codes)[warm_up:warm_up + samples], carrier)


def ideal_boxcar(codes, starts, time_constant, edges):
    """Mean over each pair of edges of the quantized NRZ of codes through a one-pole RC, code m from starts[m].

    Exact for the exponential steps, so it lies on the same grid as spectrum.boxcar of an output.
    """
    codes, starts, edges = (np.asarray(array, float) for array in (codes, starts, edges))
    if len(codes) != len(starts) or len(codes) < 2 or not time_constant > 0:
        raise MeasurementError("the ideal output needs one start for each code and a positive time constant")
    left, right = edges[:-1, None], edges[1:, None]
    steps = np.diff(codes)[None, :]
    at = starts[1:][None, :]
    # integral of step (1 - exp(-(t - at) / tau)) from max(left, at) to right, zero where right <= at
    begin = np.maximum(left, at)
    inside = right > at
    begin = np.where(inside, begin, right)
    integral = (right - begin) - time_constant * (np.exp(-np.maximum(begin - at, 0) / time_constant)
                                                  - np.exp(-np.maximum(right - at, 0) / time_constant))
    return codes[0] + np.sum(steps * np.where(inside, integral, 0.0), axis=1) / (right - left)[:, 0]


def residual_dbc(time, output, codes, starts, time_constant, first, samples, carrier):
    """Carrier of the output over the largest bin of the output less the fitted ideal, in dB.

    The ideal is the quantized NRZ of codes through the load's RC. Its gain and offset are fitted by least
    squares and its delay by a search, on the bins from DC to fs/2 alone: the edges' own shapes lie above
    fs/2, and fitted there they would pull the gain and delay off the carrier and leak it into the residual.
    The record holds samples samples from starts[first].
    """
    period = starts[1] - starts[0]
    record = spectrum.boxcar(time, output, starts[first], period, samples)
    edges = starts[first] + period / spectrum.SUBSAMPLES * np.arange(samples * spectrum.SUBSAMPLES + 1)
    band = np.fft.rfft(record)[:samples // 2 + 1]
    constant = np.fft.rfft(np.ones_like(record))[:samples // 2 + 1]

    def fitted(delay):
        ideal = np.fft.rfft(ideal_boxcar(codes, np.asarray(starts) + delay, time_constant, edges))[:samples // 2 + 1]
        design = np.column_stack([ideal, constant])
        solution, *_ = np.linalg.lstsq(np.vstack([design.real, design.imag]), np.concatenate([band.real, band.imag]), rcond=None)
        return design @ solution, solution[0]

    def cost(delay):
        return np.sum(np.abs(band - fitted(delay)[0]) ** 2)

    trials = np.arange(-period / 4, period / 2, period / 200)
    best = trials[np.argmin([cost(delay) for delay in trials])]
    found = minimize_scalar(cost, bounds=(best - period / 200, best + period / 200), method="bounded",
                            options={"xatol": 1e-14})
    ideal, gain = fitted(found.x)
    if not gain > 0:
        raise MeasurementError("the output does not follow its codes with a positive gain")
    power = np.abs(band[1:]) ** 2
    spurs = np.abs(band[1:] - ideal[1:]) ** 2
    if not power[carrier - 1] > 0:
        raise MeasurementError("the output carries no carrier")
    return 10 * np.log10(power[carrier - 1] / max(spurs.max(), 1e-300))


def extract(folder, header, netlist, side_by_side=True):
    """Block simulations and every model parameter from them, the cell-timing record simulated beside them, or
    every deck one after the other where the caller already runs other decks beside this.

    Returns the parameters, the CPU and wall seconds by name, and the cell-timing figures.
    """
    folder = Path(folder)
    start = clock_time.monotonic()
    with ThreadPoolExecutor(1) as pool:
        timing_run = pool.submit(cell_timing.simulate, folder, header, netlist) if side_by_side else None
        seconds = {"cpu_cells_s": run_deck(folder, "model_cells", cells_deck(header, netlist))}
        seconds["cpu_switch_s"] = run_deck(folder, "model_switch", switch_deck(header, netlist))
        timing_seconds = timing_run.result() if side_by_side else cell_timing.simulate(folder, header, netlist, False)
    seconds["cpu_cell_timing_s"], seconds["wall_cell_timing_s"] = timing_seconds
    seconds["wall_extract_s"] = clock_time.monotonic() - start

    linearity.check_log(folder / "model_cells.log")
    log = (folder / "model_cells.log").read_text(errors="replace")
    time, outp, outn = columns(folder / "model_cells.txt", 2)
    sunk_p, sunk_n, drift = linearity.settled_levels(time, outp, outn, cell_starts(), CELLS_STAIRCASE)
    if not drift <= linearity.SETTLE_TOLERANCE_LSB:
        raise MeasurementError(f"a code of the cell staircase moved by {drift:.3g} LSB within its reading window")
    currents = cell_currents(zip(CELLS_STAIRCASE, sunk_p, sunk_n))
    (load_ohms,), = echoed(log, "load_ohms", 1)
    (load_farads,), = echoed(log, "load_farads", 1)
    record = columns(folder / "switch.txt", 3)
    timing, cell_delays, crowd = cell_timing.measure(folder, currents)

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    parameters = {"vdd": vdd, "r_load": load_ohms, "c_load": load_farads}
    parameters.update({f"i_cell_{cell}": current for cell, current in enumerate(currents)})
    parameters.update(timing_parameters(cell_delays, crowd))
    parameters.update(switch_parameters(switch_fits(*record), load_ohms=load_ohms))
    return parameters, seconds, timing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters, seconds, timing = extract(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        write_parameters(folder / "model_parameters.txt", parameters)
        for name, value in parameters.items():
            figure(name, value, 5)
        for name, value in timing.items():
            figure(name, value, 4)
        codes = spectrum.tone_codes(SAMPLES, CARRIER)
        codes = np.concatenate([codes[-WARM_UP:], codes])
        time, difference, seconds["cpu_icarus_s"] = run_model(folder, codes, folder / "model_parameters.txt", "model_tone")
        sfdr, floor = model_sfdr(time, difference, codes, WARM_UP, SAMPLES, CARRIER)
        figure("direction_difference_ps", abs(parameters["t_direction"]) * 1e12, 4)
        figure("sfdr_dbc", sfdr)
        figure("sfdr_floor_dbc", floor)
        for name, value in seconds.items():
            figure(name, value, 4)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
