"""Readers of signoff run folders and of the sweep tables made from them, shared by the datasheet and the sweeps."""

import re
import subprocess
from pathlib import Path

from lawn import data
from lawn.data import MeasurementError
from lawn.trim import BITS

ROOT = Path(__file__).resolve().parent.parent
TRIM_CODES = range(2 ** BITS)

EXTRACTED_MARK = "lawn_core, extracted by Magic"
CORE = "lawn_core"
SCHEMATIC, EXTRACTED, MODEL = "schematic", "extracted core", "model"

# benches that simulate no SPICE netlist
LOGIC_BENCHES = {"logic": "RTL in Icarus", "flow": "decoder's OpenROAD flow"}

# Figures that a bench reads off its own probe devices rather than off the netlist that it names
PROBE_FIGURES = {"trim.headroom_mv": "schematic probe stack in the deck"}

# the model bench's cell-timing record simulates the cells themselves
CELL_TIMING_FIGURES = ("unary_spread", "binary_offset", "history_ps", "crowd_ps_per_cell")


# which netlist a figure comes from

def cards(text):
    """SPICE lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def run_root(folder):
    """The project root that the run's commands started in, from signoff's command.log.cmd or post.log.cmd.

    run.log.cmd is left out, because a deck's simulator starts in the run folder itself.
    """
    for name in ("command.log.cmd", "post.log.cmd"):
        path = Path(folder) / name
        match = re.match(r"cd (\S+) &&", path.read_text()) if path.is_file() else None
        if match:
            return Path(match.group(1))
    return None


def project_path(folder):
    """A run folder as a path relative to the project root that made it, for documents that must name no
    machine's folders. A folder inside this checkout is named relative to it; any other must carry signoff's
    commands, and a folder outside the root that they name fails."""
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT):
        return str(folder.relative_to(ROOT))
    root = run_root(folder)
    if root is None:
        raise MeasurementError(f"the run folder {folder.name} names no project root in its command.log.cmd or post.log.cmd")
    if not folder.is_relative_to(root):
        raise MeasurementError(f"the run folder {folder.name} lies outside the project root that its commands name")
    return str(folder.relative_to(root))


def build_path(build, config):
    """A whole run's folder of one configuration (build/CONFIG), relative to the project root that made it, from
    the first of its run folders that names the root."""
    folder = Path(build).resolve() / config
    for run in sorted(folder.glob("spec/*/*")):
        if run.is_dir() and run_root(run) is not None:
            return str(Path(project_path(run)).parent.parent.parent)
    if folder.is_relative_to(ROOT):
        return str(folder.relative_to(ROOT))
    raise MeasurementError(f"no run folder of {config} names the project root that made it")


def resolve_include(name, including, folder):
    """A file that the file including names, or its copy in this tree when the run in folder was made in another clone."""
    path = Path(name.strip("'\""))
    if not path.is_absolute():
        path = Path(including).parent / path
    if path.is_file():
        return path
    root = run_root(folder)
    if root is not None and path.is_relative_to(root):
        moved = ROOT / path.relative_to(root)
        if moved.is_file():
            return moved
    raise MeasurementError(f"{name}, included by a deck in {folder}, is missing")


def instantiates(folder, cell):
    """Whether a deck of the run folder, or a file that it includes outside the kit, places an instance of cell."""
    folder = Path(folder)
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise MeasurementError(f"{folder} holds no deck")
    queue, seen = list(decks), set()
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        for card in cards(path.read_text(errors="replace")):
            words = card.split()
            if words[0].lower() == ".include" and len(words) > 1:
                if "/libs.tech/" not in words[1] and "/libs.ref/" not in words[1]:
                    queue.append(resolve_include(words[1], path, folder))
            elif words[0][0] in "xX":
                names = [word for word in words[1:] if "=" not in word]
                if names and names[-1].lower() == cell:
                    return True
    return False


def netlist_of(figure, folder):
    """Model, extracted core or schematic, for one figure of one run folder.

    signoff's values.csv says schematic for every bench of a models configuration, so the run's own
    cells.spice decides: a bench runs on the extracted core when that file carries Magic's extraction
    of lawn_core and a deck places lawn_core. The tone bench's residual_dbc is read from the transistor
    record alone, while residual_error_db compares it with the model's, and the model bench's cell-timing
    figures come from its transistor record.
    """
    bench, name = figure.split(".", 1)
    tone_model = name.startswith(("model_", "bin15_model_")) or name in ("residual_error_db", "bin15_residual_error_db")
    if (bench == "model" and not name.startswith(CELL_TIMING_FIGURES)) or (bench == "tone" and tone_model):
        return MODEL
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells} is missing")
    if EXTRACTED_MARK in cells.read_text(errors="replace") and instantiates(folder, CORE):
        return PROBE_FIGURES.get(figure, EXTRACTED)
    return SCHEMATIC


# the commit of this tree

def tree():
    """The commit of this tree, and whether it has local changes."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    top = git("rev-parse", "--show-toplevel")
    if not commit or not top or Path(top).resolve() != ROOT:
        return "not a git checkout of its own"
    return commit + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


# sweep tables

def read_trim_sweep(path):
    """The sweep file back: its header notes as a dict, and (code, full scale, headroom) rows."""
    notes, rows = data.read_table(path, 3)
    rows = [(int(code), full_scale, margin) for code, full_scale, margin in rows]
    if [code for code, *_ in rows] != list(TRIM_CODES):
        raise MeasurementError(f"{path} does not hold every trim code once, in order")
    return notes, rows


def read_model_sweep(path):
    """The sweep file back: its header notes as a dict, and (bin, MHz, SFDR, quantization floor) rows in bin order."""
    notes, rows = data.read_table(path, 4)
    rows = [(int(carrier), mhz, sfdr, floor) for carrier, mhz, sfdr, floor in rows]
    if len(rows) < 2 or [row[0] for row in rows] != sorted({row[0] for row in rows}):
        raise MeasurementError(f"{path} does not hold two or more bins, each once and in order")
    return notes, rows
