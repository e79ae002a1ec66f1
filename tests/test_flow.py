import json
from pathlib import Path

import pytest

from lawn import flow
from lawn.data import MeasurementError

CASES = Path(__file__).parent / "cases"
CLOCK = (CASES / "flow_clock.log").read_text()
TIMING = (CASES / "flow_timing.log").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def test_clock_delays_read_in_nanoseconds():
    found = flow.delays(CLOCK)
    assert found["clkd_rise"] == pytest.approx(1.120666)
    assert found["clkd_fall"] == pytest.approx(1.032366)
    assert found["latch_open"] == pytest.approx(0.2002172)
    assert found["latch_close"] == pytest.approx(0.2903904)


@pytest.mark.parametrize("name", list(flow.DELAYS))
def test_missing_or_failed_clock_measure_fails(name):
    lines = [line for line in CLOCK.splitlines() if not line.startswith(name)]
    with pytest.raises(MeasurementError):
        flow.delays("\n".join(lines))
    failed = f" .meas tran {name} trig v(clk) val= 8.0e-01 rise=2 targ v(clkd) val= 8.0e-01 rise=2 failed!"
    with pytest.raises(MeasurementError):
        flow.delays("\n".join(lines + [failed]))


def test_clock_delay_without_its_prefix_fails():
    with pytest.raises(MeasurementError):
        flow.delays(CLOCK.replace("1.120666e-09", "1.120666"))


def test_constraints_carry_each_delay_to_its_place():
    template = "rise @CLKD_RISE@ fall @CLKD_FALL@ open @LATCH_OPEN@ close @LATCH_CLOSE@"
    found = {"clkd_rise": 1.1, "clkd_fall": 1.0, "latch_open": 0.2, "latch_close": 0.3}
    assert flow.constraints(template, found) == "rise 1.1000 fall 1.0000 open 0.2000 close 0.3000"


def test_template_without_a_placeholder_fails():
    found = {"clkd_rise": 1.1, "clkd_fall": 1.0, "latch_open": 0.2, "latch_close": 0.3}
    with pytest.raises(MeasurementError):
        flow.constraints("rise @CLKD_RISE@ fall @CLKD_FALL@ open @LATCH_OPEN@", found)
    with pytest.raises(MeasurementError):
        flow.constraints("@CLKD_RISE@ @CLKD_FALL@ @LATCH_OPEN@ @LATCH_CLOSE@ @OTHER@", found)


def test_route_violations():
    assert flow.route_violations(ROUTE) == 0
    record = json.loads(ROUTE)
    record["detailedroute__route__drc_errors"] = 3
    assert flow.route_violations(json.dumps(record)) == 3


def test_missing_or_garbled_route_report_fails():
    record = json.loads(ROUTE)
    del record["detailedroute__route__drc_errors"]
    with pytest.raises(MeasurementError):
        flow.route_violations(json.dumps(record))
    with pytest.raises(MeasurementError):
        flow.route_violations(ROUTE[:40])
    for value in ("3", -1, 2.5, None, True):
        record["detailedroute__route__drc_errors"] = value
        with pytest.raises(MeasurementError):
            flow.route_violations(json.dumps(record))


def test_setup_and_hold_slack_are_read_apart():
    assert flow.slacks(TIMING) == (pytest.approx(2.5263), pytest.approx(2.0521))
    swapped = TIMING.replace("worst slack max 2.5263", "worst slack max 0.0300").replace("worst slack min 2.0521", "worst slack min -0.4000")
    assert flow.slacks(swapped) == (pytest.approx(0.03), pytest.approx(-0.4))


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("worst slack max 2.5263\n", ""),
    lambda text: text.replace("worst slack min 2.0521", "worst slack min nonsense"),
    lambda text: text.replace("worst slack max 2.5263", "worst slack max INF"),
    lambda text: text + "worst slack min 1.0\n",
    lambda text: text.replace(" time 1ns", " time 1ps"),
    lambda text: text.replace("paths 114", "paths 0"),
    lambda text: text.replace("paths 114", ""),
    lambda text: "",
    lambda text: "Warning: There are 19 unconstrained endpoints.\n" + text,
    lambda text: "Warning: There is 1 unclocked register/latch pin.\n" + text,
    lambda text: "Warning: There are 19 output ports missing set_output_delay.\n" + text,
])
def test_missing_or_garbled_timing_fails(broken):
    with pytest.raises(MeasurementError):
        flow.slacks(broken(TIMING))


def test_worst_of_two_corners_in_either_order():
    assert flow.worst([2.5, 4.0]) == 2.5
    assert flow.worst([4.0, 2.5]) == 2.5
    assert flow.worst([0.8, -0.1]) == -0.1
