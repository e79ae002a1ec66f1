"""Trim bench at the two passives-against-transistors crossings that bound the untrimmed full scale.

The project's corners move transistors and passives together. The untrimmed full scale follows vref
over the reference resistor, so its extremes lie at the crossings: slow transistors with low resistance
and cold, fast transistors with high resistance and hot. The runs are recorded outside CI.
"""

import argparse
import os
import sys
from pathlib import Path

from lawn import kit, trim
from lawn.data import MeasurementError

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["lawn_opamp", "lawn_replica", "lawn_bias", "lawn_array", "lawn_quad_unary", "lawn_quad_b1",
         "lawn_quad_b2", "lawn_quad_b4", "lawn_quad_b8", "lawn_core"]

# name: transistors, resistors and capacitors, temperature, supply
CROSSINGS = {
    "ss_reslow_cold": ("ss", "low", "low", -40, 1.62),
    "ff_reshigh_hot": ("ff", "high", "high", 105, 1.62),
}


def header(process, res, cap, temp, vdd):
    """Continuous models with the transistor corner and the resistor corner chosen apart."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
             f".include {COMBINED}/continuous/parameters_res_{res}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {COMBINED}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice", f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice", f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(name, folder):
    folder = (Path(folder) / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(*CROSSINGS[name]))
    (folder / "cells.spice").write_text("".join(f".include {kit.ROOT}/cir/{cell}.spice\n" for cell in CELLS))
    log = kit.run(trim.deck(folder / "header.spice", folder / "cells.spice"), folder, "trim")
    found = trim.results(log)
    untrimmed, trimmed, code = trim.choose(found)
    return untrimmed, trimmed, code, trim.headroom(found, code)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    print(f"{'crossing':16} {'fs_untrimmed_ma':>16} {'fs_trimmed_ma':>14} {'trim_code':>10} {'headroom_mv':>12}")
    try:
        for name in CROSSINGS:
            untrimmed, trimmed, code, margin = run(name, args.out)
            print(f"{name:16} {untrimmed:16.4f} {trimmed:14.4f} {code:10d} {margin:12.1f}")
    except (MeasurementError, RuntimeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
