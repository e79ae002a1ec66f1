"""Datasheet of LAWN, written from the build folder of a whole signoff run."""

import argparse
import csv
import json
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lawn import curves
from lawn.data import MeasurementError
from lawn.runs import CORE, ROOT, build_path, netlist_of, project_path, read_model_sweep, read_trim_sweep, tree
CONFIGS = ("lawn", "lawn_core")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

UNITS = {"pV*s": "pV·s", "deg": "°", "count": ""}


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    origin: str
    corners: list
    minimum: float | None = None
    maximum: float | None = None
    samples: int = 0
    stretch: bool = False
    at: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


# configurations

def read_config(path):
    """A signoff configuration with its include, as (corner tables, rows). Locked rows come from the include."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open("rb") as handle:
        own = tomllib.load(handle)
    corners, rows = [], []
    if "include" in own:
        included = Path(own["include"])
        corners, rows = read_config(included if included.is_absolute() else path.parent.parent / included)
        for row in rows:
            row.origin = "specification"
    corners += own.get("corner", [])
    for spec in own.get("spec", []):
        if "statistic" in spec:
            raise MeasurementError(f"{path}: row {spec['name']} judges a statistic of its samples, which is not read")
        rows.append(Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""), about=spec.get("about", ""),
                        origin="project", corners=list(spec.get("corners", [])), minimum=spec.get("min"),
                        maximum=spec.get("max"), samples=spec.get("samples", 0), stretch=spec.get("stretch", False),
                        at=dict(spec.get("at", {})), reason=spec.get("reason", "")))
    return corners, rows


def load_config(path):
    """Corner names and rows of a configuration, each row with the corners it is held at.

    A row without corners is held at every corner, or at the typical ones alone when it is sampled for mismatch.
    """
    tables, rows = read_config(path)
    corners = [corner["name"] for corner in tables]
    typical = [corner["name"] for corner in tables if corner.get("process") == "tt"]
    if not corners or not typical:
        raise MeasurementError(f"{path} names no corner, or no typical one")
    for row in rows:
        row.corners = row.corners or list(typical if row.samples else corners)
    return corners, rows


# signoff's outputs

def read_values(path):
    """The rows of signoff's values.csv; a missing file, a wrong header or an unreadable line fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUE_COLUMNS:
        raise MeasurementError(f"{path} does not begin with the header {','.join(VALUE_COLUMNS)}")
    values = []
    for number, line in enumerate(table[1:], start=2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS) or not line[0] or not line[1]:
            raise MeasurementError(f"{path}, line {number}: {','.join(line)} is not a row of five columns")
        try:
            value = float(line[2])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: value {line[2]!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: value {line[2]!r} is not finite")
        values.append(Value(line[0], line[1], value, line[3], line[4]))
    return values


WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+))?(?P<at>(?: \w+=\S+)*)$")


def parse_where(where):
    """'tt', 'tt sample 3' or 'ff_hot vdd=1.62' as (corner, sample or None, {name: text})."""
    match = WHERE.match(where)
    if not match:
        raise MeasurementError(f"unreadable place {where!r} in values.csv")
    at = dict(item.split("=", 1) for item in match.group("at").split())
    sample = match.group("sample")
    return match.group("corner"), int(sample) if sample else None, at


def folder_name(where):
    """The run folder that signoff names after a place: 'tt sample 3' is tt_sample_3, 'ff_hot vdd=1.62' is ff_hot_vdd_1.62."""
    parse_where(where)
    return where.replace(" ", "_").replace("=", "_")


