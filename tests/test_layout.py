import os
import warnings
from pathlib import Path

import pytest

from layout import lawn_core

TECH = """
variants (),(orig),(si)
 resist (allm1)/metal1		   125
 resist (allm3)/metal3	            47
 contact m2c			  4500
 contact m3c			  3410
variants (hrhc),(hrlc)
 resist (allm1)/metal1		   145
 resist (allm3)/metal3	            56
 contact m2c			  4600
 contact m3c			  3500
"""


def rail(segments, ohms, amps):
    """A straight rail grounded at one end with a tap sinking the same current after every segment."""
    resistors = [(k, k + 1, ohms) for k in range(segments)]
    sinks = {k + 1: amps for k in range(segments)}
    return resistors, sinks, 0


def test_straight_rail_matches_the_sum_of_segment_currents():
    # 4 segments of 2 ohm, 1 mA at each tap: the far tap sits at 2 ohm * (4 + 3 + 2 + 1) mA
    volts = lawn_core.potentials(*rail(4, 2.0, 1e-3))
    assert volts[0] == 0
    assert volts[1] == pytest.approx(8e-3)
    assert volts[4] == pytest.approx(20e-3)
    assert lawn_core.spread(*rail(4, 2.0, 1e-3)) == pytest.approx(12e-3)


def test_rail_resistance_follows_length_over_width():
    sheet = {"met1": 0.1, "met3": 0.1, "via1": 1.0, "via2": 1.0}
    assert lawn_core.wire(sheet, "met1", 40.0, 2.0) == pytest.approx(2.0)
    assert lawn_core.wire(sheet, "met3", 2.0, 40.0) == pytest.approx(0.005)
    with pytest.raises(ValueError):
        lawn_core.wire(sheet, "met1", 1.0, 0.0)


def test_spread_is_the_same_whichever_branch_comes_first():
    near, far = ("ground", "near", 1.0), ("ground", "far", 3.0)
    sinks = {"near": 1e-3, "far": 1e-3}
    assert lawn_core.spread([near, far], sinks, "ground") == pytest.approx(2e-3)
    assert lawn_core.spread([far, near], dict(reversed(sinks.items())), "ground") == pytest.approx(2e-3)
    volts = lawn_core.potentials([near, far], sinks, "ground")
    assert volts["far"] == pytest.approx(3e-3) and volts["near"] == pytest.approx(1e-3)


def test_broken_networks_fail():
    with pytest.raises(ValueError):
        lawn_core.potentials([(0, 1, 0.0)], {1: 1e-3}, 0)
    with pytest.raises(ValueError):
        lawn_core.potentials([(0, 1, 1.0)], {2: 1e-3}, 0)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        with pytest.raises(ValueError):
            lawn_core.potentials([(0, 1, 1.0), (2, 3, 1.0)], {3: 1e-3}, 0)


def test_sheet_resistances_take_the_worst_variant():
    sheet = lawn_core.sheet_resistances(TECH)
    assert sheet == pytest.approx({"met1": 0.145, "met3": 0.056, "via1": 4.6, "via2": 3.5})


def test_missing_or_garbled_technology_fails():
    with pytest.raises(ValueError):
        lawn_core.sheet_resistances(TECH.replace("allm3", "allm4"))
    with pytest.raises(ValueError):
        lawn_core.sheet_resistances(TECH.replace("4500", "4.5k"))
    with pytest.raises(ValueError):
        lawn_core.sheet_resistances("")
    with pytest.raises(FileNotFoundError):
        lawn_core.kit_sheet_resistances(Path("/nonexistent"))


def test_drawn_core_keeps_unit_sources_within_0_3_mv():
    sheet = lawn_core.kit_sheet_resistances(Path(os.environ["PDK_ROOT"]))
    figure = lawn_core.source_spread(sheet)
    assert 1e-6 < figure < 0.3e-3


def test_every_cell_is_centred_and_quadratic_terms_nearly_equal():
    table = lawn_core.moments(lawn_core.placement())
    assert [table[k][0] for k in range(19)] == [1, 2, 4, 8] + [16] * 15
    unary = [table[k] for k in range(4, 19)]
    mean = sum(entry[3] for entry in unary) / 15
    running_x = running_y = 0
    for count, sum_x, sum_y, sum_xx, sum_yy in unary:
        assert sum_x == 0 and sum_y == 0
        assert abs(sum_xx - mean) < 0.03 * mean and abs(sum_yy - mean) < 0.03 * mean
        running_x += sum_xx - mean
        running_y += sum_yy - mean
        assert abs(running_x) < 0.015 * mean and abs(running_y) < 0.015 * mean
