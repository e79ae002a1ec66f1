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
