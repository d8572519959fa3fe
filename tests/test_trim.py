import pytest

from cestra import leakage_bench

REFERENCE = {-40: 1.0, 27: 1.0, 105: 1.0}
PATH = -1.0


def search(residues, others=0.5):
    """Residue path figures whose predicted leakage is the given residue per temperature and code."""
    return {(temp, code): (complex(residues.get((temp, code), others)) + 1.0, 1.0)
            for temp in leakage_bench.SEARCH_TEMPS for code in leakage_bench.CODES}


def leak(residue):
    return 100 * leakage_bench.pin_peak() * residue / 0.5


def test_code_with_the_least_worst_temperature_wins():
    residues = {(-40, 2): 0.01, (27, 2): 0.02, (105, 2): 0.20,
                (-40, 5): 0.10, (27, 5): 0.05, (105, 5): 0.08}
    code, scores = leakage_bench.choose_code(search(residues), REFERENCE, PATH)
    assert code == 5
    assert scores[2] == pytest.approx(leak(0.20))
    assert scores[5] == pytest.approx(leak(0.10))


def test_worst_temperature_in_the_other_order():
    residues = {(-40, 2): 0.20, (27, 2): 0.02, (105, 2): 0.01,
                (-40, 5): 0.08, (27, 5): 0.05, (105, 5): 0.10}
    code, scores = leakage_bench.choose_code(search(residues), REFERENCE, PATH)
    assert code == 5
    assert scores[2] == pytest.approx(leak(0.20))


def test_path_follows_the_dac_reference_over_temperature():
    reference = {-40: 1.0, 27: 1.0, 105: 1.1}
    code, scores = leakage_bench.choose_code(search({}, others=0.0), reference, PATH)
    assert scores[code] == pytest.approx(leak(0.1))


def straight(zero_at, slope=1.0):
    """Residue path figures whose residue crosses zero at a continuous code, the same each temperature."""
    return {(temp, code): (complex(slope * (code - zero_at[temp]), 0.0), 0.0)
            for temp in leakage_bench.SEARCH_TEMPS for code in leakage_bench.CODES}


def test_ideal_code_between_codes():
    zero = dict.fromkeys(leakage_bench.SEARCH_TEMPS, 3.4)
    assert leakage_bench.ideal_code(straight(zero), REFERENCE, PATH) == pytest.approx(3.4, abs=0.01)


def test_ideal_code_past_the_last_code():
    zero = dict.fromkeys(leakage_bench.SEARCH_TEMPS, 8.2)
    assert leakage_bench.ideal_code(straight(zero), REFERENCE, PATH) == pytest.approx(8.2, abs=0.01)


def test_ideal_code_balances_the_worst_temperatures():
    zero = {-40: 2.0, 27: 3.0, 105: 5.0}
    assert leakage_bench.ideal_code(straight(zero), REFERENCE, PATH) == pytest.approx(3.5, abs=0.01)
