import pytest

from cestra.logic_bench import BenchError, bench_counts, read_count

CHECKS = "checks = 41237\nfailures = 0\n"
RESET = "checks = 109\nunknowns = 0\n"


def test_counts_are_read():
    assert bench_counts("mismatch at 5 ps\nchecks = 12\nfailures = 3\n", "checks = 9\nunknowns = 7\n") == (3, 7)


def test_missing_line_fails():
    with pytest.raises(BenchError):
        bench_counts("checks = 12\n", RESET)
    with pytest.raises(BenchError):
        bench_counts(CHECKS, "checks = 9\n")


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "nan", "3 4"])
def test_garbled_count_fails(value):
    with pytest.raises(BenchError):
        read_count(f"failures = {value}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError):
        read_count("failures = 0\nfailures = 2\n", "failures")


def test_bench_without_checks_fails():
    with pytest.raises(BenchError):
        bench_counts("checks = 0\nfailures = 0\n", RESET)
