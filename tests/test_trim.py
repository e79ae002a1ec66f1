import pytest

from lawn import trim
from lawn.data import MeasurementError


def log_of(pairs, margins=None):
    """Echo lines as the search prints them; margins maps a code to (unit, cascode) in volts, 0.1 V by default."""
    margins = margins or {}
    return "\n".join(f"trim_result {code} {amps:.6g} {margins.get(code, (0.1, 0.1))[0]:.6g} {margins.get(code, (0.1, 0.1))[1]:.6g}"
                     for code, amps in pairs)


def line_per_code(scale=1.0):
    """Full scale (48 + trim)/64 of 1.95 mA at trim 16, as the trim mirror gives it."""
    return {code: scale * 1.95e-3 * (48 + code) / 64 for code in range(32)}


def test_search_picks_the_code_nearest_two_milliamps():
    table = line_per_code()
    found = trim.results(log_of([(16, table[16]), (24, table[24]), (20, table[20]), (18, table[18]), (17, table[17])]))
    untrimmed, trimmed, code = trim.choose(found)
    assert untrimmed == pytest.approx(1.95, abs=1e-4)
    assert code == 18
    assert trimmed == pytest.approx(1.95 * 66 / 64, abs=1e-4)


def test_closest_wins_from_either_side_and_in_either_order():
    below, above = (16, 1.9e-3), (17, 2.02e-3)
    assert trim.choose(trim.results(log_of([below, above])))[2] == 17
    assert trim.choose(trim.results(log_of([above, below])))[2] == 17
    below, above = (16, 1.99e-3), (17, 2.03e-3)
    assert trim.choose(trim.results(log_of([above, below])))[2] == 16


def test_untrimmed_full_scale_is_the_mid_code_not_the_last():
    found = trim.results(log_of([(16, 1.7e-3), (31, 2.1e-3)]))
    assert trim.choose(found)[0] == pytest.approx(1.7)


def test_dead_or_falling_bias_fails():
    with pytest.raises(MeasurementError):
        trim.choose(trim.results(log_of([(16, 1e-9), (17, 2e-9)])))
    with pytest.raises(MeasurementError):
        trim.choose(trim.results(log_of([(16, 1.9e-3), (17, 1.8e-3)])))


def test_missing_or_garbled_results_fail():
    with pytest.raises(MeasurementError):
        trim.choose(trim.results("no results here"))
    with pytest.raises(MeasurementError):
        trim.choose(trim.results(log_of([(17, 2.0e-3)])))
    with pytest.raises(MeasurementError):
        trim.results("trim_result 16 nonsense 0.1 0.1")
    with pytest.raises(MeasurementError):
        trim.results("trim_result 16 2e-3")
    with pytest.raises(MeasurementError):
        trim.results("trim_result 40 2e-3")


def test_deck_sets_every_pin_and_searches_from_the_top_bit():
    text = trim.deck("header.lib", "netlist.spice")
    for bit in range(5):
        assert f"rhigh{bit} trim{bit} vdda" in text and f"alter rlow{bit} 50" in text
    assert "foreach step 16 8 4 2 1" in text


def test_headroom_is_the_smaller_device_at_the_chosen_code_and_at_mid():
    pairs = [(16, 1.9e-3), (17, 2.01e-3)]
    for margins, expected in (({16: (0.080, 0.120), 17: (0.060, 0.070)}, 60.0),
                              ({16: (0.060, 0.070), 17: (0.080, 0.120)}, 60.0),
                              ({16: (0.120, 0.045), 17: (0.080, 0.090)}, 45.0),
                              ({16: (0.080, 0.090), 17: (0.120, 0.045)}, 45.0)):
        found = trim.results(log_of(pairs, margins))
        code = trim.choose(found)[2]
        assert code == 17
        assert trim.headroom(found, code) == pytest.approx(expected)


def test_headroom_ignores_codes_that_were_not_chosen():
    found = trim.results(log_of([(16, 1.9e-3), (24, 2.2e-3), (17, 2.01e-3)], {24: (-0.010, 0.1)}))
    assert trim.headroom(found, 17) == pytest.approx(100.0)
    assert trim.headroom(found, 24) == pytest.approx(-10.0)


