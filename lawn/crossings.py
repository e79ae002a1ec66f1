"""Each block's shortest bench at the two crossings of transistors against passives, outside CI.

The project's corners move transistors and passives together. The crossings pair slow transistors with
low resistance and capacitance at -40 C, and fast transistors with high resistance and capacitance at
105 C, both at the lowest supply. We write a configuration of our own under the output folder, with the
cells and benches of signoff/lawn.toml, these two corners and the rows of the benches that run, and let
`signoff sim` simulate it, so every bench runs exactly as in CI with another model header.
"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/lawn.toml"

# name: transistors, resistors and capacitors, temperature, supply
CROSSINGS = {
    "ss_reslow_cold": ("ss", "low", -40, 1.62),
    "ff_reshigh_hot": ("ff", "high", 105, 1.62),
}

# the shortest bench of each block, and the blocks it covers
BENCHES = {
    "stability": "lawn_opamp, lawn_bias",
    "replica_loop": "lawn_replica",
    "startup": "lawn_bias start-up with core and drivers",
    "trim": "lawn_bias trim with lawn_core",
    "linearity": "lawn_core with lawn_bias, nominal devices",
    "switching": "lawn_driver with one cell of lawn_core",
    "glitch": "lawn_clock, lawn_decoder and the whole DAC",
}

# keys of a row that name the project's own corners or samples, which the crossings do not have
ROW_KEYS_DROPPED = ("corners", "reason", "samples", "at", "stretch")


def toml_value(value):
    """A TOML value for the strings, numbers and flat lists that our configurations hold."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (str, int, float)):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"cannot write {value!r} as TOML")


def table(name, entries):
    return [f"[[{name}]]"] + [f"{key} = {toml_value(value)}" for key, value in entries.items()] + [""]


def configuration(project, limits, benches):
    """The text of a configuration that runs the project's benches at the crossings, with their rows."""
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "the benches of signoff/lawn.toml at the crossings, recorded outside CI"', ""]
    for name, (process, passives, temp, vdd) in CROSSINGS.items():
        lines += table("corner", {"name": name, "process": process, "vdd": vdd, "temp": temp,
                                  "res": passives, "cap": passives})
    for cell in project["cell"]:
        lines += table("cell", cell)
    for bench in project["bench"]:
        if bench["name"] in benches:
            lines += table("bench", bench)
    seen = set()
    for row in limits.get("spec", []) + project.get("spec", []):
        if row["figure"].split(".")[0] not in benches or row.get("stretch") or row["name"] in seen:
            continue
        seen.add(row["name"])
        lines += table("spec", {key: value for key, value in row.items() if key not in ROW_KEYS_DROPPED})
    return "\n".join(lines)


def figures(output, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner, as a dict."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$")
    lines = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if len(lines) != 1:
        raise RuntimeError(f"{bench} at {corner}: expected one line of figures, found {len(lines)}")
    found = {}
    for pair in lines[0].split(", "):
        name, _, value = pair.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise RuntimeError(f"{bench} at {corner}: unreadable figure '{pair}'") from None
    return found


def run(config, bench, corner, out):
    folder = out / f"{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--samples", "0",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}.{corner}.log").write_text(done.stdout + done.stderr)
    return outcome(done.stdout, done.returncode, bench, corner)


def outcome(output, returncode, bench, corner):
    """Figures and unmet rows of one run. signoff sim exits with 1 when a row is missed, which is a result to
    record; any other failure, or a run without its figures, is not."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    unmet = [line for line in rows if not re.match(r"^row \S+, met ", line)]
    if returncode != 0 and not (returncode == 1 and unmet):
        raise RuntimeError(f"{bench} at {corner}: signoff sim exited with {returncode}")
    return figures(output, bench, corner), unmet


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    config = out / "lawn_crossings.toml"
    config.write_text(configuration(project, limits, args.benches))

    jobs = [(bench, corner) for bench in args.benches for corner in CROSSINGS]
    def attempt(job):
        try:
            return job, *run(config, *job, out)
        except RuntimeError as error:
            return job, {}, [f"no figures: {error}"]

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(attempt, jobs))

    failed = False
    report = ["| bench | crossing | figures | rows not met |", "|---|---|---|---|"]
    for (bench, corner), found, unmet in results:
        shown = ", ".join(f"{name} {value:.4g}" for name, value in found.items())
        report.append(f"| {bench} | {corner} | {shown} | {'; '.join(unmet) or 'none'} |")
        failed |= bool(unmet)
    (out / "crossings.md").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