def read_pending(path):
    """signoff/pending as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise MeasurementError(f"{path}: {line!r} has no reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or "checks" not in report:
        raise MeasurementError(f"{path} holds no checks")
    return report


def report_items(report, check):
    return {item["name"]: item for item in report["checks"].get(check, {}).get("items", [])}


# figures that no row judges, printed beside the rows
OTHER_FIGURES = [
    ("tone.sfdr_floor_dbc", "SFDR of the ideal quantized NRZ tone, the bound that quantization sets"),
    ("tone.fs_ma", "full scale fitted to the tone's levels, trim 16"),
    ("switching.delay_difference_plain_ps", "delay spread over the swing of a plain pair, the quad without its cascodes"),
    ("switching.source_dip_on_mv", "dip of the cell's common source when it turns on"),
    ("switching.source_dip_off_mv", "dip of the cell's common source when it turns off"),
    ("glitch.energy_up_pvs", "glitch area, 127 to 128"),
    ("glitch.energy_down_pvs", "glitch area, 128 to 127"),
    ("trim.trim_code", "trim code that the search chooses"),
    ("stability.unity_gain_mhz", "unity-gain frequency of the reference loop"),
    ("tone.model_sfdr_dbc", "model SFDR at bin 3 of 64, parameters from this corner's block simulations"),
    ("tone.residual_dbc", "carrier over the largest bin of the transistor output less its fitted ideal NRZ through the load RC"),
    ("tone.model_residual_dbc", "the same for the model's output"),
    ("tone.bin15_model_residual_dbc", "the model's residual at bin 15 of 32, same codes and corner as residual_bin15"),
    ("model.binary_offset_0_ps", "binary cell 0 (1 unit) alone against the unary mean, area delay"),
    ("model.binary_offset_1_ps", "binary cell 1 (2 units) alone against the unary mean, area delay"),
    ("model.binary_offset_2_ps", "binary cell 2 (4 units) alone against the unary mean, area delay"),
    ("model.binary_offset_3_ps", "binary cell 3 (8 units) alone against the unary mean, area delay"),
    ("model.history_ps", "largest change of cell 11's or cell 3's delay with a hold of 1, 2 or 8 samples"),
    ("model.crowd_ps_per_cell", "shift of a switching cell per further unary-cell equivalent at its edge"),
]
PLAIN_FIGURES = {"switching.delay_difference_plain_ps": "schematic fixture in the bench"}
SUFFIXES = {"_dbc": "dBc", "_db": "dB", "_ma": "mA", "_ps": "ps", "_ns": "ns", "_mv": "mV", "_pvs": "pV*s", "_mhz": "MHz"}
PRINTED = re.compile(r"^(\w+) = (\S+)$")


def printed_figures(folder):
    """Figures that a run printed, from its post.log or command.log."""
    for name in ("post.log", "command.log"):
        path = Path(folder) / name
        if path.is_file():
            found = {}
            for line in path.read_text(errors="replace").splitlines():
                match = PRINTED.match(line.strip())
                if match:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None
            return found
    raise MeasurementError(f"{folder} holds neither post.log nor command.log")


def unit_of(name):
    return next((unit for suffix, unit in SUFFIXES.items() if name.endswith(suffix)), "")


def other_lines(spec_folder, corners):
    lines = []
    for figure, about in OTHER_FIGURES:
        bench, name = figure.split(".", 1)
        texts, netlists = [], set()
        for corner in corners:
            folder = Path(spec_folder) / bench / corner
            if not folder.is_dir():
                texts.append("no run")
                continue
            value = printed_figures(folder).get(name)
            texts.append("no figure" if value is None else number(value, unit_of(name)))
            netlists.add(PLAIN_FIGURES.get(figure) or netlist_of(figure, folder))
        lines.append([f"`{figure}`", about] + texts + [", ".join(sorted(netlists)) or "none", "A"])
    return lines


# judging

def meets(value, minimum, maximum):
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def margin(value, minimum, maximum):
    """Distance inside the nearer limit; negative outside."""
    sides = [value - minimum] if minimum is not None else []
    sides += [maximum - value] if maximum is not None else []
    if not sides:
        raise MeasurementError("a row needs a minimum or a maximum")
    return min(sides)


def worst(values, minimum, maximum):
    """Index of the value nearest to a limit, or furthest outside it; the first one on a tie."""
    if not len(values):
        raise MeasurementError("no value to pick the worst of")
    margins = [margin(value, minimum, maximum) for value in values]
    return int(np.argmin(margins))


def number(value, unit=""):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    unit = UNITS.get(unit, unit)
    if not unit:
        return text
    return text + unit if unit == "°" else f"{text} {unit}"


def limit_text(row):
    """The limit of a row in words."""
    if row.minimum is not None and row.maximum is not None:
        unit = UNITS.get(row.unit, row.unit)
        text = f"{row.minimum:g} to {row.maximum:g}" + (f" {unit}" if unit and unit != "°" else unit)
    elif row.maximum is not None:
        text = "at most " + number(row.maximum, row.unit)
    elif row.minimum is not None:
        text = "at least " + number(row.minimum, row.unit)
    else:
        raise MeasurementError(f"row {row.name} has no limit")
    return text


def condition_text(row, all_corners):
    """Where a row is held when it is not at every corner, and over how many samples."""
    parts = []
    if row.corners != list(all_corners):
        parts.append("at " + ", ".join(row.corners))
    parts += [f"{name} {value} V" if name.startswith("vdd") else f"{name} {value}" for name, value in row.at.items()]
    if row.samples:
        parts.append(f"worst of {row.samples} mismatch samples")
    return ", ".join(parts)


@dataclass
class Cell:
    """The figure of one row at one corner, the worst sample where the row is sampled."""
    value: float
    netlist: str
    sample: int | None = None
    count: int = 1


def gather(row, values, spec_folder):
    """{corner: Cell} of one row from its values; each figure's netlist comes from its run folder."""
    mine = [value for value in values if value.row == row.name]
    by_corner = {}
    for value in mine:
        corner, sample, _ = parse_where(value.where)
        folder = Path(spec_folder) / row.bench / folder_name(value.where)
        by_corner.setdefault(corner, []).append((value.value, sample, netlist_of(row.figure, folder)))
    cells = {}
    for corner, found in by_corner.items():
        index = worst([value for value, _, _ in found], row.minimum, row.maximum)
        netlists = sorted({netlist for _, _, netlist in found})
        value, sample, _ = found[index]
        cells[corner] = Cell(value, " and ".join(netlists), sample, len(found))
    return cells


