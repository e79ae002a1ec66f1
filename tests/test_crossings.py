import tomllib

import pytest

from lawn import crossings

OUTPUT = """stability ss_reslow_cold: tail_margin_mv=175.16, phase_margin_deg=104.46
row stability, met on the schematic: 104.457 deg (at least 60) at ss_reslow_cold
"""


def test_figures_of_one_bench_and_corner():
    found = crossings.figures(OUTPUT, "stability", "ss_reslow_cold")
    assert found == {"tail_margin_mv": 175.16, "phase_margin_deg": 104.46}


def test_figures_of_another_corner_are_missing():
    with pytest.raises(RuntimeError, match="found 0"):
        crossings.figures(OUTPUT, "stability", "ff_reshigh_hot")


def test_garbled_figure_fails():
    with pytest.raises(RuntimeError, match="unreadable"):
        crossings.figures("trim ss_reslow_cold: fs_ma=about two\n", "trim", "ss_reslow_cold")


def test_configuration_reads_back_with_both_crossings_and_the_rows_of_its_benches():
    project = {"include": "limits.toml",
               "cell": [{"name": "lawn_bias", "schematic": ["cir/lawn_bias.spice"]}],
               "bench": [{"name": "stability", "deck": "bench/stability.sp", "post": "python3 -m lawn.loop"},
                         {"name": "tone", "command": "python3 -m lawn.tone", "cell": ["lawn_bias"]}],
               "spec": [{"name": "headroom", "figure": "stability.tail_margin_mv", "min": 50, "at": {"vdd": 1.62}}]}
    limits = {"spec": [{"name": "stability", "figure": "stability.phase_margin_deg", "min": 60},
                       {"name": "sfdr", "figure": "tone.sfdr_dbc", "min": 50, "corners": ["tt"]}]}
    config = tomllib.loads(crossings.configuration(project, limits, ["stability"]))
    assert [corner["name"] for corner in config["corner"]] == list(crossings.CROSSINGS)
    assert [(corner["process"], corner["res"], corner["temp"]) for corner in config["corner"]] == [
        ("ss", "low", -40), ("ff", "high", 105)]
    assert [bench["name"] for bench in config["bench"]] == ["stability"]
    assert [row["name"] for row in config["spec"]] == ["stability", "headroom"]
    assert "at" not in config["spec"][1]


MISSED = """trim ff_reshigh_hot: trim_code=30, vbh_error_mv=7.196
row headroom, met on the schematic: 72.9 mV (at least 50) at ff_reshigh_hot
row vbh_regulation, missed on the schematic: 7.196 mV (at most 5) at ff_reshigh_hot
"""


def test_a_missed_row_keeps_its_figures():
    found, unmet = crossings.outcome(MISSED, 1, "trim", "ff_reshigh_hot")
    assert found == {"trim_code": 30, "vbh_error_mv": 7.196}
    assert unmet == ["row vbh_regulation, missed on the schematic: 7.196 mV (at most 5) at ff_reshigh_hot"]


def test_a_failed_run_with_every_row_met_or_no_figures_fails():
    with pytest.raises(RuntimeError, match="exited with 1"):
        crossings.outcome(OUTPUT, 1, "stability", "ss_reslow_cold")
    with pytest.raises(RuntimeError, match="exited with 2"):
        crossings.outcome(MISSED, 2, "trim", "ff_reshigh_hot")
    with pytest.raises(RuntimeError, match="found 0"):
        crossings.outcome("row vbh_regulation, missed on the schematic: 7.2 mV\n", 1, "trim", "ff_reshigh_hot")


def test_a_passing_run_gives_its_figures_and_no_unmet_row():
    assert crossings.outcome(OUTPUT, 0, "stability", "ss_reslow_cold") == (
        {"tail_margin_mv": 175.16, "phase_margin_deg": 104.46}, [])
