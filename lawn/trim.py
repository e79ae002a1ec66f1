"""Trim bench: full scale at the mid trim code, then a successive approximation of trim towards 2.000 mA."""

import os
import re
import subprocess
import sys
from pathlib import Path

from lawn.data import MeasurementError, figure
from lawn.levels import check_full_scale

ROOT = Path(__file__).resolve().parent.parent
TARGET_MA = 2.0
MID = 16
BITS = 5

RESULT = re.compile(r"^trim_result\s*=?\s*(\S+)\s+(\S+)\s*$")


def deck(header, netlist):
    """Bias and core at code 255 on the load fixture, every trim pin a resistor pair to vdda and ground.

    The search runs in ngspice's control language, so that one run keeps one mismatch draw. It keeps the
    largest code whose full scale is at most the target, then measures the next code up, and echoes
    'trim_result CODE AMPS' for every code it measured.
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

    control = [".control", "set num_threads=1", "set code = 0", ""]
    control += set_trim_lines(str(MID)) + ["op", "let fs = i(vmeasp)", f"echo trim_result {MID} $&fs", ""]
    control += ["foreach step 16 8 4 2 1", "  let trial = $code + $step", "  set trial = \"$&trial\""]
    control += ["  " + line for line in set_trim_lines("$trial")]
    control += ["  op", "  let fs = i(vmeasp)", "  echo trim_result $trial $&fs",
                f"  if fs le {TARGET_MA * 1e-3:.6e}", "    set code = \"$trial\"", "  end", "end", ""]
    control += ["let upper = $code + 1", "set upper = \"$&upper\"", f"if $upper le {2 ** BITS - 1}"]
    control += ["  " + line for line in set_trim_lines("$upper")]
    control += ["  op", "  let fs = i(vmeasp)", "  echo trim_result $upper $&fs", "end"]
    control += set_trim_lines("$code") + ["op", "let fs = i(vmeasp)", "echo trim_result $code $&fs", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def set_trim_lines(code):
    """Control lines that put a trim code, given as a control-language word, on the five pins."""
    lines = []
    for bit in range(BITS):
        lines += [f"let level = floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})",
                  "if level eq 1", f"  alter rhigh{bit} 50", f"  alter rlow{bit} 1e9", "else",
                  f"  alter rhigh{bit} 1e9", f"  alter rlow{bit} 50", "end"]
    return lines


def results(log):
    """Every (code, full scale in mA) that the search echoed, in order."""
    found = []
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            code, amps = int(float(match.group(1))), float(match.group(2))
        except ValueError:
            raise MeasurementError(f"unreadable trim result line: {line.strip()}") from None
        if not 0 <= code < 2 ** BITS:
            raise MeasurementError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
        found.append((code, amps * 1e3))
    return found


def choose(found):
    """Untrimmed full scale at the mid code, and the measured code whose full scale is closest to the target."""
    if not found:
        raise MeasurementError("the search echoed no trim result")
    table = {}
    for code, full_scale in found:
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
        untrimmed, trimmed, code = choose(results(log))
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    figure("fs_untrimmed_ma", untrimmed, 5)
    figure("fs_trimmed_ma", trimmed, 5)
    figure("trim_code", code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