def status(row, cells):
    missing = [corner for corner in row.corners if corner not in cells]
    if len(missing) == len(row.corners):
        return "no figure"
    verdict = "met" if all(meets(cell.value, row.minimum, row.maximum) for cell in cells.values()) else "missed"
    if missing:
        verdict += ", no figure at " + ", ".join(missing)
    return "stretch, " + verdict if row.stretch else verdict


def missing_reason(row, report):
    """Why a row is missed or has no figure: the pending reason that the run judged it against, as its report.json
    holds it, else signoff's own words. The checkout's signoff/pending is never read here, since it may have
    changed since the run."""
    item = report_items(report, "spec").get(row.name)
    if item is not None and item.get("pending"):
        return f"pending: {item['pending']}"
    if item is not None:
        return f"signoff: {item['text']}"
    for note in report["checks"].get("spec", {}).get("notes", []):
        if note.startswith(f"stretch row {row.name}, "):
            return f"signoff: {note.split(', ', 1)[1]}"
    return "no figure in the run, and no pending reason in its report"


# the document

DESCRIPTION = """\
LAWN is an 8-bit, 100 MS/s current-steering DAC for the waveform output of a microcontroller, on
SKY130 at 1.8 V. It sinks a 2 mA full scale from two outputs, each loaded by 100 ohm of res_high_po
to VDD and 1 pF, so each side swings 0.2 V below VDD and the differential output spans 0.4 V peak to
peak.

The code is split into 4 binary LSBs and a 4-bit MSB nibble, which a synthesised decoder turns into
15 thermometer lines. The 19 lines are retimed in one register and drive 19 latched switch drivers,
which steer 255 unit current sources (4 binary cells of 1 to 8 units and 15 unary cells of 16 units,
placed in common centroid) between the two outputs. Every switch pair has a cascode pair stacked
above it. The switch drains and the common source barely move over the output swing, so that, at a
fixed code, the switching delay barely depends on the output voltage. In a plain pair the common source
follows the output, so the delay spreads over the swing and limits SFDR as the signal frequency
rises (the switching curves below show both). A bias generator forces the reference across a res_high_po
resistor with a two-stage Miller op-amp and sets full scale through a 5-bit trim, and a replica of
the switch stack sets the cascode and gate-drive levels of the switches.

The latches are transparent while clk is low, so every cell switches on the falling edge of clk,
half a period after the register launched its code. The decoder's skew is kept out of the output.
"""