def test_headroom_without_its_codes_fails():
    found = trim.results(log_of([(17, 2.01e-3)]))
    with pytest.raises(MeasurementError):
        trim.headroom(found, 17)
    found = trim.results(log_of([(16, 1.9e-3)]))
    with pytest.raises(MeasurementError):
        trim.headroom(found, 17)


def test_deck_reads_the_probe_devices():
    text = trim.deck("header.lib", "netlist.spice")
    assert "xprobe_unit probe_a vbn 0 0" in text and "xprobe_cascode probe_i vbc probe_a 0" in text
    assert "eprobe probe_out 0 outp 0 1" in text
    assert text.count("echo trim_result") == 5


# replica loop errors

def test_deck_reads_both_loop_errors_at_every_measured_code_and_at_trim_31():
    text = trim.deck("header.lib", "netlist.spice")
    assert text.count("echo replica_result") == 5
    assert "v(xbias.xloop.xreplica.xloop.i) - v(xbias.xloop.xreplica.xloop.f)" in text
    assert "v(xbias.xloop.xreplica.xloop.t) - v(xbias.xloop.xreplica.xloop.a)" in text
    control = text.split(".control")[1]
    assert control.rindex("echo replica_result 31") > control.rindex("echo replica_result $code")


def test_loop_errors_in_millivolts_with_their_signs():
    errors = trim.loop_errors("replica_result 24 -0.0021 0.0064\nreplica_result 31 0.0251 -0.0059\n")
    assert errors[24] == pytest.approx((-2.1, 6.4)) and errors[31] == pytest.approx((25.1, -5.9))


def test_regulation_at_the_chosen_code_and_at_31():
    errors = {16: (1.0, 2.0), 24: (-4.0, 3.0), 31: (2.5, -6.0)}
    figures = trim.regulation(errors, 24)
    assert figures["vbs_error_chosen_mv"] == -4.0 and figures["vbs_error_trim31_mv"] == 2.5
    assert figures["vbh_error_chosen_mv"] == 3.0 and figures["vbh_error_trim31_mv"] == -6.0
    assert figures["vbs_error_mv"] == 4.0 and figures["vbh_error_mv"] == 6.0


def test_worst_loop_error_in_either_order():
    for first, second, expected in (((-4.0, 3.0), (2.5, -6.0), (4.0, 6.0)), ((2.5, -6.0), (-4.0, 3.0), (4.0, 6.0)),
                                    ((0.5, 7.0), (-1.5, 1.0), (1.5, 7.0)), ((-1.5, 1.0), (0.5, 7.0), (1.5, 7.0))):
        figures = trim.regulation({20: first, 31: second}, 20)
        assert (figures["vbs_error_mv"], figures["vbh_error_mv"]) == expected


def test_chosen_code_of_31_reads_one_point():
    figures = trim.regulation({31: (-3.0, 4.0)}, 31)
    assert figures["vbs_error_chosen_mv"] == figures["vbs_error_trim31_mv"] == -3.0 and figures["vbh_error_mv"] == 4.0


def test_a_code_echoed_twice_keeps_its_first_errors():
    assert trim.loop_errors("replica_result 17 0.001 0.002\nreplica_result 17 0.009 0.009\n")[17] == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("log", ["replica_result 24 -0.0021", "replica_result 24 x 0.0064", "replica_result 40 0.001 0.001",
                                 "replica_result 24 nan 0.001", "replica_result twenty 0.001 0.001"])
def test_garbled_loop_errors_fail(log):
    with pytest.raises(MeasurementError):
        trim.loop_errors(log)


def test_loop_errors_missing_at_either_code_fail():
    with pytest.raises(MeasurementError, match="31"):
        trim.regulation({24: (1.0, 1.0)}, 24)
    with pytest.raises(MeasurementError, match="24"):
        trim.regulation({31: (1.0, 1.0)}, 24)
    with pytest.raises(MeasurementError):
        trim.regulation(trim.loop_errors("no results here"), 16)
