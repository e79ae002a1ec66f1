"""Decoder flow: lawn_clock's delays in ngspice, the stock OpenROAD flow, and OpenSTA at each corner alone."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lawn import kit
from lawn.data import MeasurementError, figure

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ["FLOW_HOME"])
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
THREADS = 2

# the flow's corners: kit process, supply, temperature and Liberty
CORNERS = {
    "slow": ("ss", 1.60, 100, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "fast": ("ff", 1.95, -40, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}

# The plan's margins are set at ss_cold and ff_hot, so those are timed too, on the nearest Liberty, and printed apart.
BUDGETS = {
    "ss_cold": ("ss", 1.62, -40, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    "ff_hot": ("ff", 1.98, 105, "sky130_fd_sc_hd__ff_100C_1v95.lib"),
}
TIMED = CORNERS | BUDGETS

# lawn_clock's delays in ns, from the pin's 50% crossing to the named edge
DELAYS = {
    "clkd_rise": "clkd rising",
    "clkd_fall": "clkd falling",
    "latch_open": "clkl falling at the drivers",
    "latch_close": "the drivers' local clock clki rising after clkl rises",
}
PLACEHOLDERS = {"clkd_rise": "@CLKD_RISE@", "clkd_fall": "@CLKD_FALL@",
                "latch_open": "@LATCH_OPEN@", "latch_close": "@LATCH_CLOSE@"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def header(corner):
    process, vdd, temp, _ = TIMED[corner]
    return f".lib {kit.LIBRARY} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def clock_deck(header_path, netlist_path):
    """lawn_clock as lawn_dac wires it: clkd into the decoder's gates, clkl into the 19 drivers."""
    outputs = [f"therm{index}" for index in range(15)] + [f"bin{index}" for index in range(4)]
    code = " ".join(["0"] * 8)
    lines = ["* LAWN flow: lawn_clock delays", f".include {header_path}", f".include {netlist_path}", "",
             "vddd vddd 0 {vdd}", "vdda vdda 0 {vdd}",
             "* drivers' high level; only their clock inputs matter here",
             "vvbh vbh 0 1.1", "",
             "vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)", "rclk clk_source clk 50", "",
             "xclock clk clkl clkd vddd 0 lawn_clock",
             f"xdecoder clkd vddd {code}", f"+ {' '.join(outputs)} vddd 0 lawn_decoder"]
    for index, line in enumerate(outputs[15:] + outputs[:15]):
        lines.append(f"xdriver{index} {line} clkl gp{index} gn{index} vbh vdda 0 lawn_driver")
    lines += ["* latch clock line across 19 drivers, estimated wire load as in lawn_dac", "cclkl clkl 0 20f", "",
              ".tran 20p 22n",
              ".meas tran clkd_rise trig v(clk) val={vdd/2} rise=2 targ v(clkd) val={vdd/2} rise=2",
              ".meas tran clkd_fall trig v(clk) val={vdd/2} fall=2 targ v(clkd) val={vdd/2} fall=2",
              ".meas tran latch_open trig v(clk) val={vdd/2} fall=2 targ v(clkl) val={vdd/2} fall=2",
              ".meas tran latch_close trig v(clk) val={vdd/2} rise=2 targ v(xdriver9.clki) val={vdd/2} rise=2",
              ".end"]
    return "\n".join(lines) + "\n"