PINS = [
    ("vdda, vssa", "supply", "analog 1.8 V for the bias generator, the array, the switches and the drivers; the loads return to vdda"),
    ("vddd, vssd", "supply", "digital 1.8 V for the decoder and the clock buffers"),
    ("clk", "input", "100 MHz sample clock"),
    ("rst_n", "input", "active-low reset of the decoder, which holds code 0 while it is low"),
    ("code[7:0]", "input", "offset-binary sample, changed on the falling edge of clk and sampled after the rising edge"),
    ("trim[4:0]", "input", "static full-scale trim, 16 is nominal"),
    ("vref", "input", "0.600 V reference, from a source of 1 kohm"),
    ("outp, outn", "output", "current outputs, I(outp) = code x I_LSB and I(outn) = (255 - code) x I_LSB"),
]

CONDITIONS = [
    ("supply, vdda and vddd", "1.62 to 1.98 V, 1.80 V typical"),
    ("temperature", "-40 to 105 C"),
    ("sample rate", "100 MS/s, clk from a 50 ohm source with 100 ps edges"),
    ("reference", "vref 0.600 V through 1 kohm"),
    ("trim", "full scale scales by (48 + trim)/64, 0.75 at code 0, 1.00 at 16, 1.234 at 31"),
    ("load, each output", "100 ohm res_high_po to vdda and 1 pF MiM capacitor (bench fixture)"),
    ("full scale", "2.000 mA after a trim search at the operating supply and temperature. A code searched at "
     "1.8 V and 27 C and then held does not keep the specification's 1.95 to 2.05 mA at the ends of the "
     "supply and temperature ranges. I_LSB is 7.843 uA."),
]

NETLIST_NOTE = """\
The netlist column is decided from each run folder, because signoff's values.csv says schematic for
every bench of a models configuration. A figure comes from the extracted core when the run's
cells.spice carries Magic's extraction of lawn_core and the bench places lawn_core, and every other
block of that run is its schematic. The model's figures come from the real-number model, the
decoder's logic rows from its RTL in Icarus and its timing rows from its OpenROAD flow. The
headroom is read on a probe stack of kit devices in the trim deck, beside the extracted core. A
sampled row gives the worst of its mismatch samples at that corner, with the sample's number."""


def corner_text(corners_table):
    lines = []
    for corner in corners_table:
        passives = ", ".join(f"{name} {corner[name]}" for name in ("res", "cap") if name in corner)
        lines.append((corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C", passives or "typical"))
    return lines


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(item).replace("|", "\\|") for item in line) + " |" for line in lines]
    return "\n".join(out)


def cell_text(row, cells, corner):
    if corner not in row.corners:
        return "not held"
    if corner not in cells:
        return "no figure"
    cell = cells[corner]
    text = number(cell.value, row.unit)
    if cell.sample is not None:
        text += f" (sample {cell.sample} of {cell.count})"
    return text


def worst_text(row, cells):
    if not cells:
        return "no figure"
    corners = list(cells)
    index = worst([cells[corner].value for corner in corners], row.minimum, row.maximum)
    return f"{number(cells[corners[index]].value, row.unit)} at {corners[index]}"


