import shutil
from pathlib import Path

import numpy as np
import pytest

from lawn import curves, datasheet, levels, runs, trim_sweep
from lawn.data import MeasurementError
from lawn.datasheet import Cell, Row

CASES = Path(__file__).parent / "cases" / "datasheet"


def row(minimum=None, maximum=None, **extra):
    return Row(name="gain", figure="trim.fs_ma", unit="mA", about="", origin="project", corners=["tt", "ss_cold"],
               minimum=minimum, maximum=maximum, **extra)


# netlist rule

def test_extracted_core_placed_by_a_continued_line():
    assert runs.netlist_of("switching.delay_difference_ps", CASES / "extracted") == "extracted core"


def test_schematic_core_is_schematic():
    assert runs.netlist_of("switching.delay_difference_ps", CASES / "schematic_core") == "schematic"


def test_extraction_in_cells_but_core_not_placed_is_schematic():
    assert runs.netlist_of("stability.phase_margin_deg", CASES / "no_core") == "schematic"


def test_core_placed_inside_an_included_top_level():
    assert runs.netlist_of("tone.sfdr_dbc", CASES / "included" / "tone") == "extracted core"


def test_include_of_a_clone_that_is_gone_is_read_in_this_tree(tmp_path):
    shutil.copytree(CASES / "included" / "tone", tmp_path / "tone")
    gone = Path("/nonexistent/clone")
    (tmp_path / "tone" / "command.log.cmd").write_text(f"cd {gone} && bash -e -o pipefail -c 'python3 -m lawn.tone'\n")
    deck = (tmp_path / "tone" / "tone.sp").read_text()
    (tmp_path / "tone" / "tone.sp").write_text(deck.replace("../dac.spice", str(gone / "tests/cases/datasheet/included/dac.spice")))
    assert runs.netlist_of("tone.sfdr_dbc", tmp_path / "tone") == "extracted core"


def test_model_figures_come_from_the_model_whatever_the_folder():
    for figure in ("model.sfdr_dbc", "tone.model_sfdr_dbc", "tone.model_error_db", "tone.residual_error_db",
                   "tone.bin15_model_residual_dbc", "tone.bin15_residual_error_db"):
        assert runs.netlist_of(figure, CASES / "missing_folder") == "model"
    for figure in ("tone.residual_dbc", "tone.bin15_residual_dbc"):
        assert runs.netlist_of(figure, CASES / "included" / "tone") == "extracted core"


def test_cell_timing_figures_of_the_model_bench_come_from_its_transistors():
    for figure in ("model.unary_spread_ps", "model.binary_offset_ps", "model.binary_offset_2_ps", "model.history_ps"):
        assert runs.netlist_of(figure, CASES / "extracted") == "extracted core"
    with pytest.raises(MeasurementError):
        runs.netlist_of("model.crowd_ps_per_cell", CASES / "missing_folder")


def test_logic_and_flow_figures_need_no_netlist():
    assert runs.netlist_of("logic.failures", CASES / "missing_folder") == "RTL in Icarus"
    assert runs.netlist_of("flow.setup_slack_ns", CASES / "missing_folder") == "decoder's OpenROAD flow"


def test_probe_figure_says_so():
    assert runs.netlist_of("trim.headroom_mv", CASES / "extracted") == "schematic probe stack in the deck"


def test_missing_cells_or_include_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cells.spice"):
        runs.netlist_of("switching.delay_difference_ps", CASES / "no_cells")
    shutil.copytree(CASES / "included" / "tone", tmp_path / "tone")
    with pytest.raises(MeasurementError, match="dac.spice"):
        runs.netlist_of("tone.sfdr_dbc", tmp_path / "tone")


# values.csv

def test_values_read():
    values = datasheet.read_values(CASES / "values.csv")
    assert [value.row for value in values][:3] == ["gain", "gain", "offset"]
    assert values[3].value == -0.4 and values[3].where == "tt sample 2"


