import pytest

from lawn import logic
from lawn.data import MeasurementError

CLEAN = """samples = 6015
checked_windows = 5876
reset_windows = 92
skipped_windows = 47
failures = 0
unknown_bits = 0
tb/lawn_decoder_tb.sv:248: $finish called at 60185000 (1ps)
"""


def test_both_counts_are_read_apart():
    found = logic.counts(CLEAN.replace("failures = 0", "failures = 16628").replace("unknown_bits = 0", "unknown_bits = 3"))
    assert found["failures"] == 16628
    assert found["unknown_bits"] == 3
    assert found["checked_windows"] == 5876
    assert found["reset_windows"] == 92


def test_clean_run_reads_zero():
    found = logic.counts(CLEAN)
    assert (found["failures"], found["unknown_bits"]) == (0, 0)


def test_mismatch_lines_are_not_counts():
    text = "mismatch at 25.5 ns: iout_p of code 3 (index 7), therm 000 bin 0011, failures = 9\n" + CLEAN
    assert logic.counts(text)["failures"] == 0


@pytest.mark.parametrize("name", ["failures", "unknown_bits", "checked_windows", "reset_windows"])
def test_missing_count_fails(name):
    text = "\n".join(line for line in CLEAN.splitlines() if not line.startswith(name + " "))
    with pytest.raises(MeasurementError):
        logic.counts(text)


@pytest.mark.parametrize("garbled", ["failures = ", "failures = x", "failures = -1", "failures = 2.5", "unknown_bits = 1e3"])
def test_garbled_count_fails(garbled):
    name = garbled.split()[0]
    text = CLEAN.replace(f"{name} = 0", garbled)
    with pytest.raises(MeasurementError):
        logic.counts(text)


def test_repeated_count_fails():
    with pytest.raises(MeasurementError):
        logic.counts(CLEAN + "failures = 0\n")


def test_a_bench_that_checked_nothing_fails():
    with pytest.raises(MeasurementError):
        logic.counts(CLEAN.replace("checked_windows = 5876", "checked_windows = 0"))
    with pytest.raises(MeasurementError):
        logic.counts(CLEAN.replace("reset_windows = 92", "reset_windows = 0"))
    with pytest.raises(MeasurementError):
        logic.counts("")


def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.run(tmp_path, tmp_path / "lawn_model.sv")