@dataclass
class Result:
    config: str
    run: str
    row: Row
    cells: dict
    status: str
    reason: str = ""


def results(build, rows_of):
    """Every row of every configuration with its figures, status and, where it has none, the reason."""
    found = []
    for config, run in zip(CONFIGS, "AB"):
        folder = Path(build) / config
        values = read_values(folder / "spec" / "values.csv")
        report = read_report(folder / "report.json")
        known = {row.name for row in rows_of[config]}
        strangers = sorted({value.row for value in values} - known)
        if strangers:
            raise MeasurementError(f"{folder / 'spec' / 'values.csv'} holds rows that {config}.toml lacks: {strangers}")
        for row in rows_of[config]:
            cells = gather(row, values, folder / "spec")
            verdict = status(row, cells)
            unmet = len(cells) < len(row.corners) or ("missed" in verdict and not row.stretch)
            reason = missing_reason(row, report) if unmet else ""
            found.append(Result(config, run, row, cells, verdict, reason))
    return found


def run_lines(build, label, reports, trim, model):
    """The run table: each whole run by its label and its folder, each sweep by its run folder, all relative to
    the project root that made them. trim and model are (table read back or None, its path)."""
    lines = [(key, f"`signoff run signoff/{config}.toml`, {label}, in `{build_path(build, config)}`",
              f"SIGNOFF {reports[config].get('verdict', 'not recorded')}") for key, config in zip("AB", CONFIGS)]
    (sweep, trim_table), (model_sweep, model_table) = trim, model
    if sweep is not None:
        lines.append(("C", f"`make trim_sweep` (lawn/trim_sweep.py), outside CI, on the netlist of run folder "
                           f"`{sweep_folder(sweep[0], trim_table)}` of {sweep[0].get('run', 'a run not recorded')}",
                      "no verdict, a sweep"))
    if model_sweep is not None:
        lines.append(("D", f"`make model_sweep` (lawn/model_sweep.py), outside CI, with the model parameters of run "
                           f"folder `{sweep_folder(model_sweep[0], model_table)}` of "
                           f"{model_sweep[0].get('run', 'a run not recorded')}", "no verdict, a sweep"))
    return lines


def result_lines(results_, corners):
    lines = []
    for result in results_:
        row = result.row
        netlists = sorted({cell.netlist for cell in result.cells.values()})
        conditions = condition_text(row, corners)
        limit = limit_text(row) + (f" ({conditions})" if conditions else "")
        lines.append([f"`{row.name}`", row.about, limit] + [cell_text(row, result.cells, corner) for corner in corners]
                     + [worst_text(row, result.cells), result.status, ", ".join(netlists) or "none", result.run])
    return lines


def shortened(text, length=150):
    """signoff's text up to its first semicolon past length characters."""
    cut = text.find(";", length)
    return text if cut < 0 else text[:cut] + " (and more)"


def checks_of(report):
    lines = []
    for check in ("drc", "lvs", "pex"):
        for name, item in report_items(report, check).items():
            lines.append((check.upper() if check != "pex" else "extraction", name, item["status"], shortened(item["text"])))
        if check == "pex" and check in report["checks"] and not report_items(report, check):
            lines.append(("extraction", CORE, report["checks"][check]["status"], "capacitance only, Magic"))
    for name, item in report_items(report, "faults").items():
        lines.append(("planted fault", name, "caught" if item["status"] == "pass" else item["status"], shortened(item["text"])))
    return lines