@pytest.mark.parametrize("text", ["", "row,where,value,unit\ngain,tt,1.5,mA\n", "row,where,value,unit,netlist\ngain,tt,1.5e,mA,schematic\n",
                                  "row,where,value,unit,netlist\ngain,tt,1.5\n", "row,where,value,unit,netlist\ngain,tt,nan,mA,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_places_and_their_folders():
    assert datasheet.parse_where("tt sample 3") == ("tt", 3, {})
    assert datasheet.parse_where("ff_hot vdd=1.62") == ("ff_hot", None, {"vdd": "1.62"})
    assert datasheet.folder_name("tt sample 3") == "tt_sample_3"
    assert datasheet.folder_name("ff_hot vdd=1.62") == "ff_hot_vdd_1.62"
    with pytest.raises(MeasurementError):
        datasheet.parse_where("tt sample")


# worst and limits

@pytest.mark.parametrize("values, limits, expected", [
    ([1.0, 2.0], (None, 10), 2.0), ([2.0, 1.0], (None, 10), 2.0),
    ([55.0, 52.0], (50, None), 52.0), ([52.0, 55.0], (50, None), 52.0),
    ([1.99, 2.04], (1.95, 2.05), 2.04), ([2.04, 1.99], (1.95, 2.05), 2.04),
    ([1.97, 2.01], (1.95, 2.05), 1.97), ([2.01, 1.97], (1.95, 2.05), 1.97),
    ([2.3, 1.5], (1.6, 2.4), 1.5), ([1.5, 2.3], (1.6, 2.4), 1.5),
])
def test_worst_in_either_order(values, limits, expected):
    assert values[datasheet.worst(values, *limits)] == expected


def test_worst_needs_a_limit_and_a_value():
    with pytest.raises(MeasurementError):
        datasheet.worst([1.0], None, None)
    with pytest.raises(MeasurementError):
        datasheet.worst([], None, 1.0)


def test_limit_text():
    assert datasheet.limit_text(row(maximum=10)) == "at most 10 mA"
    assert datasheet.limit_text(row(minimum=50)) == "at least 50 mA"
    assert datasheet.limit_text(row(1.95, 2.05)) == "1.95 to 2.05 mA"
    phase = row(minimum=60)
    phase.unit = "deg"
    assert datasheet.limit_text(phase) == "at least 60°"
    with pytest.raises(MeasurementError):
        datasheet.limit_text(row())


def test_sampled_row_gives_its_worst_sample_in_either_order(tmp_path):
    offset = row(maximum=0.8, samples=3)
    offset.name, offset.figure = "offset", "linearity.inl_lsb"
    for order in ((0.2, -0.4, 0.3), (0.3, -0.4, 0.2)):
        lines = ["row,where,value,unit,netlist"] + [f"offset,tt sample {index},{value},LSB,schematic"
                                                    for index, value in enumerate(order, start=1)]
        (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
        for index in range(1, 4):
            shutil.copytree(CASES / "extracted", tmp_path / "linearity" / f"tt_sample_{index}", dirs_exist_ok=True)
        cells = datasheet.gather(offset, datasheet.read_values(tmp_path / "values.csv"), tmp_path)
        assert cells["tt"].value == 0.3 and cells["tt"].sample == order.index(0.3) + 1 and cells["tt"].count == 3


def test_status_and_missing_corners():
    gain = row(1.6, 2.4)
    assert datasheet.status(gain, {"tt": Cell(2.0, "schematic"), "ss_cold": Cell(2.3, "schematic")}) == "met"
    assert datasheet.status(gain, {"tt": Cell(2.0, "schematic"), "ss_cold": Cell(2.5, "schematic")}) == "missed"
    assert datasheet.status(gain, {"ss_cold": Cell(2.0, "schematic")}) == "met, no figure at tt"
    assert datasheet.status(gain, {}) == "no figure"
    gain.stretch = True
    assert datasheet.status(gain, {"tt": Cell(1.0, "model"), "ss_cold": Cell(2.0, "model")}) == "stretch, missed"


# configuration and pending

def test_config_rows_origins_and_corners():
    corners, rows = datasheet.load_config(CASES / "signoff" / "small.toml")
    assert corners == ["tt", "ss_cold"]
    found = {row.name: row for row in rows}
    assert found["gain"].origin == "specification" and found["gain"].corners == ["tt", "ss_cold"]
    assert found["offset"].corners == ["tt"] and found["offset"].samples == 3
    assert found["speed"].origin == "project" and found["speed"].stretch
    assert found["margin"].at == {"vdd": 1.98} and found["margin"].corners == ["ss_cold"]


def test_missing_config_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.load_config(tmp_path / "none.toml")


def test_reason_comes_from_the_runs_report_and_never_from_the_checkout():
    report = datasheet.read_report(CASES / "report.json")
    speed, gain = row(minimum=42), row(1.6, 2.4)
    speed.name = "speed"
    # the checkout's pending (tests/cases/datasheet/pending) says otherwise for speed, and the run judged it without a row
    assert "small:spec:speed" in datasheet.read_pending(CASES / "pending")
    assert datasheet.missing_reason(gain, report) == "pending: gain was short at ss_cold in that run"
    assert datasheet.missing_reason(speed, report) == "signoff: no figure: the model bench printed none"
    report["checks"]["spec"]["notes"] = ["stretch row reach, not measured: there is no [[bench]] named model yet"]
    reach = row(minimum=55, stretch=True)
    reach.name = "reach"
    assert datasheet.missing_reason(reach, report) == "signoff: not measured: there is no [[bench]] named model yet"
    other = row(minimum=1)
    other.name = "other"
    assert datasheet.missing_reason(other, report) == "no figure in the run, and no pending reason in its report"


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{\"checks\": ")
    with pytest.raises(MeasurementError):
        datasheet.read_report(tmp_path / "report.json")
    with pytest.raises(MeasurementError):
        datasheet.read_report(tmp_path / "none.json")


# curves

def test_inl_dnl_curves_find_a_planted_step():
    codes = np.arange(256)
    difference = 16e-6 * codes
    difference[128:] += 8e-6
    inl, dnl, _ = levels.inl_dnl_curves(codes, difference / 2 + 1e-3, -difference / 2 + 1e-3)
    step = 16e-6 + 8e-6 / 255
    assert dnl[127] == pytest.approx(24e-6 / step - 1)
    assert np.argmax(np.abs(dnl)) == 127
    assert np.max(np.abs(inl)) == pytest.approx(levels.inl_dnl(codes, difference / 2 + 1e-3, -difference / 2 + 1e-3)[0])
    assert inl[0] == 0 and inl[-1] == pytest.approx(0)


def test_spectrum_of_a_known_harmonic():
    record = np.repeat(np.sin(2 * np.pi * 3 * np.arange(64) / 64) + 0.01 * np.sin(2 * np.pi * 6 * np.arange(64) / 64), 16)
    dbc = curves.spectrum_dbc(record, 64, 3)
    assert dbc[2] == 0 and dbc[5] == pytest.approx(-40 + 20 * np.log10(np.sinc(6 / 64) / np.sinc(3 / 64)), abs=0.005)
    assert np.argmax(np.delete(dbc, 2)) == 4


def model_file(path, values, period_ps=10000):
    """A model testbench record: value m held from the clock's fall at (m + 1.5) periods, each change written twice."""
    lines = ["0 0.0"]
    for index, value in enumerate(values):
        at = period_ps * (index + 1) + period_ps // 2
        lines += [f"{at} {values[index - 1] if index else 0.0:.9e}", f"{at} {value:.9e}"]
    lines.append(f"{period_ps * (len(values) + 2)} {values[-1]:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_model_spectrum_of_a_known_harmonic(tmp_path):
    samples = np.arange(72)
    tone = np.sin(2 * np.pi * 3 * samples / 64) + 0.01 * np.sin(2 * np.pi * 6 * samples / 64)
    model_file(tmp_path / "tone_model_wave.txt", list(tone))
    dbc, missing = curves.model_spectrum(tmp_path)
    assert missing == "" and dbc[2] == 0
    # the hold between samples lowers bin 6 against bin 3 by the ratio of their sinc factors
    assert dbc[5] == pytest.approx(-40 + 20 * np.log10(np.sinc(6 / 64) / np.sinc(3 / 64)), abs=0.005)


def test_model_spectrum_is_read_after_the_warm_up(tmp_path):
    samples = np.arange(72)
    tone = np.sin(2 * np.pi * 3 * samples / 64)
    tone[3] += 0.5
    model_file(tmp_path / "tone_model_wave.txt", list(tone))
    assert np.max(np.delete(curves.model_spectrum(tmp_path)[0], 2)) < -200
    tone[10] += 0.5
    model_file(tmp_path / "tone_model_wave.txt", list(tone))
    assert np.max(np.delete(curves.model_spectrum(tmp_path)[0], 2)) > -40


def test_model_waveform_read_and_garbled(tmp_path):
    from lawn import model

    (tmp_path / "model.txt").write_text("0 0.0\n1000 0.5\n3000 -0.5\n")
    time, value = model.read_wave(tmp_path / "model.txt")
    assert list(time * 1e12) == pytest.approx([0, 1000, 3000]) and list(value) == [0.0, 0.5, -0.5]
    (tmp_path / "model.txt").write_text("0 0.0\n1000 x\n")
    with pytest.raises(MeasurementError):
        model.read_wave(tmp_path / "model.txt")
    with pytest.raises(MeasurementError):
        model.read_wave(tmp_path / "none.txt")


def test_model_spectrum_missing_is_said(tmp_path):
    model, missing = curves.model_spectrum(tmp_path)
    assert model is None and "holds no" in missing


# trim sweep

def sweep_log(codes):
    return "\n".join(f"trim_result {code} {1.95e-3 * (48 + code) / 64:.6g} 0.1 0.09" for code in codes)


def test_sweep_table_holds_every_code_once():
    rows = trim_sweep.table(sweep_log(range(32)))
    assert rows[16][1] == pytest.approx(1.95) and rows[16][2] == pytest.approx(90)
    with pytest.raises(MeasurementError):
        trim_sweep.table(sweep_log(range(31)))
    with pytest.raises(MeasurementError):
        trim_sweep.table(sweep_log(list(range(32)) + [5]))


def test_sweep_file_round_trip_and_garbled(tmp_path):
    rows = trim_sweep.table(sweep_log(range(32)))
    trim_sweep.write(rows, tmp_path / "sweep.txt", [("command", "python3 -m lawn.trim_sweep run"), ("corner", "tt")])
    notes, back = runs.read_trim_sweep(tmp_path / "sweep.txt")
    assert notes == {"command": "python3 -m lawn.trim_sweep run", "corner": "tt"}
    assert back[31][1] == pytest.approx(1.95 * 79 / 64, rel=1e-5)
    (tmp_path / "sweep.txt").write_text((tmp_path / "sweep.txt").read_text().replace("31 ", "31 x"))
    with pytest.raises(MeasurementError):
        runs.read_trim_sweep(tmp_path / "sweep.txt")
    with pytest.raises(MeasurementError):
        runs.read_trim_sweep(tmp_path / "none.txt")


def test_sweep_corner_from_the_header():
    header = "* ss_cold\n.param MC_MM_SWITCH=0\n.temp -40\n.param vdd=1.62\n"
    assert trim_sweep.corner_of(header) == "ss_cold, 1.62 V, -40 C"
    with pytest.raises(MeasurementError):
        trim_sweep.corner_of("* tt\n.param vdd=1.8\n")


# model sweep

def test_model_sweep_round_trip_and_frequencies(tmp_path):
    from lawn import model_sweep

    assert model_sweep.frequency_mhz(1843) == pytest.approx(45.0, abs=0.01)
    assert model_sweep.frequency_mhz(41) == pytest.approx(1.0, abs=0.01)
    assert len(model_sweep.played(1843)) == 4096 + 8 and list(model_sweep.played(3)[:8]) == list(model_sweep.played(3)[-8:])
    model_sweep.write([(205, 60.5, 65.1), (1843, 48.25, 65.5)], tmp_path / "sfdr.txt", [("command", "make model_sweep")])
    notes, rows = runs.read_model_sweep(tmp_path / "sfdr.txt")
    assert notes["command"] == "make model_sweep"
    assert rows[1][0] == 1843 and rows[1][1] == pytest.approx(45.0, abs=0.01) and rows[1][2] == 48.25 and rows[1][3] == 65.5


@pytest.mark.parametrize("body", ["205 5 60.5 65.1\n", "1843 45 48 65\n205 5 60.5 65.1\n", "205 5 60.5\n1843 45 48 65\n",
                                  "205 5 nan 65.1\n1843 45 48 65\n"])
def test_model_sweep_garbled_fails(tmp_path, body):
    (tmp_path / "sfdr.txt").write_text("# command: make model_sweep\n" + body)
    with pytest.raises(MeasurementError):
        runs.read_model_sweep(tmp_path / "sfdr.txt")
    with pytest.raises(MeasurementError):
        runs.read_model_sweep(tmp_path / "none.txt")


# a whole run

def small_build(tmp_path, values_text):
    for config in datasheet.CONFIGS:
        spec = tmp_path / config / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text(values_text)
        shutil.copy(CASES / "report.json", tmp_path / config / "report.json")
        for bench, folder in (("trim", "tt"), ("trim", "ss_cold"), ("trim", "ss_cold_vdd_1.98"),
                              ("linearity", "tt_sample_1"), ("linearity", "tt_sample_2"), ("linearity", "tt_sample_3")):
            shutil.copytree(CASES / "extracted", spec / bench / folder)
    return tmp_path


def test_whole_run_rows_and_reasons(tmp_path):
    build = small_build(tmp_path, (CASES / "values.csv").read_text())
    corners, rows = datasheet.load_config(CASES / "signoff" / "small.toml")
    rows_of = {config: rows for config in datasheet.CONFIGS}
    found = {r.row.name: r for r in datasheet.results(build, rows_of) if r.config == "lawn"}
    assert found["gain"].status == "missed" and found["gain"].cells["ss_cold"].value == 1.25
    assert found["gain"].reason == "pending: gain was short at ss_cold in that run" and found["offset"].reason == ""
    assert found["offset"].cells["tt"].sample == 3 and found["offset"].status == "met"
    assert found["margin"].cells["ss_cold"].netlist == "schematic probe stack in the deck"
    assert found["speed"].status == "no figure" and found["speed"].reason == "signoff: no figure: the model bench printed none"


def test_whole_run_with_a_row_that_no_configuration_holds_fails(tmp_path):
    build = small_build(tmp_path, (CASES / "values.csv").read_text() + "stray,tt,1.0,mA,schematic\n")
    corners, rows = datasheet.load_config(CASES / "signoff" / "small.toml")
    with pytest.raises(MeasurementError, match="stray"):
        datasheet.results(build, {config: rows for config in datasheet.CONFIGS})


def test_table_escapes_bars():
    assert datasheet.table(["a", "b"], [["x|y", 1]]).splitlines()[2] == "| x\\|y | 1 |"


# readers of the run folders

def test_switching_delays_of_cascoded_cell_and_plain_pair(tmp_path):
    from test_switching import write_records

    write_records(tmp_path, plain_step=3e-12)
    drops, cascoded, plain = curves.switching_delays(tmp_path)
    assert list(drops) == [0.0, 0.05, 0.10, 0.15, 0.20, 0.25]
    assert cascoded["on"] == pytest.approx([400 + 0.5 * index for index in range(6)], abs=0.1)
    assert plain["on"] == pytest.approx([300 + 3 * index for index in range(6)], abs=0.1)
    assert plain["off"] == pytest.approx([250] * 6, abs=0.1)
    (tmp_path / "switching3.txt").unlink()
    with pytest.raises(MeasurementError):
        curves.switching_delays(tmp_path)


def sweep_file(path, step_error=0.0, at=100):
    codes = np.arange(256)
    difference = 16e-6 * codes
    difference[at:] += step_error * 16e-6
    # the linearity bench's staircase: each code held flat over its own step
    from lawn import linearity

    starts = linearity.code_starts()
    time = np.concatenate([np.linspace(start, stop, 5) for start, stop in zip(starts[:-1], starts[1:])])
    time += np.arange(len(time)) * 1e-15
    level = np.repeat(difference, 5)
    np.savetxt(path, np.column_stack([time, 1e-3 + level / 2, time, 1e-3 - level / 2]))


def test_linearity_samples_by_number(tmp_path):
    for sample, error in ((2, 0.25), (10, 0.0)):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        sweep_file(tmp_path / f"tt_sample_{sample}" / "linearity.txt", error)
    samples = curves.linearity_samples(tmp_path)
    assert list(samples) == [2, 10]
    assert np.argmax(np.abs(samples[2][1])) == 99 and samples[2][1][99] == pytest.approx(0.25 * 255 / 255.25 + 255 / 255.25 - 1)
    assert np.max(np.abs(samples[10][0])) < 1e-9


def test_linearity_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError):
        curves.linearity_samples(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "linearity.txt").write_text("0 1e-3\n")
    with pytest.raises(MeasurementError):
        curves.linearity_samples(tmp_path)


def test_linearity_transient_record_goes_through_the_bench_reader(tmp_path, monkeypatch):
    from lawn import linearity

    codes = np.arange(256)
    time = np.linspace(0, 1e-6, 300)
    np.savetxt(tmp_path / "linearity.txt", np.column_stack([time, np.full(300, 1e-3), time, np.full(300, 2e-3)]))
    seen = {}

    def settled_levels(time, outp, outn):
        seen["outp"], seen["outn"] = outp[0], outn[0]
        return 1e-3 + 8e-6 * codes, 1e-3 - 8e-6 * codes, 0.0

    monkeypatch.setattr(linearity, "settled_levels", settled_levels, raising=False)
    found, outp, outn = curves.linearity_levels(tmp_path / "linearity.txt")
    assert seen == {"outp": 1e-3, "outn": 2e-3}
    assert list(found) == list(codes) and outp[255] - outn[255] == pytest.approx(255 * 16e-6)
    np.savetxt(tmp_path / "linearity.txt", np.column_stack([time, time, time, time, time]))
    with pytest.raises(MeasurementError):
        curves.linearity_levels(tmp_path / "linearity.txt")


def test_tone_spectrum_reads_the_record_after_the_warm_up(tmp_path):
    from lawn import stimulus, tone

    samples = np.arange(72)
    values = np.sin(2 * np.pi * 3 * (samples - 8) / 64) + 0.01 * np.sin(2 * np.pi * 6 * (samples - 8) / 64)
    values[2] += 1.0
    starts = np.array([stimulus.output_start(index) for index in samples])
    time = np.concatenate([[0.0], np.repeat(starts, 2), [starts[-1] + stimulus.PERIOD]])
    difference = np.concatenate([[0.0, 0.0], np.repeat(values, 2)])[:len(time)]
    columns = np.column_stack([time, difference, time, difference * 1e-2, time, np.full_like(time, 4e-3)])
    np.savetxt(tmp_path / "tone.txt", columns)
    dbc = curves.tone_spectrum(tmp_path / "tone.txt")
    assert len(dbc) == tone.SAMPLES // 2 and dbc[2] == 0
    assert dbc[5] == pytest.approx(-40 + 20 * np.log10(np.sinc(6 / 64) / np.sinc(3 / 64)), abs=0.005)


# run folders named without a machine's folders

def clone_run(root, relative, command="command.log.cmd", starts_in=None):
    """A run folder at root/relative whose signoff command started in starts_in (root by default)."""
    folder = root / relative
    folder.mkdir(parents=True)
    (folder / command).write_text(f"cd {starts_in or root} && bash -e -o pipefail -c 'python3 -m lawn.trim'\n")
    return folder


def test_run_folder_of_another_clone_is_named_from_its_own_root(tmp_path):
    folder = clone_run(tmp_path / "clone", "build/signoff/lawn/spec/trim/tt")
    assert runs.project_path(folder) == "build/signoff/lawn/spec/trim/tt"
    assert runs.build_path(tmp_path / "clone" / "build" / "signoff", "lawn") == "build/signoff/lawn"


def test_the_simulators_own_command_does_not_name_the_root(tmp_path):
    folder = clone_run(tmp_path / "clone", "build/signoff/lawn/spec/switching/tt", "post.log.cmd")
    (folder / "run.log.cmd").write_text(f"cd {folder} && stdbuf -oL ngspice -b {folder}/run.sp\n")
    assert runs.run_root(folder) == tmp_path / "clone"
    assert runs.project_path(folder) == "build/signoff/lawn/spec/switching/tt"


def test_run_folder_without_a_root_or_outside_it_fails(tmp_path):
    bare = tmp_path / "bare"
    bare.mkdir()
    with pytest.raises(MeasurementError, match="names no project root"):
        runs.project_path(bare)
    outside = clone_run(tmp_path / "runs", "s/spec/trim/tt", starts_in=tmp_path / "clone")
    with pytest.raises(MeasurementError, match="outside the project root"):
        runs.project_path(outside)
    with pytest.raises(MeasurementError):
        runs.build_path(tmp_path / "bare", "lawn")


def test_run_folder_inside_this_checkout_is_relative_to_it():
    assert runs.project_path(CASES / "extracted") == "tests/cases/datasheet/extracted"


def test_run_table_names_no_machine_folder(tmp_path):
    root = tmp_path / "clone"
    for config in datasheet.CONFIGS:
        clone_run(root, f"build/signoff/{config}/spec/trim/tt")
    reports = {config: {"verdict": "OPEN", "checks": {}} for config in datasheet.CONFIGS}
    typed = root / "build/signoff/lawn/spec/trim/tt"
    trim = (({"command": f"python3 -m lawn.trim_sweep {typed} --label x", "run": "the run of abc1234"}, []),
            tmp_path / "trim.txt")
    model = (({"command": "python3 -m lawn.model_sweep build/signoff/lawn/spec/model/tt --label x",
               "run folder": "build/signoff/lawn/spec/model/tt", "run": "the run of abc1234"}, []), tmp_path / "model.txt")
    lines = datasheet.run_lines(root / "build" / "signoff", "the run of abc1234", reports, trim, model)
    text = "\n".join(" ".join(line) for line in lines)
    assert str(tmp_path) not in text and "/tmp" not in text
    assert [line[0] for line in lines] == ["A", "B", "C", "D"]
    assert "in `build/signoff/lawn`" in lines[0][1] and "in `build/signoff/lawn_core`" in lines[1][1]
    assert "`build/signoff/lawn/spec/trim/tt` of the run of abc1234" in lines[2][1]
    assert "`build/signoff/lawn/spec/model/tt`" in lines[3][1]


def test_sweep_table_whose_folder_is_gone_or_absolute_fails(tmp_path):
    gone = {"command": "python3 -m lawn.trim_sweep /nonexistent/build/signoff/lawn/spec/trim/tt --label x"}
    with pytest.raises(MeasurementError, match="run its sweep again"):
        datasheet.sweep_folder(gone, tmp_path / "trim.txt")
    with pytest.raises(MeasurementError, match="absolute"):
        datasheet.sweep_folder({"run folder": "/nonexistent/build/signoff/lawn/spec/trim/tt"}, tmp_path / "trim.txt")
    with pytest.raises(MeasurementError):
        datasheet.sweep_folder({}, tmp_path / "trim.txt")


def test_missing_table_outside_the_checkout_is_named_by_its_name_only(tmp_path):
    assert datasheet.shown(tmp_path / "trim_sweep.txt") == "trim_sweep.txt, outside this checkout"
    assert datasheet.shown(runs.ROOT / "doc" / "trim_sweep.txt") == "doc/trim_sweep.txt"
