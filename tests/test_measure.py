import math
from pathlib import Path

import numpy as np
import pytest

from cestra import measure

CASES = Path(__file__).parent / "cases"
FREQUENCY = 19.53125e6
PIN_PEAK = 0.5 * 10 ** (-1 / 20)


def stage(residue_peak, residue_phase=0.0, periods=25, pin_peak=PIN_PEAK, points=4000):
    time = np.linspace(0, periods / FREQUENCY, points)
    tone = np.sin(2 * math.pi * FREQUENCY * time)
    shifted = np.sin(2 * math.pi * FREQUENCY * time + residue_phase)
    return {
        "time": time,
        "vinp": 0.9 + pin_peak / 2 * tone,
        "vinn": 0.9 - pin_peak / 2 * tone,
        "voutp": 0.9 + residue_peak / 2 * shifted,
        "voutn": 0.9 - residue_peak / 2 * shifted,
    }


def test_known_amplitude():
    figures = measure.leakage(stage(0.06), FREQUENCY, 0)
    assert figures["leakage_pct"] == pytest.approx(12.0, abs=0.01)
    assert abs(figures["pin_error_db"]) < 1e-6


def test_half_amplitude_is_seen():
    full = measure.leakage(stage(0.06), FREQUENCY, 0)["leakage_pct"]
    half = measure.leakage(stage(0.03), FREQUENCY, 0)["leakage_pct"]
    assert full / half == pytest.approx(2.0, rel=1e-3)


def test_swapped_sign_turns_phase():
    table = stage(0.06, residue_phase=0.3)
    straight = measure.leakage(table, FREQUENCY, 0)
    table["voutp"], table["voutn"] = table["voutn"], table["voutp"]
    swapped = measure.leakage(table, FREQUENCY, 0)
    assert swapped["leakage_pct"] == pytest.approx(straight["leakage_pct"], rel=1e-6)
    turn = measure.wrapped(math.radians(swapped["leakage_phase_deg"] - straight["leakage_phase_deg"]))
    assert abs(turn) == pytest.approx(math.pi, abs=1e-6)
    assert straight["leakage_phase_deg"] == pytest.approx(math.degrees(0.3), abs=1e-3)


def test_offset_does_not_leak():
    table = stage(0.0)
    table["voutp"] = table["voutp"] + 0.05
    assert measure.leakage(table, FREQUENCY, 0)["leakage_pct"] < 1e-6


def test_residue_peak_holds_the_offset():
    table = stage(0.2)
    table["voutp"] = table["voutp"] + 0.05
    assert measure.leakage(table, FREQUENCY, 0)["residue_peak_pct"] == pytest.approx(50.0, abs=0.05)
    table["voutp"], table["voutn"] = table["voutn"], table["voutp"]
    assert measure.leakage(table, FREQUENCY, 0)["residue_peak_pct"] == pytest.approx(50.0, abs=0.05)


def test_pin_level_off_by_more_than_tolerance_fails():
    with pytest.raises(measure.MeasurementError, match="dBFS"):
        measure.leakage(stage(0.06, pin_peak=PIN_PEAK * 10 ** (0.06 / 20)), FREQUENCY, 0)
    measure.leakage(stage(0.06, pin_peak=PIN_PEAK * 10 ** (0.04 / 20)), FREQUENCY, 0)


def test_short_window_fails():
    with pytest.raises(measure.MeasurementError, match="tone periods"):
        measure.leakage(stage(0.06, periods=9.5), FREQUENCY, 0)


def test_missing_file_fails():
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        measure.read_table(CASES / "no_such_run.txt")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError, match="not a number"):
        measure.read_table(CASES / "garbled.txt")
    with pytest.raises(measure.MeasurementError, match="fields"):
        measure.read_table(CASES / "short_row.txt")


def test_missing_column_fails():
    table = stage(0.06)
    del table["voutn"]
    with pytest.raises(measure.MeasurementError, match="voutn"):
        measure.leakage(table, FREQUENCY, 0)


def test_command_line_reads_a_written_table(tmp_path, capsys):
    table = stage(0.06)
    path = tmp_path / "run.txt"
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")
    assert measure.main([str(path), "--frequency", str(FREQUENCY)]) == 0
    assert "leakage_pct = 12" in capsys.readouterr().out
    assert measure.main([str(tmp_path / "absent.txt"), "--frequency", str(FREQUENCY)]) == 1


def test_worst_in_both_orders():
    assert measure.worst({"cold": 3.0, "hot": 5.0}) == ("hot", 5.0)
    assert measure.worst({"hot": 5.0, "cold": 3.0}) == ("hot", 5.0)
    assert measure.worst({"cold": 5.0, "hot": 3.0}) == ("cold", 5.0)
    with pytest.raises(measure.MeasurementError):
        measure.worst({})


def uneven_grid(periods=25, seed=3):
    """Time points crowded into the second half of each tone period, as a simulator crowds them
    after each step."""
    rng = np.random.default_rng(seed)
    steps = np.where(np.arange(40000) % 2 == 0, 0.2, 1.8) * rng.uniform(0.5, 1.5, 40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time / time[-1] * periods / FREQUENCY
    crowded = np.sin(2 * math.pi * FREQUENCY * time) > 0
    return np.sort(np.concatenate([time, time[crowded] + 1e-13]))


def test_trapezoid_weights_sum_to_the_window():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    weights = measure.trapezoid_weights(time)
    assert weights == pytest.approx([0.5, 0.75, 1.5, 1.25])
    assert weights.sum() == pytest.approx(4.0)
    with pytest.raises(measure.MeasurementError):
        measure.trapezoid_weights(np.array([0.0, 2.0, 1.0]))


def test_fit_over_uneven_points_finds_the_tone_under_a_harmonic():
    time = uneven_grid()
    omega = 2 * math.pi * FREQUENCY
    signal = 0.1 * np.sin(omega * time + 0.7) + 0.05 * np.sign(np.sin(3 * omega * time))
    weighted = measure.fit_tone_points(time, signal, FREQUENCY)
    assert weighted.amplitude == pytest.approx(0.1, rel=2e-3)
    assert weighted.phase == pytest.approx(0.7, abs=2e-3)
    # the same points counted alike miss it, so the test sees the weights
    plain = measure.fit_tone(time, signal, FREQUENCY)
    assert abs(plain.amplitude - 0.1) > 0.002 or abs(plain.phase - 0.7) > 0.02


def test_leakage_over_uneven_points():
    time = uneven_grid()
    omega = 2 * math.pi * FREQUENCY
    table = {"time": time,
             "vinp": 0.9 + PIN_PEAK / 2 * np.sin(omega * time), "vinn": 0.9 - PIN_PEAK / 2 * np.sin(omega * time),
             "voutp": 0.9 + 0.03 * np.sin(omega * time) + 0.02 * np.sign(np.sin(5 * omega * time)),
             "voutn": 0.9 - 0.03 * np.sin(omega * time)}
    assert measure.leakage(table, FREQUENCY, 0)["leakage_pct"] == pytest.approx(12.0, rel=3e-3)