def write(build, label, out, trim_table=None, model_table=None):
    """The datasheet and its PNGs; returns the path of the datasheet."""
    build, out = Path(build), Path(out)
    corners_of, rows_of = {}, {}
    for config in CONFIGS:
        corners_of[config], rows_of[config] = load_config(ROOT / "signoff" / f"{config}.toml")
    corner_tables = read_config(ROOT / "signoff" / "lawn.toml")[0]
    pending = read_pending(ROOT / "signoff" / "pending")
    found = results(build, rows_of)
    corners = corners_of["lawn"]
    reports = {config: read_report(build / config / "report.json") for config in CONFIGS}
    out.mkdir(parents=True, exist_ok=True)
    spec = build / "lawn" / "spec"

    text = ["# LAWN datasheet", "",
            f"This file and its PNGs are written by `lawn/datasheet.py` (`make datasheet`) from the build folder "
            f"of one whole signoff run, {label}. Edits by hand are lost when it is written again.", "",
            DESCRIPTION.strip(), ""]
    text += ["## Pins of lawn_dac", "", table(["port", "direction", "description"], PINS), ""]
    text += ["## Operating conditions", "", table(["item", "condition"], CONDITIONS), "",
             "The rows are judged at three corners of process, supply and temperature, with nominal devices "
             "unless a row is sampled for mismatch:", "",
             table(["corner", "process", "supply", "temperature", "passives"], corner_text(corner_tables)), ""]

    # results
    sweep = read_trim_sweep(trim_table) if trim_table is not None and Path(trim_table).is_file() else None
    model_sweep = model_sweep_of(model_table)
    runs = run_lines(build, label, reports, (sweep, trim_table), (model_sweep, model_table))
    header = ["row", "figure", "limit"] + corners + ["worst", "status", "netlist", "run"]
    groups = [("Rows of the specification", [r for r in found if r.config == "lawn" and r.row.origin == "specification"]),
              ("Rows of the project", [r for r in found if r.config == "lawn" and r.row.origin == "project"]),
              ("Rows of the drawn core alone (signoff/lawn_core.toml)", [r for r in found if r.config == "lawn_core"])]
    text += ["## Results", "", "Every figure below was printed by one of these runs:", "",
             table(["run", "command and source", "ended"], runs), "", NETLIST_NOTE, ""]
    for title, group in groups:
        text += [f"### {title}", "", table(header, result_lines(group, corners)), ""]
    missing = [r for r in found if r.reason]
    text += ["### Rows missed or without a figure", ""]
    if missing:
        text += ["These rows missed their limit or printed no figure at one or more of their corners in the run, "
                 "and are listed with the reason:", ""]
        text += [f"- `{r.row.name}` ({r.config}.toml, {r.status}): {r.reason}" for r in missing]
    else:
        text += ["Every row printed a figure at each of its corners and met its limit."]
    parts = [(key, reason) for key, reason in pending.items() if ":" not in key]
    if parts:
        text += ["", f"The parts of the project that are not built or not judged yet have keys of their own in "
                 f"signoff/pending, which signoff does not judge, so the run keeps no record of them. These lines "
                 f"are the checkout's that wrote this datasheet ({tree()}), not necessarily the run's:", ""]
        text += [f"- `{key}`: {reason}" for key, reason in parts]
    stretch = [r.row.name for r in found if r.row.stretch]
    text += ["", f"Stretch rows ({', '.join(f'`{name}`' for name in stretch)}) are printed and gate nothing.", ""]
    text += ["### Other figures", "", "The benches print these beside the figures that rows judge. No row holds them.", "",
             table(["figure", "what", *corners, "netlist", "run"], other_lines(spec, corners)), ""]
    text += ["### Checks of the drawn core and planted faults", "", table(["check", "on", "status", "signoff's text"],
                                                          checks_of(reports["lawn_core"]) + checks_of(reports["lawn"])), ""]
    area = reports["lawn_core"].get("figures", {}).get("lawn_core.area_um2")
    if area is not None:
        text += [f"The drawn core measures {area:,.0f} um² (run B).", ""]

    # curves
    text += ["## Curves", ""]
    text += linearity_section(spec / "linearity", out)
    text += switching_section(spec / "switching" / "tt", out)
    text += spectra_section(spec / "tone" / "tt", out)
    text += model_sfdr_section(model_sweep, model_table, out)
    text += trim_section(sweep, trim_table, out)
    text += ["### Layout", "", "![lawn_core](lawn_core.png)", "",
             "The drawn core: the 16 by 16 unit array in its ring of dummies, the source cascodes and the row of "
             "19 switch quads above it (`make layout_png`).", ""]

    path = out / "datasheet.md"
    path.write_text("\n".join(text).rstrip() + "\n")
    return path


