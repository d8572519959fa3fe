import cmath
import math

import numpy as np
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


def ringing_path(gain, delay, points=60000, seed=5):
    """A path transient on uneven points: pins at the tone, and a DAC current of that gain and
    delay plus ringing after each clock edge, where the points crowd."""
    mode = leakage_bench.Mode(0)
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(8 * mode.period, leakage_bench.PATH_CYCLES * mode.period, points))
    after_edge = (time % mode.period) / mode.period
    time = np.sort(np.concatenate([time, time[after_edge < 0.2] + 1e-13]))
    omega = 2 * math.pi * mode.tone
    ringing = 5e-6 * np.exp(-(time % mode.period) / (0.05 * mode.period)) * np.cos(omega * 7 * time)
    table = {"time": time, "vpins": 0.4 * np.sin(omega * time),
             "idac": -gain * 0.4 * np.sin(omega * (time - delay)) + ringing}
    return table, mode


def test_path_gain_over_uneven_points():
    table, mode = ringing_path(2e-4, 31.6e-9)
    gain = leakage_bench.path_gain(table, mode)
    expected = -2e-4 * cmath.exp(-2j * math.pi * mode.tone * 31.6e-9)
    assert abs(gain - expected) < 2e-3 * abs(expected)
    assert leakage_bench.path_delay(gain, mode) == pytest.approx(31.6e-9, abs=20e-12)


def test_path_gain_without_its_current_fails():
    table, mode = ringing_path(2e-4, 31.6e-9)
    del table["idac"]
    with pytest.raises(leakage_bench.BenchError):
        leakage_bench.path_gain(table, mode)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(leakage_bench.BenchError, match="PDK_ROOT"):
        leakage_bench.Simulator(tmp_path, "header.spice", "cells.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(leakage_bench.BenchError, match="no kit cells"):
        leakage_bench.Simulator(tmp_path, "header.spice", "cells.spice")
