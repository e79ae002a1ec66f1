"""Full scale at every trim code at one corner, on a signoff run's own netlist of the trim bench."""

import argparse
import shlex
import re
import sys
from pathlib import Path

from lawn import data, kit
from lawn.data import MeasurementError
from lawn.runs import ROOT, TRIM_CODES as CODES, netlist_of, project_path, tree
from lawn.trim import deck, measure_lines, results, set_trim_lines


def sweep_deck(header, netlist):
    """The trim bench's circuit, with a control section that measures every code in turn."""
    circuit = deck(header, netlist).split(".control")[0]
    control = [".control", "set num_threads=1"]
    for code in CODES:
        control += set_trim_lines(str(code)) + measure_lines(str(code))
    return circuit + "\n".join(control + [".endc", ".end"]) + "\n"


def table(log):
    """Full scale in mA and the smaller of the two margins in mV at every code, which must all be there once."""
    found = results(log)
    codes = [code for code, *_ in found]
    if sorted(codes) != list(CODES):
        raise MeasurementError(f"the sweep echoed codes {codes}, not each of 0 to {len(CODES) - 1} once")
    return [(code, full_scale, min(unit, cascode)) for code, full_scale, unit, cascode in sorted(found)]


def write(rows, path, notes):
    """The sweep as a small table; notes are (name, text) lines of its header, command first."""
    data.write_table(path, "Full scale at every trim code, written by lawn/trim_sweep.py (make trim_sweep)",
                     "code full_scale_ma headroom_mv",
                     [(str(code), f"{full_scale:.6g}", f"{margin:.4g}") for code, full_scale, margin in rows], notes)


def corner_of(header):
    """'tt, 1.8 V, 27 C' from the model header that signoff writes for a run."""
    name = re.match(r"\*\s*(\w+)", header)
    temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if not (name and temp and vdd):
        raise MeasurementError("the header names no corner, temperature or supply")
    return f"{name.group(1)}, {vdd.group(1)} V, {temp.group(1)} C"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a trim run folder of signoff, holding header.spice and cells.spice")
    parser.add_argument("--label", required=True, help="the signoff run that the folder belongs to: commit, clean clone or not, date")
    parser.add_argument("--out", type=Path, default=Path("build/trim_sweep"), help="folder of the deck and its log")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "trim_sweep.txt")
    arguments = parser.parse_args()

    run, made_in = arguments.run.resolve(), tree()
    if not arguments.label.strip():
        print("trim_sweep: the run needs a label", file=sys.stderr)
        return 1
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            print(f"trim_sweep: {run / name} is missing", file=sys.stderr)
            return 1
    try:
        folder = project_path(run)
    except MeasurementError as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        return 1
    try:
        log = kit.run(sweep_deck(run / "header.spice", run / "cells.spice"), arguments.out, "sweep")
    except RuntimeError as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        return 1
    try:
        rows = table(log)
    except MeasurementError as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        return 1
    try:
        corner = corner_of((run / "header.spice").read_text())
    except MeasurementError as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        return 1
    notes = [("command", shlex.join(["python3", "-m", "lawn.trim_sweep", folder, "--label", arguments.label])),
             ("run folder", folder), ("sweep made in", made_in), ("run", arguments.label), ("corner", corner),
             ("netlist", netlist_of("trim.fs_untrimmed_ma", run))]
    write(rows, arguments.table, notes)
    for code, full_scale, margin in rows:
        print(f"trim {code:2d}: {full_scale:.4f} mA, headroom {margin:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