def linearity_section(folder, out):
    samples = curves.linearity_samples(folder)
    inl = {sample: np.max(np.abs(curve[0])) for sample, curve in samples.items()}
    dnl = {sample: np.max(np.abs(curve[1])) for sample, curve in samples.items()}
    worst_inl, worst_dnl = max(inl, key=inl.get), max(dnl, key=dnl.get)
    netlist = netlist_of("linearity.inl_lsb", next(Path(folder).glob("*_sample_*")))
    curves.plot_linearity(samples, worst_inl, worst_dnl, out / "linearity.png",
                          f"INL and DNL, {len(samples)} mismatch samples at tt, {netlist}")
    return ["### INL and DNL", "", "![INL and DNL against code](linearity.png)", "",
            f"The grey band is the envelope of all {len(samples)} fixed-seed mismatch samples at tt, trim 16, and "
            f"the line is the sample with the worst magnitude (sample {worst_inl} for INL at "
            f"{inl[worst_inl]:.4g} LSB, sample {worst_dnl} for DNL at {dnl[worst_dnl]:.4g} LSB). Bench linearity, "
            f"{netlist}, run A. The bench steps the codes in a slow transient with the bias generator "
            "driving the core, and reads each code once it has settled.", ""]


def switching_section(folder, out):
    drops, delays, plain = curves.switching_delays(folder)
    netlist = netlist_of("switching.delay_difference_ps", folder)
    spread = lambda table: max(np.ptp(table[edge]) for edge in ("on", "off"))
    curves.plot_switching(drops, delays, plain, out / "switching.png", f"switching delay on outp at tt, {netlist}")
    return ["### Switching delay against output voltage", "", "![switching delay](switching.png)", "",
            f"The delay from the latch clock's falling edge to the 50% point of one unary cell's current on outp, at "
            f"six output levels over the swing, less its mean over the levels. The outputs are held at each level by "
            f"sources and the other cells stay at code 127. At tt the cascoded cell spreads by {spread(delays):.3g} ps "
            f"over the swing on outp and the plain pair (the quad without its cascodes, a schematic fixture of the "
            f"bench) by {spread(plain):.3g} ps. With the swing set by the code through the loads, the turn-off edge on "
            f"one output also moves with the number of cells that are on, by more than this spread at tt and ff_hot. "
            f"Bench switching at tt, cell on the {netlist}, run A.", ""]


def spectra_section(folder, out):
    transistor = curves.tone_spectrum(Path(folder) / "tone.txt")
    netlist = netlist_of("tone.sfdr_dbc", folder)
    model, missing = curves.model_spectrum(folder)
    title = f"bin 3 of 64 at tt, {netlist}" + (" and model" if model is not None else "")
    curves.plot_spectra(transistor, model, out / "spectrum.png", title,
                        missing="model waveform missing" if model is None else "")
    sfdr = -np.max(np.delete(transistor, 2))
    text = ["### Spectrum at bin 3 of 64", "", "![spectrum at 4.6875 MHz](spectrum.png)", "",
            f"The differential output of the tone bench at tt (4.6875 MHz at 100 MS/s, 64 samples), boxcar "
            f"averaged over each sixteenth of a sample and transformed without a window. The transistor SFDR read "
            f"from it is {sfdr:.2f} dBc. Bench tone, whole DAC with the {netlist}, run A."]
    if model is None:
        text += [f"The model's spectrum is missing, because {missing}"]
    else:
        text += [f"The model's spectrum is that of the real-number model's waveform, which the tone bench wrote in "
                 f"the same run folder with parameters from block simulations at tt, read over the same 64 samples "
                 f"(model SFDR {-np.max(np.delete(model, 2)):.2f} dBc)."]
    return text + [""]