def delays(log):
    """The four measured delays in ns; a missing or failed measure fails."""
    found = {}
    for name in DELAYS:
        match = re.search(rf"^\s*{name}\s*=\s*({NUMBER})\b", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasurementError(f"the clock run measured no {name}")
        value = float(match.group(1)) * 1e9
        if not 0.0 < value < 5.0:
            raise MeasurementError(f"{name} of {value:.4g} ns lies outside 0 to 5 ns")
        found[name] = value
    if found["clkd_rise"] <= found["latch_close"] - 1.0:
        raise MeasurementError("clkd rises long before the latches close")
    return found


def constraints(template, found):
    """The SDC template with one corner's delays, in ns."""
    text = template
    for name, mark in PLACEHOLDERS.items():
        if mark not in text:
            raise MeasurementError(f"the SDC template has no {mark}")
        text = text.replace(mark, f"{found[name]:.4f}")
    if "@" in text:
        raise MeasurementError("the SDC template holds a placeholder that was not filled")
    return text


def route_violations(text):
    """Violations left by detailed routing, from the flow's 5_2_route.json."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise MeasurementError("the route report holds no detailedroute__route__drc_errors") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasurementError(f"unreadable route violation count {value!r}")
    return value


def slacks(log):
    """Worst setup and hold slack in ns from the OpenSTA run of one corner."""
    if not re.search(r"^\s*time 1ns\s*$", log, re.MULTILINE):
        raise MeasurementError("the timing run does not report time in ns")
    unchecked = re.search(r"^.*(unconstrained endpoint|unclocked|no clock|missing set_).*$", log, re.MULTILINE | re.IGNORECASE)
    if unchecked:
        raise MeasurementError(f"the timing run leaves something untimed: {unchecked.group(0).strip()}")
    paths = re.findall(r"^paths\s+(\d+)\s*$", log, re.MULTILINE)
    if len(paths) != 1 or int(paths[0]) == 0:
        raise MeasurementError("the timing run found no constrained endpoint")
    found = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"the timing run printed {len(values)} worst {check} slacks, not one")
        try:
            found[check] = float(values[0])
        except ValueError:
            raise MeasurementError(f"unreadable {check} slack {values[0]}") from None
        if not abs(found[check]) < 1e3:
            raise MeasurementError(f"no {check} path was timed")
    return found["setup"], found["hold"]


def worst(values):
    return min(values)


def timing_script(results, sdc, corner):
    """OpenSTA on the routed decoder with one corner's Liberty and constraints."""
    liberty = CELLS / "lib" / TIMED[corner][3]
    return "\n".join([
        f"read_db {results}/6_final.odb",
        f"read_liberty {liberty}",
        f"read_sdc {sdc}",
        "set_propagated_clock [get_clocks clk]",
        f"read_spef {results}/6_final.spef",
        "check_setup -verbose",
        "report_checks -path_delay max -format full_clock_expanded -digits 4",
        "report_checks -path_delay min -format full_clock_expanded -digits 4",
        "puts \"paths [llength [find_timing_paths -path_delay min_max -group_path_count 1000 -endpoint_path_count 1]]\"",
        "report_units",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "exit", ""])


def netlist_file(folder):
    """The cells' SPICE: signoff's when it runs the bench, else the project's files and the kit's cells."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    decoder = ROOT / "build/decoder/lawn_decoder.spice"
    if not decoder.is_file():
        raise MeasurementError(f"{decoder} is missing; run make decoder")
    path = folder / "cells.spice"
    path.write_text("\n".join(f".include {name}" for name in [
        ROOT / "cir/lawn_clock.spice", ROOT / "cir/lawn_driver.spice",
        CELLS / "spice/sky130_fd_sc_hd.spice", decoder]) + "\n")
    return path


def simulate_clock(folder, corner, netlist):
    work = folder / f"clock_{corner}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "header.spice").write_text(header(corner))
    log = kit.run(clock_deck(work / "header.spice", netlist), work, "clock")
    return delays(log)


def run_logged(command, folder, name, environment=None):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{name} exited with {done.returncode}; see {folder / name}.log")
    return done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/flow")))
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        template = (ROOT / "flow/lawn_decoder.sdc").read_text()
        netlist = netlist_file(folder)
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(TIMED, pool.map(lambda corner: simulate_clock(folder, corner, netlist), TIMED)))
        sdc = {}
        for corner in TIMED:
            sdc[corner] = folder / f"lawn_decoder_{corner}.sdc"
            sdc[corner].write_text(constraints(template, found[corner]))

        # The flow repairs with the slow corner's constraints; each corner is judged below with its own.
        work = folder / "orfs"
        # An outer make (make check) would pass its flags and variables on to the flow's make.
        environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        environment |= {"LAWN_ROOT": str(ROOT), "LAWN_SDC": str(sdc["slow"]), "LAWN_LIB": str(CELLS / "lib")}
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
        run_logged(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
                    f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], folder, "orfs", environment)
        after, wall = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - start
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        results = work / "results/sky130hd/lawn_decoder/base"
        route = work / "logs/sky130hd/lawn_decoder/base/5_2_route.json"
        if not route.is_file():
            raise MeasurementError(f"{route} is missing")
        violations = route_violations(route.read_text())

        timing = {}
        for corner in TIMED:
            script = folder / f"timing_{corner}.tcl"
            script.write_text(timing_script(results, sdc[corner], corner))
            log = run_logged(["openroad", "-no_init", "-exit", str(script)], folder, f"timing_{corner}")
            timing[corner] = slacks(log)
    except (MeasurementError, RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figure("route_violations", violations)
    figure("setup_slack_ns", worst(timing[corner][0] for corner in CORNERS), 4)
    figure("hold_slack_ns", worst(timing[corner][1] for corner in CORNERS), 4)
    for corner in TIMED:
        figure(f"setup_slack_{corner}_ns", timing[corner][0], 4)
        figure(f"hold_slack_{corner}_ns", timing[corner][1], 4)
        for name in DELAYS:
            figure(f"{name}_{corner}_ns", found[corner][name], 4)
    figure("flow_wall_s", wall, 3)
    figure("flow_cpu_s", cpu, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
