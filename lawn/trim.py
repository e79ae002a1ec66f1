"""Trim bench: full scale at the mid trim code, then a successive approximation of trim towards 2.000 mA."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lawn.data import MeasurementError, figure
from lawn.levels import check_full_scale

ROOT = Path(__file__).resolve().parent.parent
TARGET_MA = 2.0
MID = 16
BITS = 5

RESULT = re.compile(r"^trim_result\s*=?\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
REPLICA_RESULT = re.compile(r"^replica_result\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TOP = 2 ** BITS - 1

# the replica's two loops inside the bench's lawn_bias: vbs holds f on i, vbh holds t on a
REPLICA = "xbias.xloop.xreplica.xloop"

# The headroom probe is one unit stack of kit devices in the bench, at the core's bias lines and output
# level, so its margins survive the core's extraction, where the array's devices are renumbered.
PROBE = ["* headroom probe: unit source, source cascode, switch and switch cascode of one unit",
         "xprobe_unit probe_a vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58",
         "xprobe_cascode probe_i vbc probe_a 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58",
         "xprobe_switch probe_d vbh probe_i 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
         "xprobe_switch_cascode probe_out vbs probe_d 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58",
         "eprobe probe_out 0 outp 0 1"]
LOOP_ERRORS = [f"let vbs_loop_error = v({REPLICA}.i) - v({REPLICA}.f)",
               f"let vbh_loop_error = v({REPLICA}.t) - v({REPLICA}.a)"]
MARGINS = ["let unit_margin = @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_unit.msky130_fd_pr__nfet_01v8[vdsat]",
           "let cascode_margin = @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_cascode.msky130_fd_pr__nfet_01v8[vdsat]"]


def deck(header, netlist):
    """Bias and core at code 255 on the load fixture, every trim pin a resistor pair to vdda and ground.

    The search runs in ngspice's control language, so that one run keeps one mismatch draw. It keeps the
    largest code whose full scale is at most the target, then measures the next code up, and echoes
    'trim_result CODE AMPS UNIT_MARGIN CASCODE_MARGIN' for every code it measured, the margins in volts,
    and 'replica_result CODE VBS_ERROR VBH_ERROR' with the replica's loop errors in volts. Trim 31 is
    measured last, so the loop errors are known at the top code too.
    """
    lines = ["* LAWN trim search, bias and core at code 255", f".include {header}", f".include {netlist}",
             f".include {ROOT}/bench/fixture_load.spice", "", "vdda vdda 0 {vdd}",
             "vref vref_source 0 0.6", "rref vref_source vref 1k", ""]

    # trim pins, 50 ohm to the level and 1 Gohm to the other rail
    for bit in range(BITS):
        lines += [f"rhigh{bit} trim{bit} vdda 1e9", f"rlow{bit} trim{bit} 0 50"]
    lines += ["xbias vref trim0 trim1 trim2 trim3 trim4 vbn vbc vbs vbh vdda 0 lawn_bias", ""]

    # code 255: every cell on outp, gates at the drivers' static levels
    on = " ".join(["vbh"] * 19)
    off = " ".join(["0"] * 19)
    lines += [f"xcore {on}", f"+ {off}", "+ vbn vbc vbs corep coren 0 lawn_core",
              "vmeasp outp corep 0", "vmeasn outn coren 0", "xload outp outn vdda 0 lawn_load", ""]
    lines += PROBE + [""]

    control = [".control", "set num_threads=1", "set code = 0", ""]
    control += set_trim_lines(str(MID)) + measure_lines(str(MID)) + [""]
    control += ["foreach step 16 8 4 2 1", "  let trial = $code + $step", "  set trial = \"$&trial\""]
    control += ["  " + line for line in set_trim_lines("$trial") + measure_lines("$trial")]
    control += [f"  if fs le {TARGET_MA * 1e-3:.6e}", "    set code = \"$trial\"", "  end", "end", ""]
    control += ["let upper = $code + 1", "set upper = \"$&upper\"", f"if $upper le {2 ** BITS - 1}"]
    control += ["  " + line for line in set_trim_lines("$upper") + measure_lines("$upper")]
    control += ["end"] + set_trim_lines("$code") + measure_lines("$code")
    control += set_trim_lines(str(TOP)) + measure_lines(str(TOP)) + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def measure_lines(code):
    """Control lines that solve the operating point and echo the full scale, the probe's margins and the replica's
    loop errors."""
    return (["op", "let fs = i(vmeasp)"] + MARGINS + [f"echo trim_result {code} $&fs $&unit_margin $&cascode_margin"]
            + LOOP_ERRORS + [f"echo replica_result {code} $&vbs_loop_error $&vbh_loop_error"])


def set_trim_lines(code):
    """Control lines that put a trim code, given as a control-language word, on the five pins."""
    lines = []
    for bit in range(BITS):
        lines += [f"let level = floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})",
                  "if level eq 1", f"  alter rhigh{bit} 50", f"  alter rlow{bit} 1e9", "else",
                  f"  alter rhigh{bit} 1e9", f"  alter rlow{bit} 50", "end"]
    return lines


def results(log):
    """Every (code, full scale in mA, unit source margin in mV, source cascode margin in mV) echoed, in order."""
    found = []
    for line in log.splitlines():
        if not line.strip().startswith("trim_result"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable trim result line: {line.strip()}")
        try:
            code = int(float(match.group(1)))
            amps, unit, cascode = (float(match.group(index)) for index in (2, 3, 4))
        except ValueError:
            raise MeasurementError(f"unreadable trim result line: {line.strip()}") from None
        if not 0 <= code < 2 ** BITS:
            raise MeasurementError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
        found.append((code, amps * 1e3, unit * 1e3, cascode * 1e3))
    return found


def choose(found):
    """Untrimmed full scale at the mid code, and the measured code whose full scale is closest to the target."""
    if not found:
        raise MeasurementError("the search echoed no trim result")
    table = {}
    for code, full_scale, *_ in found:
        table.setdefault(code, full_scale)
    if MID not in table:
        raise MeasurementError(f"no full scale at the mid trim code {MID}")
    untrimmed = check_full_scale(table[MID])
    codes = sorted(table)
    for lower, upper in zip(codes, codes[1:]):
        if table[upper] <= table[lower]:
            raise MeasurementError(f"full scale falls from trim {lower} ({table[lower]:.4f} mA) to {upper} ({table[upper]:.4f} mA)")
    best = min(codes, key=lambda code: abs(table[code] - TARGET_MA))
    return untrimmed, table[best], best


def loop_errors(log):
    """{code: (i - f, t - a)} in mV from the replica_result lines; a code echoed twice keeps its first values."""
    found = {}
    for line in log.splitlines():
        if not line.strip().startswith("replica_result"):
            continue
        match = REPLICA_RESULT.match(line.strip())
        try:
            code = int(match.group(1)) if match else None
            errors = tuple(float(match.group(index)) * 1e3 for index in (2, 3)) if match else ()
        except ValueError:
            code = None
        if code is None or not np.all(np.isfinite(errors)):
            raise MeasurementError(f"unreadable replica result line: {line.strip()}")
        if not 0 <= code <= TOP:
            raise MeasurementError(f"trim code {code} is outside 0 to {TOP}")
        found.setdefault(code, errors)
    return found


def regulation(errors, code):
    """The replica's loop errors in mV at the chosen code and at the top code, and the worst magnitude of each loop."""
    missing = sorted({code, TOP} - set(errors))
    if missing:
        raise MeasurementError(f"no replica loop errors at trim code {missing[0]}")
    figures = {}
    for index, loop in enumerate(("vbs", "vbh")):
        chosen, top = errors[code][index], errors[TOP][index]
        figures[f"{loop}_error_chosen_mv"] = chosen
        figures[f"{loop}_error_trim{TOP}_mv"] = top
        figures[f"{loop}_error_mv"] = max(abs(chosen), abs(top))
    return figures


def headroom(found, code):
    """Smallest margin above V_DSAT of the unit source and the source cascode, in mV, at code and at MID."""
    margins = {}
    for measured, _, unit, cascode in found:
        margins.setdefault(measured, min(unit, cascode))
    missing = sorted({MID, code} - set(margins))
    if missing:
        raise MeasurementError(f"no headroom at trim code {missing[0]}")
    worst = min(margins[MID], margins[code])
    if not np.isfinite(worst):
        raise MeasurementError("the headroom is not a number")
    return worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "trim.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode != 0:
        print(f"trim: ngspice exited with {done.returncode}; see trim.log", file=sys.stderr)
        return 1
    try:
        found = results(log)
        untrimmed, trimmed, code = choose(found)
        margin = headroom(found, code)
        loops = regulation(loop_errors(log), code)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    figure("fs_untrimmed_ma", untrimmed, 5)
    figure("fs_trimmed_ma", trimmed, 5)
    figure("trim_code", code)
    figure("headroom_mv", margin, 4)
    for name, value in loops.items():
        figure(name, value, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