def model_sfdr_section(sweep, table_path, out):
    if sweep is None:
        return ["### Model SFDR against frequency", "",
                f"Missing: there is no model sweep table ({shown(table_path)}), which `make model_sweep` writes from "
                f"the model bench's parameters.", ""]
    notes, rows = sweep
    curves.plot_model_sfdr(rows, out / "model_sfdr.png", f"model SFDR, 4096 samples, parameters at {notes.get('corner', '')}")
    at = {carrier: sfdr for carrier, _, sfdr, _ in rows}
    row_text = f" At 45.0 MHz (bin 1843) it gives {at[1843]:.2f} dBc." if 1843 in at else ""
    return ["### Model SFDR against frequency", "", "![model SFDR against frequency](model_sfdr.png)", "",
            f"SFDR of the real-number model in Icarus over 4096 samples at {len(rows)} tone frequencies, with the "
            f"parameters that the model bench fitted at {notes.get('corner', 'a corner not recorded')}, beside the "
            f"quantization floor of the same codes.{row_text} The sweep runs outside CI (model), run D.", ""]


def trim_section(sweep, trim_table, out):
    if sweep is None:
        return ["### Full scale against trim code", "",
                f"Missing: there is no trim sweep table ({shown(trim_table)}), which `make trim_sweep` writes.", ""]
    notes, rows = sweep
    curves.plot_trim(rows, out / "trim.png", f"full scale against trim code, {notes.get('corner', '')}, {notes.get('netlist', '')}")
    return ["### Full scale against trim code", "", "![full scale against trim](trim.png)", "",
            f"Full scale at code 255 for every trim code ({notes.get('corner', 'corner not recorded')}), from "
            f"{rows[0][1]:.4g} mA at trim 0 to {rows[-1][1]:.4g} mA at trim 31. The smallest headroom of the unit "
            f"source and the source cascode over the 32 codes is {min(margin for *_, margin in rows):.3g} mV. The "
            f"sweep runs outside CI, one thread, on the trim bench's circuit and the netlist of a signoff trim run "
            f"folder ({notes.get('netlist', 'netlist not recorded')}), run C.", ""]


def model_sweep_of(path):
    return read_model_sweep(path) if path is not None and Path(path).is_file() else None


def shown(path):
    """A path as the datasheet prints it: inside this tree, or only its name."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else f"{path.name}, outside this checkout"


def sweep_folder(notes, table_path):
    """The run folder of a sweep table, relative to the project root that made the run.

    Tables written before the folder was noted give it only in their command, as it was typed. That path is
    used when it still leads to the folder, and the table must be written again when it does not.
    """
    folder = notes.get("run folder")
    if folder is not None:
        if Path(folder).is_absolute():
            raise MeasurementError(f"{shown(table_path)} names its run folder by an absolute path")
        return folder
    words = shlex.split(notes.get("command", ""))
    typed = next((Path(word) for word in words[3:4]), None)
    if typed is None or not typed.is_dir():
        raise MeasurementError(f"{shown(table_path)} names no run folder that is still there; run its sweep again")
    return project_path(typed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="a whole signoff run's build folder, holding lawn/ and lawn_core/")
    parser.add_argument("--label", required=True, help="the signoff run: commit, clean clone or not, date")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--trim-sweep", type=Path, default=ROOT / "doc" / "trim_sweep.txt")
    parser.add_argument("--model-sweep", type=Path, default=ROOT / "doc" / "model_sfdr.txt")
    arguments = parser.parse_args()
    if not arguments.label.strip():
        print("datasheet: the run needs a label", file=sys.stderr)
        return 1
    try:
        path = write(arguments.build, arguments.label, arguments.out, arguments.trim_sweep, arguments.model_sweep)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
